apus-mux lna_gain: LNA gain from the selected gate's side of C1 at 1 kHz, settle low
vdd VDD 0 {vdd}
vss VSS 0 0

* selected and reference site outputs, each a follower's 20 kOhm and the gate's 1 kOhm from 1.1 V
vsig sig 0 dc 1.1 ac 1
vref ref 0 dc 1.1
rmo sig mo 21k
rmr ref mr 21k

* input pair, as in the core
xa1 d1 gp ts ts sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xa2 d1 gp ts ts sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xa3 d1 gp ts ts sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xa4 d1 gp ts ts sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xb1 d2 gn ts ts sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xb2 d2 gn ts ts sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xb3 d2 gn ts ts sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xb4 d2 gn ts ts sky130_fd_pr__pfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* wire loads between the pair and the LNA, and on its output, as in the top cell
cwgn gn VSS 20f
cwgp gp VSS 20f
cwd1 d1 VSS 20f
cwd2 d2 VSS 20f
cwts ts VSS 20f
cwout outl VSS 30f
cwol outl VSS 20f

* bias lines: one resistor-fed diode each, about 4 uA a unit at tt
xbt vbt vbt VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
rbt vbt VSS 130k
xbo vbo vbo VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
rbo vbo VSS 130k

* vcm_lna at the bias's level
vcm_source cm 0 0.5
rcm cm vcm_lna 10k

* settle low through the controller's 1 kOhm
rsettle settle 0 1k

* the low-pass filter's input: coupling capacitor onto x, x's gate and wiring, pseudo-resistor to vcm
xcac x outl sky130_fd_pr__cap_mim_m3_1 w=29 l=30
cx x VSS 40f $ the first OTA's gate, about 1.5 % of C_ac, and 10 fF of wire
vcm_filter vcm 0 1.1
xpr1 x prmid prmid prmid sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpr2 vcm prmid prmid prmid sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

xdut mo mr gp gn d1 d2 ts settle outl vcm_lna vbt vbo VDD VSS lna

.control
* check the operating point
op
let dev_gp = abs(v(gp) - v(vcm_lna))
let dev_gn = abs(v(gn) - v(vcm_lna))
let dev_out = abs(v(outl) - v(vcm_lna))
print dev_gp dev_gn dev_out v(ts) v(d1) v(d2)
if dev_gp > 0.02 | dev_gn > 0.02 | dev_out > 0.02
  echo "Error: gp, gn or the LNA output is more than 20 mV off vcm_lna"
end

* gain at 1 kHz
ac lin 1 1k 1k
let lna_gain_db = db(v(outl))
echo "lna_gain_db = $&lna_gain_db"
.endc
.end
