apus-mux startup: the bias from 0 V on a 10 us supply ramp, then on a 1 ms ramp
.include benches/electrode.spice
.include cells/apus_mux.spice
.include benches/rig.spice
.include benches/dut.spice

* supply ramp from 0 V; the controller's pins rise with it, site 3 selected and settle high
* The dc values serve the operating point that gives the gates' rest, with gate_reset low.
.param ramp=10u
vdd VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vds3 ds3 VDD 0
vdsettle dsettle VDD 0

* gate_reset as the controller drives it, reset released at the end of the ramp
* It is high from the start of the ramp through the 1200-cycle hold and falls 120 us after the release.
.param hold_end={ramp + 120u}
vdgate_reset dgate_reset 0 dc 0 pwl(0 0 {ramp} {vdd} {hold_end} {vdd} {hold_end + 1n} 0)
vds0 ds0 0 0
vds1 ds1 0 0
vds2 ds2 0 0
vds4 ds4 0 0
vds5 ds5 0 0
vds6 ds6 0 0
vds7 ds7 0 0

.control
* take each site gate's rest from the operating point on the steady supply
op
let rest = vector(9)
let rest[0] = v(e0)
let rest[1] = v(e1)
let rest[2] = v(e2)
let rest[3] = v(e3)
let rest[4] = v(e4)
let rest[5] = v(e5)
let rest[6] = v(e6)
let rest[7] = v(e7)
let rest[8] = v(xdut.gref)
set rest_plot = $curplot

* There is no operating point to check here, so check the common modes at the end of the ramp's record.
save xdut.xbias.sr xdut.gp xdut.gn xdut.vcm_lna xdut.xlpf.x vcm
save e0 e1 e2 e3 e4 e5 e6 e7 xdut.gref gate_reset
tran 0.1u 300u uic
wrdata startup_fast.dat v(xdut.xbias.sr)
let off_gp = v(xdut.gp) - v(xdut.vcm_lna)
let off_gn = v(xdut.gn) - v(xdut.vcm_lna)
let off_lpf = v(xdut.xlpf.x) - v(vcm)
meas tran dev_gp find off_gp at=300u
meas tran dev_gn find off_gn at=300u
meas tran dev_lpf find off_lpf at=300u
if abs(dev_gp) > 0.02 | abs(dev_gn) > 0.02 | abs(dev_lpf) > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode after start-up"
end

* offset of every gate from its rest at the end of the record, 170 us after the hold
let last = length(time) - 1
let gates = vector(9)
let gates[0] = v(e0)[last]
let gates[1] = v(e1)[last]
let gates[2] = v(e2)[last]
let gates[3] = v(e3)[last]
let gates[4] = v(e4)[last]
let gates[5] = v(e5)[last]
let gates[6] = v(e6)[last]
let gates[7] = v(e7)[last]
let gates[8] = v(xdut.gref)[last]
let offsets = abs(gates - {$rest_plot}.rest)
let startup_gate_mv = vecmax(offsets) * 1e3
print startup_gate_mv

alterparam ramp=1m
reset
save xdut.xbias.sr
tran 1u 2m uic
wrdata startup_slow.dat v(xdut.xbias.sr)
.endc
.end
