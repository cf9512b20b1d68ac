apus-mux loop: LNA loop opened at the inverting input by a Tian probe, settle low and high
.include benches/electrode.spice
.include benches/rig.spice
.include benches/steady.spice

* The channel of apus_mux, wired here so that the probe can sit between the lna's gn and the pair's gate.
* The LNA keeps its deep n-well junction and its port loads, in the top cell's order, but no other wire loads.
.subckt apus_mux_probed e0 e1 e2 e3 e4 e5 e6 e7 bath sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 settle gate_reset out vcm gn_pair gn_lna VDD VSS
xs0 e0 o0 vb VDD gate_reset VDD VSS site
xs1 e1 o1 vb VDD gate_reset VDD VSS site
xs2 e2 o2 vb VDD gate_reset VDD VSS site
xs3 e3 o3 vb VDD gate_reset VDD VSS site
xs4 e4 o4 vb VDD gate_reset VDD VSS site
xs5 e5 o5 vb VDD gate_reset VDD VSS site
xs6 e6 o6 vb VDD gate_reset VDD VSS site
xs7 e7 o7 vb VDD gate_reset VDD VSS site
xsr gref oref vb VDD gate_reset VDD VSS site
xcref1 gref bath sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2
xcref2 gref bath sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2
xcore o0 o1 o2 o3 o4 o5 o6 o7 oref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mo mr gp gn_pair d1 d2 ts VDD VSS core
xddn VSS vcm_lna sky130_fd_pr__model__parasitic__diode_ps2dn area=42 perim=26
xlna mo mr gp gn_lna d1 d2 ts settle outl vcm_lna vbt vbo VDD VSS lna
cwgn gn_lna VSS 20f
cwgp gp VSS 20f
cwd1 d1 VSS 20f
cwd2 d2 VSS 20f
cwts ts VSS 20f
cwout outl VSS 30f
xlpf outl out vcm settle vbf VDD VSS lpf
xbias vb vbt vbo vbf vcm_lna vcm VDD VSS bias
.ends

* the probe: voltage injection in series, current injection into the lna side
xprobed e0 e1 e2 e3 e4 e5 e6 e7 bath sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 settle gate_reset outp vcmp pair lnaside VDD VSS apus_mux_probed
vprobe pair lnaside dc 0 ac 0
iprobe 0 lnaside dc 0 ac 0
cloadp outp 0 1p

.control
* check the operating point
op
let dev_gp = abs(v(xprobed.gp) - v(xprobed.vcm_lna))
let dev_gn = abs(v(pair) - v(xprobed.vcm_lna))
let dev_lpf = abs(v(xprobed.xlpf.x) - v(vcmp))
print dev_gp dev_gn dev_lpf
if dev_gp > 0.02 | dev_gn > 0.02 | dev_lpf > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode"
end

* settle low first, then high
foreach state amplifying settling
  * voltage injection, then current injection, on one grid
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 10 1g
  set injected = $curplot
  let v_pair_re = real(v(pair))
  let v_pair_im = imag(v(pair))
  let v_lna_re = real(v(lnaside))
  let v_lna_im = imag(v(lnaside))
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 10 1g
  let i_pair_re = -real(i(vprobe))
  let i_pair_im = -imag(i(vprobe))
  wrdata loop_{$state}.dat {$injected}.v_pair_re {$injected}.v_pair_im {$injected}.v_lna_re {$injected}.v_lna_im i_pair_re i_pair_im
  alterparam settle_on=1
  reset
end
.endc
.end
