apus_col64 xtalk: the 63 unselected sites driven in phase against the selected one at 1 kHz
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

* selected site 3 alone, then every other site together, all at 0.5 mV
alter vs3 ac = 0.5m
ac lin 1 1k 1k
let selected = mag(v(out))
set from_selected = $curplot
alter vs3 ac = 0
foreach site 0 1 2 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alter vs$site ac = 0.5m
end
ac lin 1 1k 1k
let xtalk_db = db(mag(v(out)) / {$from_selected}.selected)
print xtalk_db
.endc
.end
