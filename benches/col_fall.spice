* col_fall
* Control lines that each column deck runs after its operating point: the bias, the LNA's and the LPF's
* common modes, and fall_v, the largest fall of a site's output below mo or of the off gates' dummy site
* below mr. The idd deck holds fall_v as its row; every other deck stops on it through col_check.
if v(vcm) < 0.5
  echo "Error: the bias is not up, vcm is below 0.5 V"
end
let dev_gp = abs(v(xdut.gp) - v(xdut.vcm_lna))
let dev_gn = abs(v(xdut.gn) - v(xdut.vcm_lna))
let dev_lpf = abs(v(xdut.xlpf.x) - v(vcm))
print dev_gp dev_gn dev_lpf
if dev_gp > 0.02 | dev_gn > 0.02 | dev_lpf > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode"
end
let fall_v = v(xdut.mr) - v(xdut.ox)
foreach site 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let fall = v(xdut.mo) - v(xdut.o$site)
  if fall > fall_v
    let fall_v = fall
  end
end
print fall_v
