Random error over the range
===========================

Written by ``records/mismatch_range.py`` (``make mismatch-range``); do not
edit. The mismatch_range bench ran at tt over 30 fixed-seed mismatch samples
at 27 and 85 C, with Z held at 0.85 V, on the schematic of the core. Each
sample's two-point fit takes its Iz at 10 and 500 uA, and every figure is
untrimmed unless it says so. The same seeds draw the same devices at both
temperatures, so the last rows give how far each sample's fit moves when
trimmed at 27 C and used at 85 C.

Commands::

   signoff sim signoff/sawlume.toml mismatch_range --corner tt --at temp=27 --samples 30 -j 6 --out build/mismatch_range/27c
   signoff sim signoff/sawlume.toml mismatch_range --corner tt --at temp=85 --samples 30 -j 6 --out build/mismatch_range/85c

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Mean, 27 C
     - Sigma, 27 C
     - Mean, 85 C
     - Sigma, 85 C
   * - Iz/Ix - 1 at 10 uA
     - %
     - -0.13
     - 1.56
     - -0.11
     - 1.39
   * - Iz/Ix - 1 at 100 uA
     - %
     - -0.0294
     - 0.311
     - -0.0253
     - 0.278
   * - Iz/Ix - 1 at 500 uA
     - %
     - -0.0175
     - 0.241
     - -0.015
     - 0.411
   * - offset current of the two-point fit (10 and 500 uA)
     - nA
     - -11.7
     - 146
     - -9.83
     - 130
   * - gain error of the two-point fit
     - %
     - -0.0151
     - 0.226
     - -0.0131
     - 0.407
   * - error left at 100 uA after the two-point trim
     - %
     - -0.00242
     - 0.154
     - -0.00129
     - 0.313
   * - change of the offset current from 27 to 85 C
     - nA
     - 1.83
     - 28.3
     -
     -
   * - change of the gain error from 27 to 85 C
     - %
     - 0.00205
     - 0.192
     -
     -
