apus-mux model: current into the selected site's gate
.include "{{header}}"
.include "{{cells}}"

vdd VDD 0 {vdd}
vss VSS 0 0
xbias vb vbt vbo vbf vcm_lna vcm VDD VSS bias

* gate held by a swept source, output loaded as in the site deck
vgate gsel 0 dc 0
xactive gsel osel vb VDD VSS VDD VSS site
{{active_load}}

.control
set wr_vecnames
set wr_singlescale
dc vgate {{low}} {{high}} {{step}}
let current = -i(vgate)
wrdata gate_iv.dat current
.endc
.end
