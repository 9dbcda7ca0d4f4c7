#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_dac.py    types out trim_dac.sch
# ----------------------------------------------------------------------------
import sys
from schgen import Sheet

P = dict(us_w=4, us_l=8, uc_w=2, uc_l=1, sw_w=4, sw_l=0.5, dump_w=8, dump_l=4)

s = Sheet("trim_dac", "signed binary current trim at Z", "trim_dac.py")
for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "zp"), ("iopin", "zn"),
                  ("ipin", "trim5"), ("ipin", "trim4"), ("ipin", "trim3"), ("ipin", "trim2"),
                  ("ipin", "trim1"), ("ipin", "trim0"), ("ipin", "half"), ("ipin", "ibp")]:
    s.port(kind, net)

uw, ul, cw, cl = P["us_w"], P["us_l"], P["uc_w"], P["uc_l"]

# bias diode, three units
s.text(0, -300, "Bias diode")
s.fet("pfet_01v8", "MD", 0, -150, uw * 3, ul, 3, D="dn", G="ibp", S="vdd", B="vdd",
      note="three unit fingers, each unit a third of the reference, 0.62 uA at tt")
s.fet("pfet_01v8_lvt", "MDC", 0, 150, cw * 3, cl, 3, D="ibp", G="ibp", S="dn", B="vdd",
      note="lvt cascode, Vth step sets dn")

# sign inverter
s.text(0, 450, "Sign inverter")
s.fet("pfet_01v8", "MPI", 0, 600, 0.84, 0.15, 1, D="trim5_b", G="trim5", S="vdd", B="vdd")
s.fet("nfet_01v8", "MNI", 0, 900, 0.42, 0.15, 1, D="trim5_b", G="trim5", S="vss", B="vss")

# dump
s.text(0, 1200, "Dump")
s.fet("nfet_01v8", "MNDUMP", 0, 1350, P["dump_w"], P["dump_l"], 1, D="dump", G="dump", S="vss", B="vss",
      note="std diode holds dump near the Z level")

groups = [("trim0", 1, "w0"), ("trim1", 2, "w1"), ("trim2", 4, "w2"), ("trim3", 8, "w3"),
          ("trim4", 16, "w4"), ("half", 0, "wh")]
x0 = 600
for bit, count, node in groups:
    tag = node[1:]
    s.text(x0, -300, f"Weight {count if count else 'half'}")
    if count:
        for k in range(count):
            x = x0 + 300 * k
            s.fet("pfet_01v8", f"MU{tag}_{k}", x, -150, uw, ul, 1, D=f"u{tag}_{k}", G="ibp", S="vdd", B="vdd",
                  note="unit, 32 um2 for 1% sigma" if k == 0 else "unit")
            s.fet("pfet_01v8_lvt", f"MC{tag}_{k}", x, 150, cw, cl, 1, D=node, G="ibp", S=f"u{tag}_{k}", B="vdd",
                  note="unit cascode" if k == 0 else "")
        width = count
    else:
        s.fet("pfet_01v8", "MUh_0", x0, -450, uw, ul, 1, D="uh_m", G="ibp", S="vdd", B="vdd",
              note="two units in series give half")
        s.fet("pfet_01v8", "MUh_1", x0, -150, uw, ul, 1, D="uh_0", G="ibp", S="uh_m", B="vdd")
        s.fet("pfet_01v8_lvt", "MCh_0", x0, 150, cw, cl, 1, D=node, G="ibp", S="uh_0", B="vdd",
              note="unit cascode")
        width = 1
    # steering
    sx = x0
    sel_p, sel_n = f"selp{tag}", f"seln{tag}"
    s.fet("pfet_01v8_lvt", f"MSP{tag}", sx, 450, P["sw_w"], P["sw_l"], 1, D="zp", G=sel_p, S=node, B="vdd",
          note="to Z+")
    s.fet("pfet_01v8_lvt", f"MSN{tag}", sx + 300, 450, P["sw_w"], P["sw_l"], 1, D="zn", G=sel_n, S=node, B="vdd",
          note="to Z-")
    s.fet("pfet_01v8_lvt", f"MSD{tag}", sx + 600, 450, P["sw_w"], P["sw_l"], 1, D="dump", G=bit, S=node, B="vdd",
          note="to dump while the bit is low")
    # nand gates for the two selects
    for gate_name, other, out_net, gx in [("P", "trim5_b", sel_p, sx), ("N", "trim5", sel_n, sx + 600)]:
        s.fet("pfet_01v8", f"MG{gate_name}{tag}a", gx, 750, 0.84, 0.15, 1, D=out_net, G=bit, S="vdd", B="vdd")
        s.fet("pfet_01v8", f"MG{gate_name}{tag}b", gx + 300, 750, 0.84, 0.15, 1, D=out_net, G=other, S="vdd", B="vdd")
        s.fet("nfet_01v8", f"MG{gate_name}{tag}c", gx, 1050, 0.42, 0.15, 1, D=out_net, G=bit, S=f"n{gate_name.lower()}{tag}", B="vss")
        s.fet("nfet_01v8", f"MG{gate_name}{tag}d", gx, 1350, 0.42, 0.15, 1, D=f"n{gate_name.lower()}{tag}", G=other, S="vss", B="vss")
    x0 += 300 * max(width, 4) + 300

# Wire loads, estimated at 0.1 fF per um of minimum metal1 over routes taken
# from a floorplan of one row of unit stacks at about 6 um pitch. Nodes
# inside a stack share diffusion and carry none.
LOADS = [("w4", 10), ("w3", 5), ("w2", 3), ("w1", 2), ("w0", 2), ("wh", 2),
         ("dump", 15), ("trim5_b", 15), ("dn", 2)]
LOADS += [(f"sel{side}{tag}", 2) for tag in ["0", "1", "2", "3", "4", "h"] for side in "pn"]
s.text(x0, -300, "Wire loads")
s.text(x0, -250, "0.1 fF per um of metal1, routes from a floorplan of one unit row", 0.2)
for k, (net, femto) in enumerate(LOADS):
    s.wire(f"CW{k}", x0 + 200 * (k % 6), -150 + 300 * (k // 6), net, femto)

s.write(sys.argv[1] if len(sys.argv) > 1 else None)
