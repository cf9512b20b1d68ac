* col_scan_check
* Control lines that each column scan deck runs after its transient, once it has set visits, wait_time,
* record_time, tone_base, tone_step and tones.

* check the operating point at t=0, with settle high, no site selected and every site disabled
let dev_gp = abs(v(xdut.gp)[0] - v(xdut.vcm_lna)[0])
let dev_gn = abs(v(xdut.gn)[0] - v(xdut.vcm_lna)[0])
let dev_lpf = abs(v(xdut.xlpf.x)[0] - v(vcm)[0])
print dev_gp dev_gn dev_lpf
if v(vcm)[0] < 0.5
  echo "Error: the bias is not up, vcm is below 0.5 V"
end
if dev_gp > 0.02 | dev_gn > 0.02 | dev_lpf > 0.02
  echo "Error: gp, gn or the LPF input is more than 20 mV off its common mode"
end
if v(settle)[0] < 0.9 * v(VDD)[0] | v(sel0)[0] > 0.01 | v(en0)[0] > 0.01 | v(valid)[0] > 0.01
  echo "Error: settle is not high, or a select, enable or valid is not low, at the operating point"
end
let fall_v = -1
foreach site 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let fall = v(xdut.mo)[0] - v(xdut.o$site)[0]
  if fall > fall_v
    let fall_v = fall
  end
end
print fall_v
if fall_v > 0.1
  echo "Error: a disabled site's output is more than 0.1 V below mo"
end

* read each measured visit's gate 100 us after its make, and for sites 0 to 7 how long the site was
* enabled in the visit's time before its make (-1 where not read)
* The lead is an integral of en, not a crossing, so that a site never enabled reads 0 and does not fail.
* With gate_reset high at t=0 every gate is held on VSS, which is also its rest with gate_reset low. The
* first visit to a site is its first select rise, the second (site 0 after 64 visits) its second.
let half_vdd = v(VDD)[0] / 2
let visit_time = 101 * 100n + wait_time + record_time
let number = 1
while number < visits
  let which = number - 64 * floor(number / 64)
  let again = floor(number / 64) + 1
  set site = "$&which"
  set rise = "$&again"
  meas tran make when v(sel$site)=$&half_vdd rise=$rise
  let read_at = make + 100u
  meas tran gate_at find v(e$site) at=$&read_at
  let gate_mv = (gate_at - v(e$site)[0]) * 1e3
  let ahead_us = -1
  if which < 8
    let from = make - visit_time
    meas tran lead integ v(en$site) from=$&from to=$&make
    let ahead_us = lead / v(VDD)[0] * 1e6
  end
  echo "$&number $site $&make $&gate_mv $&ahead_us" >> gates.dat
  let number = number + 1
end

* write the schedule and the record for the window fits
echo "$&visits $&wait_time $&record_time $&tone_base $&tone_step $&tones" > schedule.dat
set numdgt=15
wrdata col_scan.dat v(out) v(valid) v(site0) v(site1) v(site2) v(site3) v(site4) v(site5) v(settle) v(vcm) v(VDD) i(vdd) v(xdut.xlpf.v1)
