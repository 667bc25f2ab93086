#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# draw_fc_ota.py   Writes xschem/fc_ota.sch from the device list below
# ---------------------------------------------------------------------------

from pathlib import Path

TITLE = "fc_ota: PMOS-input recycling folded-cascode OTA with its bias network"
NOTES = (
    "Input halves M1A/M1B (inp) and M2A/M2B (inn) sit in their own n-well on net tail; MDUM are the pair's dummies.",
    "M3A/M3B are the mirror diodes, M4N/M4P their K-times outputs crossed to the folding nodes fn and fp.",
    "MCN/MCP sink part of the folding-node current under vcmfb; MCR, fed by MPB3, gives cmfb_bias. MB1, MB2, MB4 copy iref.",
    "MPB1C and MPB2C hold the reference diodes at the drain voltage of the devices they bias.",
)

# name, model, drain, gate, source, bulk
DEVICES = (
    ("MB0",  "n", "iref",      "iref",      "vss",  "vss"),
    ("MB1",  "n", "vbp",       "iref",      "vss",  "vss"),
    ("MB2",  "n", "vbs",       "iref",      "vss",  "vss"),
    ("MB4",  "n", "vbpc",      "iref",      "vss",  "vss"),
    ("MPB1", "p", "tail_ref",  "vbp",       "vdd",  "vdd"),
    ("MPB1C", "p", "vbp",      "vbpc",      "tail_ref", "vdd"),
    ("MPB2", "p", "src_ref",   "vbs",       "vdd",  "vdd"),
    ("MPB2C", "p", "vbs",      "vbpc",      "src_ref", "vdd"),
    ("MPB3", "p", "cmfb_bias", "vbs",       "vdd",  "vdd"),
    ("MCR",  "n", "cmfb_bias", "cmfb_bias", "vss",  "vss"),
    ("MPB4", "p", "vbpc",      "vbpc",      "vdd",  "vdd"),
    ("MPB5", "p", "vbnc",      "vbs",       "vdd",  "vdd"),
    ("MB5",  "n", "vbnc",      "vbnc",      "vss",  "vss"),
    ("M0",   "p", "tail",      "vbp",       "vdd",  "vdd"),
    ("M1A",  "p", "ma",        "inp",       "tail", "tail"),
    ("M1B",  "p", "fn",        "inp",       "tail", "tail"),
    ("M2A",  "p", "mb",        "inn",       "tail", "tail"),
    ("M2B",  "p", "fp",        "inn",       "tail", "tail"),
    ("MDUM", "p", "tail",      "vdd",       "tail", "tail"),
    ("M3A",  "n", "ma",        "ma",        "vss",  "vss"),
    ("M3B",  "n", "mb",        "mb",        "vss",  "vss"),
    ("M4N",  "n", "fn",        "mb",        "vss",  "vss"),
    ("M4P",  "n", "fp",        "ma",        "vss",  "vss"),
    ("M5N",  "n", "outn",      "vbnc",      "fn",   "vss"),
    ("M5P",  "n", "outp",      "vbnc",      "fp",   "vss"),
    ("M6N",  "p", "outn",      "vbpc",      "sn",   "vdd"),
    ("M6P",  "p", "outp",      "vbpc",      "sp",   "vdd"),
    ("M7N",  "p", "sn",        "vbs",       "vdd",  "vdd"),
    ("M7P",  "p", "sp",        "vbs",       "vdd",  "vdd"),
    ("MCN",  "n", "fn",        "vcmfb",     "vss",  "vss"),
    ("MCP",  "n", "fp",        "vcmfb",     "vss",  "vss"),
)

PORTS = (("inp", "ipin"), ("inn", "ipin"), ("outp", "opin"), ("outn", "opin"), ("vcmfb", "ipin"),
         ("cmfb_bias", "opin"), ("iref", "iopin"), ("vdd", "iopin"), ("vss", "iopin"))

PROPERTIES = """L=l_{key}
W=w_{key}
nf=nf_{key}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
}}"""

COLUMNS = 6
PITCH_X = 260
PITCH_Y = 240


def device(index, name, kind, drain, gate, source, bulk, key=None):
    x = (index % COLUMNS) * PITCH_X
    y = (index // COLUMNS) * PITCH_Y
    model = "nfet_01v8_lvt" if kind == "n" else "pfet_01v8_lvt"
    top, bottom = (drain, source) if kind == "n" else (source, drain)
    tag = name.lower()
    key = key or tag
    lines = [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}",
             PROPERTIES.format(key=key, model=model),
             f"N {x + 20} {y - 30} {x + 20} {y - 60} {{lab={top}}}",
             f"N {x + 20} {y + 30} {x + 20} {y + 60} {{lab={bottom}}}",
             f"N {x - 20} {y} {x - 60} {y} {{lab={gate}}}",
             f"N {x + 20} {y} {x + 60} {y} {{lab={bulk}}}",
             f"C {{lab_pin.sym}} {x + 20} {y - 60} 0 0 {{name=l{tag}t sig_type=std_logic lab={top}}}",
             f"C {{lab_pin.sym}} {x + 20} {y + 60} 0 0 {{name=l{tag}b sig_type=std_logic lab={bottom}}}",
             f"C {{lab_pin.sym}} {x - 60} {y} 0 0 {{name=l{tag}g sig_type=std_logic lab={gate}}}",
             f"C {{lab_pin.sym}} {x + 60} {y} 0 1 {{name=l{tag}w sig_type=std_logic lab={bulk}}}"]
    return lines


def heading(title, origin, notes):
    """The file header, the title, the line that names the writer and the notes."""
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{title}}} -40 -420 0 0 0.4 0.4 {{}}",
             f"T {{{origin}}} -40 -385 0 0 0.25 0.25 {{}}"]
    for row, note in enumerate(notes):
        lines.append(f"T {{{note}}} -40 {-355 + 25 * row} 0 0 0.25 0.25 {{}}")
    return lines


def pins(ports):
    """One pin symbol for each (port, kind), in the order of the symbol."""
    return [f"C {{{kind}.sym}} -300 {-160 + 20 * row} 0 0 {{name=p{row} lab={port}}}"
            for row, (port, kind) in enumerate(ports)]


def schematic():
    lines = heading(TITLE, "Written by xschem/draw_fc_ota.py from its device list.", NOTES)
    for index, entry in enumerate(DEVICES):
        lines += device(index, *entry)
    lines += pins(PORTS)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    out = Path(__file__).resolve().parent / "fc_ota.sch"
    out.write_text(schematic())
    print(f"draw_fc_ota: wrote {out}")
