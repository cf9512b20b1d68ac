apus_col64 loop: LNA loop with the column's mo, opened at the inverting input by a Tian probe, settle low and high
.include benches/electrode.spice
.include benches/col_probed.spice
.include benches/col_steady.spice

* the probe: voltage injection in series, current injection into the lna side
vprobe pair lnaside dc 0 ac 0
iprobe 0 lnaside dc 0 ac 0

* solve with KLU, about four times faster than the default solver on the column
.option klu

.control
* check the operating point
op
let dev_gp = abs(v(xdut.gp) - v(xdut.vcm_lna))
let dev_gn = abs(v(pair) - v(xdut.vcm_lna))
let dev_lpf = abs(v(xdut.xlpf.x) - v(vcm))
print dev_gp dev_gn dev_lpf
if v(vcm) < 0.5
  echo "Error: the bias is not up, vcm is below 0.5 V"
end
if dev_gp > 0.02 | dev_gn > 0.02 | dev_lpf > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode"
end

* check that no disabled site's source has fallen more than 0.1 V below mo
let fall_v = -1
foreach site 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let fall = v(xdut.mo) - v(xdut.o$site)
  if fall > fall_v
    let fall_v = fall
  end
end
print fall_v
if fall_v > 0.1
  echo "Error: a disabled site's output is more than 0.1 V below mo"
end

* settle low first, then high
foreach state amplifying settling
  * voltage injection, then current injection, on one grid
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 10 1g
  set injected = $curplot
  let v_pair_re = real(v(pair))
  let v_pair_im = imag(v(pair))
  let v_lna_re = real(v(lnaside))
  let v_lna_im = imag(v(lnaside))
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 10 1g
  let i_pair_re = -real(i(vprobe))
  let i_pair_im = -imag(i(vprobe))
  wrdata loop_{$state}.dat {$injected}.v_pair_re {$injected}.v_pair_im {$injected}.v_lna_re {$injected}.v_lna_im i_pair_re i_pair_im
  alterparam settle_on=1
  reset
end
.endc
.end
