* lna
.subckt lna mo mr gp gn d1 d2 ts settle out vcm_lna vbt vbo VDD VSS

* input capacitors C1, top plates on gp and gn
* Six 30 x 30 a side give 10.9 pF, 27 times the pair's 0.4 pF of gate capacitance a side.
xc1n1 gn mo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1n2 gn mo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1n3 gn mo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1n4 gn mo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1n5 gn mo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1n6 gn mo sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1p1 gp mr sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1p2 gp mr sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1p3 gp mr sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1p4 gp mr sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1p5 gp mr sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1p6 gp mr sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* feedback capacitors C2, sized for 40.6 dB from mo to out at tt (C1/C2 = 109)
xc2n gn out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2p gp VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* pseudo-resistors, gates and wells on their midpoints
* Two w=0.42 l=4 in series give 1.2 TOhm at ff_hot and 114 TOhm at tt.
xrn1 gn midn midn midn sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrn2 out midn midn midn sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrp1 gp midp midp midp sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrp2 vcm_lna midp midp midp sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

* settle switches, minimum junctions, in deep n-well with the p-well on vcm_lna
* A junction from gp or gn to VSS leaks more than the pseudo-resistor can return and
* pulls the input over 0.3 V off vcm_lna, so the p-well is isolated and tied to vcm_lna.
* vcm_lna sits at the level of gp and gn, and tying the gn switch's p-well to out instead
* puts its junction across C2, which limits that path to 0.4 TOhm and distorts at ff_hot.
xsn gn settle out vcm_lna sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsp gp settle vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* Their deep n-well is tied to vcm_lna too, not to VDD, so the well junction carries no bias and no supply.
* Its junction to the substrate is drawn but no device in LVS, so the top cells carry it.

* tail, two bias units (8 uA, 4 uA a side)
xt1 ts vbt VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xt2 ts vbt VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58

* mirror load, diode on the gn side so that gn inverts
* Use nfet_01v8_lvt with 0.1 V of degeneration, because a plain nfet_01v8 mirror quiet enough
* in 1/f noise needs more Vgs than the pair leaves it at ff_hot.
xmd1 d2 d2 sd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmd2 d2 d2 sd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmo1 d1 d2 so VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmo2 d1 d2 so VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xrsd sd VSS VSS sky130_fd_pr__res_high_po w=0.35 l=26 $ about 0.1 V at 4 uA
xrso so VSS VSS sky130_fd_pr__res_high_po w=0.35 l=26

* second stage, W/L 40 for gm near weak inversion, which holds the settle-high phase margin
xa1 out d1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xa2 out d1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xa3 out d1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xa4 out d1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* second-stage load, two bias units (8 uA)
xl1 out vbo VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xl2 out vbo VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Miller capacitor (1.76 pF, loop crossover near 50 kHz) and nulling resistor (about 30 kOhm)
xrz d1 z VSS sky130_fd_pr__res_high_po w=0.35 l=32
xcc z out sky130_fd_pr__cap_mim_m3_1 w=30 l=29
.ends
