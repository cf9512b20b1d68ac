Design notes
============

Each entry is a failure met while the channel was built, with its cause and its fix. Every figure comes from
a schematic simulation at the corner named. Figures in the site, LNA, low-pass and bias entries come from
block testbenches run while those cells were designed, which are not kept in the project. The others name
the project's bench that made them.

Site
----

**Gate-referred site noise stayed high when the follower grew.** The first site (follower w=50 l=4,
current source w=10 l=4) gave about 3.6 uVrms a site in the whole channel at tt (``noise`` breakdown),
and doubling the follower's area barely helped. Cause: the follower's gate-to-source capacitance
bootstraps the gate against the electrode's 2.57 pF, so every noise current at the site output is
referred through gm x 2.57 pF/(C_gs + 2.57 pF). Larger followers add C_gs as fast as they cut 1/f noise.
Fix: follower w=140 l=2, near the optimum where C_gs approaches the electrode capacitance, and a long,
strongly inverted current source (w=20 l=16), which gave 2.8 uVrms a site in a one-site block testbench
with the electrode's capacitance at tt, 2.6 at ss_cold and 3.0 at ff_hot.

LNA
---

**gp and gn were pulled to 0.13 V and 0.01 V.** Cause: the settle switches' junctions to a VSS bulk leaked
about 1.7 fA at tt, more than the TOhm pseudo-resistors return. Fix: both switches sit in an isolated
p-well (deep n-well) tied to vcm_lna.

**The closed-loop upper corner was only 31 kHz at tt.** Cause: a 2.95 pF Miller capacitor. Fix: 1.76 pF.

**The mirror's 1/f noise dominated (11.9 uVrms referred to the LNA input).** Cause: an undegenerated
nfet_01v8 mirror with a gm close to the pair's. Fix: about 0.1 V of res_high_po source degeneration.

**The pair went into triode at ff_hot** (40 mV offset, 15.6 uVrms). Cause: the degenerated nfet_01v8
mirror sat at 0.77 V, while ts is only 0.32 V above the gates at ff_hot. Fix: an nfet_01v8_lvt mirror.

**The phase margin with settle high was 58.5 degrees at ff_hot.** Cause: a 9 kOhm nulling resistor left the
right-half-plane zero too low once gn is shorted to out and the loop crosses over near 5 MHz. Fix: about
30 kOhm (38 kOhm pulled ss_cold under 60 degrees).

**THD reached 0.6 % at 100 mV and the lower corner 7.8 Hz at ff_hot.** Cause: the gn switch's p-well was
first tied to out, which put a junction across C2. Fix: that p-well goes to vcm_lna too.

**At ss_cold the operating point fell back to a transient one** with abstol 1e-17. Fix: the block decks use
itl1=500 and nodesets. With gmin 1e-15 it still failed to converge at ss_cold.

Low-pass filter
---------------

**The gain at 1 kHz was -0.27 dB.** Cause: the first OTA's input capacitance and a 20 fF wire estimate at x
divided the 1.76 pF coupling capacitor. Fix: a w=4 l=2 pair and 10 fF, giving -0.18 dB.

**The f0 spread from ff_hot to ss_cold was 1.336, wider than the 12/9 window of the block.** Cause: the pair's
slope factor moves with the corner, so gm does not follow 1/R exactly. Fix: pairs deeper in weak
inversion (w=4 l=2 and w=8 l=2), which brought the ratio to 1.317.

**f0 was off by 1 % with default tolerances.** Cause: at tens of nA the 1 pA abstol lets the pair currents
disagree with their tails. Fix: the ``lpf`` deck sets abstol=1e-15, reltol=1e-5 and vntol=1e-9.

**A settle switch with its well on VDD, or an nfet on VSS, would bias a junction beside the TOhm
pseudo-resistor at x.** Fix: a pfet_01v8_lvt switch with its n-well on vcm, so no junction at x is biased.

**The upper corner spread with a sigma of 0.32 kHz over mismatch at ss_cold**, so the lowest of 300 fixed-seed
samples of ``ac`` sat 0.7 Hz above the 8 kHz limit (8.00 to 10.15 kHz at ss_cold, 10.46 to 12.40 kHz at
ff_hot, ``signoff sim`` of ``ac`` with ``--samples 300`` on a configuration outside the tree, core extracted).
Cause: near Q = 0.707, f_high follows gm1/C1, and gm1 rests on the first OTA's tail current and mirror load.
Switching off the mismatch of one group at a time (the kit's ``mult`` on copies of the cells) gave their
shares of the variance: the first OTA's loads xp1a and xp1b 31.7 %, the bias's pb diode xp1 30.8 %, its vbf
copy xpf 13.5 %, the first tail 11.8 %, xp2 5.2 %, and the vbf diodes and the multiplier's nfets 3 % each.
The second OTA, the pairs and the MOS capacitors carry none of it. Fix: about four times the area on each
of those devices. The loads went from w=2 l=8 to w=5 l=20, each tail and vbf unit became two w=2 l=20 in
series, and xp1, xp2, xpf and xpc became four w=4 l=8 devices each, two in series, twice in parallel. A
single w=8 l=16 device falls into another model bin and moved f_high by -0.9 % at ss_cold and +1.3 % at
ff_hot, so the stacks keep the w=4 l=8 bin. The longer loads raised Q from 0.708 to 0.732, so the trim
capacitor xc2e was removed. Sigma is now 0.154 kHz at ss_cold, and the worst of 300 samples sits at least
5 % inside 8 to 13 kHz at every corner: 8.76 kHz at ss_cold, 9.82 to 10.61 kHz at tt and 11.93 kHz at
ff_hot. The filter's MOS area grew by 288 um^2 and the bias's by 684 um^2, with the same current. The bias
starts up 2 to 3 us later (13.8 us at ss_cold), because pb carries more gate area.

Bias
----

**A pull-up of l=50 had no model.** The kit's pfet bins stop at l=20, and ngspice reported that it could not
find a valid model name. Fix: four l=20 devices in series.

**The start-up device leaked 33 nA at ff_hot**, which pushed vbf to 74 nA. Cause: one l=20 pull-up beat the
sense device, so the start-up node sat at 0.44 V. Fix: four pull-ups in series, a w=20 l=1 sense device and a
w=0.42 l=4 start-up device, which leaks 0.86 pA once up.

**Scaled mirror devices missed their ratio** (a w=0.8 copy of a w=4 pfet gave 136 nA for 63 nA, and a w=2.5
diode gave a ratio of 3.1 for 4). Cause: the devices land in other width bins of the kit's model. Fix: equal
copies and diodes kept in their consumer's bin (w=7.5 l=4 for the w=10 l=4 LNA units, w=15 l=16 for the
sites' w=20 l=16 sources).

**A current proportional to T/R alone moved vb by +31 % at ff_hot and put vcm out of its window.** Fix: vb,
vbt, vbo, vcm and vcm_lna take a second current, Vgs over a poly resistor, derived from the beta multiplier.
Only vbf keeps the T/R current, which the filter's gm needs.

**vcm followed VDD at -24.7 dB at ss_cold.** Cause: DIBL of the multiplier's nfets (their drains follow VDD)
and an lvt mirror near triode. Fix: l=4 multiplier devices and self-cascoded lvt mirrors.

**The Vgs-over-R follower loop rang** after a 10 mV supply step. Fix: 0.45 pF of MIM at its dominant node.
The ``bias_loop`` bench now opens that loop at the gate of xc1 with a Tian probe and shows 89.1 to 89.7
degrees of margin. Without the capacitor, in a copy run once outside the project, it showed 39 degrees at
51 MHz, and a 10 mV supply step made y ring at about 55 MHz.

Benches
-------

**A parameter named site stopped every small-signal deck** (undefined parameter). Cause: ngspice read the
name against the subcircuit ``site``. Fix: the parameter is called ``selected``.

**The channel bench's leak figure measured the record, not crosstalk** (-69.6 dB at ff_hot, -86.3 at tt).
Cause: the leak tone was projected over a rectangular window after removing only the mean, so the output's
drift of about 0.1 mV after settle, relaxing through the lower corner, leaked into the 1.3 kHz term. The
figure stayed at -87.2 dB at ff_hot with site 4's tone removed. Fix: both tones, the selected tone's second
and third harmonics and a quadratic baseline are fitted together by least squares from 3.5 ms. Until about
2.9 ms the output still moves in steps of 1 to 2 uV that no polynomial follows. The figure is now -116.3 to
-116.4 dB with the extracted core, in line with ``xtalk``, and -133.8 dB or lower with site 4's tone removed
(decks copied outside the project and run once with plain ngspice on the schematic core).

**The noise bench's gate transfer and its noise spectrum fell on different grids.** Cause: ngspice spaces the
points of ``ac dec`` and ``noise dec`` a little differently for the same arguments. Fix: the post script
interpolates the transfer onto the noise grid in log-log, and refuses a transfer that does not cover it.

**The loop bench gave a phase margin of 459 degrees with settle high.** Cause: with settle high a second,
positive loop ran from the LNA output through the filter's coupling capacitor and settle switch to vcm, and
on through the bias's shared resistor string to vcm_lna and gp. The probe does not open it, and it put a
right-half-plane pole near 10 Hz into the measured loop gain, so the unwrapped phase gained a whole turn
below the crossover. Fix: vcm and vcm_lna come from separate branches of the bias, which removes the loop
(the settle-high margin is then 97 degrees at ff_hot, ``loop``). The margin is also counted with the phase
in (-360, 0] at the crossover, so a lead of whole turns can never read as margin.

Gate reset switch
-----------------

Figures in this section come from ``signoff sim signoff/apus_mux.toml gate_leak``, ``regain`` and
``startup`` at the corner named, with the core extracted, and from one-device decks run with plain ngspice
and the kit's combined models while the switch was sized (gmin 1e-15, the gate at 10 mV, not kept in the
project). The leakage figure is the switch's off current over the pseudo-resistor's current at 10 mV.

**No switch to VSS met the leakage target of a tenth.** Three attempts were made, each at tt, ss_cold and
ff_hot.

1. nfet_01v8, w=0.42, l from 0.5 to 8: 281 to 77.5 at tt, 255 to 82.6 at ss_cold and 60.1 to 14.9 at ff_hot. Its
   drain junction alone, taken as half of a device with both diffusions on the gate, carried 2.1 times
   the pseudo-resistor's current at tt.
2. nfet_g5v0d10v5, w=0.42, l from 4 to 20: 2.42 to 0.40 at tt, 1.93 to 1.45 at ss_cold and 2.26 to 0.58 at
   ff_hot. Its junction leaks about a sixth of the thin-oxide device's, so the channel sets the figure up
   to l=8, and the junction beyond. With gmin 1e-18 the floor at l=20 is 0.30, 0.18 and 0.57.
3. Two nfet_g5v0d10v5 in series, l=8 each: 0.57 at tt, against 0.64 for one. The first device's drain
   junction stays on the gate, so stacking removes only part of the channel current.

Each attempt has a record with its deck, command and figures at the three corners in
``doc/reset_leakage/`` (``attempt1.rst`` to ``attempt3.rst``). The decks there were rerun for the records,
and attempt 1's figures above are theirs. The row carries the three records as ``out_of_reach``.

Cause: the switch must return the gate to VSS, so it is an nfet whose drain diffusion sits on the gate in
the p-substrate. The pseudo-resistor's own junction on the gate is p+ in an n-well that floats at half the
gate voltage. At ss_cold the deck's gmin of 1e-15 across the switch's junction carries 1e-17 A at 10 mV,
more than the pseudo-resistor's whole 7.2e-18 A, so no device with a junction on the gate can show the
figure there. A pfet would need its gate driven below VSS. No fix within a switch to VSS. The row stays
pending with its figure. The switch is l=8, which gives 0.64 at tt, 1.52 at ss_cold and 0.77 at ff_hot.
Longer devices lower the figure only slowly (0.47 at tt with l=12) while their on-resistance and charge
injection grow with l (0.62 MOhm at ss_cold with l=20). Its off current lowers the gate's resistance to VSS
by 40 to 60 %. Its noise at the gate is 0.003 uVrms from 300 Hz to 5 kHz and 0.06 uVrms from 1 to 300 Hz at
ff_hot, less at the other corners (``model``).

**The first make after power-up left the gate 9.7 mV off its rest at ss_cold** (``regain``, switch at
l=8, SETTLE 60, so 4 us of reset after the make), against 1.5 mV at tt. Cause: with no site selected mo
floats near 0.26 V (0.03 V at ss, 70 C), so the make shares C1's charge with the site output, which falls to
0.43 V (0.08 V) and takes about 3 us (4 us) to return. The follower's C_gs couples that return into the gate
while the reset, whose time constant is about 0.8 us at ss_cold, has only about 1 us left before it opens.
A faster switch, l=6, gave 6.0 mV at ss_cold but 21.1 mV at the ss, 70 C, 1.62 V crossing. Fix: SETTLE
from 60 to 100 cycles, so the reset stays closed for 8 us after the make and settle for 10 us, with the
switch back at l=8 for its lower leakage. The first make then leaves 2.0 to 3.0 mV over the corners and
1.6 mV at the ss, 70 C crossing, all of it the switches' charge injection. The ``select_gate`` row now holds
this case.

Model
-----

Figures in this section come from ``signoff sim signoff/apus_mux.toml model`` and ``overload`` at each
corner, with the core extracted, and from a per-device breakdown of the channel's ``.noise`` at tt run once
outside CI.

**The model first read the input pair 2 % low and the selected gate 12 % high.** The pair's gate capacitance
had been taken as half bootstrapped by ts. The loop holds both sides' currents, so ts follows the quiet input
and the noisy side sees its whole gate capacitance (427 fF rather than 224 fF). The gate's noise had been
taken as 4kT R_on with R_on = 876 Ohm, while the kit's model gives 4kT x 697 Ohm. Fix: the whole gate
capacitance enters the noise gain, and the gates' noise comes from their own block ``.noise`` through series
sources on mo and mr. The model then agrees within 0.01 dB at tt.

**The remaining disagreement is the bias.** The model adds the bias noise that reaches the sites, the LNA
and the filter as independent powers. In the channel these paths carry noise from the same devices and add
with their phases. The transistors give 0.46, 0.98 and 0.63 uVrms (tt, ss_cold, ff_hot) and the model 0.46,
0.77 and 1.04. This is most of the -0.08 dB at ss_cold and +0.10 dB at ff_hot. Every other source agrees
within 3 %.

**The overload recovery is set by ngspice's gmin except at ff_hot.** The site's pseudo-resistor is two
devices back to back, so its I-V is symmetric. A 0.3 V electrode step moves the gate by 297 mV. It comes
back within 1 mV in 28.95 s (tt), 29.54 s (ss_cold) and 11.77 s (ff_hot), alike on transistors and in the
model. With gmin at 1e-15 the model's time is 23.4 s at ff_hot and 2220 s at tt, and the gate's I-V sweep
does not converge at ss_cold.

**The overload deck first showed the gate undershooting by 16 mV at tt.** Cause: vntol=1e-8 with
abstol=1e-16 made the operating point's gmin stepping fail. Fix: reltol=1e-5 and abstol=1e-15.

Controller in the channel run
-----------------------------

Figures in this section come from ``signoff sim signoff/apus_mux.toml channel`` at the corner named, with
the core extracted, and from copies of the deck run once outside CI with changed tolerances.

**The transient ran without its controller.** An ``op`` ahead of the ``tran`` made ``d_cosim`` report that the
VVP simulation had already run and could not be reused, and the transient then saw no ports. Cause: Icarus
runs once in an ngspice process. Fix: the deck has no separate ``op``, and its operating-point checks read
the transient's first point.

**Icarus stopped with a time reversal at ff_hot.** With ``d_cosim``'s default output delay of 1 ns, an output
produced in the middle of a step cut that step back, and the retaken step ended before the time that Icarus
had reached. Fix: the outputs leave ``d_cosim`` 3 us after their Icarus time, longer than the deck's 2 us step
limit, so no step is cut back. Every pin moves 3 us late and the spacing of the edges is unchanged. The
delay must grow if the step limit does.

**The LNA offset after settle was a tolerance artifact.** With PWL pins the deck read -6.5 mV 10 us after
settle fell at tt. With trtol=1 it read -1.3 mV, with reltol=1e-4 -0.58 mV and with reltol=1e-5 -0.47 mV.
Cause: the default truncation tolerance let the integration error across the settle edge stand as an
offset. Any XSPICE device makes ngspice set trtol to 1, so the deck with the controller reads -0.11 to
-0.76 mV over the corners. With the gate reset and the 10 us settle it reads -1.18 to -3.04 mV. ``other_db`` moves by about 0.3 dB with the same tolerances.

**The tone fit refused the record at reltol=1e-5** (time must rise). Cause: two points 40 fs apart print as
equal with ngspice's default 11 digits. Fix: ``channel.dat`` is written with 15 digits.

Scan
----

Figures in this section come from ``signoff sim signoff/apus_mux.toml scan`` at the corner named, with the
core extracted. While WAIT was chosen, the scan image was built from a copy of the RTL with WAIT at 6000
cycles (600 us) and the deck's schedule set to match, and the shortest wait was read from those runs.

**The plan's 300 us of WAIT was too short after a rail-driven visit.** Fitted over a 2 ms window, the visit
after one whose output sat 0.82 to 0.84 V below vcm needed 320 us after settle falls to keep every other
site's tone at or under -60 dB at ss_cold, 260 us at tt and 210 us at ff_hot (``scan_wait_us``). Cause: the
filter's integrators start the visit where the previous one left them, and they slew back at their tail
current into the MOS capacitors, about 3 mV/us at ss_cold. settle resets the LNA and the filter's input ``x`` but not
the integrators. Fix: WAIT grows to 4000 cycles (400 us). The integrators are not returned to vcm during
settle, because vcm is the bias's resistor string, about 1.1 MOhm, and the integrators' 43.5 pF of charge
0.6 V off would drag it for about 50 us, long past the 10 us settle, and leave the filter 0.4 V off. With
WAIT at 400 us the rail-driven visit is 200 us shorter and ends 0.81 to 0.83 V below vcm. The shortest wait
then reads 310 us at ss_cold, 260 us at tt and 210 us at ff_hot, and at the crossings 270 us at ss, 70 C,
210 us at ff, 70 C, 1.62 V, and 290 and 220 us at tt with resistors and capacitors high and low.

**A single electrode step did not drive out to a rail.** A 50 mV step on site 0's source in the middle of
its visit left out only 0.31 to 0.39 V above vcm (a step down at the electrode) or 0.45 to 0.52 V below it
(a step up) at the end of the visit, read over its last 50 us. Cause: the filter is AC-coupled. The LNA's output rests 0.5 V above
VSS, so a step up at the electrode moves ``x`` down by 0.5 V at most. A step down moves the LNA's output to
VDD, but ``x`` then clamps at about vcm + 0.5 V through the settle switch's drain junction into its n-well,
which sits on vcm, and relaxes from there. Fix: the bench's artefact is biphasic. Site 0's source steps
down by 50 mV at 200 us, inside its wait, and up by 100 mV at 1.2 ms. The LNA's output goes from VDD to
VSS, ``x`` falls below VSS, and out sits at its lower limit, 0.82 to 0.84 V below vcm at the end of the
visit with WAIT at 600 us. The opposite order (up, then down) ends only 0.33 to 0.41 V above vcm and needs
less wait (130 us at ff_hot and 190 us at tt, against 210 and 260 us), so the bench runs only the order
that ends low. At the break after the rail-driven visit, out moves up by about 0.7 V for about a
microsecond while the settle switch pulls ``x`` from below VSS to vcm, and then resumes from its rail.
This happens inside settle and only after ``x`` has been driven below VSS. The post
script stops with an error if the rail-driven visit ends less than 0.5 V from vcm.

Drawn core
----------

Figures in this section come from ``make layout`` (Magic's DRC count), ``signoff extract
signoff/core.toml core`` (LVS) and ``signoff sim signoff/apus_mux.toml BENCH`` at each corner, with the
core extracted.

**Every device landed on the origin.** The kit's ``sky130::*_draw`` procedures reset the cursor box to 0 0
before drawing, so the first cut stacked the whole slice on one spot. Fix: each device is drawn once into a
cell of its own and placed by its origin with ``getcell``.

**Magic reported 80 DRC errors on the first two slices.** Cause: the unused gate pad of every device was
below the metal 1 area rule (met1.6), and the gate risers ended 0.125 um from the diffusion strips and the
VDD riser 5 nm from the next buffer's ring (met1.2). Fix: both gate pads are grown outwards, risers start
0.04 um past their pad, and the VDD riser sits on the ring's own metal.

**LVS found gp and gn shorted.** Cause: in each column of the input pair, the upper row's gate riser and the
lower row's run down and up between the two gate tracks on the same metal 1 line, so they overlapped. Fix:
the upper row's risers use the left half of the pad and the lower row's the right half.

**LVS refused the schematic.** Cause: the wire-load capacitors on mo and mr are ideal elements. Fix: they
are removed from ``cells/core.spice``, and the extraction supplies 56 fF on mo and 21 fF on mr to VSS (the
estimates were 60 and 20 fF).

**Figures that moved after extraction.** Crosstalk went from -122.5 to -118.5 dB at tt, since the extraction
adds about 3.3 fF from each site input to mo, mostly where the o and mo tracks of a slice cross the other
net's diffusion strip. The phase margin with settle high fell from 102.4, 102.3 and 98.2 degrees (tt,
ss_cold, ff_hot, schematic core without wire loads) to 96.1, 94.9 and 93.4 degrees. The extraction puts
162 fF on ts, mostly the pair's n-well, where the LNA cell estimates 20 fF, and 29 fF on d1. Those most
likely lower the loop's higher poles, which matter with settle high, where the loop crosses over near 7 MHz.
Supply rejection at tt fell from 87.2 to 86.1 dB. Every row stays met.

Drawn LNA
---------

Figures in this section come from ``signoff run signoff/lna.toml`` (LVS, and ``lna_gain`` on the extracted
LNA) and from ``signoff sim signoff/apus_mux.toml`` of the benches named, on the schematic with the core
extracted.

**LVS refused the LNA's schematic.** Cause: ``cells/lna.spice`` held six wire-load capacitors, which are
ideal elements, and ``xddn``, the junction of the settle switches' deep n-well to the substrate. The drawn
deep n-well carries that junction, but Magic's extraction returns no device for it, so netgen found one
diode in the schematic and none in the layout. Fix: the wire loads and ``xddn`` moved unchanged to the top
cells (``cells/apus_mux.spice`` and the ``apus_col64`` that ``cells/col64.py`` writes) and to the channel's
copy in ``benches/loop.sp``. The LNA then matches, and ``lna_gain`` reads 40.48 to 40.78 dB over the corners.

**Seeded figures moved with the same circuit.** With ``xddn`` and the loads at the end of the top cell,
``scan_other`` at ff_hot went from -83.35 to -83.09 dB, the in-band ripple content at ff_hot from 0.0201 to
0.0208 uVrms and the worst of the 20 supply rejection samples at tt from 80.17 to 81.52 dB (``signoff sim`` of
``scan``, ``ripple`` and ``psrr`` on this tree and on the one before the move). Cause: the diode takes draws
from the mismatch run's random sequence, so every device after it took another sample, and the capacitors'
order sets the order of the solver's sums, to which the scan's -83 dB fit and the ripple's in-band content are
sensitive. Fix: ``xddn`` stands just ahead of ``xlna`` and the loads just after it, nearest to where they
stood inside the cell, with the 30 fF on outl kept apart from the top cell's 20 fF. In the whole CI run
``scan_other`` then reads -83.35 dB again and the ripple content 0.0201 uVrms. The supply rejection samples
range from 80.168 to 100.79 dB (80.170 to 100.72 before) and the 30 ``f_high`` samples from 8.8477 kHz at
ss_cold to 12.115 kHz at ff_hot (8.8479 and 12.114 before), because the LNA's devices that stood ahead of
``xddn`` in the cell (its capacitors, pseudo-resistors and settle switches) now come after it and take other
samples.

**The model's noise error moved from -0.0053 to -0.0103 dB at tt after the move.** Cause: the
characterisation counted the capacitance on gn from the LNA cell's own capacitors, and the 20 fF wire load
had left the cell. Fix: it counts the top cell's capacitors on gn too, and the LNA deck takes the top cell's
loads on gp, gn, d1, d2, ts, outl and vcm_lna, ``xddn`` included. The figure is -0.0053 dB again.

Simulator
---------

**At ss_cold with gmin 1e-15 the channel's operating point does not converge.** ngspice falls back to a
transient operating point with gp, gn and the filter input 0.72 to 0.76 V off their common modes, and the
decks' operating-point check stops the run with an error, as intended. At tt and ff_hot, gmin 1e-15 against
the default 1e-12 moved the gain by under 0.002 dB, f_high by under 0.03 %, and the band noise by under
0.01 uVrms, while f_low moved from 0.83 to 0.014 Hz (tt) and from 2.4 to 1.5 Hz (ff_hot), because gmin
sits beside the pseudo-resistors (``ac`` and ``noise`` decks with the corner header and ``.option gmin``,
run once outside CI). The committed decks keep the default gmin.

Column
------

Figures in this section come from ``signoff sim signoff/apus_col64.toml`` with the bench and corner named,
every cell from its schematic.

**The first column deck found every node at 0 V.** The bias, the sites and the LNA sat at 1e-18 V with VDD at
1.8 V and no current drawn, and the decks' common-mode checks passed, since gp, gn, x and vcm all sat at 0
V. Cause: ngspice 45 turns a node whose name matches a ``.param`` into that parameter once the node stands
99 or more places into a subcircuit or instance line. signoff defines ``vdd``, so VDD at the end of the
199-port ``apus_col64`` and the 138-port ``column`` became a node of its own, ``{vdd}``, and nothing inside
the cells was powered. A two-resistor subcircuit shows it: VDD as its 99th port leaves it unpowered, as its
98th it works. Fix: the supplies lead the port lists of ``column`` and ``apus_col64``, and every column deck
stops with an error if vcm is below 0.5 V.

**The column's transient decks took over 11 minutes a corner with the default solver** (``channel`` at tt,
12 ms of about 1,500 transistors). Fix: the column's decks solve with KLU (``.option klu``), which ran the
``xtalk_step`` deck in 22.5 s against 82 s and gave the same operating point and the same ``ac`` figures to
the last printed digit. ``noise`` keeps the default solver, because KLU breaks ``.noise``.

**The column's channel deck stalled in its first millisecond.** With the controller's 130 pins on one
output port of the d_cosim wrapper, ngspice ran for minutes without reaching 1 ms, and a deck holding only the
controller and its pin drivers did the same. Cause: d_cosim's Icarus bridge carries at most 32 bits a port. A
probe module showed each port's low 32 bits arriving and the rest lost, and a port of 66 bits or more stalled
the run, while 64 bits on two ports ran 1 ms in 0.07 s. Fix: the column's wrapper (``benches/col_ctrl.sv``)
sends its pins on five ports of at most 32 bits, which reach the deck's vector in port order, each from its
top bit.

**The first planted enable fault was not counted as caught.** With the trickle device drawn off
(``tests/faults/trickle_off.patch``), a disabled site falls 0.31, 0.44 and 0.14 V below mo at tt, ss_cold
and ff_hot, and every column deck stops with an error on its fall check, as it must. No row then gets a
value, and signoff counts a fault only when a row goes from pass to fail with a figure. Fix: the ``idd``
deck, which carries ``trickle_fall``, prints the fall without stopping on it (``benches/col_fall.spice``),
and every other deck keeps the stop (``benches/col_check.spice``). With the fault, ``trickle_fall`` reads
0.305 V at tt (``signoff sim signoff/apus_col64.toml idd`` on a patched copy). A second fault, ``tests/faults/enable_on_en.patch``, drives
the enable switch from ``en`` instead of its inverter, which keeps every fall under the guard and lifts the
column's supply current to 283.7 uA at tt, so ``idd`` fails with a figure.

Column scan
-----------

Figures in this section come from ``signoff sim signoff/apus_col64.toml scan`` at the corner named, every
cell from its schematic, unless another run is named.

**The scan deck crashed ngspice while it read the circuit.** Every run under signoff ended with a
segmentation fault before the transient started, first with the schedule in ``.csparam`` lines and then with
it in ``let`` lines ahead of the run. The same deck ran when started by hand. Cause: signoff's start-up file
selects the hsa compatibility mode, and in that mode any vector made before the run (one ``let`` is enough)
crashes ngspice 45 in this deck. Without the d_cosim controller and its 137 digital pins the same ``let``
runs. Fix: the scan decks make no vector before ``tran``. The tones and the artefact are set by ``alter``
with literal values, the stop time is a literal, and the schedule is set by ``let`` after the run.

**Site 1's enable read 0 V through the whole scan.** The record showed ``en1`` low while the controller
drove it high, and a deck with only the controller and its drivers showed it high. Cause: with 256 vectors
or more saved, ngspice 45 gave ``v(en1)`` wrong values. With 240 saved it read right. Fix: the scan decks
save only the first eight enables (220 vectors).

**No tone reached any gate.** The windows' own gain read -68 dB. Cause: in ``alter @vs$site[sin] = ...``
inside ``foreach``, ngspice reads ``$site[sin]`` as an element of a list variable, so the alter changed
nothing and raised no error. Fix: ``@vs{$site}[sin]``.

**The second clean window leaked -59.7 dB at tt and -57.2 dB at ff_hot.** With tones at 1, 2, 3 and 4 kHz
on sites k mod 4 and 1 ms windows, the 1 kHz tone read up to 20 dB apart with the fit's baseline of order 0,
1 or 2 (-21.0, -46.6 and -29.8 dB against 100 uV in site 1's window at tt). Cause: the 1 kHz tone has one
cycle a window, so the output's slow drift of a few tens of microvolts after settle is fitted as that tone.
Fix: the tones are 2, 3, 4 and 5 kHz, two cycles a window or more, as the eight-site scan has with its 2 ms
windows. The largest other tone then reads -82.2 to -84.0 dB over the corners.

**At ss_cold the rail-driven visit did not reach a rail.** The first visit ended 0.49 V below vcm at ss_cold,
under the post script's 0.5 V, and 0.64 V at tt. Cause: the artefact stepped up at 1.2 ms, as in the eight-site
bench, which leaves the 1 ms window only 0.34 ms after the step, and out was still slewing toward its lower
limit when the window ended. The eight-site bench has 1.3 ms after the step. Fix: the artefact steps up at
0.6 ms, and the visit ends 0.79 to 0.81 V below vcm. The shortest wait then rose from 240 to 260 us at tt and
from 270 to 310 us at ss_cold.

Supply ripple
-------------

Figures in this section come from ``signoff sim signoff/apus_mux.toml ripple`` at the corner named, core
extracted, from ``make col-ripple`` (``doc/col_ripple.rst``) and ``benches/col_ripple.sp`` in a copy of
the configuration, every cell from its schematic, and from decks run once outside CI at ss_cold
and not kept in the project: copies of the column's ``channel`` deck with a 20 mVpp, 1 MHz square (5 ns
edges) in series with VDD, and a reduced deck of the reference path alone (bias, reference site with its
2.57 pF, the reference gate and the 63 off gates on mr, 0.5 pF on mr for C1 and gp). Walks are the slope of
the difference from the same deck on a quiet supply, from 0.5 to 2.8 ms.

**The column's output walked at about -75 mV/ms under the square, with no current to carry it.** In the
copy of the column's ``channel`` deck, the reference gate walked at -0.85 to -0.95 mV/ms from every release of its
gate reset, oref, mr and gp followed it through the follower and C1, the LNA's loop took gn with them, and
out followed at about 110 times that. The selected gate walked at -0.1 mV/ms and mo barely moved. The square
was then put on one block's supply at a time, the others on a quiet copy of VDD. The reference site alone
walked its gate at -4.2 to -5.1 mV/ms, the 64 sites alone at -2.0 to -2.6, the column alone at -0.55, the
LNA alone at -0.08 and the bias alone at -0.05 mV/ms, the filter alone not at all, and the walks did not add
up to the -0.85 to -0.95 of all blocks together. The reduced deck walked the reference gate at -4.64 mV/ms, and the same with the
site's pseudo-resistor removed (-4.64) or its reset switch removed (-5.99). No other device has a DC path to
the gate, so no device carried the charge. Cause: ngspice's Newton tolerances. Newton stops once each node
moves by less than reltol times its voltage plus vntol, 1 uV on the gate near 0 V and about 1 mV on oref and
mr near 1 V, and the small charge error that each step leaves on a floating node adds up over two million
edges a second. The reduced deck's walk against the tolerances:

.. list-table::
   :header-rows: 1

   * - reltol, vntol and others
     - reference gate walk (mV/ms)
     - timepoints in 3 ms
     - CPU (s)
   * - 1e-3, 1e-6 (defaults)
     - -4.64
     - 87,199
     - 141
   * - 1e-3, 1e-9
     - -1.73
     - 86,833
     - 173
   * - 1e-4, 1e-8
     - -1.26
     - 131,162
     - 263
   * - 1e-5, 1e-6
     - -1.79
     - 199,711
     - 350
   * - 1e-4, 1e-9
     - -0.026
     - 131,687
     - 288
   * - 1e-5, 1e-9
     - -0.005
     - 199,329
     - 456
   * - 1e-5, 1e-9, trtol 700
     - -0.011
     - 87,212
     - 210
   * - 1e-6, 1e-10, abstol 1e-15
     - 0.000
     - 379,638
     - 875

With the tightest tolerances the gate sits 0.064 mV above its quiet run and stays there. Gear integration
gave -4.20 mV/ms with the defaults, and the step limit does not enter, which is why the solver's largest step
changed nothing. Fix: the ripple decks (``benches/ripple_supply.spice``) run with reltol=1e-5 and
vntol=1e-9, and trtol=700 keeps the truncation limit, and so the number of timepoints, where the defaults
put it. No device of the channel or the column rectifies the square into a walk. The eight-site channel's
``ripple`` rows then read a walk of 0.03 to 0.18 mV/ms, and 1.22 to 1.29 mV/ms at ss_cold with the default
tolerances, so a patch that undid the fix would not fail its row there.

**With the solver fixed, the column's output still sat 32.6 mV below its quiet path** at ss_cold with settle
0.2 us after a rising edge (``benches/col_ripple.sp`` on the column as it was, against +11.1 mV on the
channel). Cause: each of the 63 off gates on mr had its n-well and its drain on oref, and with its gate on
VDD the accumulated channel couples about 29 fF of VDD into oref, about 1.8 pF in all. At each edge of the
square oref and mr moved by about 4.4 mV (8.9 mVpp on mr in the reduced deck), against 3 mVpp on mo, where
each off gate's well sits on its own disabled site. The LNA saw the difference at every edge and turned it
into an offset. Fix: the off gates' site side is ox, the output of a dummy site in ``apus_col64`` with its
gate on VSS, disabled on its trickle, as each off gate on mo has a disabled site's output. mr then carries
3.1 mVpp in the reduced deck, and the column's shift reads +2.47 mV at ss_cold and +6.81 mV at tt
(``doc/col_ripple.rst``). The dummy site draws 1 uA, and ox is held against mr by the decks' fall check.

**The shift follows the square's level when settle falls.** Released in the high half of the square, the
LNA keeps the charge that gp and gn hold at that instant, and out settles up to 12 mV above its quiet run.
Released in the low half it settles up to 6 mV below (eight phases in 0.6 ms runs at each corner). The
``ripple`` rows are held at the worst phase of each sign, settle falling 0.2 us after a rising edge and 0.2
us after a falling one.


**The column's ripple runs at ff_hot stalled in their quiet part.** Under the ripple decks' tolerances, a
copy of ``benches/col_ripple.sp`` at ff_hot took about 24 Newton iterations a timepoint in its first 20 us,
and its step was cut, so a whole run would have taken about 5 hours. At tt the same deck took about 10
iterations a timepoint over 0.3 ms, and about 2.7 with vntol at its default. The circuit was not the cause.
The same 20 us on ngspice's other solver (Sparse) took 3.7 iterations a timepoint. Cause: KLU pivots only
where an entry is at least pivrel (1e-3 by default) of its column's largest, and the solve's round-off on
the column then exceeded vntol = 1e-9 V, so Newton could not meet its own test. Copies of the deck over the
first 20 us at ff_hot, quiet supply, run four or five at a time on shared cores:

.. list-table::
   :header-rows: 1

   * - solver and options (reltol 1e-5, trtol 700 in each)
     - iterations
     - timepoints
     - CPU (s)
   * - KLU, vntol 1e-9
     - 7,059
     - 293
     - 40.7
   * - KLU, vntol 1e-6
     - 446
     - 128
     - 3.1
   * - KLU, vntol 3e-9
     - 542
     - 128
     - 3.9
   * - Sparse, vntol 1e-9
     - 472
     - 128
     - 8.0
   * - KLU, vntol 1e-9, pivrel 0.1
     - 472
     - 128
     - 2.9
   * - KLU, vntol 1e-9, pivrel 1
     - 484
     - 128
     - 2.7

Fix: the ripple decks set pivrel=1 (``benches/ripple_supply.spice``), so the solver pivots on the largest
entry of each column. The column's quiet run then takes 2.7 to 2.9 iterations a timepoint at tt and ff_hot
(0.3 ms copies), and the run with the square on 3.0 to 3.2, at about 29 timepoints a period of the square
(0.1 ms copies). The channel's
``ripple`` figures at tt did not move (``signoff sim signoff/apus_mux.toml ripple --corner tt``: shift
+10.07 and -4.61 mV, walk 0.060 mV/ms, in-band content 0.0085 uVrms against 0.0083 before).
On the column, ``make col-ripple`` then finished every corner, ff_hot included, each run in about an hour of
CPU, and every run met the three limits (``doc/col_ripple.rst``). At tt and ss_cold the shifts and walks
moved by at most 0.01 mV and 0.013 mV/ms from the runs before the fix, and the in-band content fell from
0.039 and 0.049 uVrms to 0.0052 and 0.0048, so most of the earlier figure was the solve's round-off.

**The planted fault on the column's walk row is caught at tt only.** ``tests/faults/ripple_loose_newton.patch``
takes the ripple decks' solver options out. On patched copies of the column's ripple bench, settle 0.2 us after a
rising edge, out walked at +2.985 mV/ms at tt, with a shift of +18.94 mV and 1.087 uVrms in band, so the walk and
in-band rows fail there. At ss_cold it walked at +0.66 mV/ms (shift +4.96 mV, 0.223 uVrms) and at ff_hot at
+0.68 mV/ms (+9.87 mV, 0.281 uVrms), both inside the limits. The column's ``channel`` deck copy that walked at
-75 mV/ms ran with d_cosim, which holds trtol at 1 and so takes many more timepoints than the ripple deck. The
patch stays, listed in ``signoff/pending`` with the column's ripple rows, which CI does not run.
