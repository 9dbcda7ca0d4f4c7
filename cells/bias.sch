v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch    bias copies and the V/R trim reference
------------------------------------------------------------} -400 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 -390 0 0 {name=p4 lab=vref}
C {devices/opin.sym} -400 -360 0 0 {name=p5 lab=ibn_fd}
C {devices/opin.sym} -400 -330 0 0 {name=p6 lab=ibp_fd}
C {devices/opin.sym} -400 -300 0 0 {name=p7 lab=ibn_sub}
C {devices/opin.sym} -400 -270 0 0 {name=p8 lab=ibp_sub}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=ibp_dac}
C {devices/opin.sym} -400 -210 0 0 {name=p10 lab=ibn_cmp}
C {devices/iopin.sym} -400 -180 0 0 {name=p11 lab=dac_force}
C {devices/iopin.sym} -400 -150 0 0 {name=p12 lab=dac_sense}
T {NMOS reference, 10 uA in two units} 0 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=6 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {unit 12/6, 5 uA near 0.2 V overdrive, 72 um2 so that ibn_fd holds the follower bandwidth} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 L=6 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {second reference unit} 340 -60 0 0 0.2 0.2 {}
T {NMOS sinks} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN3 L=6 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=pbias}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {5 uA into the PMOS reference} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MN4 L=6 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l13 lab=ibp_fd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 320 430 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l16 lab=vss}
T {5 uA from the fdccii PMOS diode} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN5 L=6 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l17 lab=ibp_sub}
C {devices/lab_pin.sym} 580 400 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 620 430 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=l20 lab=vss}
T {5 uA from the subtractor PMOS diode} 640 340 0 0 0.2 0.2 {}
T {PMOS reference and sources} 0 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP1 L=6 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 20 830 0 1 {name=l27 lab=pbias}
C {devices/lab_pin.sym} 20 800 0 1 {name=l28 lab=vdd}
T {single diode, 144 um2, Vsg near 1.3 V at ss_cold} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MP2 L=6 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 280 800 0 0 {name=l30 lab=pbias}
C {devices/lab_pin.sym} 320 830 0 1 {name=l31 lab=ibn_fd}
C {devices/lab_pin.sym} 320 800 0 1 {name=l32 lab=vdd}
T {5 uA into the fdccii NMOS diode} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MP3 L=6 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l34 lab=pbias}
C {devices/lab_pin.sym} 620 830 0 1 {name=l35 lab=ibn_sub}
C {devices/lab_pin.sym} 620 800 0 1 {name=l36 lab=vdd}
T {5 uA into the subtractor NMOS diode} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MP4 L=6 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 920 830 0 1 {name=l39 lab=ibn_cmp}
C {devices/lab_pin.sym} 920 800 0 1 {name=l40 lab=vdd}
T {5 uA into the comparator NMOS diode} 940 740 0 0 0.2 0.2 {}
T {DAC reference, vref/3 forced on RT} 0 1020 0 0 0.3 0.3 {}
T {vref/3 rather than vref/2, because ibp_dac sits only 0.43 V above vss at ss_cold
and the follower needs its Vds. dac_force and dac_sense are ports only so that the
dacref bench can break the loop. Every instance must join them.} 0 960 0 0 0.2 0.2 {}
T {Divider, three matched units from vref} 0 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1200 0 0 {name=RD1 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l53 lab=vref}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l54 lab=dt1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l55 lab=vss}
T {0p35 units, 200 kOhm each, 1.5 uA from vref} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 1200 0 0 {name=RD2 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1170 0 1 {name=l56 lab=dt1}
C {devices/lab_pin.sym} 200 1230 0 1 {name=l57 lab=dref}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1200 0 0 {name=RD3 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l59 lab=dref}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l61 lab=vss}
T {RT, five 1p41 units, 160 kOhm at tt} 800 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 1200 0 0 {name=RT1 L=137.53 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 1 {name=l62 lab=dac_force}
C {devices/lab_pin.sym} 800 1230 0 1 {name=l63 lab=rt1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l64 lab=vss}
T {1p41 tracks RX over corners within 0.7 percent, 0p35 only within 3} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1000 1200 0 0 {name=RT2 L=137.53 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l65 lab=rt1}
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l66 lab=rt2}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1200 0 0 {name=RT3 L=137.53 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l68 lab=rt2}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l69 lab=rt3}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 1200 0 0 {name=RT4 L=137.53 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l71 lab=rt3}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l72 lab=rt4}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 1200 0 0 {name=RT5 L=137.53 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l74 lab=rt4}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l76 lab=vss}
T {OTA, PMOS input} 0 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MP5 L=6 W=5.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l78 lab=pbias}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l79 lab=tail}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l80 lab=vdd}
T {tail near 1.2 uA, L 6 like MP1} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=MP6 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l81 lab=tail}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l82 lab=dref}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l83 lab=na}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l84 lab=vdd}
T {64 um2 each for 0.7 mV sigma, L 2 for loop gain} 340 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=MP7 L=2 W=32 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l85 lab=tail}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l86 lab=dac_sense}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l87 lab=fg}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1900 0 0 {name=MN7 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1870 0 1 {name=l89 lab=na}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l90 lab=na}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 320 1900 0 1 {name=l92 lab=vss}
T {long load for 0.6 mV sigma} 340 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1900 0 0 {name=MN8 L=4 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1870 0 1 {name=l93 lab=fg}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l94 lab=na}
C {devices/lab_pin.sym} 620 1930 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 620 1900 0 1 {name=l96 lab=vss}
T {Follower and compensation} 1000 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1600 0 0 {name=MN9 L=2 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 1 {name=l97 lab=ibp_dac}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l98 lab=fg}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=l99 lab=dac_force}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l100 lab=vss}
T {lvt keeps fg below the tail, wide to stay saturated at 0.13 V Vds at ss_cold} 1040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=C7 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l101 lab=fg}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l102 lab=vss}
T {0.5 pF for 63 deg or more} 1440 1540 0 0 0.2 0.2 {}
T {wire loads} 1300 -180 0 0 0.3 0.3 {}
C {devices/capa.sym} 1300 0 0 0 {name=C1 m=1 value=20f}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l41 lab=ibn_fd}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l42 lab=vss}
C {devices/capa.sym} 1500 0 0 0 {name=C2 m=1 value=20f}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l43 lab=ibp_fd}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l44 lab=vss}
C {devices/capa.sym} 1700 0 0 0 {name=C3 m=1 value=20f}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l45 lab=ibn_sub}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l46 lab=vss}
C {devices/capa.sym} 1300 300 0 0 {name=C4 m=1 value=20f}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l47 lab=ibp_sub}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l48 lab=vss}
C {devices/capa.sym} 1500 300 0 0 {name=C5 m=1 value=20f}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l49 lab=ibp_dac}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l50 lab=vss}
C {devices/capa.sym} 1700 300 0 0 {name=C6 m=1 value=20f}
C {devices/lab_pin.sym} 1700 270 0 1 {name=l51 lab=ibn_cmp}
C {devices/lab_pin.sym} 1700 330 0 1 {name=l52 lab=vss}
T {about 200 um of bias line each} 1300 -120 0 0 0.2 0.2 {}
