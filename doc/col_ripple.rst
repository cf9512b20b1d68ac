Column under the supply square
==============================

This record was written by ``make col-ripple`` (``python3 -m benches.col_ripple_full``) from schematic
runs of ``benches/col_ripple.sp`` at tt, ss_cold and ff_hot, every cell from its schematic. Site 5
is requested from reset in select mode, and the run is made on a quiet supply and again with a
20 mVpp, 1 MHz square (5 ns edges) in series with VDD. settle falls 0.2 us after a rising or a
falling edge of the square. The shift and the walk are read over the last 1 ms, which ends 5.1 ms
after the make, and the in-band content over the last 4 ms, referred to the input by the 1 kHz
gain. The limits are 40 mV, 2 mV/ms and 1 uVrms.

.. list-table::
   :header-rows: 1

   * - corner
     - settle falls
     - gain (dB)
     - shift (mV)
     - walk (mV/ms)
     - in band (uVrms)
     - misses
   * - tt
     - 0.2 us after a rising edge
     - 40.39
     - +6.80
     - -0.031
     - 0.0052
     - none
   * - tt
     - 0.2 us after a falling edge
     - 40.39
     - +2.14
     - -0.004
     - 0.0034
     - none
   * - ss_cold
     - 0.2 us after a rising edge
     - 40.22
     - +2.46
     - -0.015
     - 0.0048
     - none
   * - ss_cold
     - 0.2 us after a falling edge
     - 40.22
     - +0.96
     - -0.006
     - 0.0048
     - none
   * - ff_hot
     - 0.2 us after a rising edge
     - 40.49
     - +5.76
     - -0.316
     - 0.0707
     - none
   * - ff_hot
     - 0.2 us after a falling edge
     - 40.49
     - -2.24
     - -0.183
     - 0.0659
     - none

