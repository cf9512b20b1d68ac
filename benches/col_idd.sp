apus_col64 idd: supply current, idle with one site selected, from a transient
.include benches/electrode.spice
.include cells/apus_col64.spice
.include benches/col_rig.spice
.include benches/col_steady.spice

* solve with KLU, about four times faster than the default solver on the column
.option klu

.control
* check the operating point and print fall_v, which the row trickle_fall holds, without col_check's stop
op
.include benches/col_fall.spice

tran 1u 300u
meas tran idd_avg avg i(vdd) from=200u to=300u
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
.end
