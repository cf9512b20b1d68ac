apus-mux ripple: site 5 selected on a quiet supply, then with a 20 mVpp square in series with VDD
.include benches/electrode.spice
.include cells/apus_mux.spice
.include benches/rig.spice
.include benches/dut.spice
.include benches/ripple_supply.spice

* pins as the controller drives a request of site 5 from reset, with 1 ns edges into the rig's 1 kOhm
* The make comes at 10 us, gate_reset falls 8 us after it and settle 10 us after it.
vds0 ds0 0 0
vds1 ds1 0 0
vds2 ds2 0 0
vds3 ds3 0 0
vds4 ds4 0 0
vds5 ds5 0 pwl(0 0 10u 0 10.001u {vdd})
vds6 ds6 0 0
vds7 ds7 0 0
vdgate_reset dgate_reset 0 pwl(0 {vdd} 18u {vdd} 18.001u 0)
vdsettle dsettle 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)

.control
* check the operating point, with settle high and no site selected
op
let dev_gp = abs(v(xdut.gp) - v(xdut.vcm_lna))
let dev_gn = abs(v(xdut.gn) - v(xdut.vcm_lna))
let dev_lpf = abs(v(xdut.xlpf.x) - v(vcm))
print dev_gp dev_gn dev_lpf
if dev_gp > 0.02 | dev_gn > 0.02 | dev_lpf > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode"
end

.include benches/ripple_runs.spice
.endc
.end
