apus-mux core_ron: on-resistance of the selected site gate
vdd VDD 0 {vdd}
vss VSS 0 0

* select pins through the controller's 1 kOhm, site 3 selected
vsel_on drive_on 0 {vdd}
vsel_off drive_off 0 0
rsel0 drive_off sel0 1k
rsel1 drive_off sel1 1k
rsel2 drive_off sel2 1k
rsel3 drive_on sel3 1k
rsel4 drive_off sel4 1k
rsel5 drive_off sel5 1k
rsel6 drive_off sel6 1k
rsel7 drive_off sel7 1k

* unselected sites and the reference site, each a follower's 20 kOhm from 1.1 V
vsite site 0 1.1
ro0 site o0 20k
ro1 site o1 20k
ro2 site o2 20k
ro4 site o4 20k
ro5 site o5 20k
ro6 site o6 20k
ro7 site o7 20k
roref site oref 20k

* measurement source on the selected site
vmeas o3 0 dc 1.1 ac 1

* LNA input capacitors C1, six 30 x 30 MIM a side, to gn and gp at the input common mode
vcm_in cm_in 0 0.5
rgn cm_in gn 1k
rgp cm_in gp 1k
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

* tail of the input pair, two units mirrored from a resistor-fed diode, 8.4 uA at tt
xtref vbt vbt VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
rtref vbt VSS 130k
vtail VDD tail 0
xt1 ts vbt tail VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xt2 ts vbt tail VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58

* pair loads, one diode-connected nfet a side
xl1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xl2 d2 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58

xdut o0 o1 o2 o3 o4 o5 o6 o7 oref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mo mr gp gn d1 d2 ts VDD VSS core

.control
* check the operating point
op
let itail_ua = 1e6 * i(vtail)
print v(ts) v(d1) v(d2) v(mo) v(mr) itail_ua
if v(xdut.selb3) > 0.1 * v(VDD) | v(xdut.selp3) < 0.9 * v(VDD)
  echo "Error: the select buffers of site 3 do not turn the gate on"
end

* sweep the signal level
* The impedance is taken from the voltage across the gate itself (o3 to mo) and the current into o3 at 1 kHz,
* where C1 carries the current, so neither the measurement source nor the load enters the figure.
setplot const
let ron_max_kohm = 0
foreach millivolts 1000 1050 1100 1150 1200
  let volts = $millivolts / 1000
  alter vmeas dc = $&volts
  ac lin 1 1k 1k
  let z = (v(o3) - v(mo)) / (-i(vmeas))
  set acplot = $curplot
  setplot const
  let ron_$millivolts = real({$acplot}.z) / 1k
  let ron_level = ron_$millivolts
  let ron_max_kohm = (ron_max_kohm + ron_level + abs(ron_max_kohm - ron_level)) / 2
  echo "ron_{$millivolts}mv_kohm = $&ron_level"
end

* report
let ron_kohm = ron_1100
echo "ron_kohm = $&ron_kohm"
echo "ron_max_kohm = $&ron_max_kohm"
.endc
.end
