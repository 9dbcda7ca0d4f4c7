v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
input_switch.sch    series and shunt input transmission gates
------------------------------------------------------------} -400 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -420 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -400 -390 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -360 0 0 {name=p5 lab=yp}
C {devices/iopin.sym} -400 -330 0 0 {name=p6 lab=yn}
C {devices/ipin.sym} -400 -300 0 0 {name=p7 lab=conn}
C {devices/ipin.sym} -400 -270 0 0 {name=p8 lab=zero}
T {break-before-make interlock} 0 -380 0 0 0.3 0.3 {}
T {The PMOS gate of each switch is a NAND of its request and the permit of the other
switch, and the permit rises only after both halves of that switch are off.
The logic never raises conn and zero together, so the cross-coupled pair never latches.} 0 -340 0 0 0.2 0.2 {}
T {series control} 0 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=conn}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=series_b}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MP12 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l6 lab=shunt_off}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l7 lab=series_b}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN11 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=series_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=shunt_off}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=series_stack}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN12 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 lab=series_stack}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=conn}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
T {NAND, each PMOS alone charges
the gates of MP3 and MP4,
stacked NMOS at twice the width} 0 -190 0 0 0.2 0.2 {}
T {the permit sits next to the output,
since it is the late input on an abort} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l18 lab=series_b}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l19 lab=series}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l21 lab=series}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=series_b}
C {devices/lab_pin.sym} 420 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP14 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l26 lab=series}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l27 lab=series_off}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 lab=series_off}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 lab=series}
C {devices/lab_pin.sym} 620 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l32 lab=vss}
T {minimum inverters, the NMOS
gates and a NAND input
are light loads} 400 -190 0 0 0.2 0.2 {}
T {shunt control} 900 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MP21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l34 lab=zero}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l35 lab=shunt_b}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=MP22 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l38 lab=series_off}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l39 lab=shunt_b}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN21 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l41 lab=shunt_b}
C {devices/lab_pin.sym} 880 0 0 0 {name=l42 lab=series_off}
C {devices/lab_pin.sym} 920 30 0 1 {name=l43 lab=shunt_stack}
C {devices/lab_pin.sym} 920 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN22 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l45 lab=shunt_stack}
C {devices/lab_pin.sym} 880 100 0 0 {name=l46 lab=zero}
C {devices/lab_pin.sym} 920 130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l48 lab=vss}
T {NAND as in the series control} 900 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MP23 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l50 lab=shunt_b}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l51 lab=shunt}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l53 lab=shunt}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l54 lab=shunt_b}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MP24 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l58 lab=shunt}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l59 lab=shunt_off}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l61 lab=shunt_off}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l62 lab=shunt}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l64 lab=vss}
T {minimum inverters} 1300 -190 0 0 0.2 0.2 {}
T {series gates, on while series is high} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MN3 L=0.35 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l65 lab=inp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=series}
C {devices/lab_pin.sym} 20 430 0 1 {name=l67 lab=yp}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
T {lvt keeps the NMOS on to 1.1 V at ss_cold} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MP3 L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l69 lab=inp}
C {devices/lab_pin.sym} 280 400 0 0 {name=l70 lab=series_b}
C {devices/lab_pin.sym} 320 430 0 1 {name=l71 lab=yp}
C {devices/lab_pin.sym} 320 400 0 1 {name=l72 lab=vdd}
T {twice the NMOS width for the weaker PMOS} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MN4 L=0.35 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l73 lab=inn}
C {devices/lab_pin.sym} 580 400 0 0 {name=l74 lab=series}
C {devices/lab_pin.sym} 620 430 0 1 {name=l75 lab=yn}
C {devices/lab_pin.sym} 620 400 0 1 {name=l76 lab=vss}
T {matches MN3} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=MP4 L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l77 lab=inn}
C {devices/lab_pin.sym} 880 400 0 0 {name=l78 lab=series_b}
C {devices/lab_pin.sym} 920 430 0 1 {name=l79 lab=yn}
C {devices/lab_pin.sym} 920 400 0 1 {name=l80 lab=vdd}
T {matches MP3} 940 340 0 0 0.2 0.2 {}
T {shunt gate, on while shunt is high} 0 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MN5 L=0.35 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l81 lab=yp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l82 lab=shunt}
C {devices/lab_pin.sym} 20 830 0 1 {name=l83 lab=yn}
C {devices/lab_pin.sym} 20 800 0 1 {name=l84 lab=vss}
T {same size as the series gates, so injection matches on Y+ and Y-} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=MP5 L=0.35 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l85 lab=yp}
C {devices/lab_pin.sym} 280 800 0 0 {name=l86 lab=shunt_b}
C {devices/lab_pin.sym} 320 830 0 1 {name=l87 lab=yn}
C {devices/lab_pin.sym} 320 800 0 1 {name=l88 lab=vdd}
T {wire loads} 1900 -220 0 0 0.3 0.3 {}
C {devices/capa.sym} 1900 0 0 0 {name=C1 m=1 value=10f}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=l89 lab=yp}
C {devices/lab_pin.sym} 1900 30 0 1 {name=l90 lab=vss}
C {devices/capa.sym} 2100 0 0 0 {name=C2 m=1 value=10f}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l91 lab=yn}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l92 lab=vss}
T {route to the input pairs} 1900 -190 0 0 0.2 0.2 {}
