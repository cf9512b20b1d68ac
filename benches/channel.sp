apus-mux channel: site change from 4 to 5 with break, make and settle, then tones on both
.include benches/electrode.spice
.include cells/apus_mux.spice
.include benches/rig.spice
.include benches/dut.spice
vdd VDD 0 {vdd}

* select and settle as the controller drives them: settle up, break, make 100 ns later, settle 6 us more
vds4 ds4 0 pwl(0 {vdd} 1m {vdd} 1.000001m 0)
vds5 ds5 0 pwl(0 0 1.0001m 0 1.000101m {vdd})
vdsettle dsettle 0 pwl(0 {vdd} 100u {vdd} 100.001u 0 0.9999m 0 0.999901m {vdd} 1.0061m {vdd} 1.006101m 0)
vds0 ds0 0 0
vds1 ds1 0 0
vds2 ds2 0 0
vds3 ds3 0 0
vds6 ds6 0 0
vds7 ds7 0 0

.control
* check the operating point, settle high
op
let dev_gp = abs(v(xdut.gp) - v(xdut.vcm_lna))
let dev_gn = abs(v(xdut.gn) - v(xdut.vcm_lna))
let dev_lpf = abs(v(xdut.xlpf.x) - v(vcm))
print dev_gp dev_gn dev_lpf
if dev_gp > 0.02 | dev_gn > 0.02 | dev_lpf > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode"
end

* a 100 uV, 1 kHz tone on site 5 and a 1 mVpp, 1.3 kHz tone on site 4, both from 1.2 ms
alter @vs5[sin] = [ 0 100u 1k 1.2m ]
alter @vs4[sin] = [ 0 0.5m 1.3k 1.2m ]

* the whole record
save out xdut.outl xdut.vcm_lna
tran 1u 12m 0 2u
meas tran lna_out find v(xdut.outl) at=1.0161m
meas tran lna_cm find v(xdut.vcm_lna) at=1.0161m
let settle_offset_mv = (lna_out - lna_cm) * 1e3
print settle_offset_mv
wrdata channel.dat v(out)
.endc
.end
