v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
fdccii.sch    FDCCII core, class-AB X and Z
----------------------------------------------------------------} -600 -2300 0 0 0.5 0.5 {}
T {Typed out by cells/fdccii.py. Edit the script, not this file.} -600 -2200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -1900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -1870 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -1840 0 0 {name=p3 lab=yp}
C {devices/ipin.sym} -600 -1810 0 0 {name=p4 lab=yn}
C {devices/iopin.sym} -600 -1780 0 0 {name=p5 lab=xp}
C {devices/iopin.sym} -600 -1750 0 0 {name=p6 lab=xn}
C {devices/ipin.sym} -600 -1720 0 0 {name=p7 lab=sp}
C {devices/ipin.sym} -600 -1690 0 0 {name=p8 lab=sn}
C {devices/opin.sym} -600 -1660 0 0 {name=p9 lab=zp}
C {devices/opin.sym} -600 -1630 0 0 {name=p10 lab=zn}
C {devices/ipin.sym} -600 -1600 0 0 {name=p11 lab=ibn}
C {devices/ipin.sym} -600 -1570 0 0 {name=p12 lab=ibp}
T {Bias} 0 -1900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1700 0 0 {name=MB1 L=6 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1730 0 1 {name=l1 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} -20 -1700 0 0 {name=l2 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 20 -1670 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -1700 0 1 {name=l4 sig_type=std_logic lab=vss}
T {5 uA input diode, L 6 like every ibn mirror} 40 -1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -1700 0 0 {name=MB2 L=4 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -1670 0 1 {name=l5 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 320 -1700 0 0 {name=l6 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 360 -1730 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -1700 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {5 uA input diode, L 4 limits ibp gate load} 380 -1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -1700 0 0 {name=MB3 L=6 W=30 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -1730 0 1 {name=l9 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 660 -1700 0 0 {name=l10 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 700 -1670 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -1700 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1.25 uA sink for the pcasc branch} 720 -1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -1700 0 0 {name=MB4 L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 -1670 0 1 {name=l13 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1000 -1700 0 0 {name=l14 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1040 -1730 0 1 {name=l15 sig_type=std_logic lab=pstack}
C {devices/lab_pin.sym} 1040 -1700 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {pcasc diode at the current density of M14} 1060 -1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -1700 0 0 {name=MB10 L=4.2 W=0.65 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -1670 0 1 {name=l17 sig_type=std_logic lab=pstack}
C {devices/lab_pin.sym} 1340 -1700 0 0 {name=l18 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1380 -1730 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -1700 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {triode, sets the Vsd of M12 and M13} 1400 -1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -1700 0 0 {name=MB11 L=6 W=30 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -1730 0 1 {name=l21 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 1680 -1700 0 0 {name=l22 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 1720 -1670 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -1700 0 1 {name=l24 sig_type=std_logic lab=vss}
T {1.25 uA sink for the pfold branch} 1740 -1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1400 0 0 {name=MB12 L=2 W=13 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -1370 0 1 {name=l25 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=l26 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 20 -1430 0 1 {name=l27 sig_type=std_logic lab=fstack}
C {devices/lab_pin.sym} 20 -1400 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {pfold diode at the current density of M7} 40 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -1400 0 0 {name=MB13 L=2.8 W=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -1370 0 1 {name=l29 sig_type=std_logic lab=fstack}
C {devices/lab_pin.sym} 320 -1400 0 0 {name=l30 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 360 -1430 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -1400 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {triode, sets the Vsd of M4 and M5, short to leave M7 room at ff and 105 C} 380 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -1400 0 0 {name=MB14 L=4 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -1370 0 1 {name=l33 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 660 -1400 0 0 {name=l34 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 700 -1430 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -1400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1.3 uA into the nsink diode, a copy of MB5} 720 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -1400 0 0 {name=MB15 L=2 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -1430 0 1 {name=l37 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1000 -1400 0 0 {name=l38 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1040 -1370 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 -1400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {small diode, so psource and preturn start with ibp, not after the L 6 ibn line} 1060 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -1400 0 0 {name=MB16 L=2 W=15 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -1430 0 1 {name=l41 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} 1340 -1400 0 0 {name=l42 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 1380 -1370 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -1400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {4.5 uA sink for the psource diode at tt, 3.4 times MB15 at L 2} 1400 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -1400 0 0 {name=MB17 L=8 W=110 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -1370 0 1 {name=l45 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} 1680 -1400 0 0 {name=l46 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} 1720 -1430 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -1400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {psource diode at the current density of M4} 1740 -1355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -1100 0 0 {name=MB18 L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l49 sig_type=std_logic lab=preturn}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l50 sig_type=std_logic lab=nsink}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -1100 0 1 {name=l52 sig_type=std_logic lab=vss}
T {2.9 uA sink for the preturn diode at tt} 40 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 -1100 0 0 {name=MB19 L=6 W=33 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -1070 0 1 {name=l53 sig_type=std_logic lab=preturn}
C {devices/lab_pin.sym} 320 -1100 0 0 {name=l54 sig_type=std_logic lab=preturn}
C {devices/lab_pin.sym} 360 -1130 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -1100 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {preturn diode at the current density of M26} 380 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -1100 0 0 {name=MB5 L=4 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -1070 0 1 {name=l57 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 660 -1100 0 0 {name=l58 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 700 -1130 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -1100 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {1.25 uA source for the ncasc diode} 720 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -1100 0 0 {name=MB6 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -1130 0 1 {name=l61 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1000 -1100 0 0 {name=l62 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1040 -1070 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 -1100 0 1 {name=l64 sig_type=std_logic lab=vss}
T {weak diode, Vgs of M18 plus about 0.35 V} 1060 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -1100 0 0 {name=MB7 L=4 W=50 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -1070 0 1 {name=l65 sig_type=std_logic lab=class_ab}
C {devices/lab_pin.sym} 1340 -1100 0 0 {name=l66 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1380 -1130 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -1100 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {3.1 uA into the translinear stack} 1400 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -1100 0 0 {name=MB8 L=2.5 W=1.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -1130 0 1 {name=l69 sig_type=std_logic lab=class_ab}
C {devices/lab_pin.sym} 1680 -1100 0 0 {name=l70 sig_type=std_logic lab=class_ab}
C {devices/lab_pin.sym} 1720 -1070 0 1 {name=l71 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 1720 -1100 0 1 {name=l72 sig_type=std_logic lab=vss}
T {stack top, matches M21} 1740 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MB9 L=4.6 W=2.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l73 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l74 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l76 sig_type=std_logic lab=vss}
T {stack bottom, quarter of M16 at quarter current} 40 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -800 0 0 {name=C2 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -830 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -770 0 1 {name=l78 sig_type=std_logic lab=ncasc}
T {1.5 pF to vdd, MB6 settles it fast} 380 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 -800 0 0 {name=C3 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -830 0 1 {name=l79 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 680 -770 0 1 {name=l80 sig_type=std_logic lab=vss}
T {1.5 pF to vss, MB4 settles it fast} 720 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -800 0 0 {name=C5 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -830 0 1 {name=l81 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 1020 -770 0 1 {name=l82 sig_type=std_logic lab=vss}
T {1.5 pF to vss, MB12 settles it fast} 1060 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -800 0 0 {name=C4 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -830 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -770 0 1 {name=l84 sig_type=std_logic lab=class_ab}
T {1.5 pF to vdd, the stack settles it fast} 1400 -755 0 0 0.2 0.2 {}
T {Follower for yp} 0 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M1_p L=0.5 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l85 sig_type=std_logic lab=fold_s_p}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l86 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l87 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l88 sig_type=std_logic lab=vss}
T {sense input, lvt, 40 um2 for offset, short L for a small gate load on X} 40 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -300 0 0 {name=M2_p L=0.5 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -330 0 1 {name=l89 sig_type=std_logic lab=fold_y_p}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l90 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 360 -270 0 1 {name=l91 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l92 sig_type=std_logic lab=vss}
T {matches M1} 380 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -300 0 0 {name=M3_p L=6 W=336 nf=28 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l93 sig_type=std_logic lab=tail_p}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l94 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -300 0 1 {name=l96 sig_type=std_logic lab=vss}
T {13.5 uA tail, L 6 holds the pair gm over common mode} 720 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -300 0 0 {name=M4_p L=8 W=242 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 -270 0 1 {name=l97 sig_type=std_logic lab=fold_s_p}
C {devices/lab_pin.sym} 1000 -300 0 0 {name=l98 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {9.7 uA fold source at tt, L 8 at about the former W/L halves its mismatch current, lvt for a small Cgd on the fold node} 1060 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -300 0 0 {name=M5_p L=8 W=242 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -270 0 1 {name=l101 sig_type=std_logic lab=fold_y_p}
C {devices/lab_pin.sym} 1340 -300 0 0 {name=l102 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} 1380 -330 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -300 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {matches M4} 1400 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=M6_p L=3 W=24 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l105 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l106 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l107 sig_type=std_logic lab=fold_s_p}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {fold cascode, L 3 for gain} 1740 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M7_p L=3 W=24 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l109 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l110 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l111 sig_type=std_logic lab=fold_y_p}
C {devices/lab_pin.sym} 20 0 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {matches M6} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=M8_p L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l113 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} 320 0 0 0 {name=l114 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 360 30 0 1 {name=l115 sig_type=std_logic lab=mirror_s_p}
C {devices/lab_pin.sym} 360 0 0 1 {name=l116 sig_type=std_logic lab=vss}
T {wide-swing mirror cascode} 380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M9_p L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l117 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 660 0 0 0 {name=l118 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 700 30 0 1 {name=l119 sig_type=std_logic lab=comp_p}
C {devices/lab_pin.sym} 700 0 0 1 {name=l120 sig_type=std_logic lab=vss}
T {matches M8} 720 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=M10_p L=12 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l121 sig_type=std_logic lab=mirror_s_p}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l122 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l124 sig_type=std_logic lab=vss}
T {3.1 uA mirror at tt, W/L 1/4 for a low gm/Id against the common-mode drift of the offset} 1060 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=M11_p L=12 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l125 sig_type=std_logic lab=comp_p}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l126 sig_type=std_logic lab=mirror_p}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l128 sig_type=std_logic lab=vss}
T {matches M10} 1400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=M12_p L=3.5 W=20.4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l129 sig_type=std_logic lab=xtop_p}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l130 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {X pull-up, 71 um2 at gm/Id 8 or less, W/L 5.8 holds drive under the M7 and M27 limit near cut-off with a light drive load} 1740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M13_p L=3.5 W=20.4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l133 sig_type=std_logic lab=ztop_p}
C {devices/lab_pin.sym} -20 300 0 0 {name=l134 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 20 270 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 300 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {Z copy of M12} 40 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 300 0 0 {name=M14_p L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 330 0 1 {name=l137 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 320 300 0 0 {name=l138 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 360 270 0 1 {name=l139 sig_type=std_logic lab=xtop_p}
C {devices/lab_pin.sym} 360 300 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {X cascode, L 1 for output resistance} 380 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 300 0 0 {name=M15_p L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 330 0 1 {name=l141 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 660 300 0 0 {name=l142 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 700 270 0 1 {name=l143 sig_type=std_logic lab=ztop_p}
C {devices/lab_pin.sym} 700 300 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {Z cascode, holds M13 at the Vds of M12} 720 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 300 0 0 {name=M16_p L=4.6 W=11 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l145 sig_type=std_logic lab=xbot_p}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l146 sig_type=std_logic lab=pull_p}
C {devices/lab_pin.sym} 1040 330 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l148 sig_type=std_logic lab=vss}
T {X pull-down, 50 um2 at gm/Id 10} 1060 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 300 0 0 {name=M17_p L=4.6 W=11 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l149 sig_type=std_logic lab=zbot_p}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l150 sig_type=std_logic lab=pull_p}
C {devices/lab_pin.sym} 1380 330 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 300 0 1 {name=l152 sig_type=std_logic lab=vss}
T {Z copy of M16} 1400 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M18_p L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l153 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l154 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l155 sig_type=std_logic lab=xbot_p}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l156 sig_type=std_logic lab=vss}
T {X cascode} 1740 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M19_p L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l157 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l158 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 20 630 0 1 {name=l159 sig_type=std_logic lab=zbot_p}
C {devices/lab_pin.sym} 20 600 0 1 {name=l160 sig_type=std_logic lab=vss}
T {Z cascode, holds M17 at the Vds of M16} 40 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 600 0 0 {name=M20_p L=3.5 W=5.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 630 0 1 {name=l161 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 320 600 0 0 {name=l162 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 360 570 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 600 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {quarter of M12, senses the pull-up current} 380 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 600 0 0 {name=M21_p L=2.5 W=1.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 600 0 0 {name=l166 sig_type=std_logic lab=class_ab}
C {devices/lab_pin.sym} 700 630 0 1 {name=l167 sig_type=std_logic lab=pull_p}
C {devices/lab_pin.sym} 700 600 0 1 {name=l168 sig_type=std_logic lab=vss}
T {translinear follower, matches MB8} 720 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 600 0 0 {name=M22_p L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 570 0 1 {name=l169 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l170 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 1040 630 0 1 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 600 0 1 {name=l172 sig_type=std_logic lab=vss}
T {sense mirror} 1060 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 600 0 0 {name=M23_p L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 570 0 1 {name=l173 sig_type=std_logic lab=pull_p}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l174 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 1380 630 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 600 0 1 {name=l176 sig_type=std_logic lab=vss}
T {matches M22} 1400 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=M24_p L=1 W=44 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l177 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l178 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l179 sig_type=std_logic lab=buffer_p}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l180 sig_type=std_logic lab=vss}
T {buffer for C1 and C10, gm 1.4 times the pair gm} 1740 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M25_p L=6 W=274 nf=26 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l181 sig_type=std_logic lab=buffer_p}
C {devices/lab_pin.sym} -20 900 0 0 {name=l182 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 20 930 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l184 sig_type=std_logic lab=vss}
T {11.3 uA buffer bias at tt, 0.7 uA under M26 on both sides alike} 40 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 900 0 0 {name=M26_p L=6 W=143 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 930 0 1 {name=l185 sig_type=std_logic lab=feed_p}
C {devices/lab_pin.sym} 320 900 0 0 {name=l186 sig_type=std_logic lab=preturn}
C {devices/lab_pin.sym} 360 870 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 900 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {returns the buffer current to drive, standard Vt and L 6 halve its mismatch current} 380 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 900 0 0 {name=M27_p L=3 W=176 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 930 0 1 {name=l189 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 660 900 0 0 {name=l190 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 700 870 0 1 {name=l191 sig_type=std_logic lab=feed_p}
C {devices/lab_pin.sym} 700 900 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {cascode for M26} 720 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 900 0 0 {name=C1_p model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l193 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l194 sig_type=std_logic lab=buffer_p}
T {3.2 pF compensation from own X, sized with C10 for loop_pm at ss_cold DM and ff_cold CM} 1060 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 900 0 0 {name=C10_p model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 870 0 1 {name=l195 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1360 930 0 1 {name=l196 sig_type=std_logic lab=buffer_p}
T {1.5 pF from the other X, C1 less C10 acts in differential mode} 1400 945 0 0 0.2 0.2 {}
T {Follower for yn} 0 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M1_n L=0.5 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l197 sig_type=std_logic lab=fold_s_n}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l198 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l199 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l200 sig_type=std_logic lab=vss}
T {sense input, lvt, 40 um2 for offset, short L for a small gate load on X} 40 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 1200 0 0 {name=M2_n L=0.5 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 1170 0 1 {name=l201 sig_type=std_logic lab=fold_y_n}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l202 sig_type=std_logic lab=yn}
C {devices/lab_pin.sym} 360 1230 0 1 {name=l203 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 360 1200 0 1 {name=l204 sig_type=std_logic lab=vss}
T {matches M1} 380 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1200 0 0 {name=M3_n L=6 W=336 nf=28 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1170 0 1 {name=l205 sig_type=std_logic lab=tail_n}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l206 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 700 1230 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 1200 0 1 {name=l208 sig_type=std_logic lab=vss}
T {13.5 uA tail, L 6 holds the pair gm over common mode} 720 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 1200 0 0 {name=M4_n L=8 W=242 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 1230 0 1 {name=l209 sig_type=std_logic lab=fold_s_n}
C {devices/lab_pin.sym} 1000 1200 0 0 {name=l210 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} 1040 1170 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 1200 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {9.7 uA fold source at tt, L 8 at about the former W/L halves its mismatch current, lvt for a small Cgd on the fold node} 1060 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1200 0 0 {name=M5_n L=8 W=242 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1230 0 1 {name=l213 sig_type=std_logic lab=fold_y_n}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l214 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} 1380 1170 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 1200 0 1 {name=l216 sig_type=std_logic lab=vdd}
T {matches M4} 1400 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1200 0 0 {name=M6_n L=3 W=24 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1230 0 1 {name=l217 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l218 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 1720 1170 0 1 {name=l219 sig_type=std_logic lab=fold_s_n}
C {devices/lab_pin.sym} 1720 1200 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {fold cascode, L 3 for gain} 1740 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=M7_n L=3 W=24 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l221 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l222 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l223 sig_type=std_logic lab=fold_y_n}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {matches M6} 40 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1500 0 0 {name=M8_n L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1470 0 1 {name=l225 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l226 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 360 1530 0 1 {name=l227 sig_type=std_logic lab=mirror_s_n}
C {devices/lab_pin.sym} 360 1500 0 1 {name=l228 sig_type=std_logic lab=vss}
T {wide-swing mirror cascode} 380 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1500 0 0 {name=M9_n L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1470 0 1 {name=l229 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 660 1500 0 0 {name=l230 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 700 1530 0 1 {name=l231 sig_type=std_logic lab=comp_n}
C {devices/lab_pin.sym} 700 1500 0 1 {name=l232 sig_type=std_logic lab=vss}
T {matches M8} 720 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1500 0 0 {name=M10_n L=12 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1470 0 1 {name=l233 sig_type=std_logic lab=mirror_s_n}
C {devices/lab_pin.sym} 1000 1500 0 0 {name=l234 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 1040 1530 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 1500 0 1 {name=l236 sig_type=std_logic lab=vss}
T {3.1 uA mirror at tt, W/L 1/4 for a low gm/Id against the common-mode drift of the offset} 1060 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1500 0 0 {name=M11_n L=12 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1470 0 1 {name=l237 sig_type=std_logic lab=comp_n}
C {devices/lab_pin.sym} 1340 1500 0 0 {name=l238 sig_type=std_logic lab=mirror_n}
C {devices/lab_pin.sym} 1380 1530 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1500 0 1 {name=l240 sig_type=std_logic lab=vss}
T {matches M10} 1400 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1500 0 0 {name=M12_n L=3.5 W=20.4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1530 0 1 {name=l241 sig_type=std_logic lab=xtop_n}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l242 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 1500 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {X pull-up, 71 um2 at gm/Id 8 or less, W/L 5.8 holds drive under the M7 and M27 limit near cut-off with a light drive load} 1740 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=M13_n L=3.5 W=20.4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l245 sig_type=std_logic lab=ztop_n}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l246 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {Z copy of M12} 40 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1800 0 0 {name=M14_n L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 1830 0 1 {name=l249 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l250 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 360 1770 0 1 {name=l251 sig_type=std_logic lab=xtop_n}
C {devices/lab_pin.sym} 360 1800 0 1 {name=l252 sig_type=std_logic lab=vdd}
T {X cascode, L 1 for output resistance} 380 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1800 0 0 {name=M15_n L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1830 0 1 {name=l253 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 660 1800 0 0 {name=l254 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 700 1770 0 1 {name=l255 sig_type=std_logic lab=ztop_n}
C {devices/lab_pin.sym} 700 1800 0 1 {name=l256 sig_type=std_logic lab=vdd}
T {Z cascode, holds M13 at the Vds of M12} 720 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1800 0 0 {name=M16_n L=4.6 W=11 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1770 0 1 {name=l257 sig_type=std_logic lab=xbot_n}
C {devices/lab_pin.sym} 1000 1800 0 0 {name=l258 sig_type=std_logic lab=pull_n}
C {devices/lab_pin.sym} 1040 1830 0 1 {name=l259 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 1800 0 1 {name=l260 sig_type=std_logic lab=vss}
T {X pull-down, 50 um2 at gm/Id 10} 1060 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1800 0 0 {name=M17_n L=4.6 W=11 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1770 0 1 {name=l261 sig_type=std_logic lab=zbot_n}
C {devices/lab_pin.sym} 1340 1800 0 0 {name=l262 sig_type=std_logic lab=pull_n}
C {devices/lab_pin.sym} 1380 1830 0 1 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 1800 0 1 {name=l264 sig_type=std_logic lab=vss}
T {Z copy of M16} 1400 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1800 0 0 {name=M18_n L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1770 0 1 {name=l265 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1680 1800 0 0 {name=l266 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1720 1830 0 1 {name=l267 sig_type=std_logic lab=xbot_n}
C {devices/lab_pin.sym} 1720 1800 0 1 {name=l268 sig_type=std_logic lab=vss}
T {X cascode} 1740 1845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M19_n L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l269 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l270 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l271 sig_type=std_logic lab=zbot_n}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l272 sig_type=std_logic lab=vss}
T {Z cascode, holds M17 at the Vds of M16} 40 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 2100 0 0 {name=M20_n L=3.5 W=5.1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 2130 0 1 {name=l273 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l274 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 360 2070 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 2100 0 1 {name=l276 sig_type=std_logic lab=vdd}
T {quarter of M12, senses the pull-up current} 380 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 2100 0 0 {name=M21_n L=2.5 W=1.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 2070 0 1 {name=l277 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 2100 0 0 {name=l278 sig_type=std_logic lab=class_ab}
C {devices/lab_pin.sym} 700 2130 0 1 {name=l279 sig_type=std_logic lab=pull_n}
C {devices/lab_pin.sym} 700 2100 0 1 {name=l280 sig_type=std_logic lab=vss}
T {translinear follower, matches MB8} 720 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2100 0 0 {name=M22_n L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2070 0 1 {name=l281 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1000 2100 0 0 {name=l282 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1040 2130 0 1 {name=l283 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 2100 0 1 {name=l284 sig_type=std_logic lab=vss}
T {sense mirror} 1060 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2100 0 0 {name=M23_n L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2070 0 1 {name=l285 sig_type=std_logic lab=pull_n}
C {devices/lab_pin.sym} 1340 2100 0 0 {name=l286 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1380 2130 0 1 {name=l287 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 2100 0 1 {name=l288 sig_type=std_logic lab=vss}
T {matches M22} 1400 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2100 0 0 {name=M24_n L=1 W=44 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2070 0 1 {name=l289 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 1680 2100 0 0 {name=l290 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1720 2130 0 1 {name=l291 sig_type=std_logic lab=buffer_n}
C {devices/lab_pin.sym} 1720 2100 0 1 {name=l292 sig_type=std_logic lab=vss}
T {buffer for C1 and C10, gm 1.4 times the pair gm} 1740 2145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M25_n L=6 W=274 nf=26 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l293 sig_type=std_logic lab=buffer_n}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l294 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l295 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l296 sig_type=std_logic lab=vss}
T {11.3 uA buffer bias at tt, 0.7 uA under M26 on both sides alike} 40 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 2400 0 0 {name=M26_n L=6 W=143 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2430 0 1 {name=l297 sig_type=std_logic lab=feed_n}
C {devices/lab_pin.sym} 320 2400 0 0 {name=l298 sig_type=std_logic lab=preturn}
C {devices/lab_pin.sym} 360 2370 0 1 {name=l299 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 2400 0 1 {name=l300 sig_type=std_logic lab=vdd}
T {returns the buffer current to drive, standard Vt and L 6 halve its mismatch current} 380 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 2400 0 0 {name=M27_n L=3 W=176 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 2430 0 1 {name=l301 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 660 2400 0 0 {name=l302 sig_type=std_logic lab=pfold}
C {devices/lab_pin.sym} 700 2370 0 1 {name=l303 sig_type=std_logic lab=feed_n}
C {devices/lab_pin.sym} 700 2400 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {cascode for M26} 720 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 2400 0 0 {name=C1_n model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2370 0 1 {name=l305 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1020 2430 0 1 {name=l306 sig_type=std_logic lab=buffer_n}
T {3.2 pF compensation from own X, sized with C10 for loop_pm at ss_cold DM and ff_cold CM} 1060 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 2400 0 0 {name=C10_n model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 2370 0 1 {name=l307 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1360 2430 0 1 {name=l308 sig_type=std_logic lab=buffer_n}
T {1.5 pF from the other X, C1 less C10 acts in differential mode} 1400 2445 0 0 0.2 0.2 {}
