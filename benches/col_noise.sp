apus_col64 noise: output noise referred to the selected site's gate and to its electrode
.include benches/electrode.spice
.include cells/apus_col64.spice
.include benches/col_rig.spice
.include benches/col_steady.spice

.control
* check the operating point
op
.include benches/col_check.spice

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
