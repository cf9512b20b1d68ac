apus-mux regain: site 3 after an electrode overload, requested again, then a tone and a supply tone
.include benches/electrode.spice
.include cells/apus_mux.spice
.include benches/rig.spice
.include benches/dut.spice
vdd VDD 0 {vdd}

* overload step on site 3's source; the second run steps by -0.3 V
.param artefact=0.3
.csparam artefact={artefact}
.csparam supply={vdd}

* reset released at 2 us
vrst rst 0 pwl(0 0 2u 0 2.001u {vdd})
arst [rst] [rst_n] reset_in
.model reset_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* controller in Icarus: site 3 after the hold, site 3 again at 500 us
* Pins are ordered and delayed as in the channel bench, whose comments give the reasons.
actrl [rst_n] [settle_n gate_reset_n sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/regain_ctrl.vvp"] delay=3u

* pin drivers into the rig's 1 kOhm
apins [~settle_n ~gate_reset_n sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d]
+ [dsettle dgate_reset ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0] pin_driver
.model pin_driver dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.control
* step the artefact at 300 us, start a 100 uV, 1 kHz tone at 0.6 ms and a 10 mV, 1 kHz supply tone at 5.5 ms
alter @vartefact[pwl] = [ 0 0 300u 0 301u $&artefact ]
alter @vs3[sin] = [ 0 100u 1k 0.6m ]
alter @vdd[sin] = [ $&supply 10m 1k 5.5m ]

* run the whole record
save out e3 sel3 settle gate_reset xdut.gp xdut.gn xdut.vcm_lna xdut.xlpf.x vcm VDD
tran 1u 9m 0 2u

* check the operating point at t=0, with settle high and no site selected
* The gate's rest is its value there. With gate_reset high it is held on VSS, and with gate_reset low the
* pseudo-resistor leaves it on VSS too, because no other current reaches the gate at 0 V.
let dev_gp = abs(v(xdut.gp)[0] - v(xdut.vcm_lna)[0])
let dev_gn = abs(v(xdut.gn)[0] - v(xdut.vcm_lna)[0])
let dev_lpf = abs(v(xdut.xlpf.x)[0] - v(vcm)[0])
print dev_gp dev_gn dev_lpf
if dev_gp > 0.02 | dev_gn > 0.02 | dev_lpf > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode"
end
let rest = v(e3)[0]

* read the gate 100 us after the second make
let half_vdd = v(VDD)[0] / 2
meas tran make when v(sel3)=$&half_vdd rise=1 td=400u
let read_at = make + 100u
meas tran gate_at find v(e3) at=$&read_at
let regain_gate_mv = abs(gate_at - rest) * 1e3
print regain_gate_mv

* read it 100 us after the first make too, where mo starts from its level with no site selected
meas tran first_make when v(sel3)=$&half_vdd rise=1
let first_read_at = first_make + 100u
meas tran first_gate_at find v(e3) at=$&first_read_at
let first_gate_mv = abs(first_gate_at - rest) * 1e3
print first_gate_mv

* show the gate's excursion before the request
meas tran overload_peak max v(e3) from=300u to=500u
meas tran overload_least min v(e3) from=300u to=500u
if artefact > 0
  let overload_gate_mv = (overload_peak - rest) * 1e3
else
  let overload_gate_mv = (overload_least - rest) * 1e3
end
print overload_gate_mv

* write the output for the tone fits
set numdgt=15
wrdata regain.dat v(out)

* write the overload and the re-request for the datasheet
let cut-tstart = 250u
let cut-tstop = 1m
cutout e3 out gate_reset settle
set wr_singlescale
set wr_vecnames
wrdata regain_gate.dat e3 out gate_reset settle
.endc
.end
