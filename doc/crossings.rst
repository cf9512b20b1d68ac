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
   * - bias start-up, us (``startup``)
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
