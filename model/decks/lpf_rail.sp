apus-mux model: low-pass filter driven to a rail, then a scan break
.include "{{header}}"
.include "{{cells}}"

vdd VDD 0 {vdd}
vss VSS 0 0
xbias vb vbt vbo vbf vcm_lna vcm VDD VSS bias

* LNA output through its output resistance, from its rest to a rail and back at the break
vin source 0 dc {{rest}} pwl(0 {{rest}} {{drive_time}} {{rest}} {{drive_end}} {{rail}} {{break_time}} {{rail}}
+ {{break_end}} {{rest}})
rin source in {{lna_resistance}}

* settle pin high for the break, through the controller's 1 kOhm
vsettle settle_pin 0 dc 0 pwl(0 0 {{break_time}} 0 {{settle_rise}} {vdd} {{settle_time}} {vdd} {{settle_fall}} 0)
rsettle settle_pin settle 1k

xlpf in out vcm settle vbf VDD VSS lpf
cload out VSS {{port_load}}

* tighten the tolerances, since the filter's pairs run at tens of nA
.option abstol=1e-15 reltol=1e-5 vntol=1e-9

.control
set wr_vecnames
set wr_singlescale
* Write 12 digits. The 1 ns settle edges take steps of a few ps, which the default 9 digits cannot tell apart.
set numdgt=12
tran {{step}} {{stop}} 0 {{step}}
let level_out = v(out)
let level_v1 = v(xlpf.v1)
let level_x = v(xlpf.x)
let level_vcm = v(vcm)
let level_settle = v(settle)
let level_vdd = v(VDD)
wrdata lpf_rail.dat level_out level_v1 level_x level_vcm level_settle level_vdd
.endc
.end
