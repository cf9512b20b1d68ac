apus-mux scan: the controller visits all eight sites, a tone on each, the first visit driven to a rail
.include benches/electrode.spice
.include cells/apus_mux.spice
.include benches/rig.spice
.include benches/dut.spice
vdd VDD 0 {vdd}

* schedule of the controller image, in seconds; the post script checks it against the pins
.param wait_time=400u record_time=2m visit_time={101 * 100n + wait_time + record_time}
.param stop_time={125u + 8 * visit_time + 20u}
.csparam stop_time={stop_time}

* biphasic artefact on site 0's source inside its first visit, after settle has fallen
.param step=0.05
.csparam step={step}

* reset released at 2 us
vrst rst 0 pwl(0 0 2u 0 2.001u {vdd})
arst [rst] [rst_n] reset_in
.model reset_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* controller in Icarus, scan high from reset
* Pins are ordered and delayed as in the channel bench, whose comments give the reasons. The first visit's
* break reaches the pins 125 us after the start.
actrl [rst_n] [settle_n gate_reset_n valid_d site2_d site1_d site0_d sel7_d sel6_d sel5_d sel4_d sel3_d
+ sel2_d sel1_d sel0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/scan_ctrl.vvp"] delay=3u

* pin drivers into the rig's 1 kOhm
apins [~settle_n ~gate_reset_n sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d]
+ [dsettle dgate_reset ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] pin_driver
.model pin_driver dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* valid and site into the converter's inputs
astatus [valid_d site2_d site1_d site0_d] [dvalid dsite2 dsite1 dsite0] pin_driver
rvalid dvalid valid 1k
rsite2 dsite2 site2 1k
rsite1 dsite1 site1 1k
rsite0 dsite0 site0 1k
cvalid valid 0 50f
csite2 site2 0 50f
csite1 site1 0 50f
csite0 site0 0 50f

.control
* a 100 uV tone on every site, 1.0 to 4.5 kHz in 0.5 kHz steps, orthogonal over the 2 ms window
alter @vs0[sin] = [ 0 100u 1.0k 0 ]
alter @vs1[sin] = [ 0 100u 1.5k 0 ]
alter @vs2[sin] = [ 0 100u 2.0k 0 ]
alter @vs3[sin] = [ 0 100u 2.5k 0 ]
alter @vs4[sin] = [ 0 100u 3.0k 0 ]
alter @vs5[sin] = [ 0 100u 3.5k 0 ]
alter @vs6[sin] = [ 0 100u 4.0k 0 ]
alter @vs7[sin] = [ 0 100u 4.5k 0 ]

* step site 0's source against step at 200 us, inside its wait, then to step at 1.2 ms
let first = -step
alter @vsaturate[pwl] = [ 0 0 200u 0 201u $&first 1.2m $&first 1.201m $&step ]

* run the whole scan
save out valid site0 site1 site2 settle xdut.gp xdut.gn xdut.vcm_lna xdut.xlpf.x vcm VDD
save sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
tran 1u $&stop_time 0 2u

* check the operating point at t=0, with settle high and no site selected
let dev_gp = abs(v(xdut.gp)[0] - v(xdut.vcm_lna)[0])
let dev_gn = abs(v(xdut.gn)[0] - v(xdut.vcm_lna)[0])
let dev_lpf = abs(v(xdut.xlpf.x)[0] - v(vcm)[0])
print dev_gp dev_gn dev_lpf
if dev_gp > 0.02 | dev_gn > 0.02 | dev_lpf > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode"
end
let sel_sum = v(sel0)[0] + v(sel1)[0] + v(sel2)[0] + v(sel3)[0] + v(sel4)[0] + v(sel5)[0] + v(sel6)[0] + v(sel7)[0]
if v(settle)[0] < 0.9 * v(VDD)[0] | sel_sum > 0.01 | v(valid)[0] > 0.01
  echo "Error: settle is not high, or a select or valid is not low, at the operating point"
end

* write the record for the window fits
set numdgt=15
wrdata scan.dat v(out) v(valid) v(site0) v(site1) v(site2) v(settle) v(vcm) v(VDD)
.endc
.end
