v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
gain_res.sch    RX and RL from one poly unit
------------------------------------------------------------} -400 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -480 0 0 {name=p1 lab=xp}
C {devices/iopin.sym} -400 -450 0 0 {name=p2 lab=xn}
C {devices/iopin.sym} -400 -420 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -390 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} -400 -360 0 0 {name=p5 lab=vss}
T {Every unit is res_high_po, w 5.73, L 16.4: 1 kOhm at tt with the heads.
Unit mismatch is about 0.37 percent (sigma), heads included.} 0 -280 0 0 0.25 0.25 {}
T {RX, two units} 0 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=R1 L=16.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=xp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=rx1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 0 0 0 {name=R2 L=16.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l4 lab=rx1}
C {devices/lab_pin.sym} 200 30 0 1 {name=l5 lab=xn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
T {RL, ten units from out to vref} 0 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 400 0 0 {name=R3 L=16.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l7 lab=out}
C {devices/lab_pin.sym} 0 430 0 1 {name=l8 lab=rl1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 400 0 0 {name=R4 L=16.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 370 0 1 {name=l10 lab=rl1}
C {devices/lab_pin.sym} 200 430 0 1 {name=l11 lab=rl2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 400 0 0 {name=R5 L=16.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 1 {name=l13 lab=rl2}
C {devices/lab_pin.sym} 400 430 0 1 {name=l14 lab=rl3}
C {devices/lab_pin.sym} 380 400 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 600 400 0 0 {name=R6 L=16.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 1 {name=l16 lab=rl3}
C {devices/lab_pin.sym} 600 430 0 1 {name=l17 lab=rl4}
C {devices/lab_pin.sym} 580 400 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 400 0 0 {name=R7 L=16.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 0 1 {name=l19 lab=rl4}
C {devices/lab_pin.sym} 800 430 0 1 {name=l20 lab=rl5}
C {devices/lab_pin.sym} 780 400 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1000 400 0 0 {name=R8 L=16.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l22 lab=rl5}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l23 lab=rl6}
C {devices/lab_pin.sym} 980 400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 400 0 0 {name=R9 L=16.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l25 lab=rl6}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l26 lab=rl7}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 400 0 0 {name=R10 L=16.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l28 lab=rl7}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l29 lab=rl8}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 400 0 0 {name=R11 L=16.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l31 lab=rl8}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l32 lab=rl9}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 400 0 0 {name=R12 L=16.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l34 lab=rl9}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l35 lab=vref}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l36 lab=vss}
T {dummies at both ends of the array} 0 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 800 0 0 {name=R13 L=16.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 0 830 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 200 800 0 0 {name=R14 L=16.4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 770 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 200 830 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 180 800 0 0 {name=l42 lab=vss}
