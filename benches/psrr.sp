apus-mux psrr: supply rejection at 1 kHz, referred to the electrode source
.include benches/electrode.spice
.include cells/apus_mux.spice
.include benches/rig.spice
.include benches/dut.spice
.include benches/steady.spice

.control
* check the operating point
op
let dev_gp = abs(v(xdut.gp) - v(xdut.vcm_lna))
let dev_gn = abs(v(xdut.gn) - v(xdut.vcm_lna))
let dev_lpf = abs(v(xdut.xlpf.x) - v(vcm))
print dev_gp dev_gn dev_lpf
if dev_gp > 0.02 | dev_gn > 0.02 | dev_lpf > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode"
end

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
