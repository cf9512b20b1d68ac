* site
.subckt site g o vb VDD VSS

* follower, n-well on its source
* Its gate-to-source capacitance bootstraps the gate against the electrode's 2.57 pF, which multiplies the
* site's noise by (C_gs + 2.57 pF)/2.57 pF, so 280 um^2 of gate is near the noise optimum, not the largest area.
xf VSS g o o sky130_fd_pr__pfet_01v8 w=140 l=2 as=40.6 ad=40.6 ps=280.58 pd=280.58

* current source, 4 uA from vb; long, strongly inverted, for low gm, 1/f noise and output resistance
xs o vb VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=16 as=5.8 ad=5.8 ps=40.58 pd=40.58

* pseudo-resistor, about 1 TOhm at ff_hot, gates and well on the midpoint
xr1 g mid mid mid sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xr2 VSS mid mid mid sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

* wire loads
cwg g VSS 10f
cwo o VSS 30f
.ends
