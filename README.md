# apus-mux

apus-mux is an eight-site multiplexed recording channel for a neural-interface chip in SKY130 (sky130A,
1.8 V devices). It amplifies extracellular action potentials of about 10 uVrms, picked up by capacitively
coupled electrodes, by 40 dB, and runs from 1.62 to 1.98 V between 0 and 70 C. Its upper -3 dB corner,
9.0 to 11.4 kHz over the corners, is set by the gm-C low-pass. Its lower corner is set by the TOhm
pseudo-resistors that bias the site gates and the LNA inputs, and reads 0.7 to 2.4 Hz in the `ac` bench. At
that level ngspice's gmin of 1 pS, which sits across every junction beside a pseudo-resistor, sets much of
it. With gmin at 1e-15 instead of the default, the corner moves from 0.83 to 0.014 Hz at tt and from 2.4 to
1.5 Hz at ff_hot (`doc/design_notes.rst`).
Each site is a pfet source follower whose gate is the electrode plate. A blind reference site of the same
design, coupled to the bath by 2.57 pF, makes the channel pseudo-differential, so a disturbance on the
supply or the bias reaches both LNA inputs alike and is rejected.

```
 electrode k                        nine sites, all biased      core                          lna                        lpf
 vin-R_E-C_D-C_H-C_T--ek--[site k]--ok--TG k--+                       C1   +--C2, Rpr, settle--+
                                  ...         +--mo------------------||--gn-+--[-  two-stage   ]-+--outl--||--[gm-C, 10 kHz]--out
 bath--||--gref--[site ref]--oref--TG on------mr---------------------||--gp-+--[+  Miller OTA ]     C_ac  Rpr to vcm
       Cref 2.57 pF MIM                                               C1   +--C2 to VSS, Rpr and settle to vcm_lna
 bias: beta multiplier with start-up, feeding vb, vbt, vbo, vbf, vcm_lna and vcm
```

## Ports

| port | direction | function |
|---|---|---|
| e0 to e7 | analog in | electrode plates, each the gate of its site's follower |
| bath | analog in | bath (reference electrode), the bottom of the reference site's 2.57 pF |
| sel0 to sel7 | digital in | one-hot site select, break before make |
| settle | digital in | high at power-up and through each site change, 10 us after the make (the controller's SETTLE of 100 cycles) |
| gate_reset | digital in | closes every site gate's switch to VSS, high through the start-up hold and from each break until 2 us before settle falls |
| out | analog out | channel output, resting at vcm, at most 1 pF of load |
| vcm | analog out | output common mode (about 1.1 V) |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Results

Every figure below comes from `signoff run signoff/apus_mux.toml` with the core extracted from its layout
(C only) and the sites, LNA, low-pass and bias simulated from their schematics. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, 0 C, R and C high) and ff_hot (ff, 1.98 V, 70 C, R and C low). The worst corner
is given, with the range over the three corners.

| figure | bench | limit | worst (corner) | range |
|---|---|---|---|---|
| gain at 1 kHz, whole channel in transient | `channel` | 38 to 42 dB | 40.49 dB (ff_hot) | 40.22 to 40.49 |
| gain from the electrode source at 1 kHz | `ac` | 38 to 42 dB | 40.49 dB (ff_hot) | 40.22 to 40.49 |
| upper -3 dB frequency | `ac` | 8 to 13 kHz | 9.15 kHz (ss_cold) | 9.15 to 11.56 |
| upper -3 dB frequency, 30 mismatch samples at ss_cold and at ff_hot | `ac` | 8 to 13 kHz | 8.85 kHz (ss_cold) | 8.85 to 12.11 |
| lower -3 dB frequency | `ac` | at most 150 Hz | 2.4 Hz (ff_hot) | 0.72 to 2.4 |
| noise at the site gate, 300 Hz to 5 kHz | `noise` | at most 8 uVrms | 5.28 uVrms (ff_hot) | 4.74 to 5.28 |
| noise at the site gate, 1 to 300 Hz (stretch) | `noise` | at most 12 uVrms | 6.00 uVrms (ff_hot) | 5.44 to 6.00 |
| supply rejection at 1 kHz | `psrr` | at least 40 dB (stretch 55) | 66.8 dB (ss_cold) | 66.8 to 85.8 |
| supply rejection, 20 mismatch samples at tt | `psrr` | at least 40 dB | 80.2 dB | 80.2 to 100.8 |
| crosstalk from an unselected site at 1 kHz | `xtalk` | at most -60 dB | -118.7 dB (tt) | -118.8 to -118.7 |
| supply current at tt | `idd` | at most 170 uA | 66.0 uA | |
| LNA phase margin, lower of settle low and high | `loop` | at least 60 degrees | 93.2 degrees (ff_hot) | 93.2 to 94.8 |
| LNA phase margin with settle high | `loop` | at least 60 degrees | 93.2 degrees (ff_hot) | 93.2 to 95.8 |
| phase margin of the bias's Vgs-over-R loop | `bias_loop` | at least 60 degrees | 89.1 degrees (ff_hot) | 89.1 to 89.7 |
| LPF capacitors' gate voltage above threshold | `lpf` | at least 0.4 V | 0.57 V (ff_hot) | 0.57 to 0.59 |
| bias reference current start-up from a 10 us supply ramp | `startup` | at most 100 us | 13.8 us (ss_cold) | 11.0 to 13.8 |
| site gates' offset from rest after the start-up hold | `startup` | at most 10 mV | 3.45 mV (ff_hot) | 2.14 to 3.45 |
| gate's offset 100 us after a re-request that follows a 0.3 V step, either sign | `regain` | at most 10 mV | 3.05 mV (ff_hot) | 2.13 to 3.05 |
| gate's offset 100 us after the first make after power-up | `regain` | at most 10 mV | 3.05 mV (ff_hot) | 2.01 to 3.05 |
| gain at 1 kHz after the step and the re-request | `regain` | 38 to 42 dB | 40.49 dB (ff_hot) | 40.22 to 40.49 |
| supply rejection at 1 kHz after the step and the re-request | `regain` | at least 40 dB | 66.8 dB (ss_cold) | 66.8 to 85.8 |
| capacitance that the gate reset switch adds to a gate | `gate_leak` | at most 20 fF | 1.29 fF (ff_hot) | 0.52 to 1.29 |
| gate reset switch's off current over the pseudo-resistor's, at 10 mV (pending, unmet, out of reach) | `gate_leak` | at most 0.1 | 1.52 (ss_cold) | 0.64 to 1.52 |
| model minus transistor noise, 300 Hz to 5 kHz | `model` | -1 to 1 dB at tt | -0.005 dB (tt) | |
| scan of eight sites, each visit's own tone from its electrode source to out, farthest from 40 dB | `scan` | 38 to 42 dB | 40.48 dB (ff_hot) | 40.21 to 40.48 |
| scan, largest other site's tone in any record window, against that window's own | `scan` | at most -60 dB | -83.35 dB (ff_hot) | -90.90 to -83.35 |
| out's shift under a 20 mVpp, 1 MHz square on VDD, worse settle phase | `ripple` | at most 40 mV | 11.14 mV (ss_cold) | 4.61 to 11.14 |
| walk of out under the square | `ripple` | at most 2 mV/ms | 0.178 mV/ms (ff_hot) | 0.026 to 0.178 |
| content from 300 Hz to 5 kHz under the square, at the input | `ripple` | at most 1 uVrms | 0.0201 uVrms (ff_hot) | 0.0020 to 0.0201 |
| controller testbench, failed checks | `ctrl` | 0 | 0 | |
| controller outputs unknown after reset | `ctrl` | 0 | 0 | |
| controller routing violations | `flow` | 0 | 0 | |
| controller setup slack, worse of slow and fast, 5 % derate | `flow` | at least 0 ns | 57.3 ns (slow) | |
| controller hold slack, worse of slow and fast, 5 % derate | `flow` | at least 0 ns | 0.241 ns (fast) | |

The core alone is judged by `signoff run signoff/core.toml`: zero DRC errors in KLayout's and Magic's decks,
an LVS match in netgen, and the selected gate's on-resistance from 1.0 to 1.2 V of signal level, at most
1.4 kOhm, which is 1.10 kOhm at ss_cold and 0.59 to 1.10 kOhm over the corners (`core_ron`, extracted).

The same runs print figures that no row judges. The electrode-referred noise from 300 Hz to 5 kHz, with the
electrolyte's noise, is 5.63 to 6.29 uVrms. The LNA output is -1.95 to -1.10 mV from vcm_lna 10 us after settle
falls (`channel`). In the `channel` record, site 4's 1.3 kHz tone reaches the output at -119.2 to -116.4 dB
relative to the selected site's gain while site 5 is selected (`other_db`). It is fitted from 3.5 to 12 ms
together with the selected tone, that tone's second and third harmonics, and a quadratic baseline that takes
up the output's drift after settle, and it agrees with the `xtalk` bench's -118.5 dB at 1 kHz once scaled to
1.3 kHz (+2.3 dB for a capacitive path). With a 1 ms supply ramp the bias's reference current is within 5 %
after 628 to 790 us, while the ramp itself takes 1 ms (`startup`). The LNA crosses over at 45.5 to 51.0 kHz
with settle low and
at 6.7 to 8.6 MHz with settle high (`loop`). The bias's follower loop crosses over at 1.13 to 1.79 MHz with
44 to 45 dB of gain margin (`bias_loop`). The filter alone has f0 of 9.48 to 11.86 kHz and Q of 0.704 to
0.715 (`lpf`, with the bias cell). The distortion of a 1 kHz tone reaches 1 % at 3.35 to 4.01 mV peak at the
electrode source (`linearity`). After a 0.3 V electrode step, with no request, the site gate comes back within 1 mV in 5.4
to 9.9 s on transistors with ngspice's default gmin, and the model's curve agrees within 0.29 mV (`overload`).
The times were 11.8 to 29.5 s before the gate reset switch was added. Its drain junction carries another
1 pS of ngspice's gmin, so the gate's conductance at rest in the same bench's I-V sweep rose from 0.51 to
1.51 pS at tt, far more than the switch's own off current adds.
The datasheet, `doc/datasheet.md`, gives every figure with its minimum, typical and maximum. The crossings
of the corners, run once outside CI, are in `doc/crossings.rst`.

## 64-site column

`apus_col64` reads 64 sites through the one channel, in select mode. It reuses `site`, `lna`, `lpf` and
`bias`, and a `column` cell takes the core's role: 64 gate slices onto mo, the core's own slice repeated,
the always-on reference gate on mr with 63 off gates beside it, and the LNA's input pair. The off gates on
mr are the unselected slices as mo sees them, each from a disabled site's level as on mo, so mo and mr carry
the same junctions, overlaps and leakage towards both supplies. Their site side is `ox`, the output of a
dummy site (`xsx`, its gate on VSS, disabled) in `apus_col64`, and not oref, whose follower would otherwise
carry their 63 n-wells ("Supply ripple"). The cell stays a schematic, with estimated wire loads: mo, mr, ox, vb and
gate_reset run the column at a 40 um site pitch and 0.1 fF/um (256 fF), and select and enable line k runs k
pitches from the column's end. `cells/col64.py` writes `cells/column.spice`, `cells/apus_col64.spice` and the
column's rig files in `benches/` from `cells/core.spice`. Edit the script and run `python3 cells/col64.py`,
never the netlists, and `python3 cells/col64.py --check` tells you whether they are up to date.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, first in the port list |
| e0 to e63 | analog in | electrode plates |
| bath | analog in | bath, the bottom of the reference site's 2.57 pF |
| sel0 to sel63 | digital in | one-hot site select, break before make |
| en0 to en63 | digital in | site enables, from `apus_ctrl`'s `en` |
| settle, gate_reset | digital in | as on the channel |
| out | analog out | channel output, resting at vcm, at most 1 pF of load |
| vcm | analog out | output common mode |

The supplies lead the port lists of `column` and `apus_col64`. ngspice 45 turns a node named like a `.param`
into that parameter once it stands 99 or more places into a subcircuit line, and every deck defines `vdd`, so
VDD at the end of the 199 ports left the cells unpowered (`doc/design_notes.rst`, "Column").

Biasing all 65 sites would take 260 uA. Each site therefore has an enable: `en` low leaves only a quarter of
its current source on, 1 uA, so a disabled site's output stays within 0.1 V of its enabled level. A site
switched fully off would let its output fall far enough below mo to forward-bias the off gate's drain into
that site's n-well. The controller enables the selected site, and while scanning also the next one, so the
column draws 105.2 uA at tt against the channel's 66.0 uA, with the reference site and one selected site
fully on, and 63 sites and the off gates' dummy site on their trickle. `apus_mux` ties every `en` high.
Every column deck checks at its operating point that no site's output sits more than 0.1 V below mo, nor
the dummy site's below mr, and stops with an error otherwise (`benches/col_check.spice`). The `idd` deck
prints the largest fall instead, which `trickle_fall` holds. It also stops if vcm is below
0.5 V, the sign of an unpowered cell.

The column is judged by `signoff run signoff/apus_col64.toml` (kind models), with the channel's three corners
copied exactly and its own rows held to the channel's limits. Every figure below comes from that run, every
cell from its schematic, with the 64-site controller (`apus_ctrl` with SITES = 64) in `d_cosim` for
`channel`.

| figure | bench | limit | worst (corner) | range |
|---|---|---|---|---|
| gain at 1 kHz, whole column in transient, at tt | `channel` | 38 to 42 dB | 40.39 dB (tt) | |
| gain at 1 kHz, whole column in transient | `channel` | 38 to 42 dB | 40.49 dB (ff_hot) | 40.22 to 40.49 |
| gain from the electrode source at 1 kHz | `ac` | 38 to 42 dB | 40.49 dB (ff_hot) | 40.22 to 40.49 |
| upper -3 dB frequency | `ac` | 8 to 13 kHz | 9.15 kHz (ss_cold) | 9.15 to 11.56 |
| upper -3 dB frequency, 30 mismatch samples at ss_cold and at ff_hot | `ac` | 8 to 13 kHz | 8.71 kHz (ss_cold) | 8.71 to 11.88 |
| lower -3 dB frequency | `ac` | at most 150 Hz | 2.4 Hz (ff_hot) | 0.72 to 2.4 |
| noise at the site gate, 300 Hz to 5 kHz | `noise` | at most 8 uVrms | 5.27 uVrms (ff_hot) | 4.73 to 5.27 |
| model minus transistor noise, 300 Hz to 5 kHz | `model` | -1 to 1 dB at tt | 0.0004 dB (tt) | |
| supply rejection at 1 kHz | `psrr` | at least 40 dB | 67.0 dB (ss_cold) | 67.0 to 86.8 |
| supply rejection, 20 mismatch samples at tt | `psrr` | at least 40 dB | 81.2 dB | 81.2 to 100.6 |
| crosstalk, all 63 unselected sites in phase at 1 mVpp, 1 kHz | `xtalk` | at most -60 dB | -85.1 dB (ff_hot) | -86.3 to -85.1 |
| crosstalk from a disabled site whose electrode stepped by -0.3 V | `xtalk_step` | at most -60 dB | -88.1 dB (ff_hot) | -115.5 to -88.1 |
| supply current at tt, one site selected | `idd` | at most 170 uA | 105.2 uA | |
| largest fall of a site's output below mo | `idd` | at most 0.1 V | 0.076 V (tt) | 0.069 to 0.076 |
| gates' offset from rest after the start-up hold, all 65 | `startup` | at most 10 mV | 3.45 mV (ff_hot) | 2.14 to 3.45 |
| offset of site 5's gate 100 us after its make, enabled at its break | `channel` | at most 10 mV | 3.04 mV (ff_hot) | 2.14 to 3.04 |
| LNA phase margin with the column's mo, lower of settle low and high | `loop` | at least 60 degrees | 77.0 degrees (ff_hot) | 77.0 to 78.5 |
| controller at SITES = 64, testbench failures and unknowns after reset | `ctrl64` | 0 | 0, 0 | |
| controller at SITES = 64, routing violations | `flow64` | 0 | 0 | |
| controller at SITES = 64, setup and hold slack, 5 % derate | `flow64` | at least 0 ns | 56.96 ns, 0.160 ns | |

The column's `channel` bench runs 12 ms of the whole column: the controller selects site 4 after the
start-up hold and site 5 at 1 ms, and a 100 uV, 1 kHz tone on site 5 is fitted from 3.5 to 12 ms, as in the
channel's bench. Site 5 is disabled until its break, so the bench also reads its gate 100 us after the
make, which the gate reset returns to within the switches' charge injection. In `xtalk_step` site 5's source
steps by -0.3 V and then carries a 1 mVpp, 1 kHz tone. Its output then sits 0.27 to 0.36 V below mo, and
the tone is fitted from 1 to 3 ms against the selected site's gain from the same operating point. The LNA
keeps 94.8 to 95.1 degrees of phase margin with settle low. With settle high it has 77.0 to 78.5 degrees,
against 93.2 to 95.8 on the channel, because mo carries the 64 gates and their wire.

The column's decks solve with KLU (`.option klu`), which runs them about four times faster than the default
solver, except `noise`, where KLU breaks `.noise`. The longest column benches are `channel`, about 100 s of
CPU a corner, and `model`, about 101 s at tt (`signoff sim` at tt, user time). `signoff run
signoff/apus_col64.toml` takes about 8 minutes on 8 cores, and `.ci/run` about 19 minutes in all, half of it the channel with its `ripple` bench. Three planted faults are
listed, the third in "Column scan". `tests/faults/enable_on_en.patch` drives the enable switch from `en` instead of its inverter, so
the 63 disabled sites draw their whole current, and `signoff run` must see `idd` fail with it (287.7 uA at
tt on a copy). `tests/faults/trickle_off.patch` draws the trickle device off, and `signoff run` must see
`trickle_fall` fail with it (0.305 V at tt on a copy). The `idd` deck prints `fall_v` for that row and goes on,
while every other column deck stops on it.

## Column scan

Hold `scan` high on the 64-site controller and the column records its sites in turn, 0 to 63, through the
one channel. A visit runs as on the channel, and the controller enables each site one visit ahead: while
site k is recorded, sites k and k + 1 are fully biased (63 wraps to 0) and the other 62 sit on their
trickle. Sample `out` while `valid` is high and tag each sample with `site` (six bits).

| step of a visit | cycles | sel | en | gate_reset | settle | valid |
|---|---|---|---|---|---|---|
| break | 1 | zero | the site and the next | high | high | low |
| make, gate reset | SETTLE - RELEASE (80) | the site | the site and the next | high | high | low |
| settle | RELEASE (20) | the site | the site and the next | low | high | low |
| wait | WAIT (4000) | the site | the site and the next | low | low | low |
| record | RECORD (10000) | the site | the site and the next | low | low | high |

A visit lasts 14101 cycles, 1.41 ms, so with the default 1 ms record window each of the 64 sites is recorded
for 1 ms every 90.2 ms, a revisit rate of 11.1 Hz. The shortest wait that keeps every other tone at or under
-60 dB after a rail-driven visit on the column's mo is 310 us (see below), and with WAIT at that
length a site is revisited every 84.5 ms with 1 ms windows and every 148.5 ms with 2 ms
windows. While scanning the column draws 108.1 uA at tt (101.9 uA at ss_cold and 134.3 uA at ff_hot),
with the reference site and two sites at 4 uA, and 62 sites and the off gates' dummy site on their trickle.

![The first visits of the column's scan](doc/col_scan.png)

The column's `scan` bench (`benches/col_scan.sp`) runs `apus_col64` with the 64-site controller in `d_cosim`,
scan high from reset and 1 ms record windows, for three visits. Every site's electrode source carries a 100 uV
tone, site k at 2 kHz + 1 kHz (k mod 4), so the visited sites 0 to 3 have tones that are distinct and
orthogonal over the window. An artefact in series with site 0's source steps down by 50 mV at 200 us and up
by 100 mV at 0.6 ms, which leaves `out` 0.79 to 0.81 V below vcm at the end of site 0's visit. The post
script (`benches/col_scan_post.py`) finds each window from `valid` and its site from the `site` pins, fits
both measured windows (sites 1 and 2) for the four tones over a quadratic baseline, and reads each measured
gate 100 us after its make, the supply current over each window, and the filter's residual after the
rail-driven visit against the model ("Filter residual model"). It stops with an error if the windows do not
show sites 0, 1 and 2 in turn or if site 0's visit ends less than 0.5 V from vcm. The plot above is its tt
record. The bench takes about 50 s of CPU a corner. Its rows in `signoff/apus_col64.toml`, every cell from
its schematic:

| figure | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| own tone's gain, the visit farthest from 40 dB | `scan_gain` | 38 to 42 dB | 40.32 | 40.12 | 40.44 |
| largest other tone in a window, against the window's own | `scan_other` | at most -60 dB | -82.7 | -82.6 | -82.3 |
| largest offset of a measured gate 100 us after its make | `scan_gate` | at most 10 mV | 2.57 | 2.13 | 3.04 |
| supply current while scanning | `scan_idd` | at most 170 uA at tt | 108.1 | 101.9 | 134.3 |
| model against transistors, filter residual after the rail | `scan_residual_model` | at most 3 dB at tt | 0.76 | 0.59 | 2.43 |
| shortest wait in 1 ms windows (printed, not a row) | | | 260 us | 310 us | 210 us |

The figures come from `signoff sim signoff/apus_col64.toml scan` at each corner. Only tt is held for the
last two rows. The gate offsets are the gate reset's charge injection, as in select mode.

`make col-scan-full` runs all 64 visits and a 65th on site 0 at the three corners with 2 ms windows
(`benches/col_scan_full.sp`, the controller built with RECORD = 20000, about 15 minutes of CPU a
corner, run side by side). It writes `doc/col_scan_full.rst` with every visit's own gain, largest other tone
and gate offset, failures too. Every site carries a tone at 1 kHz + 0.5 kHz (k mod 8), and the rail-driven
visit and the windows' fits are as in the CI bench, with the artefact's second step at 1.2 ms.

| corner | gain, farthest from 40 dB | largest other tone | largest gate offset | shortest wait |
|---|---|---|---|---|
| tt | 40.39 dB | -90.7 dB | 2.77 mV | 260 us |
| ss_cold | 40.22 dB | -90.6 dB | 2.33 mV | 310 us |
| ff_hot | 40.50 dB | -81.1 dB | 3.24 mV | 200 us |

Every visit holds the scan's rows at every corner. The shortest wait is longest at ss_cold, 310 us, as on the
channel, so the column's heavier mo does not lengthen it. This record was made before the off gates on mr
took their site side from the dummy site ("Supply ripple"), and it was not run again after that change. The
CI bench's figures above were.
Over 300 mismatch samples at ss_cold the shortest wait of the CI bench reaches 350 us, so WAIT stays at 400 us
(datasheet, "Column scan").

Enabling a site one visit ahead is not what holds the gate row. On copies of the bench's run folders with
the controller rebuilt (the artefact's second step at 1.2 ms in those runs), enabling each site only from its
own break left the gains as they were, the gate offsets within 0.01 mV and the largest other tone within
0.4 dB at all three corners, and drew 2.8 to 3.0 uA less. The gate reset at each make clears what the enable
moves. Leaving the selected site on its trickle and enabling only the next one held the gain within 0.08 dB
and raised the largest other tone from -82.2 to -84.0 dB to -73.4 to -74.3 dB. The planted fault
`tests/faults/enable_active_low.patch` writes the first enabled pair active low, so the selected and next
sites sit on their trickle and the other 62 are fully on, and `signoff run` must see `scan_idd` fail with it
(284.7 uA at tt on such a copy).

## Supply ripple

The customer's spike detector shares VDD, so the supply carries its clock. The `ripple` bench
(`benches/ripple.sp`) requests site 5 from reset in select mode and runs the channel twice in one deck, on a
quiet supply and again with a 20 mVpp, 1 MHz square (5 ns edges) in series with VDD
(`benches/ripple_supply.spice`, `benches/ripple_runs.spice`). The pins follow the controller's request from
reset with 1 ns edges (`make` at 10 us, gate_reset falling 8 us and settle 10 us after it), and site 5's
source carries a 100 uV, 1 kHz tone. The post script (`benches/ripple_post.py`) takes 1 us box means of both
runs, one period of the square each, and reads their difference:

| figure | printed as | window |
|---|---|---|
| shift of out's mean from the quiet run | `ripple_shift_mv` | last 1 ms, ending 5.1 ms after the make |
| rate at which that difference moves | `ripple_walk_mv_ms` | the same 1 ms, by a straight-line fit |
| content from 300 Hz to 5 kHz, referred to the input by the quiet run's 1 kHz gain | `ripple_inband_uv` | last 4 ms, after a quadratic baseline |

The shift depends on where in the square settle falls, since the LNA keeps the charge that gp and gn hold
at that instant. Released in the square's high half, out settles up to 12 mV above its quiet run, in the low
half up to 6 mV below. The rows hold the bench at the worst phase of each sign, settle falling 0.2 us after
a rising edge (`square_delay` 0.8 us) and 0.2 us after a falling one (0.3 us), found in a scan of eight
phases at every corner (`doc/design_notes.rst`, "Supply ripple"). Each run takes about 7 minutes of CPU.
Every figure below comes from `signoff run signoff/apus_mux.toml` (the same as `signoff sim` of `ripple`) with the core
extracted and the other cells from their schematics:

| figure | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| shift, settle after a rising edge | `ripple_shift` | at most 40 mV | +10.07 | +11.14 | +11.08 |
| shift, settle after a falling edge | `ripple_shift` | at most 40 mV | -4.61 | -4.87 | -5.67 |
| walk, worse phase | `ripple_walk` | at most 2 mV/ms | 0.060 | 0.053 | 0.178 |
| in-band content at the input, worse phase | `ripple_inband` | at most 1 uVrms | 0.0085 | 0.0027 | 0.0201 |

Decks that carry the square need tight Newton tolerances. With ngspice's defaults the floating nodes (site
gates, gp and gn) take a small charge error at each of the square's two million edges a second, and they
walk with no current to carry it. In a copy of the column's `channel` deck out walked at -75 mV/ms that way.
The ripple decks run with reltol=1e-5 and vntol=1e-9, and trtol=700 keeps the number of timepoints where
the defaults put it. They also set pivrel=1: with KLU's default pivot tolerance, the solve's round-off on the
column exceeded vntol, and Newton took about 24 iterations a timepoint at ff_hot instead of about 3.

The column has the same bench, `benches/col_ripple.sp`, with its pins in `benches/col_ripple_pins.spice`.
One run takes about an hour of CPU (about 150,000 timepoints with the square on), so it runs outside CI:
`make col-ripple` runs both phases at the three corners side by side and writes `doc/col_ripple.rst`. Every
run meets the channel's three limits. The figures below come from that record, every cell from its
schematic:

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| shift, settle after a rising edge | at most 40 mV | +6.80 | +2.46 | +5.76 |
| shift, settle after a falling edge | at most 40 mV | +2.14 | +0.96 | -2.24 |
| walk, worse phase | at most 2 mV/ms | 0.031 | 0.015 | 0.316 |
| in-band content at the input, worse phase | at most 1 uVrms | 0.0052 | 0.0048 | 0.0707 |

The column's rows stand in `signoff/pending`, since six runs of an hour would take CI far past 30 minutes.
The planted fault aimed at their walk row, `tests/faults/ripple_loose_newton.patch`, takes the ripple decks'
solver options out. Run once by hand on patched copies with settle after a rising edge, it walks out at
2.985 mV/ms at tt, which the row catches, but at only 0.66 and 0.68 mV/ms at ss_cold and ff_hot. At the
crossings the column meets every limit at both phases (`doc/crossings.rst`).

The column's off gates on mr take their site side from a dummy site (`xsx`, gate on VSS, disabled on its
trickle, 1 uA) rather than from oref. With their wells on oref they coupled about 1.8 pF of VDD into the
reference path, three times the supply edges that reach mo, and the LNA turned that into a -32.6 mV shift
of out at ss_cold with settle 0.2 us after a rising edge (a run of `benches/col_ripple.sp` on the column
without the dummy site, outside the tree). With the dummy site the same run reads +2.47 mV.

A run at 10 MHz (`signoff sim signoff/apus_mux.toml ripple --corner ss_cold --at period=100n --at
square_delay=80n`, settle 20 ns after a rising edge) takes 47 minutes of CPU, over signoff's 30-minute limit,
so it was run by hand in its run folder. It reads a shift of +9.04 mV, a walk of 0.046 mV/ms and 0.0061
uVrms in band on the channel.

## Drawn core

![The drawn core](doc/core_layout.png)

The core is drawn by `layout/core.tcl`, a Magic script that `make layout` runs in batch to write
`build/layout/core.gds`. Every device comes from the kit's generators. The eight site slices sit in a row
above the mo bus, and the reference slice, drawn by the same procedure, is mirrored below the mr bus at the
same distance from it. mo and mr are of equal length, with VSS shields above, between and below them, and the
site inputs enter each slice from its far edge, so they never run beside either bus. The input pair (right)
is a two-dimensional common centroid, ABBA over BAAB, with a dummy finger at each row end, in one n-well on
ts inside its tap ring. The picture is made from the built layout by `make picture`
(`layout/picture.py`, run by `$PYTHON_EXE` with its klayout module). A planted fault,
`tests/faults/missing_via.patch`, leaves out the via that joins each gate pfet's site side to its o track,
and `signoff run signoff/core.toml` must see LVS fail with it.

## Other drawn blocks

The site, the LNA, the low-pass filter and the bias are drawn by `layout/site.tcl`, `layout/lna.tcl`,
`layout/lpf.tcl` and `layout/bias.tcl`, which `make layout` runs beside the core's script, each device from the
kit's generators.
Each is clean in Magic's and KLayout's DRC. The LNA matches `cells/lna.spice` in netgen LVS, and `signoff run
signoff/lna.toml` checks both on every landing. The LNA's wire loads and the junction of its settle switches'
deep n-well to the substrate (`xddn`), which the drawn well carries but LVS does not count as a device, sit in
the top cells. The same run simulates the extracted LNA alone in `lna_gain`, with a copy of the core's input
pair, bias diodes and the filter's input around it, driven through 21 kOhm. Its gain from C1's driven side to
its output at 1 kHz is 40.48 to 40.78 dB over the corners, against the configuration's window of 38 to 42 dB.
The site, the filter and the bias match their schematics without the estimated wire loads, shown by `signoff
run --only drawn` on a configuration per block outside the tree. No configuration in `signoff/` simulates a
drawn block other than the core inside the channel yet, so every other figure in this README comes from the
blocks' schematics with their wire loads.

Magic's C-only extraction counts the met4-to-met3 overlap above each MIM plate as wiring, on top of the MIM
device, although the plate lies between the two metals. In the LNA's extraction (`signoff extract
signoff/lna.toml lna`), gn to mo carries 485 fF of wiring beside the six C1 units, about 79 fF a unit or 4.3 %
of C1, and z to out 77 fF beside Cc. The C1/C2 ratio holds, since C2 gains the same share, but the Miller
capacitor reads about 4 % high in the extracted loop.

| block | size (um) | area (um^2) | drawn |
|---|---|---|---|
| `site` | 124.3 x 15.0 | 1,864.5 | follower as 14 fingers in its own n-well on o, current source as four equal units (one the trickle), pseudo-resistor pair in an n-well on mid, thick-oxide reset; g on a met5 pin; a 38.4 um routing channel for the other sites' o and en lines, with a grounded met3 and met4 line between it and the site; VDD and VSS rails at the top and bottom edges, so mirrored sites abut |
| `lna` | 340.6 x 180.9 | 61,603 | C1 as a 2 x 6 checkerboard of 30 x 30 MIM units in a ring of 20 dummy units, C2n and C2p at the array's centre, mirror and degeneration resistors interdigitated with dummies, settle switches in deep n-wells on vcm_lna |
| `lpf` | 123.5 x 124.3 | 15,352 | both integrators mirrored about their tails, pairs and mirrors as ABBA with dummies, the integrating MOS capacitors in a 3 x 3 and a 2 x 2 array, x kept to one short line from the coupling MIM |
| `bias` | 218.2 x 139.7 | 30,479 | the 1:8 multiplier nfets in a row with xn1 at the centre and dummies at the ends, every copy of xp1 and xp2 in one row about one centroid, each poly string a bank of equal bars with a dummy at each end joined in metal, line sinks interleaved, the start-up device in a ring of its own |

![The drawn site](doc/site_layout.png)

![The drawn LNA](doc/lna_layout.png)

![The drawn low-pass filter](doc/lpf_layout.png)

![The drawn bias](doc/bias_layout.png)

## Using it

`make test` is what CI runs: the project's own tests, the drawn blocks (`make layout`), the controller images
for the channel, regain, scan and column runs (`make controllers`), then `signoff run` whole on every configuration in `signoff/`, then the list of open
items in `signoff/pending`. `make sim` builds the core and the controller images, runs the main job, the `channel` bench at tt, and prints its figures.
`signoff sim signoff/apus_mux.toml BENCH --corner CORNER` runs one bench at one corner while you design.

Some targets run outside CI. `make flow` takes the controller through the OpenROAD flow alone. `make plots`
runs the benches behind the datasheet's curves at every corner and redraws them with
`python3 -m doc.plots build/signoff doc`. Every Python script is run as a module from the project root, as
`signoff` and the Makefile do (`python3 -m benches.ctrl`, `python3 -m model.overload`, `python3 -m flow.run`),
and the tests with `python3 -m pytest -q tests`.
`make load-sweep` runs `ac` at each corner with 1 to 50 pF on `out`. `make col-scan-full` runs the column's full
scan at every corner and rewrites `doc/col_scan_full.rst` ("Column scan"). `make col-ripple` runs the column
under the supply square and rewrites `doc/col_ripple.rst` ("Supply ripple").

The project needs ngspice 45 with its XSPICE `d_cosim` support for Icarus, Icarus Verilog (`iverilog` and
`vvp`), Yosys with its slang front end, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Magic with the
kit's start-up file, Python 3 with numpy, scipy, matplotlib and pytest (`.ci/run` installs the Python
packages), `$PYTHON_EXE` with the klayout module for the layout picture, the sky130A kit with its
sky130_fd_sc_hd library under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges the project. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failure is on the pending list, and `SIGNOFF FAIL` means that something failed outside it.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE file a cell: `site`, `core`, `lna`, `lpf`, `bias`, and the top `apus_mux`, which connects them with the wire loads between blocks; `column` and the top `apus_col64`, written by `cells/col64.py` |
| `layout/` | the Magic scripts that draw the core and the four leaf blocks, the drawing procedures they share (`layout/draw.tcl`), and the script that makes their pictures |
| `benches/` | ngspice decks, the electrode model, the controller's wrappers for the channel, regain, scan and column runs, and the scripts that turn records into figures; the column's decks are `col_*` |
| `measure.py` | the measurements shared by the benches' scripts, the model, the datasheet's curves and the tests |
| `model/` | the Python model of the channel's noise, overload recovery and the filter's residual after a rail, with the block characterisation that feeds it (`model/characterise.py`) and its decks in `model/decks/` |
| `rtl/` | the select controller `apus_ctrl` |
| `tb/` | the controller's testbench, reference model and reset test |
| `flow/` | the controller's OpenROAD flow: configuration, constraints and the script that runs and times it |
| `signoff/` | the channel's configuration with the locked limits, the core's and the LNA's configurations, the column's configuration, and the pending list |
| `tests/` | tests of the measurement, model and flow code, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its curves and their script, the design review, the design notes, the crossings, and the records of the gate reset switch's leakage attempts in `doc/reset_leakage/` |

## Noise model

`model/noise.py` refers every noise source of the channel to the site gate: the electrolyte's R_E through
the electrode's transfer function, both followers and their current sources, both pseudo-resistors, the
two transmission gates, the LNA's pair, mirror, second stage and pseudo-resistors, the low-pass filter and
the bias. It integrates them over 1 to 300 Hz and 300 Hz to 5 kHz and prints each source's share.
`model/recovery.py` integrates a site gate's relaxation through its pseudo-resistor's measured I-V after an
electrode step. Every function takes its parameters as arguments (the dataclasses `Site`, `Lna` and
`Channel`), so you can also evaluate a design point of your own.

The `model` bench runs `model/characterise.py`, which takes those parameters from short simulations of the blocks at
the corner being run (`model/decks/`): operating points, each device's noise current from block `.noise`,
the gates' noise, the pseudo-resistors' I-V, and the LNA's and filter's transfers. It never reads the
channel's own noise result. It then runs the channel's `.noise` and prints `noise_err_db`, the model's noise
from 300 Hz to 5 kHz against the transistors'. A planted fault, `tests/faults/long_follower.patch`, draws the
site follower at l=20 instead of l=2. The model's noise then rises from 4.9 to 14.4 uVrms at tt, and
`signoff run` must see `noise_eap` fail with it.

## Filter residual model

`model/residual.py` predicts the filter's residual, `out` - vcm, after a scan visit that left its integrators
at a rail. From the break on, settle holds `x` at vcm, and the model integrates

```
C1(v1) dv1/dt = I1 tanh(gm1 (x + e1 - out) / I1)
C2(out) dout/dt = I2 tanh(gm2 (v1 + e2 - out) / I2)
```

from the levels of v1 and `out` at the break. I1 and I2 are the two OTAs' tail currents, gm1 and gm2 their
transconductances at rest (the mean of each pair's gm), and e1 and e2 the levels by which `out` rests above
`x` and above v1. C1 and C2 are the C-V of one 20 x 20 um MOS capacitor unit times the number of units on the
node, plus its wire and, on `out`, the 1 pF port load. Far from vcm each OTA slews at its tail current,
over a capacitance that is 12 to 17 % lower 0.5 V below vcm than at vcm, and near vcm the model is the
filter's linear second-order section with its envelope decay. It has no swing limit. From a rail state v1
starts within 9 mV of `out`, so the second OTA moves `out` by under 1 mV toward its rail before v1 pulls it
back.

| function | arguments | returns |
|---|---|---|
| `residual(parameters, v1, out, times)` | a `Filter`, both levels at the break (V), times after the break (s), rising from zero | `out` - vcm at each time (V) |
| `states(parameters, v1, out, times)` | the same | v1 and `out` at each time (V) |
| `measure_filter(folder, header, netlist)` | a run folder, a corner header and a netlist with `lpf` and `bias` | the `Filter` at that corner |

`measure_filter` runs `model/decks/lpf_slew.sp` in the folder, about 1.2 s of ngspice a corner. The deck
prints the tail units' currents, the pairs' gm and the filter's levels at the operating point, and charges
one capacitor unit on a 1 ms ramp from VSS to VDD for its C-V. The units, tails and pairs are found by
tracing the `lpf` subcircuit of the netlist from `x`, and the wire capacitors are read from it.

The column's `scan` bench holds the model to the transistors (row `scan_residual_model`, at most 3 dB at tt).
After the rail-driven visit its post script measures the filter at the run's corner, starts the model from
the record's v1 and `out` at the next break, and compares both residuals 50 and 150 us after settle falls.
The transistors' residual is `out` less the offset and tones fitted over that visit's window, and the
model's is taken from its own rest. Opposite signs give no figure, so the row fails.

| corner | 50 us, transistors and model | 150 us, transistors and model | worse difference |
|---|---|---|---|
| tt | -544.3 and -531.3 mV | -136.4 and -148.9 mV | 0.76 dB |
| ss_cold | -584.9 and -577.6 mV | -241.6 and -258.6 mV | 0.59 dB |
| ff_hot | -482.0 and -464.3 mV | -13.3 and -17.6 mV | 2.43 dB |

These figures come from `signoff sim signoff/apus_col64.toml scan` at each corner, every cell from its
schematic. The model's curve against the transistors' at tt is the lower panel of `doc/col_scan.png` (see
"Column scan").

You can also check the model on the filter alone, one corner a run, with

```
python3 -m model.residual_check build/residual/tt --header TT_HEADER --corner tt
```

where TT_HEADER is a tt corner header that signoff wrote, such as `build/signoff/apus_mux/spec/model/tt/header.spice`.
For `--corner ss_cold` or `ff_hot` the script writes that corner's header from the tt one. After the
parameter deck it runs `model/decks/lpf_rail.sp`, the filter and bias alone: the filter's input is driven
from the LNA's rest (vcm_lna) to VSS through 7.8 kOhm with 1 us edges, held there for 1 ms, and returned at
the break, where settle is high for 10 us through 1 kOhm. The script prints `residual_50us_*` and
`residual_150us_*` (both residuals in mV and their ratio in dB) and `within_20mv_*_us`, the time after settle
falls at which each residual first comes within 20 mV, and it exits non-zero when ngspice fails, when settle
is not where the deck put it, when the rail leaves v1 or `out` less than 0.3 V from vcm, or when the two
residuals have opposite signs. A corner takes about 6 s. This check is not run in CI.

| corner | `out` - vcm at the break | 50 us, transistors and model | 150 us, transistors and model | within 20 mV |
|---|---|---|---|---|
| tt | -491.8 mV | -296.9 and -298.9 mV, 0.06 dB | +2.15 and -0.11 mV, opposite signs | 132.0 and 133.3 us |
| ss_cold | -520.9 mV | -364.5 and -366.1 mV, 0.04 dB | -67.5 and -68.0 mV, 0.07 dB | 172.1 and 173.0 us |
| ff_hot | -455.8 mV | -199.5 and -202.1 mV, 0.11 dB | +6.92 and +5.77 mV, -1.58 dB | 93.7 and 95.1 us |

Here the filter starts 0.17 V closer to vcm than in the column's scan, so at tt 150 us after settle falls is
3 us past the transistors' zero crossing, where their residual is only 2.1 mV, and the signs disagree. Two
terms that the model leaves out are of that size. `x` is not left at vcm when settle falls, because the
break's step through the coupling capacitor moves vcm and the switch injects its charge, which leaves `x`
1.3 mV above vcm at tt, 2.3 mV at ss_cold and 0.7 mV at ff_hot. The first OTA also slews about 0.9 % faster
than I1/C1, because its mirror's output device sits at a larger source-drain voltage than its diode. That is
why the model comes within 20 mV 0.9 to 1.4 us after the transistors. With `--rail high` the input goes to
VDD instead. The settle switch's drain junction then clamps `x` near vcm + 0.5 V, the return at the break
takes `x` far below vcm, and `x` is left 4 to 19 mV below vcm after settle. The model still agrees within
0.11 dB at 50 us, but at 150 us it misses by 18 dB at tt and has the wrong sign at ss_cold and ff_hot.

## Select controller

`apus_ctrl` (`rtl/apus_ctrl.sv`) drives the core's site selects, the sites' gate reset and the LNA's settle
pin from a 10 MHz clock, in one of two modes. In select mode you choose each site with a request. In scan mode
the controller visits every site in turn (see "Scan"). After reset it holds every select low and settle and
gate_reset high, and it ignores requests for 1200 cycles (120 us), which covers the bias start-up but not the
low-pass filter's (see the datasheet). gate_reset falls with busy at the end of this hold. You request a site
with a one-cycle pulse on `go` and the site on `addr`. The request is taken only while `busy` is low. The
controller then breaks for one cycle with every select low and gate_reset high, makes the new select, and
holds settle high for SETTLE cycles counted from the make. Settle and busy fall together. gate_reset falls
RELEASE cycles before settle, so that the LNA's settle removes the charge that the gate switches inject when
they open. A request for the site already selected gets the same break, make, gate reset and settle. Until the
first request is served, settle stays high, gate_reset is low and no site is selected. Reset is asserted
asynchronously and returns the controller to its state after reset at any time, also in the middle of a change
or a visit.

| port | direction | function |
|---|---|---|
| clk | in | 10 MHz clock |
| rst_n | in | reset, active low, asserted asynchronously |
| go | in | request, a one-cycle pulse sampled on the rising edge |
| addr[2:0] | in | site of the request, sampled with go (clog2(SITES) bits) |
| scan | in | level, scan mode while high |
| sel[7:0] | out | site selects, one-hot or zero (SITES bits) |
| settle | out | LNA and filter settle, high after reset and through each change |
| gate_reset | out | switches from every site gate to VSS, high after reset and from each break to RELEASE cycles before settle falls |
| busy | out | high while a request would be ignored |
| valid | out | high through each record window of a scan visit, and low whenever scan is low |
| site[2:0] | out | site of the visit or request under way, from its break on (clog2(SITES) bits) |
| en[7:0] | out | site enables (SITES bits): low from reset through the start-up hold, then the selected site, and while scanning also the next one; the channel leaves it unconnected |

| step | rising edge | sel | settle | gate_reset | busy |
|---|---|---|---|---|---|
| reset asserted | none (asynchronous) | zero | high | high | high |
| start-up hold | 1 to 1199 after release | zero | high | high | high |
| hold ends, a go sampled here is still ignored | 1200 after release | zero | high | low | low |
| request taken (go high while busy is low) | A | zero (break) | high | high | high |
| make | A + 1 | site of addr | high | high | high |
| gate reset released | A + 1 + SETTLE - RELEASE | site of addr | high | low | high |
| settle ends | A + 1 + SETTLE | site of addr | low | low | low |

`en` holds only the selected site in select mode, from the break of its request (A) on, so a site is enabled
at its break and the gate reset and settle of its make cover its bias's rise. While scanning, a visit
enables its own site and the next one in the scan order (site SITES - 1 is followed by site 0), from its
break to its last cycle, so every site is fully biased for a whole visit before its own. When scan falls,
only the last visit's site stays enabled. Every en is low from reset through the start-up hold.

| parameter | value | meaning |
|---|---|---|
| SITES | 8 | number of sites, at least 2 |
| HOLD | 1200 (120 us) | start-up hold after reset |
| SETTLE | 100 (10 us) | settle after the make |
| RELEASE | 20 (2 us) | gate_reset falls this many cycles before settle |
| WAIT | 4000 (400 us) | wait after settle before a scan visit's record window |
| RECORD | 10000 (1 ms) | a scan visit's record window |

SETTLE was 60 until the gate reset came, and grew so that the reset outlasts the site output's settling
after a make (see "Gate reset"). Elaboration stops with an error unless RELEASE is from 1 to SETTLE - 1,
SITES is at least 2, and HOLD, WAIT and RECORD are at least 1.

The `ctrl` bench (`benches/ctrl.py`) runs two testbenches in Icarus, each at SITES = 8 and SITES = 64, and
adds up their counts. `tb/apus_ctrl_tb.sv` compares the RTL every cycle with a reference model written from
the rules above and in "Scan" (`tb/apus_ctrl_ref.sv`), checks the rules directly, and runs directed cases
and fixed-seed random sequences. Most cases use a WAIT of 30 and a RECORD of 50 cycles, and one scan runs
at the RTL's own defaults, which the bench reads from the RTL. The select-mode cases are go during the
start-up hold, go during a change (also on the edge where gate_reset falls), back-to-back requests, the same
site twice, and reset in the middle of a change, both while gate_reset is high and after it has fallen.
The scan cases are scan during the start-up hold, scan rising during a select change, scan falling in a
visit's wait and in its record, go while scanning, scan and go in one cycle, reset in a visit, the wrap
from the last site to 0, and a random sequence that toggles scan. The testbench prints `failures`.
`tb/apus_ctrl_reset_tb.sv` starts with every input unknown and prints `reset_unknowns`, the output bits (16
at SITES = 8, 75 at SITES = 64) that are unknown after reset. Two planted faults must make `signoff run` see
`ctrl_bench` fail: `tests/faults/settle_from_break.patch` counts settle and the gate reset from the break,
and `tests/faults/record_one_long.patch` ends each record window one cycle late.

In the `channel`, `regain` and `scan` benches the controller itself drives the pins, and ngspice runs it in
Icarus through `d_cosim`. Its outputs reach the pins through bridges with 1 ns edges and the rig's 1 kOhm.
`make controllers` compiles three images before signoff runs. `benches/channel_ctrl.sv` wraps the
controller with the clock and two requests: `build/ctrl/channel_ctrl.vvp` requests site 4 after the
start-up hold and site 5 at 1 ms, and `build/ctrl/regain_ctrl.vvp` requests site 3 after the hold and site
3 again at 500 us. `benches/scan_ctrl.sv` holds scan high from reset with a 2 ms record window
(`build/ctrl/scan_ctrl.vvp`).

## Scan

In scan mode the controller records every site in turn through the one channel. Each visit is a select
change followed by a wait and a record window, and `valid` is high through the record window, when the
output carries the visited site alone. Sample `out` while `valid` is high and tag each sample with `site`.
The mux sits ahead of the LNA's AC coupling, so each visit must settle the LNA, and a site is recorded in
continuous time only inside its own window.

| step of a visit | cycles | sel | gate_reset | settle | valid |
|---|---|---|---|---|---|
| break | 1 | zero | high | high | low |
| make, gate reset | SETTLE - RELEASE (80) | the site | high | high | low |
| settle | RELEASE (20) | the site | low | high | low |
| wait | WAIT (4000) | the site | low | low | low |
| record | RECORD (10000) | the site | low | low | high |

busy is high through every visit. The sites are visited 0 to SITES - 1 and the scan wraps to 0. Mode changes
take effect only at a visit's boundaries:

- scan sampled high while busy is low starts the scan at site 0 with a break.
- scan high at the end of the start-up hold starts the scan at that edge, so busy never falls.
- scan high at the edge where a select change would end starts the scan at that edge, with settle still high.
- go is ignored while a visit runs, and scan wins over a go in the same cycle.
- scan falling lets the visit under way finish. valid falls with scan, and the controller then stops on that
  site with settle low and busy low.

With the default 1 ms record window a visit lasts 1.41 ms (14101 cycles), so each of the eight sites is
recorded for 1 ms every 11.28 ms, a revisit rate of 88.6 Hz. Inside its window a site is recorded as in
select mode, so its noise is that of select mode, and nothing aliases as long as the converter after `out`
samples inside the window at 20 kS/s or more.

WAIT covers the filter's memory of the previous visit. settle resets the LNA and the filter's input, but the
gm-C filter's integrators start the visit where the previous one left them. After a visit whose output sat
at a rail they slew back at their tail current, about 3 mV/us at ss_cold, before the linear decay. The
`scan` bench measures the shortest wait after settle that keeps every other site's tone at or under -60 dB
in a 2 ms window. It is 310 us at ss_cold, 260 us at tt and 200 us at ff_hot, and at most 290 us at the
crossings (tt with resistors and capacitors high), so WAIT is 400 us. No switch returns the integrators to
vcm, because vcm comes from the bias's resistor string and cannot absorb their charge within settle
(`doc/design_notes.rst`, "Scan").

![A scan of the eight sites](doc/scan.png)

The `scan` bench (`benches/scan.sp`) runs the whole channel with the controller in `d_cosim`, scan high from
reset and 2 ms record windows, for 21 ms. Every site's electrode source carries its own 100 uV tone, from 1.0
kHz on site 0 to 4.5 kHz on site 7 in 0.5 kHz steps, so the tones are orthogonal over the window. An artefact
in series with site 0's source steps down by 50 mV at 200 us and up by 100 mV at 1.2 ms, inside site 0's
visit, which takes the LNA's output from VDD to VSS and `out` to its lower limit, 0.81 to 0.83 V below vcm at
the end of the visit. The post script (`benches/scan_post.py`) finds each record window from `valid` and its
site from the `site` pins, and fits every window for all eight tones over a quadratic baseline. It prints
`scan_gain_db`, the visit whose own tone's gain is farthest from 40 dB, and `scan_other_db`, the largest
other tone in any window against that window's own tone, over the seven visits after the rail-driven one.
It stops with an error if the windows do not show sites 0 to 7 in turn or if site 0's visit ends less than
0.5 V from vcm. It also fits each window started earlier after settle's fall, in 10 us steps, and prints
`scan_wait_us`, the shortest wait that would have kept every window at or under -60 dB. The gain falls from
the first measured visit to the last by 0.14 to 0.31 dB over the corners, because each site's tone is
higher and further down the filter's skirt.

## Gate reset

Every site gate, the reference site's too, has a switch to VSS, the return of its pseudo-resistor
(`xreset` in `cells/site.spice`, a thick-oxide nfet_g5v0d10v5 with w=0.42 and l=8), and the nine switches
share the pin `gate_reset`. The controller drives it as described above, so each record starts with the
gate at its rest: after power-up, when the gates have followed the sites' outputs up by 0.23 to 0.27 V
during the supply ramp, after a site change, and after a request that follows an electrode overload. Without
a request an overloaded gate still relaxes only through its pseudo-resistor, in seconds (`overload`). At
rest both ends of the switch sit on VSS, so it does not move the gate's level.

The `startup` bench drives `gate_reset` as the controller does (high from the start of the 10 us supply ramp
until 120 us after it) and prints `startup_gate_mv`, the largest offset of a site or reference gate from its
rest 170 us after the hold. The rest comes from the operating point with the supply steady, where every gate
sits exactly on VSS. What remains is the switches' charge injection, 2.1 to 3.5 mV.

The `regain` bench runs the whole channel with the controller in `d_cosim`. Site 3 is selected after the
start-up hold, its electrode source steps by 0.3 V at 300 us (a second run steps by -0.3 V, and the rows
take the worse), and the controller requests site 3 again at 500 us. The bench prints the gate's offset
from its rest 100 us after that make (`regain_gate_mv`) and 100 us after the first make (`first_gate_mv`).
The first make is the harder case, because mo floats between 0.03 and 0.26 V with no site selected, and the
site output, pulled down by C1's charge, takes up to 4 us to return and couples that return into the gate.
The reset therefore stays closed for 8 us after a make. A 100 uV, 1 kHz tone on the electrode source is
fitted from 2.5 to 5.5 ms for the gain (`regain_db`). A 10 mV, 1 kHz tone on VDD is added from 5.5 ms, and
the supply's part of the output is the 1 kHz phasor fitted from 6 to 9 ms less the first window's, which
gives the supply rejection referred to the input (`regain_psrr_db`). With the planted fault below, which
leaves the reset without effect, the gate stays 295 mV up and at ss_cold the supply rejection reads 31.9 dB
while the gain still reads 40.0 dB (`regain` on the patched copy, +0.3 V, run once outside CI).

The `gate_leak` bench (`benches/gate_leak.py`) copies the site from the netlist that signoff hands it, once
with the switch's source and body on a separate return and once without the switch, and holds both gates
at 10 mV with gmin at 1e-15. It prints the switch's off current against the pseudo-resistor's
(`leak_ratio`) and the capacitance that the switch adds at 1 kHz (`reset_gate_ff`). The target for the
current is a tenth, and the switch carries 0.64 to 1.52 times the pseudo-resistor's current, because its
drain junction sits on the gate. That row stands in `signoff/pending`, and the three attempts are in
`doc/design_notes.rst`. The switch's noise is a line of its own in the model, at most 0.003 uVrms from
300 Hz to 5 kHz. A planted fault, `tests/faults/reset_to_mid.patch`, returns the switch to the
pseudo-resistor's midpoint instead of VSS, and `signoff run` must see `startup_gate` fail with it.

## Controller layout

`make flow` runs `python3 -m flow.run`, which takes the controller through the stock OpenROAD flow on sky130hd and
writes everything under `build/flow/`. The flow repairs timing at the slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) libraries. The script then times the routed block with its extracted parasitics at each
library alone, with a 5 % derate on cells and nets, and prints each figure as the worse of the two. The
clock period is 100 ns. Port delays count from the mean clock arrival: inputs 0.5 to 20 ns and outputs 0 to
20 ns, with 50 fF on each output. The die is 100 by 100 um. `signoff` runs the same script as the `flow`
bench, which takes about 2.5 minutes.

`python3 -m flow.run --sites 64` takes the 64-site controller through the same flow as a run of its own, in
`build/flow64/` with `flow/config64.mk`. Its die is 166 by 166 um with a 146 by 146 um core, sized so that
the synthesized netlist fills about 40 % of the core, since the 64 selects and enables do not fit the
8-site die. The column's configuration runs it as the `flow64` bench, and `python3 -m benches.ctrl --sites 64`
as the `ctrl64` bench. Without `--sites`, `benches.ctrl` runs the testbenches at SITES = 8 and 64 and adds
their counts.
