apus-mux channel: the controller selects site 4, changes to site 5 at 1 ms, then tones on both
.include benches/electrode.spice
.include cells/apus_mux.spice
.include benches/rig.spice
.include benches/dut.spice
vdd VDD 0 {vdd}

* reset released at 2 us
vrst rst 0 pwl(0 0 2u 0 2.001u {vdd})
arst [rst] [rst_n] reset_in
.model reset_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* controller in Icarus
* A vector's first node takes its top bit, which is settle, then gate_reset, both inverted in the wrapper.
* Outputs leave d_cosim 3 us after their Icarus time, longer than the 2 us step limit, so they never
* cut back a step that ngspice has taken. With the default 1 ns, a retaken step at ff_hot landed before
* the Icarus time, a time reversal that Icarus cannot undo. Every pin moves 3 us late, so the spacing
* of the edges is unchanged.
actrl [rst_n] [settle_n gate_reset_n sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/channel_ctrl.vvp"] delay=3u

* pin drivers into the rig's 1 kOhm
apins [~settle_n ~gate_reset_n sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d]
+ [dsettle dgate_reset ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] pin_driver
.model pin_driver dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.control
* a 100 uV, 1 kHz tone on site 5 and a 1 mVpp, 1.3 kHz tone on site 4, both from 1.2 ms
alter @vs5[sin] = [ 0 100u 1k 1.2m ]
alter @vs4[sin] = [ 0 0.5m 1.3k 1.2m ]

* run the whole record
save out xdut.outl xdut.vcm_lna xdut.gp xdut.gn xdut.xlpf.x vcm VDD settle
save sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
tran 1u 12m 0 2u

* check the operating point at t=0, with settle high and no site selected
* Icarus runs once a process, so a separate op would leave the transient without its controller.
let dev_gp = abs(v(xdut.gp)[0] - v(xdut.vcm_lna)[0])
let dev_gn = abs(v(xdut.gn)[0] - v(xdut.vcm_lna)[0])
let dev_lpf = abs(v(xdut.xlpf.x)[0] - v(vcm)[0])
print dev_gp dev_gn dev_lpf
if dev_gp > 0.02 | dev_gn > 0.02 | dev_lpf > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode"
end
let sel_sum = v(sel0)[0] + v(sel1)[0] + v(sel2)[0] + v(sel3)[0] + v(sel4)[0] + v(sel5)[0] + v(sel6)[0] + v(sel7)[0]
if v(settle)[0] < 0.9 * v(VDD)[0] | sel_sum > 0.01
  echo "Error: settle is not high or a select is not low at the operating point"
end

* read the LNA output 10 us after settle falls on site 5
let half_vdd = v(VDD)[0] / 2
meas tran settle_fall when v(settle)=$&half_vdd fall=1 td=1m
let read_at = settle_fall + 10u
meas tran lna_out find v(xdut.outl) at=$&read_at
meas tran lna_cm find v(xdut.vcm_lna) at=$&read_at
let settle_offset_mv = (lna_out - lna_cm) * 1e3
print settle_offset_mv

* write the output for the tone fit
* The steps at a pin edge can be shorter than the default digits resolve, so every digit is written.
set numdgt=15
wrdata channel.dat v(out)

* write the site change for the datasheet
let cut-tstart = 0.99m
let cut-tstop = 1.03m
cutout sel4 sel5 settle out
set wr_singlescale
set wr_vecnames
wrdata change.dat sel4 sel5 settle out
.endc
.end
