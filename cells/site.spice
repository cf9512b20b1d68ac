* site
.subckt site g o vb gate_reset VDD VSS

* follower, n-well on its source
* Its gate-to-source capacitance bootstraps the gate against the electrode's 2.57 pF, which multiplies the
* site's noise by (C_gs + 2.57 pF)/2.57 pF, so 280 um^2 of gate is near the noise optimum, not the largest area.
xf VSS g o o sky130_fd_pr__pfet_01v8 w=140 l=2 as=40.6 ad=40.6 ps=280.58 pd=280.58

* current source, 4 uA from vb; long, strongly inverted, for low gm, 1/f noise and output resistance
xs o vb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=16 as=5.8 ad=5.8 ps=40.58 pd=40.58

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
