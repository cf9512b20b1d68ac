Full column scan
================

This record was written by ``make col-scan-full`` (``python3 -m benches.col_scan_full``) from schematic runs
of ``benches/col_scan_full.sp`` at tt, ss_cold and ff_hot. The controller scans with SITES = 64,
WAIT = 4000 and RECORD = 20000 (400 us and 2 ms). Visit 0 is driven to a rail, visits 1 to 63
record sites 1 to 63 and visit 64 records site 0 again. Every site carries a 100 uV tone at
1 kHz + 0.5 kHz (k mod 8).

Worst figures
-------------

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - largest other tone (dB)
     - gate (mV)
     - supply (uA)
     - shortest wait (us)
     - visits outside a row
   * - tt
     - 40.39
     - -90.7
     - 2.77
     - 107.1
     - 260
     - none
   * - ss_cold
     - 40.22
     - -90.6
     - 2.33
     - 101.0
     - 310
     - none
   * - ff_hot
     - 40.50
     - -81.1
     - 3.24
     - 132.9
     - 200
     - none

The shortest wait that holds at every corner run is 310 us. With it a site is
revisited every 84.5 ms with 1 ms record windows and every
148.5 ms with 2 ms windows.

Visits
------

.. list-table::
   :header-rows: 1

   * - visit
     - site
     - gain tt
     - other tt
     - gate tt
     - gain ss_cold
     - other ss_cold
     - gate ss_cold
     - gain ff_hot
     - other ff_hot
     - gate ff_hot
   * - 1
     - 1
     - 40.38
     - -91.1
     - -2.52
     - 40.21
     - -90.9
     - -2.08
     - 40.49
     - -85.3
     - -2.99
   * - 2
     - 2
     - 40.37
     - -91.2
     - -2.48
     - 40.19
     - -91.6
     - -2.03
     - 40.48
     - -85.1
     - -2.94
   * - 3
     - 3
     - 40.35
     - -90.9
     - -2.71
     - 40.16
     - -90.9
     - -2.27
     - 40.47
     - -91.3
     - -3.18
   * - 4
     - 4
     - 40.32
     - -91.5
     - -2.73
     - 40.12
     - -91.5
     - -2.29
     - 40.45
     - -90.8
     - -3.20
   * - 5
     - 5
     - 40.27
     - -91.1
     - -2.53
     - 40.06
     - -90.9
     - -2.09
     - 40.42
     - -90.7
     - -2.99
   * - 6
     - 6
     - 40.22
     - -91.7
     - -2.75
     - 39.98
     - -91.6
     - -2.32
     - 40.38
     - -91.9
     - -3.22
   * - 7
     - 7
     - 40.15
     - -92.8
     - -2.61
     - 39.88
     - -92.0
     - -2.18
     - 40.33
     - -93.6
     - -3.08
   * - 8
     - 8
     - 40.39
     - -91.3
     - -2.63
     - 40.22
     - -91.6
     - -2.20
     - 40.49
     - -81.5
     - -3.10
   * - 9
     - 9
     - 40.38
     - -92.4
     - -2.55
     - 40.21
     - -92.4
     - -2.12
     - 40.49
     - -85.6
     - -3.02
   * - 10
     - 10
     - 40.37
     - -91.4
     - -2.68
     - 40.19
     - -91.0
     - -2.24
     - 40.48
     - -85.3
     - -3.15
   * - 11
     - 11
     - 40.34
     - -91.5
     - -2.60
     - 40.16
     - -91.4
     - -2.17
     - 40.46
     - -91.2
     - -3.07
   * - 12
     - 12
     - 40.32
     - -91.2
     - -2.63
     - 40.12
     - -91.5
     - -2.19
     - 40.45
     - -91.0
     - -3.08
   * - 13
     - 13
     - 40.27
     - -91.1
     - -2.62
     - 40.06
     - -90.9
     - -2.18
     - 40.42
     - -89.0
     - -3.09
   * - 14
     - 14
     - 40.22
     - -91.3
     - -2.66
     - 39.98
     - -91.5
     - -2.22
     - 40.38
     - -90.4
     - -3.12
   * - 15
     - 15
     - 40.15
     - -92.3
     - -2.77
     - 39.88
     - -91.5
     - -2.33
     - 40.34
     - -90.8
     - -3.24
   * - 16
     - 16
     - 40.39
     - -91.3
     - -2.58
     - 40.22
     - -91.5
     - -2.15
     - 40.49
     - -86.5
     - -3.05
   * - 17
     - 17
     - 40.38
     - -92.4
     - -2.59
     - 40.21
     - -92.4
     - -2.16
     - 40.49
     - -85.7
     - -3.06
   * - 18
     - 18
     - 40.37
     - -91.3
     - -2.50
     - 40.19
     - -91.6
     - -2.06
     - 40.48
     - -85.3
     - -2.97
   * - 19
     - 19
     - 40.34
     - -91.5
     - -2.46
     - 40.16
     - -91.4
     - -2.02
     - 40.46
     - -90.5
     - -2.93
   * - 20
     - 20
     - 40.32
     - -90.7
     - -2.48
     - 40.12
     - -90.9
     - -2.05
     - 40.45
     - -91.5
     - -2.94
   * - 21
     - 21
     - 40.27
     - -91.1
     - -2.56
     - 40.06
     - -91.0
     - -2.13
     - 40.42
     - -86.9
     - -3.03
   * - 22
     - 22
     - 40.22
     - -91.6
     - -2.52
     - 39.98
     - -91.8
     - -2.08
     - 40.38
     - -88.4
     - -2.98
   * - 23
     - 23
     - 40.15
     - -92.9
     - -2.58
     - 39.88
     - -92.3
     - -2.14
     - 40.33
     - -87.0
     - -3.05
   * - 24
     - 24
     - 40.39
     - -91.4
     - -2.53
     - 40.22
     - -91.3
     - -2.09
     - 40.49
     - -87.7
     - -2.99
   * - 25
     - 25
     - 40.38
     - -92.2
     - -2.63
     - 40.21
     - -92.5
     - -2.19
     - 40.49
     - -87.7
     - -3.09
   * - 26
     - 26
     - 40.37
     - -91.3
     - -2.62
     - 40.19
     - -91.7
     - -2.19
     - 40.48
     - -84.5
     - -3.10
   * - 27
     - 27
     - 40.34
     - -91.7
     - -2.49
     - 40.16
     - -91.5
     - -2.05
     - 40.47
     - -91.2
     - -2.95
   * - 28
     - 28
     - 40.32
     - -90.9
     - -2.43
     - 40.12
     - -91.3
     - -1.99
     - 40.44
     - -91.2
     - -2.89
   * - 29
     - 29
     - 40.27
     - -91.3
     - -2.58
     - 40.06
     - -91.1
     - -2.14
     - 40.42
     - -91.0
     - -3.04
   * - 30
     - 30
     - 40.22
     - -91.1
     - -2.42
     - 39.98
     - -90.7
     - -1.98
     - 40.38
     - -91.9
     - -2.89
   * - 31
     - 31
     - 40.15
     - -92.7
     - -2.39
     - 39.88
     - -91.9
     - -1.95
     - 40.33
     - -91.2
     - -2.86
   * - 32
     - 32
     - 40.39
     - -91.5
     - -2.60
     - 40.22
     - -91.2
     - -2.16
     - 40.50
     - -86.6
     - -3.07
   * - 33
     - 33
     - 40.38
     - -92.5
     - -2.66
     - 40.21
     - -92.4
     - -2.22
     - 40.49
     - -86.2
     - -3.12
   * - 34
     - 34
     - 40.37
     - -90.9
     - -2.57
     - 40.19
     - -91.4
     - -2.14
     - 40.48
     - -83.3
     - -3.05
   * - 35
     - 35
     - 40.35
     - -91.2
     - -2.65
     - 40.16
     - -91.3
     - -2.21
     - 40.47
     - -91.1
     - -3.11
   * - 36
     - 36
     - 40.32
     - -91.1
     - -2.51
     - 40.12
     - -91.3
     - -2.07
     - 40.44
     - -90.3
     - -2.98
   * - 37
     - 37
     - 40.27
     - -91.0
     - -2.60
     - 40.06
     - -91.0
     - -2.16
     - 40.42
     - -90.3
     - -3.07
   * - 38
     - 38
     - 40.22
     - -91.0
     - -2.41
     - 39.98
     - -91.2
     - -1.97
     - 40.38
     - -90.2
     - -2.88
   * - 39
     - 39
     - 40.15
     - -91.8
     - -2.55
     - 39.88
     - -92.2
     - -2.11
     - 40.33
     - -91.1
     - -3.01
   * - 40
     - 40
     - 40.39
     - -91.6
     - -2.63
     - 40.22
     - -91.5
     - -2.20
     - 40.49
     - -88.6
     - -3.10
   * - 41
     - 41
     - 40.38
     - -92.3
     - -2.66
     - 40.21
     - -92.2
     - -2.23
     - 40.49
     - -81.2
     - -3.13
   * - 42
     - 42
     - 40.37
     - -91.5
     - -2.54
     - 40.19
     - -91.4
     - -2.11
     - 40.48
     - -85.8
     - -3.01
   * - 43
     - 43
     - 40.35
     - -91.2
     - -2.71
     - 40.16
     - -90.9
     - -2.27
     - 40.47
     - -90.6
     - -3.18
   * - 44
     - 44
     - 40.32
     - -90.9
     - -2.65
     - 40.12
     - -91.2
     - -2.22
     - 40.45
     - -91.7
     - -3.12
   * - 45
     - 45
     - 40.27
     - -91.5
     - -2.54
     - 40.06
     - -91.5
     - -2.11
     - 40.42
     - -89.6
     - -3.01
   * - 46
     - 46
     - 40.22
     - -91.4
     - -2.49
     - 39.98
     - -90.6
     - -2.06
     - 40.38
     - -90.6
     - -2.97
   * - 47
     - 47
     - 40.15
     - -91.8
     - -2.76
     - 39.88
     - -92.0
     - -2.33
     - 40.34
     - -91.0
     - -3.23
   * - 48
     - 48
     - 40.39
     - -90.9
     - -2.54
     - 40.22
     - -91.6
     - -2.11
     - 40.49
     - -86.8
     - -3.01
   * - 49
     - 49
     - 40.38
     - -92.3
     - -2.65
     - 40.21
     - -92.1
     - -2.21
     - 40.49
     - -81.8
     - -3.12
   * - 50
     - 50
     - 40.37
     - -91.1
     - -2.66
     - 40.19
     - -91.1
     - -2.22
     - 40.48
     - -87.1
     - -3.11
   * - 51
     - 51
     - 40.34
     - -91.3
     - -2.59
     - 40.16
     - -91.4
     - -2.16
     - 40.46
     - -91.1
     - -3.06
   * - 52
     - 52
     - 40.32
     - -91.3
     - -2.73
     - 40.12
     - -91.0
     - -2.30
     - 40.45
     - -90.9
     - -3.20
   * - 53
     - 53
     - 40.27
     - -91.4
     - -2.63
     - 40.06
     - -91.0
     - -2.20
     - 40.42
     - -91.5
     - -3.10
   * - 54
     - 54
     - 40.22
     - -91.2
     - -2.63
     - 39.98
     - -91.1
     - -2.20
     - 40.38
     - -91.6
     - -3.10
   * - 55
     - 55
     - 40.15
     - -91.9
     - -2.65
     - 39.88
     - -91.7
     - -2.21
     - 40.34
     - -89.1
     - -3.10
   * - 56
     - 56
     - 40.39
     - -91.3
     - -2.54
     - 40.22
     - -91.2
     - -2.11
     - 40.49
     - -81.1
     - -3.01
   * - 57
     - 57
     - 40.38
     - -92.0
     - -2.62
     - 40.21
     - -91.9
     - -2.18
     - 40.49
     - -86.7
     - -3.09
   * - 58
     - 58
     - 40.37
     - -91.5
     - -2.48
     - 40.19
     - -91.5
     - -2.05
     - 40.48
     - -83.7
     - -2.95
   * - 59
     - 59
     - 40.34
     - -90.9
     - -2.46
     - 40.16
     - -91.3
     - -2.02
     - 40.46
     - -91.4
     - -2.93
   * - 60
     - 60
     - 40.32
     - -91.7
     - -2.67
     - 40.12
     - -91.3
     - -2.24
     - 40.45
     - -91.1
     - -3.14
   * - 61
     - 61
     - 40.27
     - -90.9
     - -2.51
     - 40.06
     - -90.8
     - -2.07
     - 40.42
     - -91.9
     - -2.98
   * - 62
     - 62
     - 40.22
     - -91.6
     - -2.74
     - 39.98
     - -91.4
     - -2.30
     - 40.38
     - -90.1
     - -3.21
   * - 63
     - 63
     - 40.15
     - -91.9
     - -2.41
     - 39.88
     - -91.6
     - -1.97
     - 40.33
     - -90.3
     - -2.87
   * - 64
     - 0
     - 40.39
     - -91.2
     - -2.63
     - 40.22
     - -91.3
     - -2.19
     - 40.49
     - -81.3
     - -3.10
