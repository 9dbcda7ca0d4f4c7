#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# comparator.py    types out comparator.sch
# ----------------------------------------------------------------------------
import os
import sys

P = dict(
    w_in=24, l_in=2, nf_in=4,
    r_len=130,
    w_tail=4, l_tail=2,
    w_sw=2, l_sw=0.5,
    w_cap=10,
    w_st=0.5, l_st=1,
)

lines = []
label_count = [0]

def text(s, x, y, size=0.2):
    lines.append("T {%s} %d %d 0 0 %s %s {}" % (s, x, y, size, size))

def lab(x, y, net, right=True):
    label_count[0] += 1
    rot = "0 1" if right else "0 0"
    lines.append("C {devices/lab_pin.sym} %d %d %s {name=l%d sig_type=std_logic lab=%s}"
                 % (x, y, rot, label_count[0], net))

def mos(kind, name, x, y, d, g, s, b, w, l, nf, note):
    model = kind
    lines.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=%d mult=1 model=%s spiceprefix=X}"
                 % (kind, x, y, name, l, w, nf, model))
    if kind.startswith("nfet"):
        lab(x + 20, y - 30, d); lab(x - 20, y, g, False); lab(x + 20, y + 30, s); lab(x + 20, y, b)
    else:
        lab(x + 20, y - 30, s); lab(x - 20, y, g, False); lab(x + 20, y + 30, d); lab(x + 20, y, b)
    if note:
        text(note, x + 60, y - 20)

def cap(name, x, y, top, bottom, w, l, note):
    lines.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}"
                 % (x, y, name, w, l))
    lab(x, y - 30, top); lab(x, y + 30, bottom)
    if note:
        text(note, x + 40, y - 20)

def wire(name, x, y, net, femto):
    lines.append("C {devices/capa.sym} %d %d 0 0 {name=%s m=1 value=%gf}" % (x, y, name, femto))
    lab(x, y - 30, net); lab(x, y + 30, "vss")

def res(name, x, y, p, m, b, length, note):
    lines.append("C {sky130_fd_pr/res_high_po_0p35.sym} %d %d 0 0 {name=%s L=%s model=res_high_po_0p35 spiceprefix=X mult=1}"
                 % (x, y, name, length, ))
    lab(x, y - 30, p); lab(x, y + 30, m); lab(x - 20, y, b, False)
    if note:
        text(note, x + 40, y - 20)

hdr = """v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}"""
lines.append(hdr)
lines.append("""T {----------------------------------------------------------------
comparator.sch    Preamp, StrongARM latch and SR latch
----------------------------------------------------------------} -400 -900 0 0 0.4 0.4 {}""")
lines.append("T {Typed out by cells/comparator.py. Edit the script, not this file.} -400 -820 0 0 0.25 0.25 {}")

ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inm"),
         ("ipin", "cmp_en"), ("ipin", "cmp_clk"), ("opin", "cmp_out"), ("ipin", "ibn")]
for i, (sym, net) in enumerate(ports):
    lines.append("C {devices/%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (sym, -760 + 30 * i, i + 1, net))

# bias and enable
X0, Y0 = 0, -600
text("bias and enable", X0, Y0 - 150, 0.3)
mos("nfet_01v8_lvt", "MEN", X0, Y0, "ibn", "cmp_en", "bn", "vss", P["w_sw"], P["l_sw"], 1,
    "opens the 5 uA path while idle, drop under 20 mV")
mos("nfet_01v8_lvt", "MBD", X0, Y0 + 300, "bn", "bn", "vss", "vss", P["w_tail"], P["l_tail"], 1,
    "ibn diode, L 2 for mirror accuracy")
mos("nfet_01v8", "MOFF", X0 + 300, Y0 + 300, "bn", "en_b", "vss", "vss", 0.5, 0.15, 1,
    "holds the mirror off while idle")
mos("pfet_01v8", "MENP", X0 + 600, Y0, "en_b", "cmp_en", "vdd", "vdd", 1, 0.15, 1, "minimum inverter")
mos("nfet_01v8", "MENN", X0 + 600, Y0 + 300, "en_b", "cmp_en", "vss", "vss", 0.5, 0.15, 1,
    "minimum inverter")

# preamp
X1, Y1 = 1100, -600
text("preamp", X1, Y1 - 150, 0.3)
res("RLP", X1, Y1, "vdd", "pa_n", "vss", P["r_len"],
    "0.65 V drop at 5 uA, 45 um2 for 0.3% sigma")
res("RLM", X1 + 300, Y1, "vdd", "pa_p", "vss", P["r_len"], "matches RLP")
mos("nfet_01v8", "MINP", X1, Y1 + 300, "pa_n", "inp", "tail", "vss", P["w_in"], P["l_in"], P["nf_in"],
    "48 um2 for 0.5 mV sigma, weak inversion for gain")
mos("nfet_01v8", "MINM", X1 + 300, Y1 + 300, "pa_p", "inm", "tail", "vss", P["w_in"], P["l_in"], P["nf_in"],
    "matches MINP")
mos("nfet_01v8_lvt", "MT1", X1, Y1 + 600, "tail", "bn", "vss", "vss", P["w_tail"], P["l_tail"], 1,
    "tail unit, 5 uA")
mos("nfet_01v8_lvt", "MT2", X1 + 300, Y1 + 600, "tail", "bn", "vss", "vss", P["w_tail"], P["l_tail"], 1,
    "tail unit, 5 uA")

cap("CKP", X1 + 600, Y1, "pa_p", "vss", P["w_cap"], P["w_cap"],
    "200 fF holds the latch kickback on pa_p to a few mV")
cap("CKN", X1 + 600, Y1 + 300, "pa_n", "vss", P["w_cap"], P["w_cap"], "matches CKP")

# strongarm latch
X2, Y2 = 2000, -600
text("StrongARM latch", X2, Y2 - 150, 0.3)
mos("pfet_01v8", "MRP", X2, Y2, "sa_p", "cmp_clk", "vdd", "vdd", 0.5, 0.15, 1, "reset, 1 ns recharge is ample")
mos("pfet_01v8", "MRN", X2 + 300, Y2, "sa_n", "cmp_clk", "vdd", "vdd", 0.5, 0.15, 1, "reset, 1 ns recharge is ample")
mos("pfet_01v8", "MRDP", X2 + 600, Y2, "di_p", "cmp_clk", "vdd", "vdd", 0.5, 0.15, 1, "reset, 1 ns recharge is ample")
mos("pfet_01v8", "MRDN", X2 + 900, Y2, "di_n", "cmp_clk", "vdd", "vdd", 0.5, 0.15, 1, "reset, 1 ns recharge is ample")
mos("pfet_01v8", "MXP", X2, Y2 + 300, "sa_p", "sa_n", "vdd", "vdd", 1, 0.15, 1, "minimum length for speed")
mos("pfet_01v8", "MXN", X2 + 300, Y2 + 300, "sa_n", "sa_p", "vdd", "vdd", 1, 0.15, 1, "cross pair")
mos("nfet_01v8", "MLP", X2, Y2 + 600, "sa_p", "sa_n", "di_p", "vss", 1, 0.15, 1, "minimum length for speed")
mos("nfet_01v8", "MLN", X2 + 300, Y2 + 600, "sa_n", "sa_p", "di_n", "vss", 1, 0.15, 1, "cross pair")
mos("nfet_01v8", "MSP", X2, Y2 + 900, "di_p", "pa_p", "sa_tail", "vss", 4, 0.5, 1,
    "2 um2, offset divided by the preamp gain")
mos("nfet_01v8", "MSN", X2 + 300, Y2 + 900, "di_n", "pa_n", "sa_tail", "vss", 4, 0.5, 1, "matches MSP")
mos("nfet_01v8", "MST", X2 + 150, Y2 + 1200, "sa_tail", "cmp_clk", "vss", "vss", P["w_st"], P["l_st"], 1,
    "weak tail lengthens integration before regeneration")

# sr latch and output
X3, Y3 = 3400, -600
text("SR latch and output", X3, Y3 - 150, 0.3)
mos("pfet_01v8", "MIPP", X3, Y3, "set", "sa_p", "vdd", "vdd", 1, 0.15, 1, "minimum inverter")
mos("nfet_01v8", "MIPN", X3, Y3 + 300, "set", "sa_p", "vss", "vss", 0.5, 0.15, 1,
    "equal load on both latch outputs")
mos("pfet_01v8", "MINP2", X3 + 300, Y3, "reset", "sa_n", "vdd", "vdd", 1, 0.15, 1, "matches MIPP")
mos("nfet_01v8", "MINN2", X3 + 300, Y3 + 300, "reset", "sa_n", "vss", "vss", 0.5, 0.15, 1, "matches MIPN")
X4 = X3 + 800
mos("pfet_01v8", "MQP1", X4, Y3, "q_mid", "set", "vdd", "vdd", 2, 0.15, 1, "stacked, twice the width")
mos("pfet_01v8", "MQP2", X4, Y3 + 300, "latch_qb", "latch_q", "q_mid", "vdd", 2, 0.15, 1, "stacked, twice the width")
mos("nfet_01v8", "MQN1", X4 + 300, Y3 + 300, "latch_qb", "set", "vss", "vss", 0.5, 0.15, 1, "minimum")
mos("nfet_01v8", "MQN2", X4 + 300, Y3 + 600, "latch_qb", "latch_q", "vss", "vss", 0.5, 0.15, 1,
    "NOR, cleared by set, minimum")
mos("pfet_01v8", "MBP3", X4 + 600, Y3 - 300, "qb_top", "en_b", "vdd", "vdd", 2, 0.15, 1,
    "third NOR input, holds the latch cleared while idle")
mos("pfet_01v8", "MBP1", X4 + 600, Y3, "qb_mid", "reset", "qb_top", "vdd", 2, 0.15, 1, "matches MQP1")
mos("pfet_01v8", "MBP2", X4 + 600, Y3 + 300, "latch_q", "latch_qb", "qb_mid", "vdd", 2, 0.15, 1, "matches MQP2")
mos("nfet_01v8", "MBN1", X4 + 900, Y3 + 300, "latch_q", "reset", "vss", "vss", 0.5, 0.15, 1, "minimum")
mos("nfet_01v8", "MBN2", X4 + 900, Y3 + 600, "latch_q", "latch_qb", "vss", "vss", 0.5, 0.15, 1,
    "NOR, cleared by reset, minimum")
mos("nfet_01v8", "MBN3", X4 + 900, Y3 + 900, "latch_q", "en_b", "vss", "vss", 0.5, 0.15, 1,
    "clears the latch while idle, so cmp_out powers up low")
mos("pfet_01v8", "MOP", X4 + 1200, Y3, "cmp_out", "latch_qb", "vdd", "vdd", 2, 0.15, 1, "drives the logic input and wiring")
mos("nfet_01v8", "MON", X4 + 1200, Y3 + 300, "cmp_out", "latch_qb", "vss", "vss", 1, 0.15, 1,
    "output inverter")
mos("pfet_01v8", "MDP", X4 + 1500, Y3, "spare", "latch_q", "vdd", "vdd", 2, 0.15, 1, "matches MOP")
mos("nfet_01v8", "MDN", X4 + 1500, Y3 + 300, "spare", "latch_q", "vss", "vss", 1, 0.15, 1,
    "dummy inverter balances latch_q")

# Wire loads, estimated at 0.1 fF per um of minimum metal1 over routes taken
# from a floorplan of the four groups side by side. The two sides of the
# preamp and latch get equal loads, so the estimates add no offset. Nodes
# inside a stack share diffusion and carry none.
LOADS = [("bn", 2), ("en_b", 10), ("tail", 2), ("pa_p", 3), ("pa_n", 3),
         ("sa_p", 2), ("sa_n", 2), ("di_p", 1), ("di_n", 1), ("sa_tail", 1),
         ("set", 2), ("reset", 2), ("latch_q", 2), ("latch_qb", 2)]
X5, Y5 = X4 + 2000, -600
text("wire loads", X5, Y5 - 150, 0.3)
text("0.1 fF per um of metal1, routes from a floorplan of the four groups", X5, Y5 - 100)
for k, (net, femto) in enumerate(LOADS):
    wire("CW%d" % k, X5 + 200 * (k % 4), Y5 + 300 * (k // 4), net, femto)

default = os.path.join(os.path.dirname(os.path.abspath(__file__)), "comparator.sch")
open(sys.argv[1] if len(sys.argv) > 1 else default, "w").write("\n".join(lines) + "\n")
