#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# draw_clock_generator.py   Writes xschem/clock_generator.sch from the gates
# ---------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from draw_fc_ota import device, heading, pins  # noqa: E402
from finsizer.sizing.clock_generator import PORTS, devices_of, gates  # noqa: E402

DESIGN = HERE.parent / "designs" / "first_integrator.toml"
TITLE  = "clock_generator: two-phase non-overlapping clocks, delayed copies, complements and the DAC gating"
NOTES  = (
    "Drawn from the project's own inverters (name_N, name_P) and NAND gates (series name_NA.., parallel name_PA..).",
    "x1 and x2 cross-couple through the other side's delayed x; p1d and p2d delay only the falling edges.",
    "The master-slave NAND flip-flop captures d on the rising edge of clk; q and qb gate F2d1 and F2d2.",
    "The delay chains, the feedback pairs and the clk pairs of x2 are those of [clock_generator] in the design file.",
)
PIN_KIND = {"clk": "ipin", "d": "ipin", "vdd": "iopin", "vss": "iopin"}


def schematic(delay_stages, feedback_pairs, skew_pairs):
    lines = heading(TITLE, "Written by xschem/draw_clock_generator.py from finsizer.sizing.clock_generator.gates.",
                    NOTES)
    index = 0
    for gate, (kind, output, inputs) in gates(delay_stages, feedback_pairs, skew_pairs).items():
        for name, (model, drain, gate_net, source, bulk) in devices_of(gate, kind, output, inputs).items():
            lines += device(index, name, "n" if model.startswith("nfet") else "p", drain, gate_net, source, bulk)
            index += 1
    lines += pins([(port, PIN_KIND.get(port, "opin")) for port in PORTS])
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    drawn = tomllib.loads(DESIGN.read_text())["clock_generator"]
    out = HERE / "clock_generator.sch"
    out.write_text(schematic(drawn["delay_stages"], drawn["feedback_pairs"], drawn["skew_pairs"]))
    print(f"draw_clock_generator: wrote {out}")
