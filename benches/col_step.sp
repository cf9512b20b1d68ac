apus_col64 xtalk_step: an unselected, disabled site's electrode stepped by -0.3 V, then its 1 kHz tone
.include benches/electrode.spice
.include cells/apus_col64.spice
.include benches/col_rig.spice
.include benches/col_steady.spice

* solve with KLU, about four times faster than the default solver on the column
.option klu

.control
* check the operating point
op
.include benches/col_check.spice

* gain of the selected site at 1 kHz, from the same operating point
alter vs3 ac = 1
ac lin 1 1k 1k
let selected_gain = mag(v(out))
print selected_gain
alter vs3 ac = 0

* step site 5's source by -0.3 V at 10 us, with a 1 mVpp, 1 kHz tone on it throughout
alter @vartefact[pwl] = [ 0 0 10u 0 11u -0.3 ]
alter @vs5[sin] = [ 0 0.5m 1k 0 ]
save out xdut.o5 xdut.mo
tran 1u 3m 0 2u

* how far the stepped site's output sits below mo at the end
let last = length(time) - 1
let stepped_fall_v = v(xdut.mo)[last] - v(xdut.o5)[last]
print stepped_fall_v

* write the output for the tone fit
set numdgt=15
wrdata step.dat v(out)
.endc
.end
