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
xt1a tail1 vbf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ bias unit, 50 nA at tt, two per tail
xt1b tail1 vbf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ bias unit
xn1a mir1 x tail1 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ W/L 2 in weak inversion for gm = I/(n Vt); small gate keeps the load on x near 1.5 % of C_ac
xn1b v1 out tail1 VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xn1a
xp1a mir1 mir1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt for headroom at 1.62 V, long for 1/f noise
xp1b v1 mir1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches xp1a

* second integrator, v1 against out
xt2a tail2 vbf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ bias unit
xt2b tail2 vbf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ bias unit
xn2a mir2 v1 tail2 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ W/L 4, deeper weak inversion narrows the f0 spread
xn2b out out tail2 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xn2a
xp2a mir2 mir2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xp1a
xp2b out mir2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xp1a

* integrating capacitors
xc1a VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 3.06 pF per 20 x 20 at 1.1 V; nine make C1 for Q = 0.707
xc1b VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc1c VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc1d VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc1e VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc1f VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc1g VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc1h VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc1i VSS v1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc2a VSS out VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ C2 with the 1 pF port load sets f0 = 10.3 kHz
xc2b VSS out VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc2c VSS out VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc2d VSS out VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc2e VSS out VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ trims f0

* wire loads
cwx x VSS 10f
cwv1 v1 VSS 20f
cwout out VSS 30f
.ends
