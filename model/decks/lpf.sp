apus-mux model: low-pass filter with the bias
.include "{{header}}"
.include "{{cells}}"

vdd VDD 0 {vdd}
vss VSS 0 0
xbias vb vbt vbo vbf vcm_lna vcm VDD VSS bias

* the LNA's output as a source behind its output impedance, settle low
vin source 0 dc {{lna_level}} ac 0
rin source in {{lna_resistance}} noisy=0
rsettle settle 0 1k
xlpf in out vcm settle vbf VDD VSS lpf
cload out VSS 1p

* tighten the tolerances, since the filter's pairs run at tens of nA
.option abstol=1e-15 reltol=1e-5 vntol=1e-9

.control
set wr_vecnames
set wr_singlescale

* check the operating point
op
let offset_lpf = abs(v(xlpf.x) - v(vcm))
if offset_lpf > 0.02
  echo "Error: the LPF input is more than 20 mV off vcm"
end

* noise at the output
alter vin ac = 1
noise v(out) vin dec 20 1 10k 1
setplot noise1
wrdata lpf_noise.dat all

* transfer from the filter's input
ac dec 20 1 1meg
let gain_re = real(v(out) / v(in))
let gain_im = imag(v(out) / v(in))
wrdata lpf_transfer.dat gain_re gain_im

.endc
.end
