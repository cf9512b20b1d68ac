apus_col64 psrr: supply rejection at 1 kHz, referred to the electrode source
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

* from the supply
alter vdd ac = 1
ac lin 1 1k 1k
let supply_gain = mag(v(out))
set from_supply = $curplot

* from the selected electrode
alter vdd ac = 0
alter vs3 ac = 1
ac lin 1 1k 1k
let signal_gain = mag(v(out))
let psrr_db = db(signal_gain / {$from_supply}.supply_gain)
print psrr_db

* sweep both for the datasheet
alter vs3 ac = 0
alter vdd ac = 1
ac dec 10 10 100k
let supply_sweep = mag(v(out))
set sweep_supply = $curplot
alter vdd ac = 0
alter vs3 ac = 1
ac dec 10 10 100k
let rejection_db = db(mag(v(out)) / {$sweep_supply}.supply_sweep)
wrdata rejection.dat rejection_db
.endc
.end
