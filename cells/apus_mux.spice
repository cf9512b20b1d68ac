* apus_mux
.subckt apus_mux e0 e1 e2 e3 e4 e5 e6 e7 bath sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 settle gate_reset out vcm VDD VSS

* recording sites
xs0 e0 o0 vb VDD gate_reset VDD VSS site
xs1 e1 o1 vb VDD gate_reset VDD VSS site
xs2 e2 o2 vb VDD gate_reset VDD VSS site
xs3 e3 o3 vb VDD gate_reset VDD VSS site
xs4 e4 o4 vb VDD gate_reset VDD VSS site
xs5 e5 o5 vb VDD gate_reset VDD VSS site
xs6 e6 o6 vb VDD gate_reset VDD VSS site
xs7 e7 o7 vb VDD gate_reset VDD VSS site

* blind reference site, coupled to the bath by 2.57 pF, the electrode's series capacitance
xsr gref oref vb VDD gate_reset VDD VSS site
xcref1 gref bath sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2
xcref2 gref bath sky130_fd_pr__cap_mim_m3_1 w=25.2 l=25.2

* mux and input pair
xcore o0 o1 o2 o3 o4 o5 o6 o7 oref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mo mr gp gn d1 d2 ts VDD VSS core

* LNA with its deep n-well junction and wire loads
* Keep xddn just ahead of xlna and the loads just after it. The diode takes draws from the mismatch run's
* random sequence and the capacitors' order sets the solver's sums, so elsewhere they move the seeded figures.
xddn VSS vcm_lna sky130_fd_pr__model__parasitic__diode_ps2dn area=42 perim=26 $ the settle switches' deep n-well, about 7 x 6 um
xlna mo mr gp gn d1 d2 ts settle outl vcm_lna vbt vbo VDD VSS lna
cwgn gn VSS 20f
cwgp gp VSS 20f
cwd1 d1 VSS 20f
cwd2 d2 VSS 20f
cwts ts VSS 20f
cwout outl VSS 30f

* low-pass and bias
xlpf outl out vcm settle vbf VDD VSS lpf
xbias vb vbt vbo vbf vcm_lna vcm VDD VSS bias

* wire loads between blocks
cwo0 o0 VSS 25f
cwo1 o1 VSS 25f
cwo2 o2 VSS 25f
cwo3 o3 VSS 25f
cwo4 o4 VSS 25f
cwo5 o5 VSS 25f
cwo6 o6 VSS 25f
cwo7 o7 VSS 25f
cwor oref VSS 25f
cwvb vb VSS 80f
cwgr gate_reset VSS 60f
cwol outl VSS 20f
.ends
