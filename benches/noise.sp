apus-mux noise: output noise referred to the site gate and to the electrode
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

* output noise with the electrolyte noiseless, and the gate's transfer on the same grid
alter vs3 ac = 1
noise v(out) vs3 dec 50 1 10k
wrdata noise_gate.dat noise1.onoise_spectrum
ac dec 50 1 10k
let gate_to_out = mag(v(out) / v(e3))
let source_to_out = mag(v(out))
wrdata transfer.dat gate_to_out source_to_out

* again with the electrolyte's 4kTR noise
alterparam rnoisy=1
reset
noise v(out) vs3 dec 50 1 10k
wrdata noise_electrode.dat noise3.onoise_spectrum
.endc
.end
