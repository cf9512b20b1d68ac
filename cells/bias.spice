* bias
.subckt bias vb vbt vbo vbf vcm_lna vcm VDD VSS

* beta multiplier
* The nfets run under threshold with their bodies on VSS, so I x R follows Vt ln 8 and vbf scales as T/R.
* w=20 l=4 keeps xn1 60 mV under threshold at 0.25 uA, and the long l cuts the DIBL of xn2 (its drain follows VDD)
xn1 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
* eight units of xn1 set K = 8
xn20 pb nb sr VSS sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn21 pb nb sr VSS sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn22 pb nb sr VSS sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn23 pb nb sr VSS sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn24 pb nb sr VSS sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn25 pb nb sr VSS sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn26 pb nb sr VSS sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn27 pb nb sr VSS sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
* xp1, xp2 and their copies are each two w=4 l=8 pfets in series, twice in parallel. Four times the area halves
* their share of the f_high spread, which xp1 and xpf dominate through vbf. A single w=8 l=16 device falls in
* another model bin and moved f_high by -0.9 % at ss_cold and +1.3 % at ff_hot, so keep the w=4 l=8 bin.
xp1a2 pb pb p1a VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long l, the two drains differ by up to 0.7 V
xp1a1 p1a pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp1b2 pb pb p1b VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp1b1 p1b pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp2a2 nb pb p2a VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xp1
xp2a1 p2a pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp2b2 nb pb p2b VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp2b1 p2b pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrb0 sr rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=134 $ 268 um in all for 0.25 uA at tt
xrb1 rb1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=134

* start-up
* four minimum pfets in series give a pull-up of 0.13 uA at tt and 0.21 uA at ff_hot
xpull0 su1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpull1 su2 VSS su1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpull2 su3 VSS su2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpull3 su VSS su3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsense su nb VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ outsinks the pull-up at every corner, so su sits under 20 mV once up
xstart pb su VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long and narrow, to leak only fA to pA once su is low

* lpf tail bias
xpfa2 vbf pb pfa VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xp1
xpfa1 pfa pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpfb2 vbf pb pfb VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpfb1 pfb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
* five copies of the lpf tail unit, two w=2 l=20 in series, so each unit carries a fifth of the loop current
xnf0b vbf vbf nf0 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnf0a nf0 vbf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnf1b vbf vbf nf1 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnf1a nf1 vbf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnf2b vbf vbf nf2 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnf2a nf2 vbf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnf3b vbf vbf nf3 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnf3a nf3 vbf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnf4b vbf vbf nf4 VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnf4a nf4 vbf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Vgs over R
* The pfet lines and the common modes take Vgs of xc1 over a poly resistor instead of the PTAT current,
* which would move them by -19 % at ss_cold and +31 % at ff_hot. Vgs over R moves only about 6 %.
xpca2 y pb pca VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of xp1
xpca1 pca pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcb2 y pb pcb VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcb1 pcb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xc1 y x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.56 V of Vgs at 0.25 uA, tt
xc2 ps y x VSS sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ follower, 1 uA into the resistor
xrc0 x rc1 VSS sky130_fd_pr__res_high_po w=0.35 l=112.5 $ 562 um in all for 1 uA at tt
xrc1 rc1 rc2 VSS sky130_fd_pr__res_high_po w=0.35 l=112.5
xrc2 rc2 rc3 VSS sky130_fd_pr__res_high_po w=0.35 l=112.5
xrc3 rc3 rc4 VSS sky130_fd_pr__res_high_po w=0.35 l=112.5
xrc4 rc4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=112.5
xcc y VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, dominant pole of the follower loop
* lvt and a self-cascode, so xc2 keeps 0.2 V at ss_cold and the mirrors keep VDD off vcm
xpsa psm ps VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpsb ps ps psm VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 as=11.6 ad=11.6 ps=80.58 pd=80.58

* common modes
* vcm and vcm_lna come from separate branches. A shared string closed a positive loop while settle is
* high: the LNA output reaches vcm through the filter's coupling capacitor and switch, and the string
* carried it on to vcm_lna and gp.
* same self-cascode as xpsa and xpsb, 1 uA each
xpcma pcmm ps VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpcmb vcm ps pcmm VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
xpcla pclm ps VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpclb vcm_lna ps pclm VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
* eleven segments of 100 um give 1.1 V
xrcm0 vcm cm1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrcm1 cm1 cm2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrcm2 cm2 cm3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrcm3 cm3 cm4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrcm4 cm4 cm5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrcm5 cm5 cm6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrcm6 cm6 cm7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrcm7 cm7 cm8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrcm8 cm8 cm9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrcm9 cm9 cm10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrcm10 cm10 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
* five more give 0.5 V
xrcl0 vcm_lna cl1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrcl1 cl1 cl2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrcl2 cl2 cl3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrcl3 cl3 cl4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrcl4 cl4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100

* pfet line sinks
* same self-cascode as xpsa and xpsb, 1 uA
xpnsa pnsm ps VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
xpnsb ns ps pnsm VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
xnns ns ns VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit sink, 1 uA
* three units of xnns, 3 uA into each line
xsvb0 vb ns VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsvb1 vb ns VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsvb2 vb ns VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsvbt0 vbt ns VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsvbt1 vbt ns VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsvbt2 vbt ns VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsvbo0 vbo ns VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsvbo1 vbo ns VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsvbo2 vbo ns VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* pfet line diodes
* Keep each diode in the model's w bin of its consumers, which carry 4 uA from the 3 uA here: w=15 l=16
* for the sites' w=20 l=16 sources, w=7.5 l=4 for the LNA's w=10 l=4 units. A diode in another bin gives
* a ratio of 3.1 instead of 4.
xdvb vb vb VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=16 as=4.35 ad=4.35 ps=30.58 pd=30.58
xdvbt vbt vbt VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=4 as=2.175 ad=2.175 ps=15.58 pd=15.58
xdvbo vbo vbo VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=4 as=2.175 ad=2.175 ps=15.58 pd=15.58

* wire loads
cwvb vb VSS 40f
cwvbt vbt VSS 20f
cwvbo vbo VSS 20f
cwvbf vbf VSS 30f $ raised from 20 fF, the tail units are stacks of four times the area
cwvcm vcm VSS 20f
.ends
