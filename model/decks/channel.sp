apus-mux model: channel noise on transistors
.include "{{header}}"
.include "{{cells}}"
.include "{{root}}/benches/electrode.spice"
.include "{{root}}/cells/apus_mux.spice"
.include "{{root}}/benches/rig.spice"
.include "{{root}}/benches/dut.spice"
.include "{{root}}/benches/steady.spice"

.control
* check the operating point
op
let offset_gp = abs(v(xdut.gp) - v(xdut.vcm_lna))
let offset_gn = abs(v(xdut.gn) - v(xdut.vcm_lna))
let offset_lpf = abs(v(xdut.xlpf.x) - v(vcm))
if offset_gp > 0.02 | offset_gn > 0.02 | offset_lpf > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode"
end

* output noise with the electrolyte noiseless, and the gate's transfer
alter vs3 ac = 1
noise v(out) vs3 dec 50 1 10k
setplot noise1
wrdata channel_noise.dat onoise_spectrum
ac dec 50 1 10k
let gate_to_out = mag(v(out) / v(e3))
let source_to_out = mag(v(out))
wrdata channel_transfer.dat gate_to_out source_to_out

* again with the electrolyte's 4kTR noise
alterparam rnoisy=1
reset
noise v(out) vs3 dec 50 1 10k
setplot noise3
wrdata channel_electrode.dat onoise_spectrum
.endc
.end
