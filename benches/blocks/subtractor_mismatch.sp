* subtractor_mismatch.sp    3 subtractor copies, Z+ and Z- gains
* ----------------------------------------------------------------------------
* Typed out by benches/blocks/make_mismatch.py, which is committed beside it.
* Every copy is a separate instance with its own bias cell, so each draws its
* own mismatch. The model bench runs this deck ten times with mismatch on,
* each time with its own fixed seed. Three copies to a deck, because ngspice's
* subcircuit and parameter expansion grows faster than the number of copies
* (104 s for 30 conveyors).

* KLU, because Sparse 1.3 spends seconds building the matrix of a few copies
.option klu

* one copy, Z driven by 1 A/V from the shared drive nodes
.subckt subtractor_copy drive_p drive_n zp zn out
vsupply supply 0 dc {vdd}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1
ibias   0 ibias {ibias}
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
xbias   vdd 0 ibias vref ibn_fd ibp_fd ibn_sub ibp_sub ibp_dac ibn_cmp dac_force dac_force bias
gzp     0 zp drive_p 0 1
gzn     0 zn drive_n 0 1
xsub    vdd 0 zp zn zp zn out ibn_sub ibp_sub subtractor
.ends subtractor_copy

* shared drive
vdrive_p drive_p 0 dc 0 ac 0
vdrive_n drive_n 0 dc 0 ac 0

* copies, out held at vref
x1 drive_p drive_n zp1 zn1 out1 subtractor_copy
x2 drive_p drive_n zp2 zn2 out2 subtractor_copy
x3 drive_p drive_n zp3 zn3 out3 subtractor_copy
vout1 out1 0 dc {vref}
vout2 out2 0 dc {vref}
vout3 out3 0 dc {vref}
.save i(vout1) v(zp1) v(zn1)
.save i(vout2) v(zp2) v(zn2)
.save i(vout3) v(zp3) v(zn3)

.control
op
write subtractor_mismatch_op.raw

alter @vdrive_p[acmag] = 1
ac lin 1 100 100
write subtractor_mismatch_zp.raw

alter @vdrive_p[acmag] = 0
alter @vdrive_n[acmag] = 1
ac lin 1 100 100
write subtractor_mismatch_zn.raw
.endc
.end
