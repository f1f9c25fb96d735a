#!/usr/bin/env python3
"""Draw the Dewpa core schematic, xschem/dewpa_core.sch."""

import argparse
import os
import textwrap

PINS = [
    ("iopin", "vdd"), ("iopin", "vss"),
    ("ipin", "inp"), ("ipin", "inn"),
    ("opin", "outp"), ("opin", "outn"), ("opin", "vcm"),
    ("ipin", "vcmfb"), ("ipin", "vbn"), ("ipin", "vbnc"), ("ipin", "vbp"), ("ipin", "vbpc"),
    ("ipin", "rs_sel1"), ("ipin", "rs_sel0"),
    ("ipin", "sh_en2"), ("ipin", "sh_en1"), ("ipin", "sh_en0"),
]

# pin offsets of the kit symbols
SYMBOLS = {
    "nfet": ("sky130_fd_pr/nfet_01v8_lvt.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "pfet": ("sky130_fd_pr/pfet_01v8_lvt.sym", {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}),
    "res": ("sky130_fd_pr/res_high_po.sym", {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}),
    "metal": ("sky130_fd_pr/res_generic_m1.sym", {"P": (0, -30), "M": (0, 30)}),
    "mim": ("sky130_fd_pr/cap_mim_m3_1.sym", {"c0": (0, -30), "c1": (0, 30)}),
    "wire": ("devices/capa.sym", {"p": (0, -30), "m": (0, 30)}),
}

JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
)

# res_high_po W 0.35 has one head of about 719 ohm and 995 ohm per um of body at 27 C.
# The two kinds of unit differ only in the share of the head, which drifts up to 0.02 dB
# over the corners. The R_S unit is 1 % short of 37.5 k / 4.5 (8.25 k instead of 8.33 k):
# this centres the loss of the follower (M1's finite gm ro) and of the boost loop, which
# together cost 0.05 dB at R_S = 1 M and 0.15 dB at 100 k.
LOAD_UNIT_L = 36.72     # 37.5 k
SOURCE_UNIT_L = 7.32    # 8.25 k

SIDES = ("p", "n")


class Sheet:
    def __init__(self):
        self.lines = []
        self.label_count = 0

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, left):
        self.label_count += 1
        flip = 0 if left else 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label_count} lab={net}}}")

    def place(self, kind, x, y, attributes, nets, note=None, offset=70):
        symbol, pins = SYMBOLS[kind]
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net, dx < 0)
        if note:
            self.text(x + offset, y - 40, textwrap.fill(note, 40))

    def mos(self, kind, name, x, y, w, l, d, g, s, b, note, fingers=1):
        model = "nfet_01v8_lvt" if kind == "nfet" else "pfet_01v8_lvt"
        attributes = f"name={name} W={w} L={l} nf={fingers} mult=1 {JUNCTIONS} model={model} spiceprefix=X"
        self.place(kind, x, y, attributes, {"D": d, "G": g, "S": s, "B": b}, note)

    def chain(self, name, x, y, units, length, top, bottom, inner, note):
        """A string of equal res_high_po units from top to bottom as one vector instance."""
        if units == 1:
            instance, upper, lower = name, top, bottom
        else:
            instance = f"{name}[{units - 1}:0]"
            span = f"{inner}[{units - 2}:0]"
            upper, lower = f"{top},{span}", f"{span},{bottom}"
        attributes = f"name={instance} W=0.35 L={length} model=res_high_po spiceprefix=X mult=1"
        self.place("res", x, y, attributes, {"P": upper, "M": lower, "B": "vss"}, note, offset=250)

    def wire(self, name, x, y, net, ground, value):
        self.place("wire", x, y, f"name={name} m=1 value={value}", {"p": net, "m": ground})
        self.text(x + 20, y + 40, "wire estimate", 0.15)


def draw():
    sheet = Sheet()
    for number, (kind, net) in enumerate(PINS):
        sheet.lines.append(f"C {{devices/{kind}.sym}} -900 {-1350 + 30 * number} 0 0 {{name=p{number + 1} lab={net}}}")
    sheet.text(-900, -1500, "Dewpa core", 0.4)
    sheet.text(-900, -1450, "Drawn by scripts/draw_core.py: edit the script and rerun it, not this sheet", 0.25)

    # transconductor halves
    for column, side in enumerate(SIDES):
        x0 = column * 2200
        x, s, g3, d3, d7 = f"x{side}", f"s{side}", f"g3{side}", f"d3{side}", f"d7{side}"
        out, sink = f"out{side}", f"dsink{side}"
        sheet.text(x0, -1350, f"{'positive' if side == 'p' else 'negative'} half", 0.3)

        sheet.mos("pfet", f"Mib{side}", x0, -1200, 16, 8, x, "vbp", "vdd", "vdd",
                  "Ib 1 uA at the vbp density (W 16 L 8)")
        sheet.place("mim", x0 + 700, -1200, f"name=Cx{side} W=39 L=39 MF=1 model=cap_mim_m3_1 spiceprefix=X",
                    {"c0": x, "c1": "vdd"},
                    "3.06 pF, 1.5 times 1.05 C_S gm3/gm1 (C_S 3.6 pF, gm3/gm1 0.55 at typical)")
        sheet.place("metal", x0 + 1400, -1200, f"name=Rbrk{side} W=0.5 L=2 model=res_generic_m1 mult=1",
                    {"P": x, "M": g3}, "loop break for the stability bench, g3 reaches gates only")
        sheet.mos("nfet", f"M1{side}", x0, -900, 200, 4, x, f"in{side}", s, s,
                  "W 200 L 4, 800 um2 against flicker noise; Vgs 0.33 V at 1 uA; own p-well, body on S", fingers=10)
        # With the kit's pw2dn diode here ngspice settles on a false operating point at S,
        # 13 uA off balance, so the junction is a fixed capacitor at its reverse bias.
        sheet.place("wire", x0 + 700, -900, f"name=Cpw{side} m=1 value=0.42p", {"p": s, "m": "vdd"},
                    "p-well to deep n-well junction of M1, estimate: 1400 um2 and 160 um (26 x 54 um well), "
                    "kit pw2dn cj and cjsw at 1.2 V reverse")

        sheet.mos("pfet", f"M3{side}", x0, -600, 64, 8, d3, g3, "vdd", "vdd",
                  "W 64 L 8, 512 um2: near weak inversion for gm3 of 15 uS, saturated at the 0.23 V to 0.28 V under M3c")
        sheet.mos("pfet", f"M3c{side}", x0, -400, 8, 1, s, "vbpc", d3, "vdd",
                  "W 8 L 1 at 1 uA, vbpc density")
        sheet.mos("pfet", f"M7{side}", x0 + 700, -600, 64, 8, d7, g3, "vdd", "vdd",
                  "W 64 L 8, copies M3 1:1")
        sheet.mos("pfet", f"M7c{side}", x0 + 700, -400, 8, 1, out, "vbpc", d7, "vdd",
                  "W 8 L 1, same Vsd for M3 and M7")

        sheet.mos("nfet", f"M2c{side}", x0, -150, 32, 2, s, "vbnc", sink, "vss",
                  "W 32 L 2 at 2 uA (I2 and steering), vbnc W/L; L 2 keeps S above 150 Mohm at every corner")
        sheet.mos("nfet", f"M2{side}", x0, 100, 24, 20, sink, "vbn", "vss", "vss",
                  "W 24 L 20: 1.5 uA at the vbn density, 480 um2")
        sheet.mos("nfet", f"Mst{side}", x0 + 700, 100, 8, 20, sink, "steer_sink", "vss", "vss",
                  "W 8 L 20 at 0.5 uA, 1:1 copy of the steering current")

    # degeneration array
    sheet.text(0, 400, "R_S: 6 / 13 / 41 units of 8.25 k a side (99 k, 313.5 k, 990 k; 1 % short to centre the follower loss)", 0.3)
    for column, side in enumerate(SIDES):
        x0 = column * 800
        sheet.chain(f"RSa{side}", x0, 550, 6, SOURCE_UNIT_L, f"s{side}", f"a_{side}", f"rsa{side}", "6 units, 49.5 k")
        sheet.chain(f"RSb{side}", x0, 750, 13, SOURCE_UNIT_L, f"a_{side}", f"b_{side}", f"rsb{side}", "13 units, 107 k")
        sheet.chain(f"RSc{side}", x0, 950, 41, SOURCE_UNIT_L, f"b_{side}", "mid", f"rsc{side}", "41 units, 338 k")
    sheet.mos("nfet", "Msel0", 1600, 600, 32, 0.5, "a_p", "rs_sel0", "a_n", "vss",
              "W/L 64: 112 ohm at ss, 0 C, 1.62 V, 0.1 % of 100 k")
    sheet.mos("nfet", "Msel1", 1600, 850, 8, 0.5, "b_p", "rs_sel1", "b_n", "vss",
              "W/L 16: 453 ohm at ss, 0 C, 1.62 V, 0.14 % of 316 k")

    # load, centre tap and shunts
    sheet.text(2400, 400, "Load: units of 37.5 k; R_L 24, Rc 2 x 30, shunts 80 / 60 / 45 end to end", 0.3)
    for column, side in enumerate(SIDES):
        x0 = 2400 + column * 800
        sheet.chain(f"RL{side}", x0, 550, 24, LOAD_UNIT_L, f"out{side}", "vss", f"rl{side}", "R_L 900 k")
        sheet.chain(f"Rc{side}", x0, 750, 30, LOAD_UNIT_L, f"out{side}", "vcm", f"rc{side}", "Rc half 1.125 M")
    shunts = [(0, 40, 40, "3.00 M"), (1, 30, 30, "2.25 M"), (2, 22, 23, "1.69 M, halves 22 and 23 units")]
    for row, (bit, upper, lower, words) in enumerate(shunts):
        y = 1000 + 250 * row
        sheet.chain(f"Rsh{bit}p", 2400, y, upper, LOAD_UNIT_L, "outp", f"sh{bit}_p", f"rsh{bit}p", words)
        sheet.chain(f"Rsh{bit}n", 3200, y, lower, LOAD_UNIT_L, "outn", f"sh{bit}_n", f"rsh{bit}n", words)
        sheet.mos("nfet", f"Msh{bit}", 4000, y, 4, 0.5, f"sh{bit}_p", f"sh_en{bit}", f"sh{bit}_n", "vss",
                  "W 4 L 0.5 at the 0.9 V midpoint: 10.9 k at ss, 0 C, 1.62 V, 0.65 % of 1.69 M")

    # CMFB steering
    sheet.text(5000, -1350, "CMFB steering: vcmfb to current through R_deg, mirrored into both sinks", 0.3)
    sheet.mos("nfet", "Mvi", 5000, -1000, 2, 8, "steer_gate", "vcmfb", "degen", "vss",
              "W 2 L 8: Vgs 0.64 V at 0.5 uA, so vcmfb sits at 0.98 V to 1.18 V over the corners")
    sheet.chain("Rdeg", 5000, -700, 24, LOAD_UNIT_L, "degen", "vss", "rdeg",
                "R_deg 900 k, tracks R_L so vcmfb to output common mode is near 1")
    sheet.mos("pfet", "Mpd", 5700, -1200, 8, 8, "steer_gate", "steer_gate", "vdd", "vdd",
              "W 8 L 8 at 0.5 uA")
    sheet.mos("pfet", "Mpm", 6400, -1200, 8, 8, "steer_sink", "steer_gate", "vdd", "vdd", "1:1")
    sheet.mos("nfet", "Mnd", 6400, -900, 8, 20, "steer_sink", "steer_sink", "vss", "vss",
              "W 8 L 20, vbn density at 0.5 uA, drives Mstp and Mstn")

    # wire estimates
    sheet.text(5000, -400, "Wire estimates", 0.3)
    loads = [
        ("xp", "vdd", "10f"), ("xn", "vdd", "10f"), ("g3p", "vdd", "10f"), ("g3n", "vdd", "10f"),
        ("sp", "vss", "20f"), ("sn", "vss", "20f"), ("outp", "vss", "30f"), ("outn", "vss", "30f"),
        ("vcm", "vss", "20f"), ("steer_gate", "vdd", "5f"), ("steer_sink", "vss", "5f"),
        ("degen", "vss", "5f"),
    ]
    for number, (net, ground, value) in enumerate(loads):
        sheet.wire(f"Cw{number + 1}", 5000 + 250 * (number % 6), -250 + 200 * (number // 6), net, ground, value)

    header = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    return "\n".join(header + sheet.lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    parser.add_argument("output", nargs="?", default=os.path.join(root, "xschem", "dewpa_core.sch"))
    arguments = parser.parse_args()
    with open(arguments.output, "w") as handle:
        handle.write(draw())


if __name__ == "__main__":
    main()
