apus-mux linearity: harmonic distortion of a 1 kHz tone against its level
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

* one record a level, peak at the selected electrode's source
save out
foreach peak 1m 2m 3m 4m 6m
  alter @vs3[sin] = [ 0 $peak 1k 0 ]
  tran 2u 6m 0 2u
  wrdata linearity_{$peak}.dat v(out)
  echo "level $peak V peak done"
end
.endc
.end
