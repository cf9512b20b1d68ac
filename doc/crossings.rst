Crossings
=========

The specification's ranges allow corners that the three locked ones do not cover. Each bench of the
channel, and the ``lpf`` block bench, was run once at these crossings, outside CI, on the schematics.
ss at 70 C and 1.62 V and ff at 70 C and 1.62 V were run with ``signoff sim signoff/apus_mux.toml BENCH
--corner ss_cold --at temp=70`` and ``--corner ff_hot --at vdd=1.62``. Typical transistors with res_high_po
and MIM both high, and both low, at 1.8 V and 27 C, were run with plain ngspice, the kit's tt transistor
files and its high or low resistor and capacitor files ahead of the same decks and cells. Every figure met
its row at every crossing, and no block stopped working. These runs were made before the core was drawn, so
they simulate the core's schematic.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - ss, 70 C, 1.62 V
     - ff, 70 C, 1.62 V
     - tt, R and C high
     - tt, R and C low
   * - gain at 1 kHz, dB (``channel``)
     - 40.21
     - 40.49
     -
     -
   * - gain at 1 kHz, dB (``ac``)
     - 40.21
     - 40.49
     - 40.22
     - 40.55
   * - upper -3 dB frequency, kHz (``ac``)
     - 8.84
     - 11.16
     - 8.82
     - 11.79
   * - lower -3 dB frequency, Hz (``ac``)
     - 1.84
     - 2.48
     - 0.72
     - 0.95
   * - noise at the gate, 300 Hz to 5 kHz, uVrms (``noise``)
     - 5.42
     - 5.32
     - 5.08
     - 4.85
   * - noise at the gate, 1 to 300 Hz, uVrms (``noise``)
     - 5.95
     - 6.01
     - 5.72
     - 5.67
   * - supply rejection at 1 kHz, dB (``psrr``)
     - 69.5
     - 72.0
     - 70.7
     - 71.8
   * - worst of 20 mismatch samples, dB (``psrr``)
     - 68.2
     - 70.8
     -
     -
   * - crosstalk, dB (``xtalk``)
     - -119.8
     - -121.9
     -
     -
   * - supply current, uA (``idd``)
     - 56.1
     - 67.2
     -
     -
   * - phase margin, lower state, degrees (``loop``)
     - 95.3
     - 95.0
     - 95.1
     - 94.7
   * - phase margin with settle high, degrees (``loop``)
     - 103.9
     - 96.2
     - 104.8
     - 96.0
   * - bias reference current start-up, us (``startup``)
     - 10.4
     - 9.4
     - 10.4
     - 10.2
   * - capacitor overdrive, V (``lpf``)
     - 0.58
     - 0.57
     - 0.57
     - 0.60
   * - f0 of the filter, kHz (``lpf``)
     -
     -
     - 9.12
     - 12.12

The core's own bench, ``core_ron``, was run at the same crossings with the core extracted from its
layout, through ``signoff sim signoff/core.toml core_ron`` with the same ``--at`` settings and, for typical
transistors with R and C high or low, with plain ngspice on the deck and extracted netlist that signoff
wrote. The bias's ``bias_loop`` bench was run alike, with its own script given the kit's high or low
resistor and capacitor files in its header. Both met their rows everywhere.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - ss, 70 C, 1.62 V
     - ff, 70 C, 1.62 V
     - tt, R and C high
     - tt, R and C low
   * - selected gate's on-resistance, highest from 1.0 to 1.2 V, kOhm (``core_ron``, extracted)
     - 1.103
     - 0.839
     - 0.876
     - 0.876
   * - phase margin of the bias's follower loop, degrees (``bias_loop``)
     - 89.5
     - 89.2
     - 89.5
     - 89.2

The highest on-resistance, 1.10 kOhm at ss_cold and at ss, 70 C, leaves 0.3 kOhm to the 1.4 kOhm limit.

The lowest upper corner, 8.82 kHz with R and C high at tt and 8.84 kHz at ss, 70 C, is the tightest
margin of the channel (0.8 kHz above the 8 kHz limit).

Gate reset and recovery
-----------------------

The benches that came with the site gate reset (``startup``, ``regain``, ``linearity``, ``overload`` and
``gate_leak``) were run at the same four crossings, with the reset switch at l=8 and the controller's SETTLE
at 100 cycles, so that the gate reset lasts 8 us after a make and settle 10 us. ``channel`` was run again at
ss, 70 C and ff, 70 C, because settle now lasts 10 us. Every run followed ``make layout controllers``. The
deck benches simulate the core extracted from its layout, which ``make layout`` draws and signoff uses in
every deck, with the site, LNA, LPF and bias as schematics. ``overload`` and ``gate_leak`` contain no core,
so they simulate the site and the bias as schematics. ``regain`` was run at both polarities of its electrode
step. ss at 70 C and ff at 70 C were run with signoff, each bench into its own folder
(build/signoff/final_ss70_BENCH and final_ff70_BENCH), for example:

.. code-block:: console

   $ signoff sim signoff/apus_mux.toml regain --corner ss_cold --at temp=70 --at artefact=0.3,-0.3 \
       --out build/signoff/final_ss70_regain
   $ signoff sim signoff/apus_mux.toml regain --corner ff_hot --at vdd=1.62 --at artefact=0.3,-0.3 \
       --out build/signoff/final_ff70_regain

For typical transistors with R and C high or low, every bench except ``gate_leak`` was first run with
``--corner tt`` into build/signoff/final_tthigh_BENCH or final_ttlow_BENCH. In each run folder that signoff
left, a copy of run.sp (run_high.sp or run_low.sp) includes the kit's ``parameters_res_high.spice``,
``parameters_cap_high.spice``, ``rescap/res_high__cap_high.spice`` and
``rescap/res_high__cap_high__lin.spice``, or the ``low`` ones, in place of the nominal files. The copy was
run with plain ngspice in the same folder, so that cells.spice and the controller's ``cosim`` link resolve,
and the bench's post script was then run on that folder:

.. code-block:: console

   $ SPICE_USERINIT_DIR=DIR ngspice -b run_high.sp > run_high.log
   $ SIGNOFF_DIR=RUN_FOLDER python3 -m benches.regain_post > RUN_FOLDER/post_high.log

The post script runs from the project root, and its module is the one that signoff/apus_mux.toml names
for the bench (``model.overload`` for ``overload``).

DIR holds a ``.spiceinit`` with the settings of the one that signoff writes (one thread, ``ng_nomodcheck``,
``norefvalue``, ``numdgt=10``, ``ngbehavior=hsa`` and the project's root on the source path). Every plain
run's header names the high or low files, and every log ends without an error line. ``gate_leak`` is a
command bench that takes its model header from signoff, so it has only the two signoff crossings. Signoff
judged the runs at ss and ff, and the plain runs' figures were compared with the same rows by hand.
``linearity`` and ``overload`` have no rows.

Every run completed. One row is missed. ``reset_leakage`` (at most 0.1) is missed at both signoff crossings,
with 0.59 at ss, 70 C and 0.77 at ff, 70 C. It is known and already open in signoff/pending, and it is the
reason that ``signoff sim`` ends with status 1 for both ``gate_leak`` runs. ``select_gate`` (at most 10 mV)
is now met everywhere, with 1.64 mV at ss, 70 C and at most 2.58 mV at the other crossings. Every other
figure met its row at every crossing. The first make comes before the electrode step, so its figure is the
same at both polarities.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - ss, 70 C, 1.62 V
     - ff, 70 C, 1.62 V
     - tt, R and C high
     - tt, R and C low
   * - largest site gate offset after the start-up hold, mV (``startup``, extracted core)
     - 2.28
     - 2.69
     - 2.59
     - 2.93
   * - bias reference current start-up, us (``startup``, extracted core)
     - 10.4
     - 9.4
     - 10.4
     - 10.2
   * - selected gate's offset 100 us after the first make, mV (``regain``, extracted core)
     - 1.64
     - 2.34
     - 2.55
     - 2.58
   * - selected gate's offset 100 us after the re-request, +0.3 V step, mV (``regain``, extracted core)
     - 2.21
     - 2.37
     - 2.58
     - 2.58
   * - selected gate's offset 100 us after the re-request, -0.3 V step, mV (``regain``, extracted core)
     - 2.31
     - 2.38
     - 2.59
     - 2.59
   * - gain at 1 kHz after the re-request, +0.3 V step, dB (``regain``, extracted core)
     - 40.20
     - 40.48
     - 40.21
     - 40.55
   * - gain at 1 kHz after the re-request, -0.3 V step, dB (``regain``, extracted core)
     - 40.20
     - 40.48
     - 40.21
     - 40.55
   * - supply rejection at 1 kHz after the re-request, +0.3 V step, dB (``regain``, extracted core)
     - 69.3
     - 72.3
     - 70.6
     - 72.1
   * - supply rejection at 1 kHz after the re-request, -0.3 V step, dB (``regain``, extracted core)
     - 69.3
     - 72.4
     - 70.5
     - 72.1
   * - source level for 1 % distortion at 1 kHz, mV peak (``linearity``, extracted core)
     - 3.77
     - 3.82
     - 3.46
     - 4.27
   * - site gate's recovery to within 10 mV after a 0.3 V step, s (``overload``, schematic)
     - 3.56
     - 3.46
     - 5.81
     - 5.81
   * - site gate's recovery to within 1 mV after a 0.3 V step, s (``overload``, schematic)
     - 5.66
     - 5.44
     - 9.76
     - 9.76
   * - reset switch's off current over the pseudo-resistor's, at 10 mV (``gate_leak``, schematic)
     - 0.59
     - 0.77
     -
     -
   * - capacitance added by the reset switch, fF (``gate_leak``, schematic)
     - 1.12
     - 1.29
     -
     -

The recovery times are the same with R and C high and low, because the site gate relaxes through the
pseudo-resistor's transistors and holds no resistor or MIM device. The overload model, which
``model.overload`` computes from the same run's I-V and gate capacitance, differs from the transistors'
curve by at most 0.091 mV (R and C low) from 1 ms after the step.

With settle at 10 us, ``channel`` gives the figures below at the two signoff crossings. The gain is judged by
the ``channel`` row (38 to 42 dB) and met it at both. The leak of the previous site's tone and the LNA's
offset after settle have no rows.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - ss, 70 C, 1.62 V
     - ff, 70 C, 1.62 V
   * - gain at 1 kHz, dB (``channel``, extracted core, ``gain_db``)
     - 40.20
     - 40.48
   * - previous site's 1.3 kHz tone at the output, relative to the gain, dB (``channel``, extracted core,
       ``other_db``)
     - -113.8
     - -114.7
   * - LNA output less its common mode 10 us after settle falls, mV (``channel``, extracted core,
       ``settle_offset_mv``)
     - -0.43
     - -1.13

The ``model`` bench, which simulates the blocks and the channel itself, was run at the same four crossings.
At ss, 70 C and ff, 70 C it ran through ``signoff sim`` with the same ``--at`` settings. With R and C high
or low it ran as ``python3 -m model.characterise`` from the project root, given the cells and the tt header
that signoff wrote for its tt run, with the resistor and capacitor files changed to the high or low ones,
and the same ``.spiceinit``. The model agrees with the channel's ``.noise`` within 0.1 dB at every crossing,
against the ``model_noise`` row's 1 dB at tt (core extracted, other cells schematic).

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - ss, 70 C, 1.62 V
     - ff, 70 C, 1.62 V
     - tt, R and C high
     - tt, R and C low
   * - model minus transistor noise, 300 Hz to 5 kHz, dB (``model``)
     - -0.059
     - +0.096
     - -0.074
     - +0.074
   * - transistor noise at the gate, 300 Hz to 5 kHz, uVrms (``model``)
     - 5.42
     - 5.32
     - 5.09
     - 4.85

Scan
----

The ``scan`` bench was run at the same four crossings with the product's controller image (WAIT 4000
cycles, 2 ms record windows), after ``make layout controllers``. It simulates the core extracted from its
layout and the site, LNA, LPF and bias as schematics. ss at 70 C and ff at 70 C ran through signoff:

.. code-block:: console

   $ signoff sim signoff/apus_mux.toml scan --corner ss_cold --at temp=70 --out build/signoff/final_ss70_scan
   $ signoff sim signoff/apus_mux.toml scan --corner ff_hot --at vdd=1.62 --out build/signoff/final_ff70_scan

For typical transistors with R and C high or low, ``scan`` was run with ``--corner tt`` into
build/signoff/final_tthigh_scan and final_ttlow_scan, and its run.sp was copied and changed to the high or
low resistor and capacitor files as described above. The copy ran with plain ngspice and signoff's
``.spiceinit`` of the same run (``SPICE_USERINIT_DIR=build/signoff/final_tthigh_scan/spice``), and
``python3 -m benches.scan_post`` read the record. Every log ends without an error line, every run met both
rows, and the shortest wait stays under the 400 us of WAIT everywhere.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - ss, 70 C, 1.62 V
     - ff, 70 C, 1.62 V
     - tt, R and C high
     - tt, R and C low
   * - each visit's own tone, gain farthest from 40 dB, dB (``scan_gain_db``)
     - 40.20
     - 40.47
     - 40.21
     - 40.54
   * - largest other site's tone in a window against its own, dB (``scan_other_db``)
     - -84.9
     - -84.2
     - -85.7
     - -90.1
   * - shortest wait after settle for -60 dB, us (``scan_wait_us``)
     - 270
     - 210
     - 290
     - 220
   * - out at the end of the rail-driven visit, V from vcm
     - -0.84
     - -0.83
     - -0.81
     - -0.84

The scan was also run once from power-up at tt, ss_cold and ff_hot. Copies of the three run.sp files of
``signoff sim signoff/apus_mux.toml scan`` ramp VDD from 0 V in 10 us and release the controller's reset at
the end of the ramp, 8 us later than the bench. Their controller pins are high from the start, as d_cosim
drives them, while VDD ramps. The copies ran with plain ngspice and signoff's ``.spiceinit``, and
``python3 -m benches.scan_post`` read each record. The figures match the bench that starts from an operating
point: gain 40.38, 40.21 and 40.48 dB (unchanged to 0.001 dB), largest other tone -87.98, -87.90 and
-84.89 dB, and shortest wait 260, 310 and 200 us (tt, ss_cold, ff_hot).

Filter after its resizing
-------------------------

The low-pass filter and the bias's pb mirror were resized to halve the mismatch spread of the upper corner
(``doc/design_notes.rst``, "Low-pass filter"). The channel's ``ac`` bench was run again at the crossings on
the resized cells, with the core extracted: ``signoff sim signoff/apus_mux.toml ac`` with the ``--at``
settings above, and for typical transistors with R and C high or low, plain ngspice on copies of the tt
run.sp as described under "Gate reset and recovery". Every figure met its row.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - ss, 70 C, 1.62 V
     - ff, 70 C, 1.62 V
     - tt, R and C high
     - tt, R and C low
   * - upper -3 dB frequency, kHz (``ac``)
     - 8.97
     - 11.35
     - 8.95
     - 12.00
   * - gain at 1 kHz, dB (``ac``)
     - 40.21
     - 40.48
     - 40.21
     - 40.55

The lowest upper corner is now 8.95 kHz with R and C high at tt, 0.95 kHz above the 8 kHz limit. Over 300
fixed-seed mismatch samples of ``ac`` (a configuration outside the tree), the upper corner reads 8.67 to
9.29 kHz at ss, 70 C and 10.96 to 11.77 kHz at ff, 70 C, 1.62 V.

Column
------

The column's ``ac``, ``psrr``, ``xtalk`` and ``startup`` benches were run once at the four crossings, every
cell from its schematic: ``signoff sim signoff/apus_col64.toml BENCH --corner ss_cold --at temp=70`` and
``--corner ff_hot --at vdd=1.62``, and for typical transistors with R and C high or low, plain ngspice on
copies of the tt run.sp of ``signoff sim signoff/apus_col64.toml BENCH --corner tt`` with the high or low
resistor and capacitor files, as above. Every run completed without an error line, every column deck's
fall check passed, and every figure met its row.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - ss, 70 C, 1.62 V
     - ff, 70 C, 1.62 V
     - tt, R and C high
     - tt, R and C low
   * - gain at 1 kHz, dB (``ac``)
     - 40.21
     - 40.48
     - 40.22
     - 40.55
   * - upper -3 dB frequency, kHz (``ac``)
     - 8.97
     - 11.35
     - 8.95
     - 12.00
   * - lower -3 dB frequency, Hz (``ac``)
     - 1.85
     - 2.49
     - 0.73
     - 0.96
   * - supply rejection at 1 kHz, dB (``psrr``)
     - 69.0
     - 72.0
     - 70.1
     - 71.7
   * - crosstalk, 63 unselected sites in phase, dB (``xtalk``)
     - -81.9
     - -84.5
     - -85.3
     - -87.6
   * - largest gate offset after the start-up hold, mV (``startup``)
     - 2.28
     - 2.69
     - 2.58
     - 2.93
   * - largest fall of a site's output below mo, V (operating point of every deck)
     - 0.083
     - 0.071
     - 0.076
     - 0.076

The largest fall, 0.083 V at ss, 70 C, leaves 17 mV to the decks' 0.1 V guard.

The column's ``channel`` bench, which exercises the enables with the 64-site controller in ``d_cosim``, and
its ``xtalk_step`` bench were run at the two signoff crossings alone (``signoff sim`` with the same ``--at``
settings). Every figure met its row.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - ss, 70 C, 1.62 V
     - ff, 70 C, 1.62 V
   * - gain at 1 kHz after the change from site 4 to site 5, dB (``channel``)
     - 40.21
     - 40.49
   * - site 5's gate 100 us after its make, enabled at its break, mV (``channel``)
     - 2.27
     - 2.38
   * - crosstalk from a disabled site stepped by -0.3 V, dB (``xtalk_step``)
     - -77.6
     - -87.1
   * - the stepped site's output below mo, V (``xtalk_step``)
     - 0.30
     - 0.27

The stepped site's crosstalk is highest at ss, 70 C, -77.6 dB against -88.1 dB at ff_hot, and keeps 17.6 dB
to the -60 dB limit.

The column's ``scan`` bench was run at the two signoff crossings alone, with the same ``--at`` settings,
every cell from its schematic. Every figure met its row, and the first visit ended 0.82 and 0.81 V below
vcm.

.. list-table::
   :header-rows: 1

   * - figure (``scan``)
     - ss, 70 C, 1.62 V
     - ff, 70 C, 1.62 V
   * - own tone's gain, the visit farthest from 40 dB, dB
     - 40.10
     - 40.43
   * - largest other tone in a window, dB
     - -78.7
     - -82.0
   * - largest gate offset 100 us after a make, mV
     - 2.26
     - 2.36
   * - supply current while scanning, uA
     - 91.4
     - 125.3
   * - filter residual, model against transistors, worse of 50 and 150 us, dB
     - 1.12
     - 1.68
   * - shortest wait in 1 ms windows, us
     - 300
     - 210

The column's scan was also run once from power-up at tt, ss_cold and ff_hot. Copies of the three run.sp files
of ``signoff sim signoff/apus_col64.toml scan`` ramp VDD from 0 V in 10 us and release the controller's reset
at the end of the ramp, 8 us later than the bench, and take half of VDD's last value, not its first, as the
select threshold for the gate readings. Their operating-point checks at t = 0 report the bias as not up, as
they must with VDD at 0 V. The copies ran with plain ngspice and signoff's ``.spiceinit``, and ``python3 -m
benches.col_scan_post`` read each record. The figures match the bench that starts from an operating point:
gain 40.32, 40.12 and 40.44 dB (unchanged to 0.001 dB), largest other tone -82.8, -83.4 and -83.0 dB, largest
gate offset 2.54, 2.10 and 3.01 mV, shortest wait 260, 310 and 210 us, and the residual model within 0.91,
0.67 and 3.09 dB (tt, ss_cold, ff_hot). Only tt is held for the model's row.

Supply ripple
-------------

The channel's ``ripple`` bench was run at the two signoff crossings, both settle phases, with the core
extracted (``signoff sim signoff/apus_mux.toml ripple --corner ss_cold --at temp=70`` and ``--corner ff_hot
--at vdd=1.62``). Every row is met.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 70 C, 1.62 V
     - ff, 70 C, 1.62 V
   * - shift, settle 0.2 us after a rising edge, mV
     - +6.02
     - +13.05
   * - shift, settle 0.2 us after a falling edge, mV
     - -7.23
     - -5.53
   * - walk, worse phase, mV/ms
     - 0.116
     - 0.249
   * - content from 300 Hz to 5 kHz at the input, worse phase, uVrms
     - 0.0060
     - 0.0240

The column's ``ripple`` bench was run at the two crossings at both settle phases, every cell from its
schematic (``signoff sim`` of the one-bench configuration that ``make col-ripple`` writes, with ``--at
temp=70`` at ss_cold and ``--at vdd=1.62`` at ff_hot, about an hour of CPU a run). Every limit is met.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 70 C, 1.62 V
     - ff, 70 C, 1.62 V
   * - shift, settle 0.2 us after a rising edge, mV
     - -2.95
     - +5.83
   * - shift, settle 0.2 us after a falling edge, mV
     - +1.55
     - -0.93
   * - walk, rising and falling edge, mV/ms
     - +0.035, -0.019
     - -0.093, +0.030
   * - content from 300 Hz to 5 kHz at the input, rising and falling edge, uVrms
     - 0.0028, 0.0029
     - 0.0110, 0.0029

Drawn LNA
---------

The LNA's own bench, ``lna_gain``, was run on the extracted LNA at the two crossings of process and
temperature with ``signoff sim signoff/lna.toml lna_gain --corner ss_cold --at temp=70`` and ``--corner
ff_hot --at vdd=1.62``, and at tt with the supply at 1.62 and 1.98 V. It meets its row everywhere. The
crossings with typical transistors and R and C high or low were not run for this bench, since ``signoff
sim`` moves no resistor or capacitor corner alone.

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - ss, 70 C, 1.62 V
     - ff, 70 C, 1.62 V
     - tt, 1.62 V
     - tt, 1.98 V
   * - LNA gain at 1 kHz, dB (``lna_gain``, extracted)
     - 40.48
     - 40.77
     - 40.64
     - 40.65
