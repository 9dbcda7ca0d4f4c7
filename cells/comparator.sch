v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
comparator.sch    Preamp, StrongARM latch and SR latch
----------------------------------------------------------------} -400 -900 0 0 0.4 0.4 {}
T {Typed out by cells/comparator.py. Edit the script, not this file.} -400 -820 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -760 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -730 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -700 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -670 0 0 {name=p4 lab=inm}
C {devices/ipin.sym} -400 -640 0 0 {name=p5 lab=cmp_en}
C {devices/ipin.sym} -400 -610 0 0 {name=p6 lab=cmp_clk}
C {devices/opin.sym} -400 -580 0 0 {name=p7 lab=cmp_out}
C {devices/ipin.sym} -400 -550 0 0 {name=p8 lab=ibn}
T {bias and enable} 0 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -600 0 0 {name=MEN L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=cmp_en}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vss}
T {opens the 5 uA path while idle, drop under 20 mV} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MBD L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {ibn diode, L 2 for mirror accuracy} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MOFF L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l9 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {holds the mirror off while idle} 360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l14 sig_type=std_logic lab=cmp_en}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l15 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {minimum inverter} 660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l17 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l18 sig_type=std_logic lab=cmp_en}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum inverter} 660 -320 0 0 0.2 0.2 {}
T {preamp} 1100 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 -600 0 0 {name=RLP L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -630 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=l22 sig_type=std_logic lab=pa_n}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=l23 sig_type=std_logic lab=vss}
T {0.65 V drop at 5 uA, 45 um2 for 0.3% sigma} 1140 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -600 0 0 {name=RLM L=130 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -630 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -570 0 1 {name=l25 sig_type=std_logic lab=pa_p}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l26 sig_type=std_logic lab=vss}
T {matches RLP} 1440 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -300 0 0 {name=MINP L=2 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l27 sig_type=std_logic lab=pa_n}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l28 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l30 sig_type=std_logic lab=vss}
T {48 um2 for 0.5 mV sigma, weak inversion for gain} 1160 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MINM L=2 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l31 sig_type=std_logic lab=pa_p}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l32 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l34 sig_type=std_logic lab=vss}
T {matches MINP} 1460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=MT1 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l36 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l38 sig_type=std_logic lab=vss}
T {tail unit, 5 uA} 1160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MT2 L=2 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l40 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l42 sig_type=std_logic lab=vss}
T {tail unit, 5 uA} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -600 0 0 {name=CKP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -630 0 1 {name=l43 sig_type=std_logic lab=pa_p}
C {devices/lab_pin.sym} 1700 -570 0 1 {name=l44 sig_type=std_logic lab=vss}
T {200 fF holds the latch kickback on pa_p to a few mV} 1740 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -300 0 0 {name=CKN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l45 sig_type=std_logic lab=pa_n}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l46 sig_type=std_logic lab=vss}
T {matches CKP} 1740 -320 0 0 0.2 0.2 {}
T {StrongARM latch} 2000 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=MRP L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l48 sig_type=std_logic lab=cmp_clk}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=l49 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {reset, 1 ns recharge is ample} 2060 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -600 0 0 {name=MRN L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -630 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l52 sig_type=std_logic lab=cmp_clk}
C {devices/lab_pin.sym} 2320 -570 0 1 {name=l53 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 2320 -600 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {reset, 1 ns recharge is ample} 2360 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -600 0 0 {name=MRDP L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -630 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l56 sig_type=std_logic lab=cmp_clk}
C {devices/lab_pin.sym} 2620 -570 0 1 {name=l57 sig_type=std_logic lab=di_p}
C {devices/lab_pin.sym} 2620 -600 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {reset, 1 ns recharge is ample} 2660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -600 0 0 {name=MRDN L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -630 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -600 0 0 {name=l60 sig_type=std_logic lab=cmp_clk}
C {devices/lab_pin.sym} 2920 -570 0 1 {name=l61 sig_type=std_logic lab=di_n}
C {devices/lab_pin.sym} 2920 -600 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {reset, 1 ns recharge is ample} 2960 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MXP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l64 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l65 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {minimum length for speed} 2060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=MXN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l68 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l69 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {cross pair} 2360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MLP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l71 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l72 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l73 sig_type=std_logic lab=di_p}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l74 sig_type=std_logic lab=vss}
T {minimum length for speed} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MLN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l75 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l76 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l77 sig_type=std_logic lab=di_n}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l78 sig_type=std_logic lab=vss}
T {cross pair} 2360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MSP L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l79 sig_type=std_logic lab=di_p}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l80 sig_type=std_logic lab=pa_p}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l81 sig_type=std_logic lab=sa_tail}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l82 sig_type=std_logic lab=vss}
T {2 um2, offset divided by the preamp gain} 2060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 300 0 0 {name=MSN L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 270 0 1 {name=l83 sig_type=std_logic lab=di_n}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l84 sig_type=std_logic lab=pa_n}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l85 sig_type=std_logic lab=sa_tail}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l86 sig_type=std_logic lab=vss}
T {matches MSP} 2360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 600 0 0 {name=MST L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 570 0 1 {name=l87 sig_type=std_logic lab=sa_tail}
C {devices/lab_pin.sym} 2130 600 0 0 {name=l88 sig_type=std_logic lab=cmp_clk}
C {devices/lab_pin.sym} 2170 630 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2170 600 0 1 {name=l90 sig_type=std_logic lab=vss}
T {weak tail lengthens integration before regeneration} 2210 580 0 0 0.2 0.2 {}
T {SR latch and output} 3400 -750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -600 0 0 {name=MIPP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -630 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 -600 0 0 {name=l92 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 3420 -570 0 1 {name=l93 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 3420 -600 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {minimum inverter} 3460 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -300 0 0 {name=MIPN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -330 0 1 {name=l95 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 3380 -300 0 0 {name=l96 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 3420 -270 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 -300 0 1 {name=l98 sig_type=std_logic lab=vss}
T {equal load on both latch outputs} 3460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -600 0 0 {name=MINP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -630 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3680 -600 0 0 {name=l100 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 3720 -570 0 1 {name=l101 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 3720 -600 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {matches MIPP} 3760 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -300 0 0 {name=MINN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -330 0 1 {name=l103 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l104 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 3720 -270 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 -300 0 1 {name=l106 sig_type=std_logic lab=vss}
T {matches MIPN} 3760 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -600 0 0 {name=MQP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -630 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4180 -600 0 0 {name=l108 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 4220 -570 0 1 {name=l109 sig_type=std_logic lab=q_mid}
C {devices/lab_pin.sym} 4220 -600 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {stacked, twice the width} 4260 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -300 0 0 {name=MQP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -330 0 1 {name=l111 sig_type=std_logic lab=q_mid}
C {devices/lab_pin.sym} 4180 -300 0 0 {name=l112 sig_type=std_logic lab=latch_q}
C {devices/lab_pin.sym} 4220 -270 0 1 {name=l113 sig_type=std_logic lab=latch_qb}
C {devices/lab_pin.sym} 4220 -300 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {stacked, twice the width} 4260 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -300 0 0 {name=MQN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -330 0 1 {name=l115 sig_type=std_logic lab=latch_qb}
C {devices/lab_pin.sym} 4480 -300 0 0 {name=l116 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 4520 -270 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4520 -300 0 1 {name=l118 sig_type=std_logic lab=vss}
T {minimum} 4560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 0 0 0 {name=MQN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l119 sig_type=std_logic lab=latch_qb}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l120 sig_type=std_logic lab=latch_q}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l122 sig_type=std_logic lab=vss}
T {NOR, cleared by set, minimum} 4560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -900 0 0 {name=MBP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -930 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4780 -900 0 0 {name=l124 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 4820 -870 0 1 {name=l125 sig_type=std_logic lab=qb_top}
C {devices/lab_pin.sym} 4820 -900 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {third NOR input, holds the latch cleared while idle} 4860 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -600 0 0 {name=MBP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -630 0 1 {name=l127 sig_type=std_logic lab=qb_top}
C {devices/lab_pin.sym} 4780 -600 0 0 {name=l128 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 4820 -570 0 1 {name=l129 sig_type=std_logic lab=qb_mid}
C {devices/lab_pin.sym} 4820 -600 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {matches MQP1} 4860 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -300 0 0 {name=MBP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -330 0 1 {name=l131 sig_type=std_logic lab=qb_mid}
C {devices/lab_pin.sym} 4780 -300 0 0 {name=l132 sig_type=std_logic lab=latch_qb}
C {devices/lab_pin.sym} 4820 -270 0 1 {name=l133 sig_type=std_logic lab=latch_q}
C {devices/lab_pin.sym} 4820 -300 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {matches MQP2} 4860 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -300 0 0 {name=MBN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 -330 0 1 {name=l135 sig_type=std_logic lab=latch_q}
C {devices/lab_pin.sym} 5080 -300 0 0 {name=l136 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 5120 -270 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5120 -300 0 1 {name=l138 sig_type=std_logic lab=vss}
T {minimum} 5160 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 0 0 0 {name=MBN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 -30 0 1 {name=l139 sig_type=std_logic lab=latch_q}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l140 sig_type=std_logic lab=latch_qb}
C {devices/lab_pin.sym} 5120 30 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5120 0 0 1 {name=l142 sig_type=std_logic lab=vss}
T {NOR, cleared by reset, minimum} 5160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 300 0 0 {name=MBN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 270 0 1 {name=l143 sig_type=std_logic lab=latch_q}
C {devices/lab_pin.sym} 5080 300 0 0 {name=l144 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 5120 330 0 1 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5120 300 0 1 {name=l146 sig_type=std_logic lab=vss}
T {clears the latch while idle, so cmp_out powers up low} 5160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -600 0 0 {name=MOP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -630 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5380 -600 0 0 {name=l148 sig_type=std_logic lab=latch_qb}
C {devices/lab_pin.sym} 5420 -570 0 1 {name=l149 sig_type=std_logic lab=cmp_out}
C {devices/lab_pin.sym} 5420 -600 0 1 {name=l150 sig_type=std_logic lab=vdd}
T {drives the logic input and wiring} 5460 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -300 0 0 {name=MON L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -330 0 1 {name=l151 sig_type=std_logic lab=cmp_out}
C {devices/lab_pin.sym} 5380 -300 0 0 {name=l152 sig_type=std_logic lab=latch_qb}
C {devices/lab_pin.sym} 5420 -270 0 1 {name=l153 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5420 -300 0 1 {name=l154 sig_type=std_logic lab=vss}
T {output inverter} 5460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 -600 0 0 {name=MDP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 -630 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5680 -600 0 0 {name=l156 sig_type=std_logic lab=latch_q}
C {devices/lab_pin.sym} 5720 -570 0 1 {name=l157 sig_type=std_logic lab=spare}
C {devices/lab_pin.sym} 5720 -600 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {matches MOP} 5760 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5700 -300 0 0 {name=MDN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 -330 0 1 {name=l159 sig_type=std_logic lab=spare}
C {devices/lab_pin.sym} 5680 -300 0 0 {name=l160 sig_type=std_logic lab=latch_q}
C {devices/lab_pin.sym} 5720 -270 0 1 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5720 -300 0 1 {name=l162 sig_type=std_logic lab=vss}
T {dummy inverter balances latch_q} 5760 -320 0 0 0.2 0.2 {}
T {wire loads} 6200 -750 0 0 0.3 0.3 {}
T {0.1 fF per um of metal1, routes from a floorplan of the four groups} 6200 -700 0 0 0.2 0.2 {}
C {devices/capa.sym} 6200 -600 0 0 {name=CW0 m=1 value=2f}
C {devices/lab_pin.sym} 6200 -630 0 1 {name=l163 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 6200 -570 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6400 -600 0 0 {name=CW1 m=1 value=10f}
C {devices/lab_pin.sym} 6400 -630 0 1 {name=l165 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 6400 -570 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6600 -600 0 0 {name=CW2 m=1 value=2f}
C {devices/lab_pin.sym} 6600 -630 0 1 {name=l167 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 6600 -570 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6800 -600 0 0 {name=CW3 m=1 value=3f}
C {devices/lab_pin.sym} 6800 -630 0 1 {name=l169 sig_type=std_logic lab=pa_p}
C {devices/lab_pin.sym} 6800 -570 0 1 {name=l170 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6200 -300 0 0 {name=CW4 m=1 value=3f}
C {devices/lab_pin.sym} 6200 -330 0 1 {name=l171 sig_type=std_logic lab=pa_n}
C {devices/lab_pin.sym} 6200 -270 0 1 {name=l172 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6400 -300 0 0 {name=CW5 m=1 value=2f}
C {devices/lab_pin.sym} 6400 -330 0 1 {name=l173 sig_type=std_logic lab=sa_p}
C {devices/lab_pin.sym} 6400 -270 0 1 {name=l174 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6600 -300 0 0 {name=CW6 m=1 value=2f}
C {devices/lab_pin.sym} 6600 -330 0 1 {name=l175 sig_type=std_logic lab=sa_n}
C {devices/lab_pin.sym} 6600 -270 0 1 {name=l176 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6800 -300 0 0 {name=CW7 m=1 value=1f}
C {devices/lab_pin.sym} 6800 -330 0 1 {name=l177 sig_type=std_logic lab=di_p}
C {devices/lab_pin.sym} 6800 -270 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6200 0 0 0 {name=CW8 m=1 value=1f}
C {devices/lab_pin.sym} 6200 -30 0 1 {name=l179 sig_type=std_logic lab=di_n}
C {devices/lab_pin.sym} 6200 30 0 1 {name=l180 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6400 0 0 0 {name=CW9 m=1 value=1f}
C {devices/lab_pin.sym} 6400 -30 0 1 {name=l181 sig_type=std_logic lab=sa_tail}
C {devices/lab_pin.sym} 6400 30 0 1 {name=l182 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6600 0 0 0 {name=CW10 m=1 value=2f}
C {devices/lab_pin.sym} 6600 -30 0 1 {name=l183 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 6600 30 0 1 {name=l184 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6800 0 0 0 {name=CW11 m=1 value=2f}
C {devices/lab_pin.sym} 6800 -30 0 1 {name=l185 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 6800 30 0 1 {name=l186 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6200 300 0 0 {name=CW12 m=1 value=2f}
C {devices/lab_pin.sym} 6200 270 0 1 {name=l187 sig_type=std_logic lab=latch_q}
C {devices/lab_pin.sym} 6200 330 0 1 {name=l188 sig_type=std_logic lab=vss}
C {devices/capa.sym} 6400 300 0 0 {name=CW13 m=1 value=2f}
C {devices/lab_pin.sym} 6400 270 0 1 {name=l189 sig_type=std_logic lab=latch_qb}
C {devices/lab_pin.sym} 6400 330 0 1 {name=l190 sig_type=std_logic lab=vss}
