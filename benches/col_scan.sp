apus_col64 scan: the controller visits the column's first sites in turn, a tone on each, the first visit driven to a rail
.include benches/electrode.spice
.include cells/apus_col64.spice
.include benches/col_rig.spice
vdd VDD 0 {vdd}

* controller image with its record window; the post script checks the schedule against the pins
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/col_scan_ctrl.vvp"] delay=3u
.include benches/col_scan_rig.spice

* solve with KLU, about four times faster than the default solver on the column
.option klu

.control
* give every site a 100 uV tone, site k at 2 kHz + 1 kHz (k mod 4), orthogonal over the 1 ms window
* Each tone has two cycles a window at least, so that the LNA's drift after settle is not fitted as a tone.
* The braces keep ngspice from reading $site[sin] as an element of a list variable.
foreach site 0 4 8 12 16 20 24 28 32 36 40 44 48 52 56 60
  alter @vs{$site}[sin] = [ 0 100u 2k 0 ]
end
foreach site 1 5 9 13 17 21 25 29 33 37 41 45 49 53 57 61
  alter @vs{$site}[sin] = [ 0 100u 3k 0 ]
end
foreach site 2 6 10 14 18 22 26 30 34 38 42 46 50 54 58 62
  alter @vs{$site}[sin] = [ 0 100u 4k 0 ]
end
foreach site 3 7 11 15 19 23 27 31 35 39 43 47 51 55 59 63
  alter @vs{$site}[sin] = [ 0 100u 5k 0 ]
end

* step site 0's source by -50 mV at 200 us, inside its wait, then to +50 mV at 0.6 ms, early in its window
alter @vsaturate[pwl] = [ 0 0 200u 0 201u -0.05 0.6m -0.05 0.601m 0.05 ]

* run 3 visits and 20 us more
* No vector is made ahead of the run, because ngspice 45 in hsa mode crashed on any let or .csparam there
* with this many digital pins.
tran 1u 4.3753m 0 2u

* check the run and write the record
let visits = 3
let wait_time = 400u
let record_time = 1m
let tone_base = 2k
let tone_step = 1k
let tones = 4
.include benches/col_scan_check.spice
.endc
.end
