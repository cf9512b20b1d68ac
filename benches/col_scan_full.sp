apus_col64 full scan: the controller visits all 64 sites and site 0 again, a tone on each, the first visit driven to a rail
.include benches/electrode.spice
.include cells/apus_col64.spice
.include benches/col_rig.spice
vdd VDD 0 {vdd}

* controller image with its record window; the post script checks the schedule against the pins
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/col_scan_full.vvp"] delay=3u
.include benches/col_scan_rig.spice

* solve with KLU, about four times faster than the default solver on the column
.option klu

.control
* give every site a 100 uV tone, site k at 1 kHz + 0.5 kHz (k mod 8), orthogonal over the 2 ms window
* Each tone has two cycles a window at least, so that the LNA's drift after settle is not fitted as a tone.
* The braces keep ngspice from reading $site[sin] as an element of a list variable.
foreach site 0 8 16 24 32 40 48 56
  alter @vs{$site}[sin] = [ 0 100u 1k 0 ]
end
foreach site 1 9 17 25 33 41 49 57
  alter @vs{$site}[sin] = [ 0 100u 1.5k 0 ]
end
foreach site 2 10 18 26 34 42 50 58
  alter @vs{$site}[sin] = [ 0 100u 2k 0 ]
end
foreach site 3 11 19 27 35 43 51 59
  alter @vs{$site}[sin] = [ 0 100u 2.5k 0 ]
end
foreach site 4 12 20 28 36 44 52 60
  alter @vs{$site}[sin] = [ 0 100u 3k 0 ]
end
foreach site 5 13 21 29 37 45 53 61
  alter @vs{$site}[sin] = [ 0 100u 3.5k 0 ]
end
foreach site 6 14 22 30 38 46 54 62
  alter @vs{$site}[sin] = [ 0 100u 4k 0 ]
end
foreach site 7 15 23 31 39 47 55 63
  alter @vs{$site}[sin] = [ 0 100u 4.5k 0 ]
end

* step site 0's source by -50 mV at 200 us, inside its wait, then to +50 mV at 1.2 ms
alter @vsaturate[pwl] = [ 0 0 200u 0 201u -0.05 1.2m -0.05 1.201m 0.05 ]

* run 65 visits and 20 us more
* No vector is made ahead of the run, because ngspice 45 in hsa mode crashed on any let or .csparam there
* with this many digital pins.
tran 1u 156.8015m 0 2u

* check the run and write the record
let visits = 65
let wait_time = 400u
let record_time = 2m
let tone_base = 1k
let tone_step = 0.5k
let tones = 8
.include benches/col_scan_check.spice
.endc
.end
