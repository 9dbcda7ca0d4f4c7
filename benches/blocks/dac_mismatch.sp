* dac_mismatch.sp    3 trim DAC copies, one weight at a time
* ----------------------------------------------------------------------------
* Typed out by benches/blocks/make_mismatch.py, which is committed beside it.
* Every copy is a separate instance with its own bias cell, so each draws its
* own mismatch. The model bench runs this deck ten times with mismatch on,
* each time with its own fixed seed. Three copies to a deck, because ngspice's
* subcircuit and parameter expansion grows faster than the number of copies
* (104 s for 30 conveyors).

* KLU, because Sparse 1.3 spends seconds building the matrix of a few copies
.option klu

* Z levels at tt; the model bench writes each corner's own levels over
* these two lines
.param vz_p = 1.0443
.param vz_n = 1.0443

* logic high for the pins, readable by the control section
.csparam rail = {vdd}

* one copy
.subckt dac_copy trim5 trim4 trim3 trim2 trim1 trim0 half zp zn
vsupply supply 0 dc {vdd}
lbond   supply vdd_wire 2n
rbond   vdd_wire vdd 0.1
ibias   0 ibias {ibias}
vrefsrc ref_src 0 {vref}
rref    ref_src vref 10
xbias   vdd 0 ibias vref ibn_fd ibp_fd ibn_sub ibp_sub ibp_dac ibn_cmp dac_force dac_force bias
xtrim   vdd 0 zp zn trim5 trim4 trim3 trim2 trim1 trim0 half ibp_dac trim_dac
.ends dac_copy

* shared pins
vtrim5  trim5 0 dc 0
vtrim4  trim4 0 dc 0
vtrim3  trim3 0 dc 0
vtrim2  trim2 0 dc 0
vtrim1  trim1 0 dc 0
vtrim0  trim0 0 dc 0
vhalf   half 0 dc 0

* copies, Z held
x1 trim5 trim4 trim3 trim2 trim1 trim0 half zp1 zn1 dac_copy
x2 trim5 trim4 trim3 trim2 trim1 trim0 half zp2 zn2 dac_copy
x3 trim5 trim4 trim3 trim2 trim1 trim0 half zp3 zn3 dac_copy
vzp1 zp1 0 dc {vz_p}
vzp2 zp2 0 dc {vz_p}
vzp3 zp3 0 dc {vz_p}
vzn1 zn1 0 dc {vz_n}
vzn2 zn2 0 dc {vz_n}
vzn3 zn3 0 dc {vz_n}
.save i(vzp1) i(vzn1)
.save i(vzp2) i(vzn2)
.save i(vzp3) i(vzn3)

.control
op
write dac_mismatch_zero.raw

alter @vtrim0[dc] = $&rail
op
write dac_mismatch_w1.raw

alter @vtrim0[dc] = 0
alter @vtrim1[dc] = $&rail
op
write dac_mismatch_w2.raw

alter @vtrim1[dc] = 0
alter @vtrim2[dc] = $&rail
op
write dac_mismatch_w4.raw

alter @vtrim2[dc] = 0
alter @vtrim3[dc] = $&rail
op
write dac_mismatch_w8.raw

alter @vtrim3[dc] = 0
alter @vtrim4[dc] = $&rail
op
write dac_mismatch_w16.raw

alter @vtrim4[dc] = 0
alter @vhalf[dc] = $&rail
op
write dac_mismatch_half.raw
.endc
.end
