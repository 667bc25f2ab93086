# ---------------------------------------------------------------------------
# cli.py   The finsizer command
# ---------------------------------------------------------------------------

import argparse
import sys

from finsizer.errors import FinsizerError

DESIGN = "designs/first_integrator.toml"
SIZING = "build/sizing/first_integrator.json"


def parser():
    top = argparse.ArgumentParser(prog="finsizer", description="Sizing of switched-capacitor front ends on SKY130.")
    commands = top.add_subparsers(dest="command", required=True)

    # tables
    tables = commands.add_parser("tables", help="sweep the devices in ngspice into gm/ID tables")
    tables.add_argument("--limits", default="signoff/first_integrator.limits.toml", help="limits file that names the corners")
    tables.add_argument("--out", default="build/tables", help="folder of the tables")
    tables.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs (default: the cores)")

    # size
    size = commands.add_parser("size", help="size a design from its targets")
    size.add_argument("design", nargs="?", default=DESIGN)
    size.add_argument("--tables", default="build/tables")
    size.add_argument("--out", default=SIZING)
    size.add_argument("--strict", action="store_true", help="fail when a sizing target is missed")

    # netlist
    netlist = commands.add_parser("netlist", help="netlist the schematics with the sizes filled in")
    netlist.add_argument("--sizing", default=SIZING)
    netlist.add_argument("--out", default="build/spice")
    netlist.add_argument("cells", nargs="*")

    # layout
    layout = commands.add_parser("layout", help="draw the layouts from the sizing result")
    layout.add_argument("--sizing", default=SIZING)
    layout.add_argument("--out", default="build/gds")
    layout.add_argument("cells", nargs="*")

    # compare
    compare = commands.add_parser("compare", help="hold the predictions against ngspice")
    compare.add_argument("--sizing", default=SIZING)
    compare.add_argument("--out", default="build/compare")
    compare.add_argument("--jobs", type=int, default=None, help="signoff sim runs at a time (default: the cores)")
    mode = compare.add_mutually_exclusive_group()
    mode.add_argument("--extracted", action="store_true",
                      help="also read the extracted figures of the sign-off run of this build")
    mode.add_argument("--corners", action="store_true",
                      help="the comparisons that are only reported, into OUT/corners")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        if arguments.command == "tables":
            from finsizer import tables
            tables.main(arguments)
        elif arguments.command == "size":
            from finsizer import sizing
            sizing.main(arguments)
        elif arguments.command == "netlist":
            from finsizer import netlist
            netlist.main(arguments)
        elif arguments.command == "layout":
            from finsizer import layout
            layout.main(arguments)
        elif arguments.command == "compare":
            from finsizer import compare
            compare.main(arguments)
    except FinsizerError as error:
        print(f"finsizer {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
