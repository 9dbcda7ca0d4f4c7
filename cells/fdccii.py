#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fdccii.py    types out fdccii.sch from its device table
# ----------------------------------------------------------------------------
import os
import sys

# ----------------------------------------------------------------------------
# device table
# ----------------------------------------------------------------------------
PORTS = [("io", "vdd"), ("io", "vss"), ("in", "yp"), ("in", "yn"), ("io", "xp"), ("io", "xn"),
         ("in", "sp"), ("in", "sn"), ("out", "zp"), ("out", "zn"), ("in", "ibn"), ("in", "ibp")]

N, NL, P, PS = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt", "pfet_01v8"

# (name, model, (W, L, nf), "D G S B" or "c0 c1", note)
BIAS = [
    ("MB1", N, (120, 6, 12), "ibn ibn vss vss", "5 uA input diode, L 6 like every ibn mirror"),
    ("MB2", P, (80, 4, 8), "ibp ibp vdd vdd", "5 uA input diode, L 4 limits ibp gate load"),
    ("MB3", N, (30, 6, 2), "pcasc ibn vss vss", "1.25 uA sink for the pcasc branch"),
    ("MB4", P, (5, 1, 1), "pcasc pcasc pstack vdd", "pcasc diode at the current density of M14"),
    ("MB10", P, (0.65, 4.2, 1), "pstack pcasc vdd vdd", "triode, sets the Vsd of M12 and M13"),
    ("MB11", N, (30, 6, 2), "pfold ibn vss vss", "1.25 uA sink for the pfold branch"),
    ("MB12", P, (13, 2, 2), "pfold pfold fstack vdd", "pfold diode at the current density of M7"),
    ("MB13", P, (1.5, 2.8, 1), "fstack pfold vdd vdd", "triode, sets the Vsd of M4 and M5, short to leave M7 room at ff and 105 C"),
    ("MB14", P, (20, 4, 2), "nsink ibp vdd vdd", "1.3 uA into the nsink diode, a copy of MB5"),
    ("MB15", N, (5, 2, 1), "nsink nsink vss vss", "small diode, so psource and preturn start with ibp, not after the L 6 ibn line"),
    ("MB16", N, (15, 2, 3), "psource nsink vss vss", "4.5 uA sink for the psource diode at tt, 3.4 times MB15 at L 2"),
    ("MB17", P, (110, 8, 5), "psource psource vdd vdd", "psource diode at the current density of M4"),
    ("MB18", N, (10, 2, 2), "preturn nsink vss vss", "2.9 uA sink for the preturn diode at tt"),
    ("MB19", PS, (33, 6, 3), "preturn preturn vdd vdd", "preturn diode at the current density of M26"),
    ("MB5", P, (20, 4, 2), "ncasc ibp vdd vdd", "1.25 uA source for the ncasc diode"),
    ("MB6", N, (0.42, 10, 1), "ncasc ncasc vss vss", "weak diode, Vgs of M18 plus about 0.35 V"),
    ("MB7", P, (50, 4, 5), "class_ab ibp vdd vdd", "3.1 uA into the translinear stack"),
    ("MB8", NL, (1.8, 2.5, 1), "class_ab class_ab stack vss", "stack top, matches M21"),
    ("MB9", N, (2.75, 4.6, 1), "stack stack vss vss", "stack bottom, quarter of M16 at quarter current"),
    ("C2", "cap_mim_m3_1", (27, 27), "vdd ncasc", "1.5 pF to vdd, MB6 settles it fast"),
    ("C3", "cap_mim_m3_1", (27, 27), "pcasc vss", "1.5 pF to vss, MB4 settles it fast"),
    ("C5", "cap_mim_m3_1", (27, 27), "pfold vss", "1.5 pF to vss, MB12 settles it fast"),
    ("C4", "cap_mim_m3_1", (27, 27), "vdd class_ab", "1.5 pF to vdd, the stack settles it fast"),
]


def side(s, y, sense, x, z, cross):
    t = "_" + s
    dev = [
        ("M1" + t, NL, (80, 0.5, 8), f"fold_s{t} {sense} tail{t} vss", "sense input, lvt, 40 um2 for offset, short L for a small gate load on X"),
        ("M2" + t, NL, (80, 0.5, 8), f"fold_y{t} {y} tail{t} vss", "matches M1"),
        ("M3" + t, N, (336, 6, 28), f"tail{t} ibn vss vss", "13.5 uA tail, L 6 holds the pair gm over common mode"),
        ("M4" + t, P, (242, 8, 11), f"fold_s{t} psource vdd vdd", "9.7 uA fold source at tt, L 8 at about the former W/L halves its mismatch current, lvt for a small Cgd on the fold node"),
        ("M5" + t, P, (242, 8, 11), f"fold_y{t} psource vdd vdd", "matches M4"),
        ("M6" + t, P, (24, 3, 2), f"mirror{t} pfold fold_s{t} vdd", "fold cascode, L 3 for gain"),
        ("M7" + t, P, (24, 3, 2), f"drive{t} pfold fold_y{t} vdd", "matches M6"),
        ("M8" + t, N, (4, 0.5, 1), f"mirror{t} ncasc mirror_s{t} vss", "wide-swing mirror cascode"),
        ("M9" + t, N, (4, 0.5, 1), f"drive{t} ncasc comp{t} vss", "matches M8"),
        ("M10" + t, N, (3, 12, 1), f"mirror_s{t} mirror{t} vss vss", "3.1 uA mirror at tt, W/L 1/4 for a low gm/Id against the common-mode drift of the offset"),
        ("M11" + t, N, (3, 12, 1), f"comp{t} mirror{t} vss vss", "matches M10"),
        ("M12" + t, P, (20.4, 3.5, 4), f"xtop{t} drive{t} vdd vdd", "X pull-up, 71 um2 at gm/Id 8 or less, W/L 5.8 holds drive under the M7 and M27 limit near cut-off with a light drive load"),
        ("M13" + t, P, (20.4, 3.5, 4), f"ztop{t} drive{t} vdd vdd", "Z copy of M12"),
        ("M14" + t, P, (40, 1, 4), f"{x} pcasc xtop{t} vdd", "X cascode, L 1 for output resistance"),
        ("M15" + t, P, (40, 1, 4), f"{z} pcasc ztop{t} vdd", "Z cascode, holds M13 at the Vds of M12"),
        ("M16" + t, N, (11, 4.6, 2), f"xbot{t} pull{t} vss vss", "X pull-down, 50 um2 at gm/Id 10"),
        ("M17" + t, N, (11, 4.6, 2), f"zbot{t} pull{t} vss vss", "Z copy of M16"),
        ("M18" + t, N, (16, 1, 2), f"{x} ncasc xbot{t} vss", "X cascode"),
        ("M19" + t, N, (16, 1, 2), f"{z} ncasc zbot{t} vss", "Z cascode, holds M17 at the Vds of M16"),
        ("M20" + t, P, (5.1, 3.5, 1), f"sense{t} drive{t} vdd vdd", "quarter of M12, senses the pull-up current"),
        ("M21" + t, NL, (1.8, 2.5, 1), f"vdd class_ab pull{t} vss", "translinear follower, matches MB8"),
        ("M22" + t, N, (2, 1, 1), f"sense{t} sense{t} vss vss", "sense mirror"),
        ("M23" + t, N, (2, 1, 1), f"pull{t} sense{t} vss vss", "matches M22"),
        ("M24" + t, N, (44, 1, 8), f"drive{t} ncasc buffer{t} vss", "buffer for C1 and C10, gm 1.4 times the pair gm"),
        ("M25" + t, N, (274, 6, 26), f"buffer{t} ibn vss vss", "11.3 uA buffer bias at tt, 0.7 uA under M26 on both sides alike"),
        ("M26" + t, PS, (143, 6, 13), f"feed{t} preturn vdd vdd", "returns the buffer current to drive, standard Vt and L 6 halve its mismatch current"),
        ("M27" + t, P, (176, 3, 16), f"drive{t} pfold feed{t} vdd", "cascode for M26"),
        ("C1" + t, "cap_mim_m3_1", (40, 40), f"{x} buffer{t}", "3.2 pF compensation from own X, sized with C10 for loop_pm at ss_cold DM and ff_cold CM"),
        ("C10" + t, "cap_mim_m3_1", (27, 27), f"{cross} buffer{t}", "1.5 pF from the other X, C1 less C10 acts in differential mode"),
    ]
    return dev


GROUPS = [
    ("Bias", 0, -1700, BIAS),
    ("Follower for yp", 0, -300, side("p", "yp", "sp", "xp", "zp", "xn")),
    ("Follower for yn", 0, 1200, side("n", "yn", "sn", "xn", "zn", "xp")),
]


# ----------------------------------------------------------------------------
# writer
# ----------------------------------------------------------------------------
PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}
SYM = {
    "nfet_01v8": ("nfet", "sky130_fd_pr/nfet_01v8.sym"),
    "nfet_01v8_lvt": ("nfet", "sky130_fd_pr/nfet_01v8_lvt.sym"),
    "pfet_01v8": ("pfet", "sky130_fd_pr/pfet_01v8.sym"),
    "pfet_01v8_lvt": ("pfet", "sky130_fd_pr/pfet_01v8_lvt.sym"),
    "cap_mim_m3_1": ("cap", "sky130_fd_pr/cap_mim_m3_1.sym"),
}

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
rule = "-" * 64
lines.append("T {%s\nfdccii.sch    FDCCII core, class-AB X and Z\n%s} -600 -2300 0 0 0.5 0.5 {}" % (rule, rule))
lines.append("T {Typed out by cells/fdccii.py. Edit the script, not this file.} -600 -2200 0 0 0.3 0.3 {}")

for k, (kind, lab) in enumerate(PORTS):
    sym = {"io": "iopin", "in": "ipin", "out": "opin"}[kind]
    lines.append("C {devices/%s.sym} -600 %d 0 0 {name=p%d lab=%s}" % (sym, -1900 + 30 * k, k + 1, lab))

label = 0


def pin_label(x, y, net, left):
    global label
    label += 1
    flip = 0 if left else 1
    lines.append("C {devices/lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}" % (x, y, flip, label, net))


for group in GROUPS:
    title, gx, gy, devices = group
    lines.append("T {%s} %d %d 0 0 0.4 0.4 {}" % (title, gx, gy - 200))
    for col, dev in enumerate(devices):
        x = gx + 340 * (col % 6)
        y = gy + 300 * (col // 6)
        name, model, geom, nets, note = dev
        kind, symbol = SYM[model]
        if kind == "cap":
            w, l = geom
            lines.append("C {%s} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%g L=%g MF=1 spiceprefix=X}" % (symbol, x, y, name, w, l))
            order = ["c0", "c1"]
        else:
            w, l, nf = geom
            lines.append("C {%s} %d %d 0 0 {name=%s L=%g W=%g nf=%d mult=1 model=%s spiceprefix=X}" % (symbol, x, y, name, l, w, nf, model))
            order = ["D", "G", "S", "B"]
        for pin, net in zip(order, nets.split()):
            px, py = PINS[kind][pin]
            pin_label(x + px, y + py, net, left=(pin == "G"))
        lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + 40, y + 45))

out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "fdccii.sch")
with open(out, "w") as f:
    f.write("\n".join(lines) + "\n")
