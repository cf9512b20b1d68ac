apus-mux xtalk: each unselected site against the selected one at 1 kHz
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

* selected site 3, then each other site alone, all at 0.5 mV
alter vs3 ac = 0.5m
ac lin 1 1k 1k
let selected = mag(v(out))
set from_selected = $curplot
alter vs3 ac = 0
foreach site 0 1 2 4 5 6 7
  alter vs$site ac = 0.5m
  ac lin 1 1k 1k
  let other = mag(v(out))
  let xtalk_site$site = db(other / {$from_selected}.selected)
  print xtalk_site$site
  alter vs$site ac = 0
end
.endc
.end
