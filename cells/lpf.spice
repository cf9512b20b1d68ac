* lpf
.subckt lpf in out vcm settle vbf VDD VSS

* coupling capacitor
* Put the bottom plate on the LNA output, which is low impedance, to keep its parasitic off x.
xcac x in sky130_fd_pr__cap_mim_m3_1 w=29 l=30 $ 1.76 pF, 1.97 pF at the high MIM corner

* pseudo-resistor to vcm, gates and well on the midpoint
xpr1 x prmid prmid prmid sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ above 1 TOhm at ff_hot, set by its junctions
xpr2 vcm prmid prmid prmid sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ same as xpr1

* settle inverter
xinvp settleb settle VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum, drives one small gate
xinvn settleb settle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* settle switch
* Tie the n-well to vcm rather than VDD. A reverse-biased junction at x would pull it off vcm
* through the TOhm pseudo-resistor.
xsw x settleb vcm vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ lvt conducts at vcm with VDD at 1.62 V

* first integrator, x against out
* Stack two w=2 l=20 devices for each tail unit, as in the bias's vbf diode, because the kit's nfet bins stop
* at l=20. The stack keeps 50 nA at tt with four times the area. f_high follows gm1/C1, so this tail and the
* loads xp1a and xp1b set its mismatch spread.
xt1a2 tail1 vbf t1a VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit, 50 nA at tt, two per tail
xt1a1 t1a vbf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt1b2 tail1 vbf t1b VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit
xt1b1 t1b vbf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn1a mir1 x tail1 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ W/L 2 in weak inversion for gm = I/(n Vt); small gate keeps the load on x near 1.5 % of C_ac
xn1b v1 out tail1 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xn1a
xp1a mir1 mir1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=20 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ lvt for headroom at 1.62 V, large because its mismatch moves gm1
xp1b v1 mir1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=20 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ matches xp1a

* second integrator, v1 against out
xt2a2 tail2 vbf t2a VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit, stacked as xt1a2
xt2a1 t2a vbf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt2b2 tail2 vbf t2b VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit
xt2b1 t2b vbf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2a mir2 v1 tail2 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ W/L 4, deeper weak inversion narrows the f0 spread
xn2b out out tail2 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xn2a
* The second OTA's mismatch cancels in f_high near Q = 0.707, so its loads keep the smaller size.
xp2a mir2 mir2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt for headroom at 1.62 V, long for 1/f noise
xp2b out mir2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches xp2a

* integrating capacitors
xc1a VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 3.06 pF per 20 x 20 at 1.1 V, nine make C1, which sets f_high with gm1
xc1b VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc1c VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc1d VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc1e VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc1f VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc1g VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc1h VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc1i VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc2a VSS out VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ four with the 1 pF port load make C2 for Q = 0.707
xc2b VSS out VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc2c VSS out VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc2d VSS out VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58

* wire loads
* v1 and out were raised from 20 and 30 fF with the first OTA's larger loads and the stacked tails.
cwx x VSS 10f
cwv1 v1 VSS 25f
cwout out VSS 35f
.ends
