* follower_mismatch.sp    3 conveyor copies with their own RX
* ----------------------------------------------------------------------------
* Typed out by benches/blocks/make_mismatch.py, which is committed beside it.
* Every copy is a separate instance with its own bias cell, so each draws its
* own mismatch. The model bench runs this deck ten times with mismatch on,
* each time with its own fixed seed. Three copies to a deck, because ngspice's
* subcircuit and parameter expansion grows faster than the number of copies
* (104 s for 30 conveyors).

* Z levels at tt; the model bench writes each corner's own levels over
* these two lines
.param vz_p = 1.0443
.param vz_n = 1.0443

* one copy, X outputs brought out for the ammeters
.subckt follower_copy cm diff drive_p drive_n xp xn zp zn
vsupply supply 0 dc {vdd}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1
ibias   0 ibias {ibias}
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
xbias   vdd 0 ibias vref ibn_fd ibp_fd ibn_sub ibp_sub ibp_dac ibn_cmp dac_force dac_force bias
eplus   yp cm diff 0 0.5
eminus  yn cm diff 0 -0.5
xconv   vdd 0 yp yn drive_p drive_n xp xn zp zn ibn_fd ibp_fd fdccii
vrl     rl_end 0 dc {vref}
xres    xp xn rl_end rl_end 0 gain_res
.ends follower_copy

* shared drive about 0.9 V
vcm     cm 0 dc 0.9
vdiff   diff 0 dc 0 ac 1

* copies, X current into RX and Z held
x1 cm diff drive_p1 drive_n1 xp1 xn1 zp1 zn1 follower_copy
x2 cm diff drive_p2 drive_n2 xp2 xn2 zp2 zn2 follower_copy
x3 cm diff drive_p3 drive_n3 xp3 xn3 zp3 zn3 follower_copy
vsxp1 drive_p1 xp1 0
vsxp2 drive_p2 xp2 0
vsxp3 drive_p3 xp3 0
vsxn1 drive_n1 xn1 0
vsxn2 drive_n2 xn2 0
vsxn3 drive_n3 xn3 0
vzp1 zp1 0 dc {vz_p}
vzp2 zp2 0 dc {vz_p}
vzp3 zp3 0 dc {vz_p}
vzn1 zn1 0 dc {vz_n}
vzn2 zn2 0 dc {vz_n}
vzn3 zn3 0 dc {vz_n}
.save i(vzp1) i(vzn1) i(vsxp1) i(vsxn1) v(xp1) v(xn1)
.save i(vzp2) i(vzn2) i(vsxp2) i(vsxn2) v(xp2) v(xn2)
.save i(vzp3) i(vzn3) i(vsxp3) i(vsxn3) v(xp3) v(xn3)

* The model bench adds .nodeset lines from the nominal conveyor here. They
* need Sparse 1.3, since KLU cannot add a matrix element for a nodeset.

.control
op
write follower_mismatch_op.raw
ac lin 1 100 100
write follower_mismatch_ac.raw
.endc
.end
