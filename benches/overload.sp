apus-mux overload: recovery of a site gate after a 0.3 V step at its electrode's source
.include benches/electrode.spice

vdd VDD 0 {vdd}
vss VSS 0 0
xbias vb vbt vbo vbf vcm_lna vcm VDD VSS bias

* site on its electrode, stepped by 0.3 V in 1 us at 10 ms, with a probe for the gate current
vsource source 0 dc 0 ac 0 pwl(0 0 10m 0 10.001m 0.3)
xelectrode source plate electrode noisy=0
vprobe plate gate dc 0
xsite gate out vb VDD VSS VDD VSS site

* the next stage: the on gate leads into C1, six 30 x 30 MIM, whose far side is a virtual ground
cwire out VSS 25f
xc1a out VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1b out VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1c out VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1d out VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1e out VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1f out VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* a second site, alike, whose gate is swept for its I-V
vsweep swept 0 dc 0
xswept swept sweptout vb VDD VSS VDD VSS site
cwire2 sweptout VSS 25f

* the gate's voltage must be resolved to well under the 1 mV tolerance near the end
.option reltol=1e-5 abstol=1e-15

.control
set wr_vecnames
set wr_singlescale

* gate admittance from 10 Hz to 1 kHz, for the model's capacitance
op
let rest = v(gate)
alter vsource ac = 1
ac dec 10 10 1k
let admittance_re = real(i(vprobe) / v(gate))
let admittance_im = imag(i(vprobe) / v(gate))
wrdata overload_admittance.dat admittance_re admittance_im
alter vsource ac = 0

* I-V of the swept gate
dc vsweep -0.4 0.4 0.001
let current = -i(vsweep)
wrdata overload_iv.dat current

* step and relaxation
tran 1m 40 0 100m
let relative = v(gate) - op1.rest
wrdata overload_tran.dat relative
meas tran peak_v max relative from=10m to=20m
.endc
.end
