apus-mux model: low-pass filter's tails, transconductances and capacitor C-V
.include "{{header}}"
.include "{{cells}}"

vdd VDD 0 {vdd}
vss VSS 0 0
xbias vb vbt vbo vbf vcm_lna vcm VDD VSS bias

* LNA output near its rest, settle low
* The coupling capacitor blocks the input's level, so it does not move the operating point.
vin source 0 dc 0.5
rin source in 7.8k
rsettle settle 0 1k
xlpf in out vcm settle vbf VDD VSS lpf
cload out VSS {{port_load}}

* one capacitor unit of the filter on a slow ramp from VSS to VDD
vramp gate 0 dc 0 pwl(0 0 {{ramp_delay}} 0 {{ramp_end}} {vdd})
{{capacitor_unit}}

* tighten the tolerances, since the filter's pairs run at tens of nA
.option abstol=1e-15 reltol=1e-5 vntol=1e-9

.control
set wr_vecnames
set wr_singlescale

* operating point and device parameters
op
{{op_values}}

* C-V of the unit from its charging current
tran {{ramp_step}} {{ramp_end}} 0 {{ramp_step}}
let cv_gate = v(gate)
let cv_current = -i(vramp)
wrdata lpf_slew_cv.dat cv_gate cv_current
.endc
.end
