Random error over the range
===========================

Written by ``records/mismatch_range.py`` (``make mismatch-range``); do not
edit. The mismatch_range bench ran at tt over 30 fixed-seed mismatch samples
at 27 and 85 C, with Z held at 0.85 V, on the capacitance-only extraction of the drawn layout of the core. Each
sample's two-point fit takes its Iz at 10 and 500 uA, and every figure is
untrimmed unless it says so. The same seeds draw the same devices at both
temperatures, so the last rows give how far each sample's fit moves when
trimmed at 27 C and used at 85 C.

Commands::

   signoff sim signoff/sawlume.toml mismatch_range --corner tt --at temp=27 --samples 30 -j 4 --out build/mismatch_range/27c
   signoff sim signoff/sawlume.toml mismatch_range --corner tt --at temp=85 --samples 30 -j 4 --out build/mismatch_range/85c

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
     - 0.442
     - 1.29
     - 0.397
     - 1.15
   * - Iz/Ix - 1 at 100 uA
     - %
     - 0.0645
     - 0.251
     - 0.0562
     - 0.222
   * - Iz/Ix - 1 at 500 uA
     - %
     - -0.0123
     - 0.161
     - -0.0469
     - 0.273
   * - offset current of the two-point fit (10 and 500 uA)
     - nA
     - 47
     - 126
     - 45.9
     - 115
   * - gain error of the two-point fit
     - %
     - -0.0217
     - 0.152
     - -0.0561
     - 0.274
   * - error left at 100 uA after the two-point trim
     - %
     - 0.0393
     - 0.119
     - 0.0671
     - 0.226
   * - change of the offset current from 27 to 85 C
     - nA
     - -1.08
     - 18.7
     -
     -
   * - change of the gain error from 27 to 85 C
     - %
     - -0.0344
     - 0.135
     -
     -
