apus_col64 startup: the bias from 0 V on a 10 us supply ramp, then every gate after the start-up hold
.include benches/electrode.spice
.include cells/apus_col64.spice
.include benches/col_rig.spice
.include benches/col_startup_pins.spice

* supply ramp from 0 V; the dc values serve the operating point that gives the gates' rest
.param ramp=10u
vdd VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* gate_reset as the controller drives it, high through the 1200-cycle hold after the ramp
.param hold_end={ramp + 120u}
vdgate_reset dgate_reset 0 dc 0 pwl(0 0 {ramp} {vdd} {hold_end} {vdd} {hold_end + 1n} 0)

* solve with KLU, about four times faster than the default solver on the column
.option klu

.control
* take each gate's rest from the operating point on the steady supply
op
.include benches/col_check.spice
let rest = vector(65)
let rest[0] = v(e0)
let rest[1] = v(e1)
let rest[2] = v(e2)
let rest[3] = v(e3)
let rest[4] = v(e4)
let rest[5] = v(e5)
let rest[6] = v(e6)
let rest[7] = v(e7)
let rest[8] = v(e8)
let rest[9] = v(e9)
let rest[10] = v(e10)
let rest[11] = v(e11)
let rest[12] = v(e12)
let rest[13] = v(e13)
let rest[14] = v(e14)
let rest[15] = v(e15)
let rest[16] = v(e16)
let rest[17] = v(e17)
let rest[18] = v(e18)
let rest[19] = v(e19)
let rest[20] = v(e20)
let rest[21] = v(e21)
let rest[22] = v(e22)
let rest[23] = v(e23)
let rest[24] = v(e24)
let rest[25] = v(e25)
let rest[26] = v(e26)
let rest[27] = v(e27)
let rest[28] = v(e28)
let rest[29] = v(e29)
let rest[30] = v(e30)
let rest[31] = v(e31)
let rest[32] = v(e32)
let rest[33] = v(e33)
let rest[34] = v(e34)
let rest[35] = v(e35)
let rest[36] = v(e36)
let rest[37] = v(e37)
let rest[38] = v(e38)
let rest[39] = v(e39)
let rest[40] = v(e40)
let rest[41] = v(e41)
let rest[42] = v(e42)
let rest[43] = v(e43)
let rest[44] = v(e44)
let rest[45] = v(e45)
let rest[46] = v(e46)
let rest[47] = v(e47)
let rest[48] = v(e48)
let rest[49] = v(e49)
let rest[50] = v(e50)
let rest[51] = v(e51)
let rest[52] = v(e52)
let rest[53] = v(e53)
let rest[54] = v(e54)
let rest[55] = v(e55)
let rest[56] = v(e56)
let rest[57] = v(e57)
let rest[58] = v(e58)
let rest[59] = v(e59)
let rest[60] = v(e60)
let rest[61] = v(e61)
let rest[62] = v(e62)
let rest[63] = v(e63)
let rest[64] = v(xdut.gref)
set rest_plot = $curplot

* ramp the supply; there is no operating point to check, so check the common modes at the end
save xdut.xbias.sr xdut.gp xdut.gn xdut.vcm_lna xdut.xlpf.x vcm xdut.gref gate_reset
save e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 e17 e18 e19 e20 e21 e22 e23 e24 e25 e26 e27
save e28 e29 e30 e31 e32 e33 e34 e35 e36 e37 e38 e39 e40 e41 e42 e43 e44 e45 e46 e47 e48 e49 e50 e51 e52 e53
save e54 e55 e56 e57 e58 e59 e60 e61 e62 e63
tran 0.1u 300u uic
wrdata startup_fast.dat v(xdut.xbias.sr)
let off_gp = v(xdut.gp) - v(xdut.vcm_lna)
let off_gn = v(xdut.gn) - v(xdut.vcm_lna)
let off_lpf = v(xdut.xlpf.x) - v(vcm)
meas tran dev_gp find off_gp at=300u
meas tran dev_gn find off_gn at=300u
meas tran dev_lpf find off_lpf at=300u
if abs(dev_gp) > 0.02 | abs(dev_gn) > 0.02 | abs(dev_lpf) > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode after start-up"
end

* offset of every gate from its rest at the end of the record, 170 us after the hold
let last = length(time) - 1
let gates = vector(65)
let gates[0] = v(e0)[last]
let gates[1] = v(e1)[last]
let gates[2] = v(e2)[last]
let gates[3] = v(e3)[last]
let gates[4] = v(e4)[last]
let gates[5] = v(e5)[last]
let gates[6] = v(e6)[last]
let gates[7] = v(e7)[last]
let gates[8] = v(e8)[last]
let gates[9] = v(e9)[last]
let gates[10] = v(e10)[last]
let gates[11] = v(e11)[last]
let gates[12] = v(e12)[last]
let gates[13] = v(e13)[last]
let gates[14] = v(e14)[last]
let gates[15] = v(e15)[last]
let gates[16] = v(e16)[last]
let gates[17] = v(e17)[last]
let gates[18] = v(e18)[last]
let gates[19] = v(e19)[last]
let gates[20] = v(e20)[last]
let gates[21] = v(e21)[last]
let gates[22] = v(e22)[last]
let gates[23] = v(e23)[last]
let gates[24] = v(e24)[last]
let gates[25] = v(e25)[last]
let gates[26] = v(e26)[last]
let gates[27] = v(e27)[last]
let gates[28] = v(e28)[last]
let gates[29] = v(e29)[last]
let gates[30] = v(e30)[last]
let gates[31] = v(e31)[last]
let gates[32] = v(e32)[last]
let gates[33] = v(e33)[last]
let gates[34] = v(e34)[last]
let gates[35] = v(e35)[last]
let gates[36] = v(e36)[last]
let gates[37] = v(e37)[last]
let gates[38] = v(e38)[last]
let gates[39] = v(e39)[last]
let gates[40] = v(e40)[last]
let gates[41] = v(e41)[last]
let gates[42] = v(e42)[last]
let gates[43] = v(e43)[last]
let gates[44] = v(e44)[last]
let gates[45] = v(e45)[last]
let gates[46] = v(e46)[last]
let gates[47] = v(e47)[last]
let gates[48] = v(e48)[last]
let gates[49] = v(e49)[last]
let gates[50] = v(e50)[last]
let gates[51] = v(e51)[last]
let gates[52] = v(e52)[last]
let gates[53] = v(e53)[last]
let gates[54] = v(e54)[last]
let gates[55] = v(e55)[last]
let gates[56] = v(e56)[last]
let gates[57] = v(e57)[last]
let gates[58] = v(e58)[last]
let gates[59] = v(e59)[last]
let gates[60] = v(e60)[last]
let gates[61] = v(e61)[last]
let gates[62] = v(e62)[last]
let gates[63] = v(e63)[last]
let gates[64] = v(xdut.gref)[last]
let offsets = abs(gates - {$rest_plot}.rest)
let startup_gate_mv = vecmax(offsets) * 1e3
print startup_gate_mv
.endc
.end
