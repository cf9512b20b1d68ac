apus_col64 channel: the controller selects site 4, changes to site 5 at 1 ms, then tones on both
.include benches/electrode.spice
.include cells/apus_col64.spice
.include benches/col_rig.spice
vdd VDD 0 {vdd}

* reset released at 2 us
vrst rst 0 pwl(0 0 2u 0 2.001u {vdd})
arst [rst] [rst_n] reset_in
.model reset_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* controller in Icarus, SITES = 64
* Pins are ordered and delayed as in the channel bench: settle and gate_reset inverted, then the selects
* and the enables from the top bit down, 3 us after their Icarus time.
actrl [rst_n] [settle_n gate_reset_n sel63_d sel62_d sel61_d sel60_d sel59_d sel58_d sel57_d sel56_d sel55_d 
+ sel54_d sel53_d sel52_d sel51_d sel50_d sel49_d sel48_d sel47_d sel46_d sel45_d sel44_d sel43_d sel42_d 
+ sel41_d sel40_d sel39_d sel38_d sel37_d sel36_d sel35_d sel34_d sel33_d sel32_d sel31_d sel30_d sel29_d 
+ sel28_d sel27_d sel26_d sel25_d sel24_d sel23_d sel22_d sel21_d sel20_d sel19_d sel18_d sel17_d sel16_d 
+ sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d 
+ sel1_d sel0_d en63_d en62_d en61_d en60_d en59_d en58_d en57_d en56_d en55_d en54_d en53_d en52_d en51_d 
+ en50_d en49_d en48_d en47_d en46_d en45_d en44_d en43_d en42_d en41_d en40_d en39_d en38_d en37_d en36_d 
+ en35_d en34_d en33_d en32_d en31_d en30_d en29_d en28_d en27_d en26_d en25_d en24_d en23_d en22_d en21_d 
+ en20_d en19_d en18_d en17_d en16_d en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d en7_d en6_d en5_d 
+ en4_d en3_d en2_d en1_d en0_d ] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/col_ctrl.vvp"] delay=3u

* pin drivers into the rig's 1 kOhm
apins [~settle_n ~gate_reset_n sel63_d sel62_d sel61_d sel60_d sel59_d sel58_d sel57_d sel56_d sel55_d 
+ sel54_d sel53_d sel52_d sel51_d sel50_d sel49_d sel48_d sel47_d sel46_d sel45_d sel44_d sel43_d sel42_d 
+ sel41_d sel40_d sel39_d sel38_d sel37_d sel36_d sel35_d sel34_d sel33_d sel32_d sel31_d sel30_d sel29_d 
+ sel28_d sel27_d sel26_d sel25_d sel24_d sel23_d sel22_d sel21_d sel20_d sel19_d sel18_d sel17_d sel16_d 
+ sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d 
+ sel1_d sel0_d en63_d en62_d en61_d en60_d en59_d en58_d en57_d en56_d en55_d en54_d en53_d en52_d en51_d 
+ en50_d en49_d en48_d en47_d en46_d en45_d en44_d en43_d en42_d en41_d en40_d en39_d en38_d en37_d en36_d 
+ en35_d en34_d en33_d en32_d en31_d en30_d en29_d en28_d en27_d en26_d en25_d en24_d en23_d en22_d en21_d 
+ en20_d en19_d en18_d en17_d en16_d en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d en7_d en6_d en5_d 
+ en4_d en3_d en2_d en1_d en0_d ]
+ [dsettle dgate_reset ds63 ds62 ds61 ds60 ds59 ds58 ds57 ds56 ds55 ds54 ds53 ds52 ds51 ds50 ds49 ds48 ds47 
+ ds46 ds45 ds44 ds43 ds42 ds41 ds40 ds39 ds38 ds37 ds36 ds35 ds34 ds33 ds32 ds31 ds30 ds29 ds28 ds27 ds26 ds25 
+ ds24 ds23 ds22 ds21 ds20 ds19 ds18 ds17 ds16 ds15 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 
+ ds1 ds0 den63 den62 den61 den60 den59 den58 den57 den56 den55 den54 den53 den52 den51 den50 den49 den48 den47 
+ den46 den45 den44 den43 den42 den41 den40 den39 den38 den37 den36 den35 den34 den33 den32 den31 den30 den29 
+ den28 den27 den26 den25 den24 den23 den22 den21 den20 den19 den18 den17 den16 den15 den14 den13 den12 den11 
+ den10 den9 den8 den7 den6 den5 den4 den3 den2 den1 den0 ] pin_driver
.model pin_driver dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* solve with KLU, about four times faster than the default solver on the column
.option klu

.control
* a 100 uV, 1 kHz tone on site 5 and a 1 mVpp, 1.3 kHz tone on site 4, both from 1.2 ms
alter @vs5[sin] = [ 0 100u 1k 1.2m ]
alter @vs4[sin] = [ 0 0.5m 1.3k 1.2m ]

* run the whole record
save out e4 e5 sel4 sel5 en5 xdut.o4 xdut.o5 xdut.mo xdut.outl xdut.vcm_lna xdut.gp xdut.gn xdut.xlpf.x vcm VDD
save settle gate_reset
save xdut.o0 xdut.o1 xdut.o2 xdut.o3 xdut.o4 xdut.o5 xdut.o6 xdut.o7 xdut.o8 xdut.o9 xdut.o10 xdut.o11 xdut.o12 xdut.o13 xdut.o14 xdut.o15
save xdut.o16 xdut.o17 xdut.o18 xdut.o19 xdut.o20 xdut.o21 xdut.o22 xdut.o23 xdut.o24 xdut.o25 xdut.o26 xdut.o27 xdut.o28 xdut.o29 xdut.o30 xdut.o31
save xdut.o32 xdut.o33 xdut.o34 xdut.o35 xdut.o36 xdut.o37 xdut.o38 xdut.o39 xdut.o40 xdut.o41 xdut.o42 xdut.o43 xdut.o44 xdut.o45 xdut.o46 xdut.o47
save xdut.o48 xdut.o49 xdut.o50 xdut.o51 xdut.o52 xdut.o53 xdut.o54 xdut.o55 xdut.o56 xdut.o57 xdut.o58 xdut.o59 xdut.o60 xdut.o61 xdut.o62 xdut.o63
tran 1u 12m 0 2u

* check the operating point at t=0, with settle high, no site selected and every site disabled
let dev_gp = abs(v(xdut.gp)[0] - v(xdut.vcm_lna)[0])
let dev_gn = abs(v(xdut.gn)[0] - v(xdut.vcm_lna)[0])
let dev_lpf = abs(v(xdut.xlpf.x)[0] - v(vcm)[0])
print dev_gp dev_gn dev_lpf
if v(vcm)[0] < 0.5
  echo "Error: the bias is not up, vcm is below 0.5 V"
end
if dev_gp > 0.02 | dev_gn > 0.02 | dev_lpf > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode"
end
if v(settle)[0] < 0.9 * v(VDD)[0] | v(sel4)[0] > 0.01 | v(sel5)[0] > 0.01 | v(en5)[0] > 0.01
  echo "Error: settle is not high, or a select or enable is not low, at the operating point"
end

* check every site's output against mo at t=0, every site disabled, and while site 4 is selected, just
* before the change
let before = 0
while time[before] < 0.99m
  let before = before + 1
end
let fall_v = -1
foreach site 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let fall_start = v(xdut.mo)[0] - v(xdut.o$site)[0]
  let fall_before = v(xdut.mo)[before] - v(xdut.o$site)[before]
  if fall_start > fall_v
    let fall_v = fall_start
  end
  if fall_before > fall_v
    let fall_v = fall_before
  end
end
print fall_v
if fall_v > 0.1
  echo "Error: a disabled site's output is more than 0.1 V below mo"
end

* read site 5's gate 100 us after its make; it was disabled until the break
* With gate_reset high at t=0 the gate is held on VSS, which is also its rest with gate_reset low.
let rest = v(e5)[0]
let half_vdd = v(VDD)[0] / 2
meas tran make when v(sel5)=$&half_vdd rise=1
let read_at = make + 100u
meas tran gate_at find v(e5) at=$&read_at
let select_gate_mv = abs(gate_at - rest) * 1e3
print select_gate_mv

* read the LNA output 10 us after settle falls on site 5
meas tran settle_fall when v(settle)=$&half_vdd fall=1 td=1m
let read_lna = settle_fall + 10u
meas tran lna_out find v(xdut.outl) at=$&read_lna
meas tran lna_cm find v(xdut.vcm_lna) at=$&read_lna
let settle_offset_mv = (lna_out - lna_cm) * 1e3
print settle_offset_mv

* write the output for the tone fit, and the make for the datasheet
set numdgt=15
wrdata channel.dat v(out)
let cut-tstart = 0.99m
let cut-tstop = 1.2m
cutout e5 xdut.o5 en5 sel5 settle gate_reset
set wr_singlescale
set wr_vecnames
wrdata make.dat e5 xdut.o5 en5 sel5 settle gate_reset
.endc
.end
