#!/usr/bin/env python3
"""Types the seven identical band units of xschem/vco_bank.sch, a regular array, in place."""

import sys
from pathlib import Path

SHEET = Path(__file__).resolve().parent / "vco_bank.sch"
PLATE_SIDE = "5.75e-6"
FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'
lines = []
for unit in range(7):
    bit = (unit + 1).bit_length() - 1
    x = 200 + 1000 * unit
    a, b, bias, gate = f"unit{unit}_a", f"unit{unit}_b", f"bias{bit}", f"gate{bit}"
    note = ("bottom plates on TP and TN keep their C out of Coff; CP, CN 5.75 um: band for both MIM-against-MOS crossings with CT on TAIL, steps near 2.1% at slow_hot\n"
            "MSW: Ron for unit Q near 40, Coff/Con under 0.25\n"
            "RA, RB: about 24k, settle against off-state loss") if unit == 0 else f"as unit 0, on bit {bit}"
    lines += [
        f"T {{{note}}} {x - 130} 40 0 0 0.2 0.2 {{}}",
        f"N {x} -400 {x} -370 {{lab=TP}}",
        f"N {x} -310 {x} -290 {{lab={a}}}",
        f"N {x} -290 {x} -260 {{lab={a}}}",
        f"N {x} -290 {x + 150} -290 {{lab={a}}}",
        f"N {x + 150} -290 {x + 240} -290 {{lab={a}}}",
        f"N {x - 40} -230 {x - 80} -230 {{lab={gate}}}",
        f"N {x} -230 {x + 70} -230 {{lab=VSS}}",
        f"N {x} -200 {x} -185 {{lab={b}}}",
        f"N {x} -185 {x} -130 {{lab={b}}}",
        f"N {x} -185 {x + 150} -185 {{lab={b}}}",
        f"N {x + 150} -185 {x + 240} -185 {{lab={b}}}",
        f"N {x} -70 {x} -40 {{lab=TN}}",
        f"C {{sg13g2_pr/cap_cmim.sym}} {x} -340 2 1 {{name=CP{unit} model=cap_cmim w={PLATE_SIDE} l={PLATE_SIDE} m=1 spiceprefix=X}}",
        f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x - 20} -230 0 0 {{name=MSW{unit} w=20u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X\n"
        f"{FORMAT}\nas=4.4p ad=4.4p ps=26.2u pd=26.2u}}",
        f"C {{sg13g2_pr/cap_cmim.sym}} {x} -100 0 0 {{name=CN{unit} model=cap_cmim w={PLATE_SIDE} l={PLATE_SIDE} m=1 spiceprefix=X}}",
        f"C {{sg13g2_pr/rhigh.sym}} {x + 240} -320 2 1 {{name=RA{unit} w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}}",
        f"C {{sg13g2_pr/rhigh.sym}} {x + 240} -155 0 0 {{name=RB{unit} w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}}",
        f"C {{lab_pin.sym}} {x - 80} -230 0 0 {{name=lu{unit}_1 sig_type=std_logic lab={gate}}}",
        f"C {{lab_pin.sym}} {x + 70} -230 2 0 {{name=lu{unit}_2 sig_type=std_logic lab=VSS}}",
        f"C {{lab_pin.sym}} {x + 240} -350 0 0 {{name=lu{unit}_3 sig_type=std_logic lab={bias}}}",
        f"C {{lab_pin.sym}} {x + 240} -125 0 0 {{name=lu{unit}_4 sig_type=std_logic lab={bias}}}",
        f"C {{lab_wire.sym}} {x + 185} -290 0 0 {{name=lu{unit}_7 sig_type=std_logic lab={a}}}",
        f"C {{lab_wire.sym}} {x + 185} -185 0 0 {{name=lu{unit}_8 sig_type=std_logic lab={b}}}",
    ]

# the array replaces the one already in the sheet, line for line
text = SHEET.read_text().splitlines()
start = next((index for index, line in enumerate(text) if line.startswith("T {bottom plates on TP and TN")), None)
if start is None:
    sys.exit(f"error: {SHEET} has no unit array to replace")
lines = "\n".join(lines).splitlines()
old = text[start:start + len(lines)]
if [line.split(" ")[0] for line in old] != [line.split(" ")[0] for line in lines]:
    sys.exit(f"error: the unit array in {SHEET} does not have the shape this script types")
text[start:start + len(lines)] = lines
SHEET.write_text("\n".join(text) + "\n")
print(f"{SHEET}: units 0 to 6 typed")
