v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch    bench current into plain 5 uA copies
------------------------------------------------------------} -400 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 -390 0 0 {name=p4 lab=ibn_fd}
C {devices/opin.sym} -400 -360 0 0 {name=p5 lab=ibp_fd}
C {devices/opin.sym} -400 -330 0 0 {name=p6 lab=ibn_sub}
C {devices/opin.sym} -400 -300 0 0 {name=p7 lab=ibp_sub}
C {devices/opin.sym} -400 -270 0 0 {name=p8 lab=ibp_dac}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=ibn_cmp}
T {NMOS reference, 10 uA in two units} 0 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {unit 4/2, 5 uA near 0.2 V overdrive} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {second reference unit} 340 -60 0 0 0.2 0.2 {}
T {NMOS sinks} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 lab=pbias}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {5 uA into the PMOS reference} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MN4 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l13 lab=ibp_fd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 320 430 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l16 lab=vss}
T {5 uA from the fdccii PMOS diode} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN5 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l17 lab=ibp_sub}
C {devices/lab_pin.sym} 580 400 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 620 430 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=l20 lab=vss}
T {5 uA from the subtractor PMOS diode} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MN6 L=4 W=3.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l21 lab=ibp_dac}
C {devices/lab_pin.sym} 880 400 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 920 430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 920 400 0 1 {name=l24 lab=vss}
T {13 um2 at L 4 for matching, W 3.35 gives 2.4 uA with the narrow-width shift} 940 340 0 0 0.2 0.2 {}
T {PMOS reference and sources} 0 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP1 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 20 830 0 1 {name=l27 lab=pbias}
C {devices/lab_pin.sym} 20 800 0 1 {name=l28 lab=vdd}
T {single diode, Vsg near 1.1 V at ss_cold} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MP2 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 280 800 0 0 {name=l30 lab=pbias}
C {devices/lab_pin.sym} 320 830 0 1 {name=l31 lab=ibn_fd}
C {devices/lab_pin.sym} 320 800 0 1 {name=l32 lab=vdd}
T {5 uA into the fdccii NMOS diode} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MP3 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l34 lab=pbias}
C {devices/lab_pin.sym} 620 830 0 1 {name=l35 lab=ibn_sub}
C {devices/lab_pin.sym} 620 800 0 1 {name=l36 lab=vdd}
T {5 uA into the subtractor NMOS diode} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MP4 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 920 830 0 1 {name=l39 lab=ibn_cmp}
C {devices/lab_pin.sym} 920 800 0 1 {name=l40 lab=vdd}
T {5 uA into the comparator NMOS diode} 940 740 0 0 0.2 0.2 {}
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
