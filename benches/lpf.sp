lpf block bench
vdd VDD 0 {vdd}
vss VSS 0 0

* tighten the tolerances
* The pairs run at tens of nA, and with the default abstol of 1 pA the operating point can settle
* with the tail currents off by 1 %, which moves f0 by as much.
.option abstol=1e-15 reltol=1e-5 vntol=1e-9

* the bias cell, for vbf and vcm
xbias vb vbt vbo vbf vcm_lna vcm VDD VSS bias

* LNA output and settle
vin insrc 0 0.5 ac 1
rin insrc in 1k
vsettle settlesrc 0 0
rsettle settlesrc settle 1k

xlpf in out vcm settle vbf VDD VSS lpf
cload out VSS 1p

* a copy of the integrating capacitors' device, biased as they are at their source, drain and body
* Read the capacitors' threshold from it, because an extracted filter keeps no device names.
xcap_copy VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

.control
* check the operating point
op
let x_offset = v(xlpf.x) - v(vcm)
if abs(x_offset) > 0.02
  echo "Error: the lpf input is $&x_offset V from vcm"

end
let vcap_min_v = min(v(xlpf.v1), v(out))
let vth_cap = @m.xcap_copy.msky130_fd_pr__nfet_01v8[vth]
let overdrive_c1 = v(xlpf.v1) - vth_cap
let overdrive_c2 = v(out) - vth_cap
let vcap_ov_v = min(overdrive_c1, overdrive_c2)
echo "vcap_min_v = $&vcap_min_v"
echo "vcap_ov_v = $&vcap_ov_v"

* sweep the response
ac dec 100 1 1meg
let biquad = v(out) / v(xlpf.x)
let biquad_mag = abs(biquad)
let biquad_phase = 180 / pi * cph(biquad)
let gain_db = db(v(out) / v(in))
meas ac f0 when biquad_phase = -90
meas ac peak find biquad_mag at = f0
meas ac dc_gain find biquad_mag at = 10
meas ac gain_1k_db find gain_db at = 1k
meas ac passband find gain_db at = 100
let edge = passband - 3
meas ac f3db when gain_db = edge fall = last

* report
let f0_khz = f0 / 1k
let q = peak / dc_gain
let f3db_khz = f3db / 1k
echo "f0_khz = $&f0_khz"
echo "q = $&q"
echo "gain_1k_db = $&gain_1k_db"
echo "f3db_khz = $&f3db_khz"
.endc
.end
