Crossings
=========

Written by ``records/crossings.py`` from the run below; do not edit. Each
cell is the worst figure that ``signoff sim`` gave for the row at that
crossing, over the supply, temperature and window points of the row's
own ``at`` (which take the place of the crossing's supply and
temperature), followed by signoff's own status for it. Decks that
include the core simulate its extracted layout beside the buffer's
schematic, which is why that status reads "on the schematic". A row
with no figure had no result at that crossing, and the run's log in
build/crossings names the cause. Mismatch rows are left out
(``--samples 0``).

Command::

   make crossings  (python3 records/crossings.py -j 7)

.. list-table::
   :header-rows: 1

   * - Row
     - ss_1v98_85c (ss, 1.98 V, 85 C, passives high)
     - ss_1v62_85c (ss, 1.62 V, 85 C, passives high)
     - ff_1v62_m40c (ff, 1.62 V, -40 C, passives low)
     - ff_1v62_85c (ff, 1.62 V, 85 C, passives low)
     - sf_1v62_m40c (sf, 1.62 V, -40 C)
     - sf_1v98_85c (sf, 1.98 V, 85 C)
     - fs_1v62_m40c (fs, 1.62 V, -40 C)
     - fs_1v98_85c (fs, 1.98 V, 85 C)
     - ss_passives_low (ss, 1.62 V, -40 C, passives low)
     - ff_passives_high (ff, 1.98 V, 85 C, passives high)
   * - transfer_error
     - 0.045379 %, met on the schematic
     - 0.085913 %, met on the schematic
     - 0.058901 %, met on the schematic
     - 0.06637 %, met on the schematic
     - 0.063353 %, met on the schematic
     - 0.054362 %, met on the schematic
     - 0.029678 %, met on the schematic
     - 0.05236 %, met on the schematic
     - 0.086518 %, met on the schematic
     - 0.043422 %, met on the schematic
   * - rz
     - 76.299 MOhm, met on the schematic
     - 47.51 MOhm, met on the schematic
     - 37.473 MOhm, met on the schematic
     - 34.983 MOhm, met on the schematic
     - 36.41 MOhm, met on the schematic
     - 54.417 MOhm, met on the schematic
     - 54.339 MOhm, met on the schematic
     - 83.59 MOhm, met on the schematic
     - 24.466 MOhm, met on the schematic
     - 109.08 MOhm, met on the schematic
   * - rz_vs_baseline
     - 287.78 x, met on the schematic
     - 179.13 x, met on the schematic
     - 172.34 x, met on the schematic
     - 132.7 x, met on the schematic
     - 166.88 x, met on the schematic
     - 205.85 x, met on the schematic
     - 248.66 x, met on the schematic
     - 316.21 x, met on the schematic
     - 111.6 x, met on the schematic
     - 413.9 x, met on the schematic
   * - bandwidth
     - 6.0129 MHz, met on the schematic
     - 6.0056 MHz, met on the schematic
     - 9.9336 MHz, met on the schematic
     - 7.6451 MHz, met on the schematic
     - 8.739 MHz, met on the schematic
     - 6.7461 MHz, met on the schematic
     - 8.7247 MHz, met on the schematic
     - 6.7935 MHz, met on the schematic
     - 9.8399 MHz, met on the schematic
     - 6.036 MHz, met on the schematic
   * - pm_fvf
     - 73.972 deg, met on the schematic
     - 73.853 deg, met on the schematic
     - 61.538 deg, met on the schematic
     - 65.54 deg, met on the schematic
     - 65.221 deg, met on the schematic
     - 70.1 deg, met on the schematic
     - 65.256 deg, met on the schematic
     - 69.651 deg, met on the schematic
     - 61.533 deg, met on the schematic
     - 74.255 deg, met on the schematic
   * - pm_boost
     - 77.745 deg, met on the schematic
     - 78.288 deg, met on the schematic
     - 78.884 deg, met on the schematic
     - 78.146 deg, met on the schematic
     - 79.6 deg, met on the schematic
     - 78.137 deg, met on the schematic
     - 78.624 deg, met on the schematic
     - 77.685 deg, met on the schematic
     - 78.625 deg, met on the schematic
     - 78.383 deg, met on the schematic
   * - pm_buffer
     - 93.777 deg, met on the schematic
     - 93.597 deg, met on the schematic
     - 83.067 deg, met on the schematic
     - 77.842 deg, met on the schematic
     - 93.886 deg, met on the schematic
     - 88.616 deg, met on the schematic
     - 88.604 deg, met on the schematic
     - 83.902 deg, met on the schematic
     - 83.847 deg, met on the schematic
     - 93.826 deg, met on the schematic
   * - supply_current
     - 0.27534 mA, met on the schematic
     - 0.27207 mA, met on the schematic
     - 0.27026 mA, met on the schematic
     - 0.27203 mA, met on the schematic
     - 0.26834 mA, met on the schematic
     - 0.27493 mA, met on the schematic
     - 0.2705 mA, met on the schematic
     - 0.27498 mA, met on the schematic
     - 0.26931 mA, met on the schematic
     - 0.2745 mA, met on the schematic
   * - function_tt
     - 0.045304 %, met on the schematic
     - 0.085603 %, met on the schematic
     - 0.058031 %, met on the schematic
     - 0.065122 %, met on the schematic
     - 0.066601 %, met on the schematic
     - 0.053435 %, met on the schematic
     - 0.028791 %, met on the schematic
     - 0.055963 %, met on the schematic
     - 0.084802 %, met on the schematic
     - 0.043932 %, met on the schematic
   * - function
     - 0.045304 %, met on the schematic
     - 0.085603 %, met on the schematic
     - 0.058031 %, met on the schematic
     - 0.065122 %, met on the schematic
     - 0.066601 %, met on the schematic
     - 0.053435 %, met on the schematic
     - 0.028791 %, met on the schematic
     - 0.055963 %, met on the schematic
     - 0.084802 %, met on the schematic
     - 0.043932 %, met on the schematic
   * - startup
     - 0.2088 us, met on the schematic
     - 0.19922 us, met on the schematic
     - 0.14969 us, met on the schematic
     - 0.17172 us, met on the schematic
     - 0.16162 us, met on the schematic
     - 0.18493 us, met on the schematic
     - 0.16298 us, met on the schematic
     - 0.18818 us, met on the schematic
     - 0.15262 us, met on the schematic
     - 0.21168 us, met on the schematic
   * - rz_stretch
     - 76.299 MOhm, met on the schematic (stretch)
     - 47.51 MOhm, met on the schematic (stretch)
     - 37.473 MOhm, met on the schematic (stretch)
     - 34.983 MOhm, met on the schematic (stretch)
     - 36.41 MOhm, met on the schematic (stretch)
     - 54.417 MOhm, met on the schematic (stretch)
     - 54.339 MOhm, met on the schematic (stretch)
     - 83.59 MOhm, met on the schematic (stretch)
     - 24.466 MOhm, met on the schematic (stretch)
     - 109.08 MOhm, met on the schematic (stretch)
   * - transfer_error_stretch
     - 0.045379 %, met on the schematic (stretch)
     - 0.085913 %, met on the schematic (stretch)
     - 0.058901 %, met on the schematic (stretch)
     - 0.06637 %, met on the schematic (stretch)
     - 0.063353 %, met on the schematic (stretch)
     - 0.054362 %, met on the schematic (stretch)
     - 0.029678 %, met on the schematic (stretch)
     - 0.05236 %, met on the schematic (stretch)
     - 0.086518 %, met on the schematic (stretch)
     - 0.043422 %, met on the schematic (stretch)
   * - rz_copy
     - 0.0025156 %, met on the schematic
     - 0.0032316 %, met on the schematic
     - 0.0023558 %, met on the schematic
     - 0.0021015 %, met on the schematic
     - 0.0023167 %, met on the schematic
     - 0.001739 %, met on the schematic
     - 0.0035778 %, met on the schematic
     - 0.0031818 %, met on the schematic
     - 0.0032727 %, met on the schematic
     - 0.0022966 %, met on the schematic
   * - rz_supercascode
     - 2580.5 MOhm, met on the schematic
     - 1637.2 MOhm, met on the schematic
     - 2752 MOhm, met on the schematic
     - 1763.7 MOhm, met on the schematic
     - 2820.4 MOhm, met on the schematic
     - 2534.5 MOhm, met on the schematic
     - 2460.5 MOhm, met on the schematic
     - 2158.1 MOhm, met on the schematic
     - 2706 MOhm, met on the schematic
     - 2409 MOhm, met on the schematic
   * - startup_ripple
     - 4.9245e-08 %, met on the schematic
     - 4.942e-08 %, met on the schematic
     - 4.942e-08 %, met on the schematic
     - 4.942e-08 %, met on the schematic
     - 4.942e-08 %, met on the schematic
     - 4.9245e-08 %, met on the schematic
     - 5.9304e-08 %, met on the schematic
     - 5.9094e-08 %, met on the schematic
     - 5.9304e-08 %, met on the schematic
     - 5.9094e-08 %, met on the schematic
   * - startup_ripple_late
     - 0.0021913 %, met on the schematic
     - 0.0055701 %, met on the schematic
     - 0.0003373 %, met on the schematic
     - 0.0081766 %, met on the schematic
     - 0.0069247 %, met on the schematic
     - 0.006766 %, met on the schematic
     - 0.0015022 %, met on the schematic
     - 0.030098 %, met on the schematic
     - 0.0024829 %, met on the schematic
     - 0.0030593 %, met on the schematic
   * - startup_buffer_ripple
     - 0 mV, met on the schematic
     - 0 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 0 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 0 mV, met on the schematic
     - 1e-08 mV, met on the schematic
   * - startup_buffer_ripple_late
     - 0.00014761 mV, met on the schematic
     - 0.00024771 mV, met on the schematic
     - 1.299e-05 mV, met on the schematic
     - 0.00024494 mV, met on the schematic
     - 0.00021539 mV, met on the schematic
     - 0.0002166 mV, met on the schematic
     - 5.239e-05 mV, met on the schematic
     - 0.00016748 mV, met on the schematic
     - 6.015e-05 mV, met on the schematic
     - 0.00016536 mV, met on the schematic
   * - function_ripple
     - 1.4033e-05 %, met on the schematic
     - 1.9452e-05 %, met on the schematic
     - 5.7228e-06 %, met on the schematic
     - 1.1613e-05 %, met on the schematic
     - 2.2932e-06 %, met on the schematic
     - 3.1586e-05 %, met on the schematic
     - 5.3452e-05 %, met on the schematic
     - 8.0952e-06 %, met on the schematic
     - 1.3155e-05 %, met on the schematic
     - 3.12e-05 %, met on the schematic
   * - buffer_track_ripple
     - 1.36e-06 mV, met on the schematic
     - 3e-06 mV, met on the schematic
     - 8.3e-07 mV, met on the schematic
     - 1.41e-06 mV, met on the schematic
     - 2.3e-06 mV, met on the schematic
     - 1.46e-06 mV, met on the schematic
     - 1.13e-06 mV, met on the schematic
     - 9.9e-07 mV, met on the schematic
     - 1.01e-06 mV, met on the schematic
     - 5.39e-06 mV, met on the schematic
   * - buffer_track
     - 0.03927 mV, met on the schematic
     - 0.10315 mV, met on the schematic
     - 0.098049 mV, met on the schematic
     - 0.067171 mV, met on the schematic
     - 0.11759 mV, met on the schematic
     - 0.051125 mV, met on the schematic
     - 0.10879 mV, met on the schematic
     - 0.14651 mV, met on the schematic
     - 0.091325 mV, met on the schematic
     - 0.12843 mV, met on the schematic
   * - startup_buffer
     - 0.03927 mV, met on the schematic
     - 0.10315 mV, met on the schematic
     - 0.067976 mV, met on the schematic
     - 0.0307 mV, met on the schematic
     - 0.11759 mV, met on the schematic
     - 0.051125 mV, met on the schematic
     - 0.078781 mV, met on the schematic
     - 0.11047 mV, met on the schematic
     - 0.091325 mV, met on the schematic
     - 0.089955 mV, met on the schematic
   * - startup_buffer_late
     - 0.039268 mV, met on the schematic
     - 0.10315 mV, met on the schematic
     - 0.067976 mV, met on the schematic
     - 0.030702 mV, met on the schematic
     - 0.11759 mV, met on the schematic
     - 0.051123 mV, met on the schematic
     - 0.07878 mV, met on the schematic
     - 0.11047 mV, met on the schematic
     - 0.091326 mV, met on the schematic
     - 0.089953 mV, met on the schematic
   * - x_excursion
     - 0.76042 V, met on the schematic
     - 0.77165 V, met on the schematic
     - 0.72744 V, met on the schematic
     - 0.77146 V, met on the schematic
     - 0.72293 V, met on the schematic
     - 0.73284 V, met on the schematic
     - 0.75499 V, met on the schematic
     - 0.78888 V, met on the schematic
     - 0.76869 V, met on the schematic
     - 0.74181 V, met on the schematic
   * - x_excursion_window
     - 0.82428 V, met on the schematic
     - 0.82428 V, met on the schematic
     - 0.82304 V, met on the schematic
     - 0.82304 V, met on the schematic
     - 0.8134 V, met on the schematic
     - 0.8134 V, met on the schematic
     - 0.85109 V, met on the schematic
     - 0.85109 V, met on the schematic
     - 0.86325 V, met on the schematic
     - 0.79391 V, met on the schematic
   * - edge_rise
     - 1.1324 %, met on the schematic
     - 1.012 %, met on the schematic
     - 3.7376 %, met on the schematic
     - 1.7266 %, met on the schematic
     - 2.7045 %, met on the schematic
     - 1.1092 %, met on the schematic
     - 3.6637 %, met on the schematic
     - 1.7112 %, met on the schematic
     - 4.0413 %, met on the schematic
     - 0.98874 %, met on the schematic
   * - edge_fall
     - -0.027587 %, met on the schematic
     - -0.035772 %, met on the schematic
     - -0.053782 %, met on the schematic
     - -0.060819 %, met on the schematic
     - -0.057757 %, met on the schematic
     - -0.049674 %, met on the schematic
     - -0.024779 %, met on the schematic
     - -0.022133 %, met on the schematic
     - -0.080525 %, met on the schematic
     - -0.018996 %, met on the schematic
   * - edge_z_low
     - 0.70551 V, met on the schematic
     - 0.70588 V, met on the schematic
     - 0.77462 V, met on the schematic
     - 0.7712 V, met on the schematic
     - 0.74317 V, met on the schematic
     - 0.73813 V, met on the schematic
     - 0.74077 V, met on the schematic
     - 0.73657 V, met on the schematic
     - 0.77731 V, met on the schematic
     - 0.7015 V, met on the schematic
   * - edge_z_high
     - 0.99422 V, met on the schematic
     - 0.99425 V, met on the schematic
     - 0.99569 V, met on the schematic
     - 0.99556 V, met on the schematic
     - 0.99503 V, met on the schematic
     - 0.99487 V, met on the schematic
     - 0.99503 V, met on the schematic
     - 0.99486 V, met on the schematic
     - 0.99574 V, met on the schematic
     - 0.99415 V, met on the schematic
   * - edge_settle
     - 0.23455 us, met on the schematic
     - 0.23489 us, met on the schematic
     - 0.11253 us, met on the schematic
     - 0.20029 us, met on the schematic
     - 0.12447 us, met on the schematic
     - 0.21408 us, met on the schematic
     - 0.1277 us, met on the schematic
     - 0.21943 us, met on the schematic
     - 0.11586 us, met on the schematic
     - 0.21108 us, met on the schematic
   * - edge_x_excursion
     - 0.6495 V, met on the schematic
     - 0.65387 V, met on the schematic
     - 0.61593 V, met on the schematic
     - 0.68582 V, met on the schematic
     - 0.62933 V, met on the schematic
     - 0.6535 V, met on the schematic
     - 0.62491 V, met on the schematic
     - 0.71709 V, met on the schematic
     - 0.62279 V, met on the schematic
     - 0.66666 V, met on the schematic
   * - headroom
     - 72.137 mV, met on the schematic
     - 72.137 mV, met on the schematic
     - 59.663 mV, met on the schematic
     - 59.663 mV, met on the schematic
     - 54.394 mV, met on the schematic
     - 54.394 mV, met on the schematic
     - 54.498 mV, met on the schematic
     - 54.498 mV, met on the schematic
     - 40.277 mV, met on the schematic
     - 70.309 mV, met on the schematic
   * - headroom_window
     - 38.66 mV, met on the schematic
     - 38.66 mV, met on the schematic
     - 19.66 mV, met on the schematic
     - 19.66 mV, met on the schematic
     - 13.642 mV, met on the schematic
     - 13.642 mV, met on the schematic
     - 16.774 mV, met on the schematic
     - 16.774 mV, met on the schematic
     - 33.421 mV, met on the schematic
     - 30.925 mV, met on the schematic
   * - headroom_fvf_loop
     - 49.763 dB, met on the schematic
     - 49.763 dB, met on the schematic
     - 50.357 dB, met on the schematic
     - 50.357 dB, met on the schematic
     - 50.398 dB, met on the schematic
     - 50.398 dB, met on the schematic
     - 49.585 dB, met on the schematic
     - 49.585 dB, met on the schematic
     - 49.692 dB, met on the schematic
     - 50.395 dB, met on the schematic
   * - headroom_fvf_loop_window
     - 46.635 dB, met on the schematic
     - 46.635 dB, met on the schematic
     - 47.368 dB, met on the schematic
     - 47.368 dB, met on the schematic
     - 47.451 dB, met on the schematic
     - 47.451 dB, met on the schematic
     - 46.326 dB, met on the schematic
     - 46.326 dB, met on the schematic
     - 46.7 dB, met on the schematic
     - 47.31 dB, met on the schematic
   * - shunt_trip
     - 74.397 mV, met on the schematic
     - 74.397 mV, met on the schematic
     - 79.351 mV, met on the schematic
     - 79.351 mV, met on the schematic
     - 67.75 mV, met on the schematic
     - 67.75 mV, met on the schematic
     - 80.351 mV, met on the schematic
     - 80.351 mV, met on the schematic
     - 86.683 mV, met on the schematic
     - 68.547 mV, met on the schematic
   * - shunt_leak
     - 0.14588 nA, met on the schematic
     - 0.14588 nA, met on the schematic
     - 0.21988 nA, met on the schematic
     - 0.21988 nA, met on the schematic
     - 0.38728 nA, met on the schematic
     - 0.38728 nA, met on the schematic
     - 1.083 nA, missed on the schematic
     - 1.083 nA, missed on the schematic
     - 0.13695 nA, met on the schematic
     - 0.25697 nA, met on the schematic
   * - pm_shunt
     - 55.573 deg, met on the schematic
     - 56.224 deg, met on the schematic
     - 62.972 deg, met on the schematic
     - 71.934 deg, met on the schematic
     - 63.525 deg, met on the schematic
     - 64.087 deg, met on the schematic
     - 57.343 deg, met on the schematic
     - 64.05 deg, met on the schematic
     - 59.093 deg, met on the schematic
     - 68.71 deg, met on the schematic
   * - vc_ceiling
     - 103.83 mV, met on the schematic
     - 96.573 mV, met on the schematic
     - 44.244 mV, met on the schematic
     - 84.341 mV, met on the schematic
     - 45.25 mV, met on the schematic
     - 88.772 mV, met on the schematic
     - 59.85 mV, met on the schematic
     - 113.53 mV, met on the schematic
     - 42.05 mV, met on the schematic
     - 111.09 mV, met on the schematic
