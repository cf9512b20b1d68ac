apus_col64 ac: gain and band edges from the selected electrode's source
.include benches/electrode.spice
.include cells/apus_col64.spice
.include benches/col_rig.spice
.include benches/col_steady.spice

* solve with KLU, about four times faster than the default solver on the column
.option klu

.control
* check the operating point
op
.include benches/col_check.spice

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
