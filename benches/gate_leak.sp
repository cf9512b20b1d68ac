apus-mux gate leak: the site gate's reset switch against its pseudo-resistor, at 10 mV and gmin 1e-15
* Run it with python3 -m benches.gate_leak, which adds the model header and the cells after this line.
* With ngspice's default gmin the 1 pS across the switch's drain junction alone carries about the
* pseudo-resistor's whole current at 10 mV, so this deck sets gmin a thousand times lower.
.option gmin=1e-15

vdd VDD 0 {vdd}
vss VSS 0 0
xbias vb vbt vbo vbf vcm_lna vcm VDD VSS bias

* site with the switch's source and body on their own return, and a twin without the switch
vgate g 0 dc 10m ac 1
xprobed g o vb VDD VSS VDD VSS switch_return site_probed
vreturn switch_return 0 0
vtwin gtwin 0 dc 10m ac 1
xbare gtwin otwin vb VDD VSS VDD VSS site_bare

* the next stage: the on gate leads into C1, six 30 x 30 MIM, whose far side is a virtual ground
cwire o VSS 25f
xc1a o VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1b o VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1c o VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1d o VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1e o VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1f o VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwiretwin otwin VSS 25f
xc1ta otwin VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1tb otwin VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1tc otwin VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1td otwin VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1te otwin VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1tf otwin VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.control
* currents at 10 mV on the gate, gate_reset low
op
let switch_fa = i(vreturn) * 1e15
let gate_fa = -i(vgate) * 1e15
let pseudo_fa = gate_fa - switch_fa
let bare_fa = -i(vtwin) * 1e15
print switch_fa pseudo_fa bare_fa

* capacitance that the switch adds to the gate, at 1 kHz
ac lin 1 1k 1k
let added_ff = imag(i(vtwin) - i(vgate)) / (2 * pi * 1k) * 1e15
print added_ff
.endc
.end
