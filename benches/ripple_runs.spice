* ripple_runs
* Control lines that each ripple deck runs after its operating-point check: site 5's tone, the run on the
* quiet supply and the run with the square on, each written out for the post script.
alter @vs5[sin] = [ 0 100u 1k 0 ]
save out sel5 VDD

* run on the quiet supply
tran 1u 5.12m 0 2u
let half_vdd = v(VDD)[0] / 2
meas tran make when v(sel5)=$&half_vdd rise=1
set numdgt=15
wrdata quiet.dat v(out)

* run again with the square on
let width = period / 2 - 5n
alter @vsquare[pulse] = [ -10m 10m $&square_delay 5n 5n $&width $&period ]
tran 1u 5.12m 0 2u
meas tran square_pp pp v(VDD) from=1m to=2m
print square_pp
wrdata square.dat v(out)
