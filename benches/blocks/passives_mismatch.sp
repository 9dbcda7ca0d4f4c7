* passives_mismatch.sp    RX and RL of 3 gain_res copies
* ----------------------------------------------------------------------------
* Typed out by benches/blocks/make_mismatch.py, which is committed beside it.
* Every copy is a separate instance with its own bias cell, so each draws its
* own mismatch. The model bench runs this deck ten times with mismatch on,
* each time with its own fixed seed. Three copies to a deck, because ngspice's
* subcircuit and parameter expansion grows faster than the number of copies
* (104 s for 30 conveyors).

* KLU, because Sparse 1.3 spends seconds building the matrix of a few copies
.option klu

* one copy, X- and the RL end at vref held
.subckt passives_copy xp out
vxn     xn 0 dc 0.9
vrl     rl_end 0 dc {vref}
xres    xp xn out rl_end 0 gain_res
.ends passives_copy

* copies, driven at X+ and at out
x1 xp1 out1 passives_copy
x2 xp2 out2 passives_copy
x3 xp3 out3 passives_copy
vxp1 xp1 0 dc 0.9 ac 1
vxp2 xp2 0 dc 0.9 ac 1
vxp3 xp3 0 dc 0.9 ac 1
vo1 out1 0 dc {vref} ac 1
vo2 out2 0 dc {vref} ac 1
vo3 out3 0 dc {vref} ac 1
.save i(vxp1) i(vo1)
.save i(vxp2) i(vo2)
.save i(vxp3) i(vo3)

.control
ac lin 1 100 100
write passives_mismatch.raw
.endc
.end
