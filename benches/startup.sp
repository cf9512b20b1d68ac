apus-mux startup: the bias from 0 V on a 10 us supply ramp, then on a 1 ms ramp
.include benches/electrode.spice
.include cells/apus_mux.spice
.include benches/rig.spice
.include benches/dut.spice

* supply ramp from 0 V; the controller's pins rise with it, site 3 selected and settle high
.param ramp=10u
vdd VDD 0 pwl(0 0 {ramp} {vdd})
vds3 ds3 VDD 0
vdsettle dsettle VDD 0
vds0 ds0 0 0
vds1 ds1 0 0
vds2 ds2 0 0
vds4 ds4 0 0
vds5 ds5 0 0
vds6 ds6 0 0
vds7 ds7 0 0

.control
* There is no operating point to check here, so check the common modes at the end of the ramp's record.
save xdut.xbias.sr xdut.gp xdut.gn xdut.vcm_lna xdut.xlpf.x vcm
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

alterparam ramp=1m
reset
save xdut.xbias.sr
tran 1u 2m uic
wrdata startup_slow.dat v(xdut.xbias.sr)
.endc
.end
