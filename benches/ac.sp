apus-mux ac: gain and band edges from the selected electrode's source
.include benches/electrode.spice
.include cells/apus_mux.spice
.include benches/rig.spice
.include benches/dut.spice
.include benches/steady.spice

.control
* check the operating point
op
let dev_gp = abs(v(xdut.gp) - v(xdut.vcm_lna))
let dev_gn = abs(v(xdut.gn) - v(xdut.vcm_lna))
let dev_lpf = abs(v(xdut.xlpf.x) - v(vcm))
print dev_gp dev_gn dev_lpf
if dev_gp > 0.02 | dev_gn > 0.02 | dev_lpf > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode"
end

* sweep from the selected site's source
alter vs3 ac = 1
ac dec 40 0.01 1meg
meas ac gain_db find vdb(out) at=1k
let edge = gain_db - 3
meas ac fl when vdb(out)=$&edge rise=1
meas ac fh when vdb(out)=$&edge fall=last
let fl_hz = fl
let fh_khz = fh / 1k
print gain_db fl_hz fh_khz

* keep the response for the datasheet
wrdata response.dat vdb(out) vp(out)
.endc
.end
