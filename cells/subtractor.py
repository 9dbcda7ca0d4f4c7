#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# subtractor.py    types out subtractor.sch
# ----------------------------------------------------------------------------
import sys
from schgen import Sheet

P = dict(
    # bias finger and length, three fingers for the 5 uA unit and 16 for I_B;
    # the cascodes take wider fingers at the same current density
    bias_fw=5.33, bias_l=2, unit_nf=3, source_nf=16, cascode_nf=6,
    # Z mirror pairs, their lvt cascodes, level shifts and Z capacitors
    wil_w=64, wil_nf=4, wil_l=4, wcas_w=80, wcas_nf=8, wcas_l=1,
    ls_w=64, ls_nf=8, ls_l=1, lsb_w=8, lsb_nf=1, lsb_l=1, cz_w=32, cz_l=32, cl_w=50, cl_l=50,
    # turnaround pair and cascodes
    ta_w=192, ta_nf=16, ta_l=3, tcas_w=384, tcas_nf=32, tcas_l=2,
    # bias drops, turnaround cascode gate on the first tap
    rp1_l=40, rp2_l=30, tgate="pm", rn_l=70, nb_w=8, nb_l=1, nb_nf=1,
)

s = Sheet("subtractor", "Z+ minus Z- current into out", "subtractor.py")
for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "zp"), ("ipin", "zn"),
                  ("ipin", "zsp"), ("ipin", "zsn"), ("opin", "out"), ("ipin", "ibn"), ("ipin", "ibp")]:
    s.port(kind, net)

fw, bl, un, sn = P["bias_fw"], P["bias_l"], P["unit_nf"], P["source_nf"]
s.text(0, -300, "Bias")
s.fet("pfet_01v8_lvt", "MPD", 0, -150, fw * un, bl, un, D="pd", G="pg", S="vdd", B="vdd",
      note="5 uA unit, W/L 8, three fingers so that I_B keeps its finger width")
s.fet("pfet_01v8_lvt", "MPDC", 0, 150, fw * un, bl, 1, D="pg", G="ibp", S="pd", B="vdd",
      note="cascode unit")
s.res("res_high_po_0p35", "RP1", 0, 450, P["rp1_l"], P="pg", M="pm", B="vss",
      note="first drop, turnaround cascode gates")
s.res("res_high_po_0p35", "RP2", 0, 750, P["rp2_l"], P="pm", M="ibp", B="vss",
      note="second drop, source cascode gates")
s.res("res_high_po_0p35", "RN", 300, 450, P["rn_l"], P="ibn", M="nd", B="vss",
      note="drop sets the Z mirror cascode gates")
s.fet("nfet_01v8_lvt", "MNB", 300, 750, P["nb_w"], P["nb_l"], P["nb_nf"], D="nd", G="nd", S="vss", B="vss",
      note="lvt diode, tracks the cascodes and sets the level-shift sinks")
tgate = P["tgate"]
s.text(600, -300, "Cascode sources I_B")
for tag, znet, x in [("P", "zp", 600), ("N", "zn", 900)]:
    s.fet("pfet_01v8_lvt", f"MPS{tag}", x, -150, fw * sn, bl, sn, D=f"s{tag.lower()}", G="pg", S="vdd", B="vdd",
          note="16/3 of the unit, 26.7 uA, about 3 uA over the largest Z swing at ff_cold")
    s.fet("pfet_01v8_lvt", f"MPS{tag}C", x, 150, fw * sn, bl, P["cascode_nf"], D=znet, G="ibp", S=f"s{tag.lower()}", B="vdd",
          note="cascode at the unit's current density")

# level-shifted cascode mirrors, one for each Z node
ww, wnf, wl = P["wil_w"], P["wil_nf"], P["wil_l"]
cw2, cnf, cl2 = P["wcas_w"], P["wcas_nf"], P["wcas_l"]
lw, lnf, ll = P["ls_w"], P["ls_nf"], P["ls_l"]
bw, bnf, bl = P["lsb_w"], P["lsb_nf"], P["lsb_l"]
mirrors = [("P", "Z+ mirror", "zp", "zsp", "tap", "into the turnaround", 1500),
           ("N", "Z- mirror", "zn", "zsn", "out", "sinks from out", 2700)]
for tag, title, znet, sense, drain, role, x in mirrors:
    t = tag.lower()
    s.text(x, -300, title)
    s.fet("nfet_01v8_lvt", f"MN{tag}F", x, 150, lw, ll, lnf, D="vdd", G=sense, S=f"g{t}", B="vss",
          note="level shift, wide lvt for a low Vgs, keeps Z near 1.2 V at ss_cold")
    s.fet("nfet_01v8_lvt", f"MN{tag}S", x, 450, bw, bl, bnf, D=f"g{t}", G="nd", S="vss", B="vss",
          note="5 uA level-shift sink, copy of MNB")
    s.fet("nfet_01v8_lvt", f"MN{tag}1C", x + 300, 150, cw2, cl2, cnf, D=znet, G="ibn", S=f"c{t}", B="vss",
          note="input cascode on Vbn, L 1 keeps its source pole above 50 MHz at 7 uA")
    s.fet("nfet_01v8_lvt", f"MN{tag}1", x + 300, 450, ww, wl, wnf, D=f"c{t}", G=f"g{t}", S="vss", B="vss",
          note="input device, lvt and W/L 16 keep Z low, 256 um2 for matching")
    s.fet("nfet_01v8_lvt", f"MN{tag}2C", x + 600, 150, cw2, cl2, cnf, D=drain, G="ibn", S=f"b{t}", B="vss",
          note=f"output cascode, matches MN{tag}1C, {role}")
    s.fet("nfet_01v8_lvt", f"MN{tag}2", x + 600, 450, ww, wl, wnf, D=f"b{t}", G=f"g{t}", S="vss", B="vss",
          note=f"output device, matches MN{tag}1 finger for finger")
    s.cap(f"CZ{tag}", x + 300, 750, P["cz_w"], P["cz_l"], top=znet, bottom="vss",
          note="2 pF at Z, first pole of the loop")
    s.cap(f"CL{tag}", x, 750, P["cl_w"], P["cl_l"], top=f"g{t}", bottom=sense,
          note="5 pF lead across the level shift, without it the loop keeps 18 to 25 degrees")

tw, tnf, tl = P["ta_w"], P["ta_nf"], P["ta_l"]
s.text(1500, -900, "Turnaround")
s.fet("pfet_01v8_lvt", "MPT1", 1500, -750, tw, tl, tnf, D="ta", G="tap", S="vdd", B="vdd",
      note="576 um2 for matching, wide for 0.4 V top room")
s.fet("pfet_01v8_lvt", "MPT1C", 1500, -450, P["tcas_w"], P["tcas_l"], P["tcas_nf"], D="tap", G=tgate, S="ta", B="vdd",
      note="long cascode keeps Rout at out")
s.fet("pfet_01v8_lvt", "MPT2", 1800, -750, tw, tl, tnf, D="tb", G="tap", S="vdd", B="vdd",
      note="matches MPT1")
s.fet("pfet_01v8_lvt", "MPT2C", 1800, -450, P["tcas_w"], P["tcas_l"], P["tcas_nf"], D="out", G=tgate, S="tb", B="vdd",
      note="matches MPT1C, sources into out")

s.write(sys.argv[1] if len(sys.argv) > 1 else None)
