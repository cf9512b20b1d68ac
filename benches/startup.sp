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
save xdut.xbias.sr
tran 0.1u 300u uic
wrdata startup_fast.dat v(xdut.xbias.sr)

alterparam ramp=1m
reset
save xdut.xbias.sr
tran 1u 2m uic
wrdata startup_slow.dat v(xdut.xbias.sr)
.endc
.end
