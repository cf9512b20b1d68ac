apus-mux bias loop: the Vgs-over-R follower loop of the bias, opened at the gate of xc1 by a Tian probe
* Run it with benches/bias_loop.py, which puts the corner's header and the bias netlist, with a copy
* bias_probed whose xc1 gate is on its own node xc1g, after the title line.

* channel loads on the bias lines
* Drains that the channel ties to low-impedance nodes (site outputs, the LNA's ts and out, the filter's
* tails) go to a rail here, which keeps every load device saturated.
.subckt bias_load vb vbt vbo vbf vcm_lna vcm settle VDD VSS

* current sources of the eight sites and the reference site, and the channel's wire on vb
xs0t VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
xs0s VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=16 as=4.35 ad=4.35 ps=30.58 pd=30.58
xs1t VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
xs1s VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=16 as=4.35 ad=4.35 ps=30.58 pd=30.58
xs2t VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
xs2s VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=16 as=4.35 ad=4.35 ps=30.58 pd=30.58
xs3t VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
xs3s VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=16 as=4.35 ad=4.35 ps=30.58 pd=30.58
xs4t VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
xs4s VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=16 as=4.35 ad=4.35 ps=30.58 pd=30.58
xs5t VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
xs5s VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=16 as=4.35 ad=4.35 ps=30.58 pd=30.58
xs6t VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
xs6s VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=16 as=4.35 ad=4.35 ps=30.58 pd=30.58
xs7t VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
xs7s VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=16 as=4.35 ad=4.35 ps=30.58 pd=30.58
xsrt VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58
xsrs VSS vb VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=16 as=4.35 ad=4.35 ps=30.58 pd=30.58
cwvb vb VSS 80f

* LNA tail and second-stage load
xt1 VSS vbt VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xt2 VSS vbt VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xl1 VSS vbo VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xl2 VSS vbo VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58

* filter tails
xt1a2 VDD vbf t1a VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt1a1 t1a vbf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt1b2 VDD vbf t1b VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt1b1 t1b vbf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt2a2 VDD vbf t2a VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt2a1 t2a vbf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt2b2 VDD vbf t2b VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt2b1 t2b vbf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58

* LNA input on vcm_lna: gp with C1 and C2, its pseudo-resistor, both settle switches, the deep n-well
* The far plates of C1 sit on the reference site's output, which is low impedance, so they go to VSS.
* The gn switch keeps its p-well on vcm_lna, and its drain and source sit at the level of gp.
xc1p1 gp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1p2 gp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1p3 gp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1p4 gp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1p5 gp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1p6 gp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2p gp VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xrp1 gp midp midp midp sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrp2 vcm_lna midp midp midp sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsp gp settle vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsn gp settle gp vcm_lna sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xddn VSS vcm_lna sky130_fd_pr__model__parasitic__diode_ps2dn area=42 perim=26
cwgp gp VSS 20f

* filter input on vcm: x with its coupling capacitor to the LNA output, pseudo-resistor and settle switch
xinvp settleb settle VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xinvn settleb settle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcac x VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=30
xpr1 x prmid prmid prmid sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpr2 vcm prmid prmid prmid sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsw x settleb vcm vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42
cwx x VSS 10f
.ends

* the probed bias and an unprobed twin, each with its own loads
.subckt loaded_probed settle VDD VSS
xbias vb vbt vbo vbf vcm_lna vcm VDD VSS bias_probed
xload vb vbt vbo vbf vcm_lna vcm settle VDD VSS bias_load
.ends
.subckt loaded_plain settle VDD VSS
xbias vb vbt vbo vbf vcm_lna vcm VDD VSS bias
xload vb vbt vbo vbf vcm_lna vcm settle VDD VSS bias_load
.ends
xprobed settle VDD VSS loaded_probed
xplain settle VDD VSS loaded_plain

* supply, and the settle pin through the controller's 1 kOhm
* Hold settle high, which hangs C1 on vcm_lna and the coupling capacitor on vcm. With settle low the
* margin came out the same to 0.001 degrees.
vdd VDD 0 dc {vdd} ac 0
vss VSS 0 0
rsettle dsettle settle 1k
vdsettle dsettle 0 {vdd}

* the probe: voltage in series with the gate of xc1, current into the follower's source x
vprobe xprobed.xbias.xc1g xprobed.xbias.x dc 0 ac 0
iprobe 0 xprobed.xbias.x dc 0 ac 0

.control
* write every node of both copies, for the script to compare
op
print all > bias_loop_op.txt

* voltage injection, then current injection, on one grid
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 10 1g
set injected = $curplot
let v_gate_re = real(v(xprobed.xbias.xc1g))
let v_gate_im = imag(v(xprobed.xbias.xc1g))
let v_x_re = real(v(xprobed.xbias.x))
let v_x_im = imag(v(xprobed.xbias.x))
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 1g
let i_gate_re = -real(i(vprobe))
let i_gate_im = -imag(i(vprobe))
wrdata bias_loop.dat {$injected}.v_gate_re {$injected}.v_gate_im {$injected}.v_x_re {$injected}.v_x_im i_gate_re i_gate_im
.endc
.end
