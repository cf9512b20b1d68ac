Column under the supply square
==============================

This record was written by ``make col-ripple`` (``python3 -m benches.col_ripple_full``) from schematic
runs of ``benches/col_ripple.sp`` at tt, ss_cold and ff_hot, every cell from its schematic. Site 5
is requested from reset in select mode, and the run is made on a quiet supply and again with a
20 mVpp, 1 MHz square (5 ns edges) in series with VDD. settle falls 0.2 us after a rising or a
falling edge of the square. The shift and the walk are read over the last 1 ms, which ends 5.1 ms
after the make, and the in-band content over the last 4 ms, referred to the input by the 1 kHz
gain. The limits are 40 mV, 2 mV/ms and 1 uVrms.

The run at ff_hot with settle 0.2 us after a rising edge failed: it wrote no post log, so its run did not finish

The run at ff_hot with settle 0.2 us after a falling edge failed: it wrote no post log, so its run did not finish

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
     - +6.81
     - -0.034
     - 0.0383
     - none
   * - tt
     - 0.2 us after a falling edge
     - 40.39
     - +2.14
     - -0.007
     - 0.0390
     - none
   * - ss_cold
     - 0.2 us after a rising edge
     - 40.22
     - +2.47
     - -0.002
     - 0.0493
     - none
   * - ss_cold
     - 0.2 us after a falling edge
     - 40.22
     - +0.97
     - +0.007
     - 0.0493
     - none

