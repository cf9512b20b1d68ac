apus-mux model: selected and reference sites
.include "{{header}}"
.include "{{cells}}"
.include "{{root}}/benches/electrode.spice"

vdd VDD 0 {vdd}
vss VSS 0 0
xbias vb vbt vbo vbf vcm_lna vcm VDD VSS bias

* selected site on its electrode
vsource source 0 dc 0 ac 0
xelectrode source gsel electrode noisy=0
xactive gsel osel vb VDD VSS VDD VSS site
{{active_load}}

* reference site on its capacitor to the bath, which returns through 1 kOhm
rbath bath 0 1k noisy=0
{{reference_capacitors}}
xreference gref oref vb VDD VSS VDD VSS site
{{reference_load}}

* injection points for the transimpedances
igate_sel VSS gsel dc 0 ac 0
iout_sel VSS osel dc 0 ac 0
igate_ref VSS gref dc 0 ac 0
iout_ref VSS oref dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale

* operating point and device parameters
op
{{op_values}}

* noise at osel - oref
alter vsource ac = 1
noise v(osel,oref) vsource dec 20 1 10k 1
setplot noise1
wrdata site_noise.dat all
alter vsource ac = 0

* electrode transfer
alter vsource ac = 1
ac dec 20 0.01 10k
let gate_re = real(v(gsel))
let gate_im = imag(v(gsel))
wrdata site_source.dat gate_re gate_im
alter vsource ac = 0

* transimpedances from each injection point to osel - oref
{{injections}}
.endc
.end
