* raw_cases.sp    raw files of known content for the reader tests
* ----------------------------------------------------------------------------
* Divider of two 1k resistors with 1 nF at out: out = 0.5 V, i(v1) = -0.5 mA,
* H(f) = 0.5 / (1 + j 2 pi f 500 ohm 1 nF), input noise sqrt(4 k T 500) / 0.5.
* v2 holds a node of 1 Mohm and 1 pF, admittance 1 uS + j 2 pi f 1 pF.
.option sparse
v1 in 0 dc 1 ac 1
r1 in out 1k
r2 out 0 1k
c1 out 0 1n
v2 held 0 dc 0 ac 1
r3 held 0 1meg
c2 held 0 1p

.control
op
write op_binary.raw v(out) i(v1)
ac dec 10 1k 10meg
write ac_binary.raw v(out)
write ac_held.raw i(v2)
noise v(out) v1 dec 10 1k 100k
setplot previous
write noise_binary.raw inoise_spectrum onoise_spectrum

set filetype=ascii
setplot op1
write op_ascii.raw v(out) i(v1)
setplot ac1
write ac_ascii.raw v(out)
.endc
.end
