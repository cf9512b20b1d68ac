apus_col64 model: LNA with the column, the bias and the low-pass filter as its load
.include "{{header}}"
.include "{{cells}}"

vdd VDD 0 {vdd}
vss VSS 0 0
xbias vb vbt vbo vbf vcm_lna vcm VDD VSS bias

* selected and reference outputs: sources at the followers' level behind their output resistance
vlevel level 0 dc {{site_level}}
vselected selected level dc 0 ac 0
rselected selected o3 {{site_resistance}} noisy=0
rreference level oref {{site_resistance}} noisy=0

* every other site disabled on its trickle, and the dummy site of the off gates on mr
{{other_sites}}
xsx VSS ox vb VSS VSS VDD VSS site
{{wire_loads}}

* site 3 selected, every pin through 1 kOhm, settle low
vselect select 0 {vdd}
rsel3 select sel3 1k
{{unselected}}
rsettle settle 0 1k

* series sources on mo and mr stand for the gates' own noise voltage
vgate_selected mo_core mo dc 0 ac 0
vgate_reference mr_core mr dc 0 ac 0
xcol VDD VSS {{outputs}} oref ox {{selects}} mo_core mr_core gp gn d1 d2 ts column
xlna mo mr gp gn d1 d2 ts settle outl vcm_lna vbt vbo VDD VSS lna
xlpf outl out vcm settle vbf VDD VSS lpf
cload out VSS 1p

* injection points, each across the devices whose noise it stands for
ipair_p ts d1 dc 0 ac 0
ipair_n ts d2 dc 0 ac 0
imirror_diode d2 xlna.sd dc 0 ac 0
imirror_out d1 xlna.so dc 0 ac 0
iresistor_diode xlna.sd VSS dc 0 ac 0
iresistor_out xlna.so VSS dc 0 ac 0
isecond outl VSS dc 0 ac 0
ipseudo_n gn outl dc 0 ac 0
ipseudo_p gp vcm_lna dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale

* check the operating point
op
let offset_gp = abs(v(gp) - v(vcm_lna))
let offset_gn = abs(v(gn) - v(vcm_lna))
let offset_lpf = abs(v(xlpf.x) - v(vcm))
if v(vcm) < 0.5
  echo "Error: the bias is not up, vcm is below 0.5 V"
end
if offset_gp > 0.02 | offset_gn > 0.02 | offset_lpf > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode"
end

* check that no disabled site's source has fallen more than 0.1 V below mo
let fall_v = -1
foreach site 0 1 2 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let fall = v(mo_core) - v(o$site)
  if fall > fall_v
    let fall_v = fall
  end
end
print fall_v
if fall_v > 0.1
  echo "Error: a disabled site's output is more than 0.1 V below mo"
end
{{op_values}}

* noise at the output
alter vselected ac = 1
noise v(outl) vselected dec 20 1 10k 1
setplot noise1
wrdata lna_noise.dat all
alter vselected ac = 0

* gain and the selected gate's on-resistance
alter vselected ac = 1
ac dec 20 0.001 1meg
let mo_re = real(v(mo))
let mo_im = imag(v(mo))
let out_re = real(v(outl))
let out_im = imag(v(outl))
let gate_re = real(v(o3) - v(mo_core))
let gate_im = imag(v(o3) - v(mo_core))
let current_re = real(-i(vselected))
let current_im = imag(-i(vselected))
wrdata lna_selected.dat mo_re mo_im out_re out_im gate_re gate_im current_re current_im
alter vselected ac = 0

* transimpedances from each injection point to the output
{{injections}}

.endc
.end
