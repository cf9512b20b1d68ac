* site
.subckt site g o vb en gate_reset VDD VSS

* follower, n-well on its source
* Its gate-to-source capacitance bootstraps the gate against the electrode's 2.57 pF, which multiplies the
* site's noise by (C_gs + 2.57 pF)/2.57 pF, so 280 um^2 of gate is near the noise optimum, not the largest area.
xf VSS g o o sky130_fd_pr__pfet_01v8 w=140 l=2 as=40.6 ad=40.6 ps=280.58 pd=280.58

* current source, 4 uA from vb; long, strongly inverted, for low gm, 1/f noise and output resistance
* A quarter of it stays on while en is low, so that a disabled site's source stays within 0.1 V of its
* enabled level and the off gate at mo is never forward-biased into this site's well.
xs1 o vb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ trickle, 1 uA, always on
xs2 sw vb VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=16 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ the other 3 uA, same L so the two match

* enable switch in the drain of xs2, where its drop costs headroom but not current
xen o enb sw VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lvt to stay on with o at 1.3 V, about 12 mV at 3 uA
xeip enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum inverter, drives one gate
xein enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* pseudo-resistor, about 1 TOhm at ff_hot, gates and well on the midpoint
xr1 g mid mid mid sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr2 VSS mid mid mid sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

* gate reset to VSS, thick oxide for its low junction leakage
* A switch to VSS puts a drain junction on g, which sets its off current at the gate's rest. The thin-oxide
* nfet_01v8 carries about 80 times the pseudo-resistor's current at 10 mV, this one about two thirds of it.
* l=8 gives an on-resistance near 0.3 MOhm at ss_cold, so the 8 us reset after a make settles the gate
* to within its own charge injection.
xreset g gate_reset VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42

* wire loads
cwg g VSS 10f
cwo o VSS 30f
.ends
