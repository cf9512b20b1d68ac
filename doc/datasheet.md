# apus-mux datasheet

apus-mux is an eight-site multiplexed recording channel for extracellular neural signals, built in SKY130
(sky130A, 1.8 V devices). It amplifies action potentials of about 10 uVrms from capacitively coupled
electrodes by 40 dB over a 1 Hz to 10 kHz band, with 5 uVrms or less of noise referred to the site gate from
300 Hz to 5 kHz. Each site is a pfet source follower whose gate is the electrode plate. A blind reference site
of the same design, coupled to the bath by 2.57 pF, makes the channel pseudo-differential, so a disturbance
on the supply or the bias reaches both amplifier inputs alike and is rejected. A select controller,
`apus_ctrl`, switches between sites with a break, a make and a settle time, and resets every site gate to
VSS after power-up and at every make, so each record starts with the gate at its rest. In scan mode the
controller visits the eight sites in turn and marks each site's record window with `valid`.

## Block diagram

```
 electrode k                        nine sites, all biased      core (drawn)                  lna                        lpf
 vin-R_E-C_D-C_H-C_T--ek--[site k]--ok--TG k--+                       C1   +--C2, Rpr, settle--+
                                  ...         +--mo------------------||--gn-+--[-  two-stage   ]-+--outl--||--[gm-C, 10 kHz]--out
 bath--||--gref--[site ref]--oref--TG on------mr---------------------||--gp-+--[+  Miller OTA ]     C_ac  Rpr to vcm
       Cref 2.57 pF MIM                                               C1   +--C2 to VSS, Rpr and settle to vcm_lna
 bias: beta multiplier with start-up, feeding vb, vbt, vbo, vbf, vcm_lna and vcm

 apus_ctrl (10 MHz): clk, rst_n, go, addr[2:0], scan in; sel[7:0], settle, gate_reset, busy, valid, site[2:0], en[7:0] out
```

## Pins

| pin | direction | function |
|---|---|---|
| e0 to e7 | analog in | electrode plates, each the gate of its site's follower |
| bath | analog in | bath (reference electrode), the bottom plate of the reference site's 2.57 pF |
| sel0 to sel7 | digital in | one-hot site select, from `apus_ctrl` |
| settle | digital in | holds the LNA and filter inputs at their common modes, from `apus_ctrl` |
| gate_reset | digital in | closes every site gate's switch to VSS, the reference site's too, from `apus_ctrl` |
| out | analog out | channel output, resting at vcm |
| vcm | analog out | output common mode, about 1.1 V |
| VDD, VSS | supply | 1.62 to 1.98 V |

The controller's pins are listed in the README's "Select controller" section.

## Operating conditions

| parameter | min | max | unit |
|---|---|---|---|
| supply VDD | 1.62 | 1.98 | V |
| temperature | 0 | 70 | C |
| load on out | | 1 | pF |
| controller clock | | 10 | MHz |
| electrode | R_E 125 kOhm, then C_D 35.9 pF, C_H 17.3 pF and C_T 3.3 pF in series | | |

The electrode values are those of Table 1 of "Detection of <12 uVrms Extracellular Action Potential and
Local Field Potential by Optimum Design of a Single Pixel Electrolyte-Oxide-MOSFET Interface in CMOS 28 nm"
(Section 2). Every figure below is taken with that electrode model on each site.

## Electrical characteristics

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff,
1.98 V, 70 C, resistors and capacitors low). Typical is tt, and minimum and maximum are taken over the three
corners. Unless a row says otherwise, the figures come from the bench named, run by
`signoff run signoff/apus_mux.toml`, with the core extracted from its layout (capacitance only) and the
sites, LNA, low-pass filter and bias simulated from their schematics.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| gain, electrode source to out | 1 kHz | 40.22 | 40.38 | 40.49 | dB | `ac` |
| gain, whole channel in transient | 100 uV at 1 kHz, controller driving the pins | 40.22 | 40.38 | 40.49 | dB | `channel` |
| upper -3 dB frequency | 1 pF on out | 9.15 | 10.21 | 11.56 | kHz | `ac` |
| upper -3 dB frequency, 30 mismatch samples | ss_cold and ff_hot | 8.85 | | 12.11 | kHz | `ac` |
| lower -3 dB frequency | default gmin (see below) | 0.72 | 0.83 | 2.43 | Hz | `ac` |
| noise at the site gate, 300 Hz to 5 kHz | electrolyte excluded | 4.74 | 4.91 | 5.28 | uVrms | `noise` |
| noise at the site gate, 1 to 300 Hz | electrolyte excluded | 5.44 | 5.64 | 6.00 | uVrms | `noise` |
| noise at the electrode source, 300 Hz to 5 kHz | electrolyte included | 5.63 | 5.86 | 6.29 | uVrms | `noise` |
| model noise minus transistor noise, 300 Hz to 5 kHz | | -0.08 | -0.005 | +0.10 | dB | `model` (tt in `signoff run`, the others with `signoff sim --corner` before the site enable) |
| supply rejection from VDD, input-referred | 1 kHz | 66.8 | 85.8 | 85.8 | dB | `psrr` |
| supply rejection, 20 mismatch samples | 1 kHz, tt | 80.2 | | 100.8 | dB | `psrr` |
| crosstalk from an unselected site | 1 kHz, worst of seven | -118.8 | -118.7 | -118.7 | dB | `xtalk` |
| total harmonic distortion | 1 mV peak at 1 kHz | 0.042 | 0.042 | 0.060 | % | `linearity` (`signoff sim`, every corner) |
| input for 1 % distortion | 1 kHz, peak at the electrode source | 3.36 | 3.98 | 4.01 | mV | `linearity` (`signoff sim`, every corner) |
| scan, each visit's own tone, gain farthest from 40 dB | 100 uV tones of 1.5 to 4.5 kHz, 2 ms windows | 40.21 | 40.38 | 40.48 | dB | `scan` |
| scan, largest other site's tone in a window | against the window's own tone, first visit driven to a rail | -90.90 | -90.34 | -83.35 | dB | `scan` |
| scan, shortest wait after settle for -60 dB | after a visit that ends 0.81 to 0.83 V below vcm | 200 | 260 | 310 | us | `scan` (`scan_wait_us`, printed, not judged) |
| LNA output offset 10 us after settle falls | site change from 4 to 5 | -1.95 | -1.10 | -1.10 | mV | `channel` |
| supply current | tt, idle, all nine sites biased | | 66.0 | | uA | `idd` |
| bias reference current start-up from a 10 us supply ramp | to within 5 % | 11.0 | 12.2 | 13.8 | us | `startup` |
| site gates' offset from rest after the start-up hold | largest of nine, gate_reset as driven by `apus_ctrl` | 2.14 | 2.59 | 3.45 | mV | `startup` |
| gate offset 100 us after a re-request | after a 0.3 V electrode step, worse sign | 2.13 | 2.59 | 3.05 | mV | `regain` |
| gate offset 100 us after the first make | mo floating before it | 2.01 | 2.56 | 3.05 | mV | `regain` |
| gain after the step and the re-request | 1 kHz | 40.22 | 40.38 | 40.49 | dB | `regain` |
| supply rejection after the step and the re-request | 1 kHz, worse sign | 66.8 | 85.8 | 85.8 | dB | `regain` |
| capacitance of the gate reset switch on a gate | 1 kHz | 0.52 | 0.71 | 1.29 | fF | `gate_leak` |
| gate reset switch's off current over the pseudo-resistor's | 10 mV on the gate, gmin 1e-15 | 0.64 | 0.64 | 1.52 | | `gate_leak` (target 0.1, out of reach, `doc/reset_leakage/`) |
| LNA phase margin | lower of settle low and high | 93.2 | 94.8 | 94.8 | degrees | `loop` |
| LNA unity-gain frequency | settle low | 45.5 | 48.9 | 51.0 | kHz | `loop` |
| overload recovery to 1 mV, no request | 0.3 V electrode step, default gmin | 5.44 | 9.76 | 9.85 | s | `overload` (`signoff sim`, every corner; transistors and model agree within 0.36 mV) |

The upper corner over mismatch was run once outside CI with 300 fixed-seed samples of `ac` at each corner
(`signoff sim` with `--samples 300` on a configuration outside the tree that holds the channel's `ac` bench,
core extracted, the other cells from their schematics), after the filter and the bias's pb mirror were
resized for it. The worst sample at every corner sits at least 5 % inside 8 to 13 kHz, that is within 8.40
to 12.35 kHz. The 30-sample row above holds ss_cold and ff_hot in every `signoff run`.

| corner | min | mean | max | sigma | unit |
|---|---|---|---|---|---|
| tt | 9.82 | 10.20 | 10.61 | 0.150 | kHz |
| ss_cold | 8.76 | 9.15 | 9.57 | 0.154 | kHz |
| ff_hot | 11.20 | 11.56 | 11.93 | 0.143 | kHz |
| ss, 70 C, 1.62 V | 8.67 | 8.97 | 9.29 | 0.119 | kHz |
| ff, 70 C, 1.62 V | 10.96 | 11.33 | 11.77 | 0.143 | kHz |

Before the resizing the same run gave a sigma of 0.32 kHz at ss_cold and a lowest sample of 8.00 kHz. The two
crossings stay within 8.40 to 12.35 kHz too, the ss, 70 C one by 0.27 kHz.

The electrode-referred noise includes the electrolyte's own 4kTR noise, 3.09 uVrms at the gate at tt
(`model`). The lower corner and the overload recovery are both set by the TOhm pseudo-resistors, beside
which ngspice's default gmin of 1 pS carries much of the current. With gmin at 1e-15 the lower corner moves
from 0.83 to 0.014 Hz at tt and from 2.4 to 1.5 Hz at ff_hot (`ac` deck run once outside CI, before the gate
reset switch was added). The gate reset switch's drain junction brings one more gmin to the gate, which took
the recovery from 11.8 to 29.5 s down to the 5.4 to 9.9 s above. Before the switch was added, the model gave
23.4 s at ff_hot and about 2200 s at tt with gmin at 1e-15 (its gate I-V swept once outside CI), and at
ss_cold that sweep did not converge. Those runs were not repeated with the switch, whose off current is
about that of the pseudo-resistor at tt. Treat the recovery times as lower bounds, and request the site
again after an overload: the gate reset then brings the gate back within 100 us (below).

## Typical curves

![Gain against frequency at the three corners](gain.png)

The gain from the electrode source to `out` at the three corners (`ac`). The grey band is 38 to 42 dB.

![Gate-referred noise density with the model's contributors](noise_density.png)

The noise density at the site gate at tt. The transistors' `.noise` and the model's total lie on one line, and
the model's main contributors are drawn below them (`model`). The shaded band is 300 Hz to 5 kHz.

![Supply rejection against frequency](rejection.png)

Supply rejection from VDD, referred to the input, at the three corners and in 20 mismatch samples at tt
(`psrr`).

![Site change driven by the controller](site_change.png)

A site change from 4 to 5 in the whole-channel run at tt (`channel`). `apus_ctrl` runs in Icarus inside
ngspice and drives the pins through 1 kOhm. sel4 falls at the break, sel5 rises one clock cycle later, and
settle falls 100 cycles after the make. The pins move 3 us after the controller's own time, a simulation
delay that keeps ngspice from retaking a step behind Icarus.

![Site gate recovery after a 0.3 V electrode step](recovery.png)

The site gate after a 0.3 V step at the electrode source, on transistors and in the model, at the three
corners (`overload`, default gmin).

![A site overloaded and requested again](regain.png)

Site 3's electrode source steps by 0.3 V at the three corners, and 200 us later the controller requests
site 3 again (`regain`). The gate swings while the new make charges mo and the reset closes, and it is at
rest within 5 us. The output slews back to its level in about 200 us and then carries the tones from which
the gain and the supply rejection after the overload are fitted.

![A scan of the eight sites](scan.png)

A scan of the eight sites at tt with 2 ms record windows (`scan`). The grey bands are the record windows,
where `valid` is high. Site 0's electrode source carries an artefact that takes `out` to its lower limit.
The lowest panel shows the next visit from its break: `out` slews back to vcm and carries site 1's 10 mV,
1.5 kHz tone when `valid` rises 410 us after the break.

![The drawn core](core_layout.png)

The drawn core (mux, reference gate and LNA input pair), built by `make layout`.

The curves are drawn by `doc/plots.py` from the benches' own records. `make plots` runs those benches at
every corner with `signoff sim` and redraws them.

## Noise contributors

The model (`model/noise.py`) refers every noise source of the channel to the site gate. At tt it gives
4.92 uVrms from 300 Hz to 5 kHz against 4.93 uVrms on transistors (`model`).

| source | 300 Hz to 5 kHz, uVrms | share of power |
|---|---|---|
| selected follower | 2.57 | 27.3 % |
| reference follower | 2.57 | 27.3 % |
| LNA input pair | 2.51 | 26.0 % |
| LNA mirror and its resistors | 1.26 | 6.5 % |
| selected current source | 1.16 | 5.6 % |
| reference current source | 1.16 | 5.6 % |
| bias | 0.46 | 0.9 % |
| low-pass filter | 0.31 | 0.4 % |
| each transmission gate | 0.23 | 0.2 % |
| every other source | under 0.1 | |

The reference site doubles the followers' noise power, which is the price of the supply rejection.

## Output load

The upper corner is set by the gm-C filter, whose last integrator drives `out`. A load above 1 pF adds to
its integrating capacitance and lowers the corner (`make load-sweep`, `ac` at each corner and load).

| load on out | f_high at tt (kHz) | ss_cold | ff_hot |
|---|---|---|---|
| 1 pF | 10.05 | 9.02 | 11.37 |
| 5 pF | 9.95 | 8.93 | 11.26 |
| 10 pF | 9.59 | 8.61 | 10.85 |
| 20 pF | 8.74 | 7.86 | 9.89 |
| 50 pF | 6.89 | 6.19 | 7.80 |

Up to 10 pF the band stays within 8 to 13 kHz at every corner. At 20 pF it falls below 8 kHz at ss_cold, so
buffer `out` if it drives more than 10 pF.

## Input range

The distortion of a 1 kHz tone rises mostly through its second harmonic, from 0.04 % at 1 mV peak to 1 % at
3.4 to 4.0 mV peak at the electrode source, which is 0.3 to 0.4 V peak at `out` (`linearity`). Action
potentials and field potentials of up to about 1 mV stay well inside this range.

## Power-up and site changes

At power-up the bias's reference current settles within 11.0 to 13.8 us, and vcm and vcm_lna settle later.
Hold `apus_ctrl` in reset until the supply is up. After reset it keeps settle high and ignores requests for
120 us, which covers the bias start-up at every corner. It does not cover the low-pass filter, whose
integrating capacitors start from 0 V. After a supply ramp of 10 us or less the first record after power-up
fails, because out is still far from its rest 10 us after settle falls, so discard it. The controller also
holds `gate_reset` high through that hold, which returns every site gate from the 0.23 to 0.27 V that it picks
up during the supply ramp to within 3.5 mV of its rest. Then request a site with a one-cycle pulse on `go`
while `busy` is low. The controller breaks for one cycle, makes the new select and holds settle for 10 us.
`gate_reset` is high from the break until 2 us before settle falls, so the LNA's settle removes the switches'
charge injection. After a site change, the channel records 10 us after settle falls with an LNA offset of 1.2
to 3.0 mV. settle alone does not clear an overload held on a site gate, but a request does: request the site
again, and its gate is back within 3.1 mV of its rest 100 us after the make (`regain`). Without a request the
gate relaxes only through its pseudo-resistor (see the recovery row above).

| controller figure | value |
|---|---|
| start-up hold after reset | 1200 cycles, 120 us |
| break | 1 cycle, 100 ns |
| gate reset after the make | 80 cycles, 8 us |
| settle after the make | 100 cycles, 10 us |
| setup slack, worse of ss 100 C 1.60 V and ff -40 C 1.95 V, 5 % derate | 57.3 ns (SITES = 64: 56.96 ns) |
| hold slack, same corners | 0.241 ns (SITES = 64: 0.160 ns) |
| routing violations | 0 |
| area on sky130hd | 42 flip-flops, 2585 um^2 after synthesis, 41 % of the 80 by 80 um core of a 100 by 100 um die at floorplan and 50 % routed |
| area on sky130hd, SITES = 64 | 157 flip-flops, 8593 um^2 after synthesis, 41 % of the 146 by 146 um core of a 166 by 166 um die at floorplan and 52 % routed |

The slack and violation figures come from the `flow` bench and, for SITES = 64, the column's `flow64` bench
(the stock OpenROAD flow on sky130hd, timed with extracted parasitics). The area comes from the same flows'
reports.

## Supply ripple

The channel rejects a digital clock on VDD as well as a 1 kHz tone. With a 20 mVpp, 1 MHz square (5 ns
edges) in series with VDD, site 5 requested from reset and the same run on a quiet supply subtracted, `out`
settles to a fixed offset from its quiet path and stays there: it does not walk, and nothing reaches the
recording band. The offset depends on where in the square settle falls, because the LNA keeps the charge
that its inputs hold at that instant. It is largest with settle falling 0.2 us after a rising edge (+10 to
+12 mV) and most negative 0.2 us after a falling edge (-5 to -6 mV), in a scan of eight phases. The offset
lasts until the next settle. The figures come from `signoff run signoff/apus_mux.toml` (`ripple`), core
extracted, the other cells from their schematics, read over the last 1 ms (shift and walk) and the last 4
ms (in-band content) of a record that ends 5.1 ms after the make.

| parameter | settle falls | tt | ss_cold | ff_hot | limit | unit |
|---|---|---|---|---|---|---|
| shift of out from its quiet path | 0.2 us after a rising edge | +10.07 | +11.14 | +11.08 | 40 | mV |
| shift of out from its quiet path | 0.2 us after a falling edge | -4.61 | -4.87 | -5.67 | 40 | mV |
| walk of out | 0.2 us after a rising edge | -0.060 | -0.053 | -0.178 | 2 | mV/ms |
| walk of out | 0.2 us after a falling edge | +0.026 | +0.029 | +0.099 | 2 | mV/ms |
| content from 300 Hz to 5 kHz, at the input | 0.2 us after a rising edge | 0.0085 | 0.0027 | 0.0201 | 1 | uVrms |
| content from 300 Hz to 5 kHz, at the input | 0.2 us after a falling edge | 0.0027 | 0.0020 | 0.0080 | 1 | uVrms |

A 10 MHz square with the same edges, settle falling 20 ns after a rising edge, gives a shift of +9.04 mV, a
walk of 0.046 mV/ms and 0.0061 uVrms in band at ss_cold (`ripple` with `--at period=100n --at
square_delay=80n`, run once by hand outside CI, 47 minutes of CPU). At the crossings the shift reads +6.02
and -7.23 mV at ss, 70 C and +13.05 and -5.53 mV at ff, 70 C, 1.62 V, with walks of at most 0.25 mV/ms and at
most 0.024 uVrms in band (`signoff sim` with `--at temp=70` and `--at vdd=1.62`).

The 64-site column's figures come from `make col-ripple`, outside CI, every cell from its schematic, and are
recorded in `doc/col_ripple.rst`.

| parameter | settle falls | tt | ss_cold | ff_hot | limit | unit |
|---|---|---|---|---|---|---|
| shift of out from its quiet path | 0.2 us after a rising edge | +6.80 | +2.46 | +5.76 | 40 | mV |
| shift of out from its quiet path | 0.2 us after a falling edge | +2.14 | +0.96 | -2.24 | 40 | mV |
| walk of out | 0.2 us after a rising edge | -0.031 | -0.015 | -0.316 | 2 | mV/ms |
| walk of out | 0.2 us after a falling edge | -0.004 | -0.006 | -0.183 | 2 | mV/ms |
| content from 300 Hz to 5 kHz, at the input | 0.2 us after a rising edge | 0.0052 | 0.0048 | 0.0707 | 1 | uVrms |
| content from 300 Hz to 5 kHz, at the input | 0.2 us after a falling edge | 0.0034 | 0.0048 | 0.0659 | 1 | uVrms |

## Scan

Hold `scan` high to record every site in turn. The controller starts at site 0 with a break, and each visit
is a select change, a wait for the filter to forget the previous site, and a record window with `valid`
high. Sample `out` while `valid` is high and tag each sample with `site`. When you drop `scan`, `valid` falls
at once, the visit under way runs to its end, and the controller stops on that site with settle and busy
low. `go` is ignored while a visit runs. The README's "Scan" section gives every mode change.

| step of a visit | cycles at 10 MHz | time |
|---|---|---|
| break | 1 | 0.1 us |
| make, gate reset high | 80 | 8 us |
| settle, gate reset low | 20 | 2 us |
| wait | 4000 (WAIT) | 400 us |
| record, valid high | 10000 (RECORD) | 1 ms |
| whole visit | 14101 | 1.41 ms |

With these defaults each of the eight sites is recorded for 1 ms every 11.28 ms, a revisit rate of 88.6 Hz.
A longer record window raises the share of time recorded (2 ms windows, as in the `scan` bench, give 2 ms
every 19.28 ms).

WAIT is set by a visit whose output sat at a rail. The filter's integrators then slew back to vcm at their
tail current, and the next window starts clean only once they have settled. The shortest wait that keeps
every other site's tone at or under -60 dB in a 2 ms window, after a visit that ends 0.81 to 0.83 V below
vcm, is printed by the `scan` bench as `scan_wait_us`. WAIT is 400 us, above the largest of these figures.

| corner | shortest wait | source |
|---|---|---|
| tt | 260 us | `scan`, `signoff run signoff/apus_mux.toml` |
| ss_cold | 310 us | same |
| ff_hot | 200 us | same (210 us before the filter's resizing) |
| ss, 70 C, 1.62 V | 270 us | same, `--corner ss_cold --at temp=70` |
| ff, 70 C, 1.62 V | 210 us | same, `--corner ff_hot --at vdd=1.62` |
| tt, resistors and capacitors high | 290 us | the same deck with the kit's high files, plain ngspice |
| tt, resistors and capacitors low | 220 us | the same deck with the kit's low files, plain ngspice |

The crossings were run before the filter and the bias's pb mirror were resized for the upper corner's mismatch
spread, which moved the three corners by at most 10 us.

These runs simulate the core extracted from its layout and the sites, LNA, filter and bias from their
schematics. The noise inside a record window is that of select mode, since the site is recorded in
continuous time there. Started from a 10 us supply ramp instead of an operating point, the scan gives the
same figures (`doc/crossings.rst`, "Scan").

Over 300 fixed-seed mismatch samples at ss_cold and at ff_hot (the `scan` bench under
`signoff sim ... --samples 300`, run once outside CI), the gain farthest from 40 dB reads 39.59 to 40.50 dB and
the largest other tone -94.6 to -65.5 dB, both within their rows in every sample. The worst sample (ss_cold,
sample 265) holds two terms near -66 dB. One is the residual of the rail-driven visit in site 1's window,
and that sample needs 360 us of wait (280 to 360 us at ss_cold, 180 to 230 us at ff_hot). The other is the
second harmonic of site 2's own 2 kHz tone, which falls on site 6's 4 kHz tone and so counts as another
site's tone. With mismatch that harmonic reads -79 dB in the median sample at ss_cold and -65.5 dB at worst.

## 64-site column

`apus_col64` reads 64 sites through the same LNA, filter and bias, in select mode. A `column` cell takes the
core's place with 64 gate slices onto mo and the reference gate on mr beside 63 off gates, so mo and mr
carry the same load. Each site has an enable. A disabled site keeps a quarter of its current source on, 1
uA, so its output stays within 0.1 V of its enabled level and the off gate at mo never conducts into its
n-well. `apus_ctrl` with SITES = 64 drives the enables (`en`): the selected site, and while scanning also
the next one. The column stays a schematic, with estimated wire loads for a 40 um site pitch.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| e0 to e63 | analog in | electrode plates |
| bath | analog in | bath, the bottom plate of the reference site's 2.57 pF |
| sel0 to sel63 | digital in | one-hot site select, from `apus_ctrl` |
| en0 to en63 | digital in | site enables, from `apus_ctrl`; low leaves the site on a 1 uA trickle |
| settle, gate_reset | digital in | as on the channel |
| out, vcm | analog out | as on the channel |

The figures come from `signoff run signoff/apus_col64.toml`, every cell from its schematic, with the
selected site enabled and the other 63 disabled. Minimum and maximum are taken over tt, ss_cold and ff_hot.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| gain, electrode source to out | 1 kHz | 40.22 | 40.39 | 40.49 | dB | `ac` |
| gain, whole column in transient | 100 uV at 1 kHz after a change from site 4 to site 5, 64-site controller in `d_cosim` | 40.22 | 40.39 | 40.49 | dB | `channel` |
| upper -3 dB frequency | 1 pF on out | 9.15 | 10.21 | 11.56 | kHz | `ac` |
| upper -3 dB frequency, 30 mismatch samples | ss_cold and ff_hot | 8.71 | | 11.88 | kHz | `ac` |
| lower -3 dB frequency | default gmin | 0.72 | 0.83 | 2.43 | Hz | `ac` |
| noise at the site gate, 300 Hz to 5 kHz | electrolyte excluded | 4.73 | 4.91 | 5.27 | uVrms | `noise` |
| model noise minus transistor noise, 300 Hz to 5 kHz | tt | | 0.0004 | | dB | `model` |
| supply rejection from VDD, input-referred | 1 kHz | 67.0 | 86.8 | 86.8 | dB | `psrr` |
| supply rejection, 20 mismatch samples | 1 kHz, tt | 81.2 | | 100.6 | dB | `psrr` |
| crosstalk, all 63 unselected sites in phase | 1 mVpp, 1 kHz | -86.3 | -86.3 | -85.1 | dB | `xtalk` |
| crosstalk from a disabled site stepped by -0.3 V | 1 mVpp, 1 kHz | -115.5 | -97.0 | -88.1 | dB | `xtalk_step` |
| supply current | idle, one site selected, 63 disabled | | 105.2 | | uA | `idd` |
| largest fall of a site's output below mo | operating point | 0.069 | 0.076 | 0.076 | V | `idd` |
| gates' offset from rest after the start-up hold | all 65 gates | 2.14 | 2.59 | 3.45 | mV | `startup` |
| a site's gate 100 us after its make | enabled at its break | 2.14 | 2.59 | 3.04 | mV | `channel` |
| LNA phase margin, lower of settle low and high | with the column's mo | 77.0 | 78.5 | 78.5 | degrees | `loop` |

The fall of a disabled site's output below mo depends on the matching of its follower and current source
against the selected site's. Over 300 fixed-seed mismatch samples of the column's operating point (a deck
outside the tree that holds only the operating point and the column's fall check, run by `signoff sim` with
`--samples 300`, every cell from its schematic), the largest fall of the 64 sites reads 0.0700 to 0.0725 V
at ss_cold and 0.0699 to 0.0748 V at ff_hot, against the 0.1 V guard, and no sample stopped on it.

The column draws 105.2 uA at tt against the channel's 66.0 uA: the reference site and the selected
site at 4 uA, 63 sites and the off gates' dummy site at 1 uA, and the LNA, filter and bias as on the channel. All 65 sites fully biased
would draw about 260 uA, over the 170 uA limit. The LNA's phase margin with settle high falls from 93 to 96
degrees on the channel to 77 to 79 degrees, because mo carries the 64 gates and their wire.
The 64-site controller routes with no violation on a 166 by 166 um die, with 56.96 ns of setup and
0.160 ns of hold slack at the worse of the slow and fast libraries with a 5 % derate (`flow64`), and
its testbench and reset test report no failure and no unknown at SITES = 64 (`ctrl64`). The figures at the
corners' crossings are in `doc/crossings.rst`.

## Column scan

Hold `scan` high on the 64-site controller to record the column's sites in turn, 0 to 63, through the one
channel. Each visit is timed as on the channel, and the controller keeps the visited site and the next one
enabled (63 wraps to 0), so a site is fully biased for a whole visit before its own. Sample `out` while
`valid` is high and tag each sample with the six `site` bits.

| step of a visit | cycles at 10 MHz | time | enabled |
|---|---|---|---|
| break | 1 | 0.1 us | the site and the next |
| make, gate reset high | 80 | 8 us | the same |
| settle, gate reset low | 20 | 2 us | the same |
| wait | 4000 (WAIT) | 400 us | the same |
| record, valid high | 10000 (RECORD) | 1 ms | the same |
| whole visit | 14101 | 1.41 ms | |

With these defaults each site is recorded for 1 ms every 90.2 ms, a revisit rate of 11.1 Hz. The shortest
wait that keeps every other tone at or under -60 dB after a visit that ends at the lower rail is 310 us
over the three corners on the column's mo (the full scan below). With WAIT at that length the revisit period
would be 84.5 ms with 1 ms windows and 148.5 ms with 2 ms windows, but mismatch samples at ss_cold need up
to 350 us, so WAIT stays at 400 us.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| gain, own tone of a measured visit | 3 and 4 kHz, after a rail-driven visit, 1 ms windows | 39.98 | 40.32 | 40.44 | dB | `scan` |
| largest other tone in a window | against the window's own | | -82.7 | -82.3 | dB | `scan` |
| a measured site's gate 100 us after its make | enabled one visit ahead | 1.96 | 2.56 | 3.04 | mV | `scan` |
| supply current while scanning | two sites and the reference fully on | 101.9 | 108.1 | 134.3 | uA | `scan` |
| shortest wait after a rail-driven visit | 1 ms windows | 210 | 260 | 310 | us | `scan` |
| filter residual, model against transistors | 50 and 150 us after settle falls, the worse | | 0.76 | 2.43 | dB | `scan` |
| gain, own tone of every visit, full scan | 1 to 4.5 kHz, 2 ms windows, 64 sites | 39.88 | 40.39 | 40.50 | dB | `make col-scan-full` |
| largest other tone in a window, full scan | against the window's own | | -90.7 | -81.1 | dB | `make col-scan-full` |
| a site's gate 100 us after its make, full scan | all 64 sites | 1.95 | 2.77 | 3.24 | mV | `make col-scan-full` |
| shortest wait after a rail-driven visit, full scan | 2 ms windows | 200 | 260 | 310 | us | `make col-scan-full` |

The `scan` figures come from `signoff sim signoff/apus_col64.toml scan` at tt, ss_cold and ff_hot (typ is
tt), with the first visit driven to a rail and two measured visits, every cell from its schematic. The
full-scan figures come from `make col-scan-full`, which runs all 64 visits and site 0 again with 2 ms
windows at the three corners. Its record, with every visit, is `doc/col_scan_full.rst`.

Over 300 fixed-seed mismatch samples at ss_cold and at ff_hot (the `scan` bench under `signoff sim ...
--samples 300`, from a configuration outside the tree that holds only that bench and its gain, other-tone and
gate rows, run once outside CI, every cell from its schematic), every sample held the three rows. The gain
farthest from 40 dB reads 39.89 to 40.47 dB, the largest other tone -84.3 to -79.8 dB (worst at ss_cold,
sample 202), and the largest gate offset 2.11 to 3.06 mV (worst at ff_hot, sample 96). The shortest wait in
1 ms windows reads 290 to 350 us at ss_cold and 200 to 240 us at ff_hot, under the 400 us WAIT, so a WAIT cut
to the full scan's 310 us would leave the worst ss_cold samples short of it. The supply current while
scanning reads 126.6 to 137.8 uA at ff_hot. The model's residual row is held at tt alone, and over these
samples its difference reaches 25.6 dB at ff_hot, where the transistors' residual 150 us after settle falls
comes as close to zero as 0.84 mV.

![The first visits of the column's scan](col_scan.png)

The lower panel shows the filter's residual after the rail-driven visit at tt: the integrators slew back at
their tail current for about 180 us after the break and then settle with the filter's envelope. The model in
`model/residual.py` follows the transistors within 0.76 dB at 50 and 150 us after settle falls.

## Two selects high

Keep the selects one-hot. With two sites selected at once (sites 3 and 4), their followers are shorted through
their gates and the output averages the two sites. Nothing is damaged and nothing latches: the supply
current is unchanged to five digits. The gain and the supply rejection both fall by 6.0 dB (`ac`, `psrr` and
`idd` with `--at second=4`, every corner, run once outside CI before the site enable and the filter's resizing).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 1 kHz, one site / two sites (dB) | 40.38 / 34.36 | 40.22 / 34.20 | 40.49 / 34.47 |
| supply rejection at 1 kHz, one site / two sites (dB) | 86.1 / 80.1 | 66.6 / 60.6 | 75.4 / 69.4 |
| supply current, one site / two sites (uA) | 65.195 / 65.195 | 61.425 / 61.425 | 69.313 / 69.313 |

## Limits of this data

Every figure is a simulation. The core is extracted for capacitance only, and the other blocks are
simulated from their schematics, with their wiring estimated there and in the top cell. ngspice's devices are silent in a transient,
so the noise figures come from `.noise` at the operating point.
