#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# draw_sc_cmfb.py   Writes xschem/sc_cmfb.sch from the device list below
# ---------------------------------------------------------------------------

from pathlib import Path

from draw_fc_ota import PITCH_X, PITCH_Y, device, heading, pins

TITLE = "sc_cmfb: switched-capacitor common-mode feedback of fc_ota"
NOTES = (
    "CC joins each output to vcmfb. CR sits between vcm and cmfb_bias in F1 and beside CC in F2.",
    "MIM bottom plates (second pin) face the outputs and vcm, because vcmfb is the high-impedance node.",
    "Every switch is an NMOS and a PMOS with their bulks at the rails; the sizes are names filled in by finsizer netlist.",
)

# switch, plate, net, phase, complement
SWITCHES = (
    ("S1", "ro", "vcm",       "f1", "f1b"),
    ("S2", "rg", "cmfb_bias", "f1", "f1b"),
    ("S3", "ro", "out",       "f2", "f2b"),
    ("S4", "rg", "vcmfb",     "f2", "f2b"),
)
CAPACITORS = (("CC", "vcmfb", "out"), ("CR", "rg", "ro"))
UNITS = {"CC": 2, "CR": 2}       # the split that [cmfb] drawn_units names

PORTS = (("outp", "ipin"), ("outn", "ipin"), ("vcm", "ipin"), ("cmfb_bias", "ipin"), ("vcmfb", "opin"),
         ("f1", "ipin"), ("f1b", "ipin"), ("f2", "ipin"), ("f2b", "ipin"), ("vdd", "iopin"), ("vss", "iopin"))


def side_net(net, side):
    if net == "out":
        return f"out{side}"
    return f"{net}_{side}" if net in ("ro", "rg") else net


def capacitor(x, y, name, top, bottom):
    tag = name.lower()
    return [f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W=w_cu L=l_cu MF=1 "
            f"spiceprefix=X}}",
            f"N {x} {y - 30} {x} {y - 60} {{lab={top}}}",
            f"C {{lab_pin.sym}} {x} {y - 60} 0 0 {{name=l{tag}t sig_type=std_logic lab={top}}}",
            f"N {x} {y + 30} {x} {y + 60} {{lab={bottom}}}",
            f"C {{lab_pin.sym}} {x} {y + 60} 0 0 {{name=l{tag}b sig_type=std_logic lab={bottom}}}"]


def schematic():
    lines = heading(TITLE, "Written by xschem/draw_sc_cmfb.py from its device list.", NOTES)

    for row, side in enumerate(("p", "n")):
        index = 12 * row
        for name, plate, net, phase, complement in SWITCHES:
            a, b = side_net(plate, side), side_net(net, side)
            for kind, gate, bulk in (("n", phase, "vss"), ("p", complement, "vdd")):
                drain, source = (a, b) if kind == "n" else (b, a)
                device_name = f"{name}{kind.upper()}_{side.upper()}"
                lines += device(index, device_name, kind, drain, gate, source, bulk, key=f"{name.lower()}{kind}")
                index += 1
        x = 0
        for name, top, bottom in CAPACITORS:
            for unit in range(UNITS[name]):
                lines += capacitor(x, (5 + row) * PITCH_Y, f"{name}_{side.upper()}{unit + 1}",
                                   side_net(top, side), side_net(bottom, side))
                x += PITCH_X // 2
    lines += pins(PORTS)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    out = Path(__file__).resolve().parent / "sc_cmfb.sch"
    out.write_text(schematic())
    print(f"draw_sc_cmfb: wrote {out}")
