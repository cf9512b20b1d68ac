apus_col64 noise: output noise referred to the selected site's gate and to its electrode
.include benches/electrode.spice
.include cells/apus_col64.spice
.include benches/col_rig.spice
.include benches/col_steady.spice

.control
* check the operating point
op
let dev_gp = abs(v(xdut.gp) - v(xdut.vcm_lna))
let dev_gn = abs(v(xdut.gn) - v(xdut.vcm_lna))
let dev_lpf = abs(v(xdut.xlpf.x) - v(vcm))
print dev_gp dev_gn dev_lpf
if v(vcm) < 0.5
  echo "Error: the bias is not up, vcm is below 0.5 V"
end
if dev_gp > 0.02 | dev_gn > 0.02 | dev_lpf > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode"
end

* check that no disabled site's source has fallen more than 0.1 V below mo
let fall_v = -1
foreach site 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let fall = v(xdut.mo) - v(xdut.o$site)
  if fall > fall_v
    let fall_v = fall
  end
end
print fall_v
if fall_v > 0.1
  echo "Error: a disabled site's output is more than 0.1 V below mo"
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
