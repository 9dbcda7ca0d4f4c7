v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
subtractor.sch    Z+ minus Z- current into out
----------------------------------------------------------------} -400 -500 0 0 0.4 0.4 {}
T {Typed out by cells/subtractor.py. Edit the script, not this file.} -400 -420 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -350 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=zp}
C {devices/ipin.sym} -400 -290 0 0 {name=p4 lab=zn}
C {devices/ipin.sym} -400 -260 0 0 {name=p5 lab=zsp}
C {devices/ipin.sym} -400 -230 0 0 {name=p6 lab=zsn}
C {devices/opin.sym} -400 -200 0 0 {name=p7 lab=out}
C {devices/ipin.sym} -400 -170 0 0 {name=p8 lab=ibn}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=ibp}
T {Bias} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MPD L=2 W=15.99 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {5 uA unit, W/L 8, three fingers so that I_B keeps its finger width} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MPDC L=2 W=15.99 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {cascode unit} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 450 0 0 {name=RP1 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 420 0 1 {name=l9 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 0 480 0 1 {name=l10 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} -20 450 0 0 {name=l11 sig_type=std_logic lab=vss}
T {first drop, turnaround cascode gates} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 750 0 0 {name=RP2 L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 720 0 1 {name=l12 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 0 780 0 1 {name=l13 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} -20 750 0 0 {name=l14 sig_type=std_logic lab=vss}
T {second drop, source cascode gates} 60 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 450 0 0 {name=RN L=70 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 420 0 1 {name=l15 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 300 480 0 1 {name=l16 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 280 450 0 0 {name=l17 sig_type=std_logic lab=vss}
T {drop sets the Z mirror cascode gates} 360 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 750 0 0 {name=MNB L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 1 {name=l18 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 280 750 0 0 {name=l19 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 320 780 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 750 0 1 {name=l21 sig_type=std_logic lab=vss}
T {lvt diode, tracks the cascodes and sets the level-shift sinks} 360 730 0 0 0.2 0.2 {}
T {Cascode sources I_B} 600 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -150 0 0 {name=MPSP L=2 W=85.28 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l23 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l24 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {16/3 of the unit, 26.7 uA, about 3 uA over the largest Z swing at ff_cold} 660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 150 0 0 {name=MPSPC L=2 W=85.28 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l26 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 580 150 0 0 {name=l27 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 620 180 0 1 {name=l28 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 620 150 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {cascode at the unit's current density} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -150 0 0 {name=MPSN L=2 W=85.28 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l31 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l32 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {16/3 of the unit, 26.7 uA, about 3 uA over the largest Z swing at ff_cold} 960 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 150 0 0 {name=MPSNC L=2 W=85.28 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 1 {name=l34 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 880 150 0 0 {name=l35 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 920 180 0 1 {name=l36 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 920 150 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {cascode at the unit's current density} 960 130 0 0 0.2 0.2 {}
T {Z+ mirror} 1500 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 150 0 0 {name=MNPF L=1 W=64 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l39 sig_type=std_logic lab=zsp}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l40 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l41 sig_type=std_logic lab=vss}
T {level shift, wide lvt for a low Vgs, keeps Z near 1.2 V at ss_cold} 1560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 450 0 0 {name=MNPS L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l42 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l43 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l45 sig_type=std_logic lab=vss}
T {5 uA level-shift sink, copy of MNB} 1560 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 150 0 0 {name=MNP1C L=1 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l46 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l47 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l48 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l49 sig_type=std_logic lab=vss}
T {input cascode on Vbn, L 1 keeps its source pole above 50 MHz at 7 uA} 1860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 450 0 0 {name=MNP1 L=4 W=64 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l50 sig_type=std_logic lab=cp}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l51 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l53 sig_type=std_logic lab=vss}
T {input device, lvt and W/L 16 keep Z low, 256 um2 for matching} 1860 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 150 0 0 {name=MNP2C L=1 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l54 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l55 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l56 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l57 sig_type=std_logic lab=vss}
T {output cascode, matches MNP1C, into the turnaround} 2160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 450 0 0 {name=MNP2 L=4 W=64 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l58 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 2080 450 0 0 {name=l59 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l61 sig_type=std_logic lab=vss}
T {output device, matches MNP1 finger for finger} 2160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 750 0 0 {name=CZP model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 720 0 1 {name=l62 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1800 780 0 1 {name=l63 sig_type=std_logic lab=vss}
T {2 pF at Z, first pole of the loop} 1860 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 750 0 0 {name=CLP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 720 0 1 {name=l64 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1500 780 0 1 {name=l65 sig_type=std_logic lab=zsp}
T {5 pF lead across the level shift, without it the loop keeps 18 to 25 degrees} 1560 730 0 0 0.2 0.2 {}
T {Z- mirror} 2700 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 150 0 0 {name=MNNF L=1 W=64 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 120 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 150 0 0 {name=l67 sig_type=std_logic lab=zsn}
C {devices/lab_pin.sym} 2720 180 0 1 {name=l68 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2720 150 0 1 {name=l69 sig_type=std_logic lab=vss}
T {level shift, wide lvt for a low Vgs, keeps Z near 1.2 V at ss_cold} 2760 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 450 0 0 {name=MNNS L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 420 0 1 {name=l70 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2680 450 0 0 {name=l71 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 2720 480 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 450 0 1 {name=l73 sig_type=std_logic lab=vss}
T {5 uA level-shift sink, copy of MNB} 2760 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 150 0 0 {name=MNN1C L=1 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 120 0 1 {name=l74 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 2980 150 0 0 {name=l75 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 3020 180 0 1 {name=l76 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 3020 150 0 1 {name=l77 sig_type=std_logic lab=vss}
T {input cascode on Vbn, L 1 keeps its source pole above 50 MHz at 7 uA} 3060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 450 0 0 {name=MNN1 L=4 W=64 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 420 0 1 {name=l78 sig_type=std_logic lab=cn}
C {devices/lab_pin.sym} 2980 450 0 0 {name=l79 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 3020 480 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 450 0 1 {name=l81 sig_type=std_logic lab=vss}
T {input device, lvt and W/L 16 keep Z low, 256 um2 for matching} 3060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 150 0 0 {name=MNN2C L=1 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 120 0 1 {name=l82 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3280 150 0 0 {name=l83 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 3320 180 0 1 {name=l84 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 3320 150 0 1 {name=l85 sig_type=std_logic lab=vss}
T {output cascode, matches MNN1C, sinks from out} 3360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 450 0 0 {name=MNN2 L=4 W=64 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 420 0 1 {name=l86 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 3280 450 0 0 {name=l87 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 3320 480 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 450 0 1 {name=l89 sig_type=std_logic lab=vss}
T {output device, matches MNN1 finger for finger} 3360 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 750 0 0 {name=CZN model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 720 0 1 {name=l90 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 3000 780 0 1 {name=l91 sig_type=std_logic lab=vss}
T {2 pF at Z, first pole of the loop} 3060 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 750 0 0 {name=CLN model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 720 0 1 {name=l92 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2700 780 0 1 {name=l93 sig_type=std_logic lab=zsn}
T {5 pF lead across the level shift, without it the loop keeps 18 to 25 degrees} 2760 730 0 0 0.2 0.2 {}
T {Turnaround} 1500 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -750 0 0 {name=MPT1 L=3 W=192 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -780 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -750 0 0 {name=l95 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1520 -720 0 1 {name=l96 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1520 -750 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {576 um2 for matching, wide for 0.4 V top room} 1560 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -450 0 0 {name=MPT1C L=2 W=384 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -480 0 1 {name=l98 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 1480 -450 0 0 {name=l99 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1520 -420 0 1 {name=l100 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {long cascode keeps Rout at out} 1560 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -750 0 0 {name=MPT2 L=3 W=192 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -780 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -750 0 0 {name=l103 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1820 -720 0 1 {name=l104 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1820 -750 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {matches MPT1} 1860 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -450 0 0 {name=MPT2C L=2 W=384 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -480 0 1 {name=l106 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 1780 -450 0 0 {name=l107 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l108 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {matches MPT1C, sources into out} 1860 -470 0 0 0.2 0.2 {}
