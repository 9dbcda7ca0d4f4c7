* raw_cases.sp    raw files of known content for the reader tests
* ----------------------------------------------------------------------------
* Divider of two 1k resistors with 1 nF at out: out = 0.5 V, i(v1) = -0.5 mA,
* H(f) = 0.5 / (1 + j 2 pi f 500 ohm 1 nF), input noise sqrt(4 k T 500) / 0.5.
.option sparse
v1 in 0 dc 1 ac 1
r1 in out 1k
r2 out 0 1k
c1 out 0 1n

.control
op
write op_binary.raw v(out) i(v1)
ac dec 10 1k 10meg
write ac_binary.raw v(out)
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
