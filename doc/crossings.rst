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

   make crossings  (python3 records/crossings.py -j 6)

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
     - 0.045375 %, met on the schematic
     - 0.085909 %, met on the schematic
     - 0.058901 %, met on the schematic
     - 0.066921 %, met on the schematic
     - 0.063353 %, met on the schematic
     - 0.054693 %, met on the schematic
     - 0.029678 %, met on the schematic
     - 0.052295 %, met on the schematic
     - 0.086518 %, met on the schematic
     - 0.043402 %, met on the schematic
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
     - 6.0137 MHz, met on the schematic
     - 6.0064 MHz, met on the schematic
     - 9.9337 MHz, met on the schematic
     - 7.6442 MHz, met on the schematic
     - 8.7407 MHz, met on the schematic
     - 6.7466 MHz, met on the schematic
     - 8.7259 MHz, met on the schematic
     - 6.7956 MHz, met on the schematic
     - 9.8393 MHz, met on the schematic
     - 6.037 MHz, met on the schematic
   * - pm_fvf
     - 73.952 deg, met on the schematic
     - 73.83 deg, met on the schematic
     - 61.505 deg, met on the schematic
     - 65.524 deg, met on the schematic
     - 65.188 deg, met on the schematic
     - 70.078 deg, met on the schematic
     - 65.229 deg, met on the schematic
     - 69.622 deg, met on the schematic
     - 61.503 deg, met on the schematic
     - 74.236 deg, met on the schematic
   * - pm_boost
     - 77.745 deg, met on the schematic
     - 78.288 deg, met on the schematic
     - 78.884 deg, met on the schematic
     - 78.146 deg, met on the schematic
     - 79.601 deg, met on the schematic
     - 78.138 deg, met on the schematic
     - 78.625 deg, met on the schematic
     - 77.685 deg, met on the schematic
     - 78.626 deg, met on the schematic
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
     - 0.32441 mA, met on the schematic
     - 0.31731 mA, met on the schematic
     - 0.31511 mA, met on the schematic
     - 0.31801 mA, met on the schematic
     - 0.3082 mA, met on the schematic
     - 0.32339 mA, met on the schematic
     - 0.31595 mA, met on the schematic
     - 0.32311 mA, met on the schematic
     - 0.31167 mA, met on the schematic
     - 0.32202 mA, met on the schematic
   * - function_tt
     - 0.0453 %, met on the schematic
     - 0.086151 %, met on the schematic
     - 0.057769 %, met on the schematic
     - 0.066101 %, met on the schematic
     - 0.066698 %, met on the schematic
     - 0.053864 %, met on the schematic
     - 0.028783 %, met on the schematic
     - 0.051932 %, met on the schematic
     - 0.084802 %, met on the schematic
     - 0.043361 %, met on the schematic
   * - function
     - 0.0453 %, met on the schematic
     - 0.086151 %, met on the schematic
     - 0.057769 %, met on the schematic
     - 0.066101 %, met on the schematic
     - 0.066698 %, met on the schematic
     - 0.053864 %, met on the schematic
     - 0.028783 %, met on the schematic
     - 0.051932 %, met on the schematic
     - 0.084802 %, met on the schematic
     - 0.043361 %, met on the schematic
   * - startup
     - 0.19751 us, met on the schematic
     - 0.198 us, met on the schematic
     - 0.14854 us, met on the schematic
     - 0.17489 us, met on the schematic
     - 0.1661 us, met on the schematic
     - 0.18871 us, met on the schematic
     - 0.16175 us, met on the schematic
     - 0.18662 us, met on the schematic
     - 0.15492 us, met on the schematic
     - 0.19791 us, met on the schematic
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
     - 0.045375 %, met on the schematic (stretch)
     - 0.085909 %, met on the schematic (stretch)
     - 0.058901 %, met on the schematic (stretch)
     - 0.066921 %, met on the schematic (stretch)
     - 0.063353 %, met on the schematic (stretch)
     - 0.054693 %, met on the schematic (stretch)
     - 0.029678 %, met on the schematic (stretch)
     - 0.052295 %, met on the schematic (stretch)
     - 0.086518 %, met on the schematic (stretch)
     - 0.043402 %, met on the schematic (stretch)
   * - rz_copy
     - 0.0025006 %, met on the schematic
     - 0.0032157 %, met on the schematic
     - 0.0023558 %, met on the schematic
     - 0.0020395 %, met on the schematic
     - 0.0023166 %, met on the schematic
     - 0.0016987 %, met on the schematic
     - 0.0035778 %, met on the schematic
     - 0.0029317 %, met on the schematic
     - 0.0032727 %, met on the schematic
     - 0.0022159 %, met on the schematic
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
     - 2.9547e-08 %, met on the schematic
     - 4.942e-08 %, met on the schematic
     - 5.9304e-08 %, met on the schematic
     - 3.9536e-08 %, met on the schematic
     - 4.942e-08 %, met on the schematic
     - 4.9245e-08 %, met on the schematic
     - 5.9304e-08 %, met on the schematic
     - 5.9094e-08 %, met on the schematic
     - 4.942e-08 %, met on the schematic
     - 5.9094e-08 %, met on the schematic
   * - startup_ripple_late
     - 0.001233 %, met on the schematic
     - 0.0017916 %, met on the schematic
     - 0.0015733 %, met on the schematic
     - 0.0030999 %, met on the schematic
     - 0.0067846 %, met on the schematic
     - 0.0019906 %, met on the schematic
     - 0.0011933 %, met on the schematic
     - 0.0016056 %, met on the schematic
     - 3.0312e-05 %, met on the schematic
     - 0.006887 %, met on the schematic
   * - startup_buffer_ripple
     - 1e-08 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 0 mV, met on the schematic
     - 0 mV, met on the schematic
     - 0 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 0 mV, met on the schematic
     - 0 mV, met on the schematic
     - 1e-08 mV, met on the schematic
   * - startup_buffer_ripple_late
     - 3.036e-05 mV, met on the schematic
     - 5.135e-05 mV, met on the schematic
     - 5.028e-05 mV, met on the schematic
     - 0.00015619 mV, met on the schematic
     - 0.00020397 mV, met on the schematic
     - 9.453e-05 mV, met on the schematic
     - 3.708e-05 mV, met on the schematic
     - 1.714e-05 mV, met on the schematic
     - 4e-07 mV, met on the schematic
     - 0.00018111 mV, met on the schematic
   * - function_ripple
     - 1.4112e-05 %, met on the schematic
     - 2.1152e-05 %, met on the schematic
     - 1.0151e-05 %, met on the schematic
     - 1.2325e-05 %, met on the schematic
     - 8.9256e-06 %, met on the schematic
     - 3.1536e-05 %, met on the schematic
     - 8.0989e-05 %, met on the schematic
     - 7.8195e-06 %, met on the schematic
     - 1.3758e-05 %, met on the schematic
     - 3.0639e-05 %, met on the schematic
   * - buffer_track_ripple
     - 1.89e-06 mV, met on the schematic
     - 2.19e-06 mV, met on the schematic
     - 1.19e-06 mV, met on the schematic
     - 1.13e-06 mV, met on the schematic
     - 2.41e-06 mV, met on the schematic
     - 2.4e-06 mV, met on the schematic
     - 1.67e-06 mV, met on the schematic
     - 3.12e-06 mV, met on the schematic
     - 1.06e-06 mV, met on the schematic
     - 3.12e-06 mV, met on the schematic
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
     - 0.03927 mV, met on the schematic
     - 0.10315 mV, met on the schematic
     - 0.067975 mV, met on the schematic
     - 0.030698 mV, met on the schematic
     - 0.1176 mV, met on the schematic
     - 0.051126 mV, met on the schematic
     - 0.07878 mV, met on the schematic
     - 0.11047 mV, met on the schematic
     - 0.091325 mV, met on the schematic
     - 0.089956 mV, met on the schematic
   * - x_excursion
     - 0.73014 V, met on the schematic
     - 0.74142 V, met on the schematic
     - 0.68822 V, met on the schematic
     - 0.75615 V, met on the schematic
     - 0.74226 V, met on the schematic
     - 0.71911 V, met on the schematic
     - 0.70992 V, met on the schematic
     - 0.78297 V, met on the schematic
     - 0.72505 V, met on the schematic
     - 0.73563 V, met on the schematic
   * - x_excursion_window
     - 0.78178 V, met on the schematic
     - 0.78178 V, met on the schematic
     - 0.78914 V, met on the schematic
     - 0.78914 V, met on the schematic
     - 0.83047 V, met on the schematic
     - 0.83047 V, met on the schematic
     - 0.81943 V, met on the schematic
     - 0.81943 V, met on the schematic
     - 0.80559 V, met on the schematic
     - 0.77173 V, met on the schematic
   * - edge_rise
     - 1.5364 %, met on the schematic
     - 1.3027 %, met on the schematic
     - 4.0312 %, met on the schematic
     - 2.125 %, met on the schematic
     - 3.0052 %, met on the schematic
     - 1.493 %, met on the schematic
     - 3.9939 %, met on the schematic
     - 2.3266 %, met on the schematic
     - 4.0832 %, met on the schematic
     - 1.5795 %, met on the schematic
   * - edge_fall
     - -0.030248 %, met on the schematic
     - -0.037931 %, met on the schematic
     - -0.055775 %, met on the schematic
     - -0.063185 %, met on the schematic
     - -0.059897 %, met on the schematic
     - -0.052111 %, met on the schematic
     - -0.026896 %, met on the schematic
     - -0.026385 %, met on the schematic
     - -0.082354 %, met on the schematic
     - -0.021766 %, met on the schematic
   * - edge_z_low
     - 0.70434 V, met on the schematic
     - 0.70504 V, met on the schematic
     - 0.77398 V, met on the schematic
     - 0.7703 V, met on the schematic
     - 0.74242 V, met on the schematic
     - 0.73714 V, met on the schematic
     - 0.73995 V, met on the schematic
     - 0.73498 V, met on the schematic
     - 0.77722 V, met on the schematic
     - 0.69975 V, missed on the schematic
   * - edge_z_high
     - 0.99422 V, met on the schematic
     - 0.99424 V, met on the schematic
     - 0.99569 V, met on the schematic
     - 0.99556 V, met on the schematic
     - 0.99503 V, met on the schematic
     - 0.99487 V, met on the schematic
     - 0.99503 V, met on the schematic
     - 0.99486 V, met on the schematic
     - 0.99574 V, met on the schematic
     - 0.99415 V, met on the schematic
   * - edge_settle
     - 0.23463 us, met on the schematic
     - 0.23923 us, met on the schematic
     - 0.11369 us, met on the schematic
     - 0.20065 us, met on the schematic
     - 0.12451 us, met on the schematic
     - 0.21353 us, met on the schematic
     - 0.12752 us, met on the schematic
     - 0.21851 us, met on the schematic
     - 0.11582 us, met on the schematic
     - 0.23184 us, met on the schematic
   * - edge_x_excursion
     - 0.68852 V, met on the schematic
     - 0.69686 V, met on the schematic
     - 0.63192 V, met on the schematic
     - 0.70892 V, met on the schematic
     - 0.65201 V, met on the schematic
     - 0.67886 V, met on the schematic
     - 0.65635 V, met on the schematic
     - 0.73977 V, met on the schematic
     - 0.64739 V, met on the schematic
     - 0.69884 V, met on the schematic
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
     - 16.773 mV, met on the schematic
     - 16.773 mV, met on the schematic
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
     - 46.328 dB, met on the schematic
     - 46.328 dB, met on the schematic
     - 46.701 dB, met on the schematic
     - 47.31 dB, met on the schematic
   * - shunt_trip
     - 80.708 mV, met on the schematic
     - 80.708 mV, met on the schematic
     - 86.271 mV, met on the schematic
     - 86.271 mV, met on the schematic
     - 75.333 mV, met on the schematic
     - 75.333 mV, met on the schematic
     - 93.972 mV, met on the schematic
     - 93.972 mV, met on the schematic
     - 89.864 mV, met on the schematic
     - 78.354 mV, met on the schematic
   * - shunt_leak
     - 0.13032 nA, met on the schematic
     - 0.13032 nA, met on the schematic
     - 0.11795 nA, met on the schematic
     - 0.11795 nA, met on the schematic
     - 0.34003 nA, met on the schematic
     - 0.34003 nA, met on the schematic
     - 0.063525 nA, met on the schematic
     - 0.063525 nA, met on the schematic
     - 0.1266 nA, met on the schematic
     - 0.12208 nA, met on the schematic
   * - pm_shunt
     - 56.738 deg, met on the schematic
     - 56.111 deg, met on the schematic
     - 60.155 deg, met on the schematic
     - 62.953 deg, met on the schematic
     - 63.836 deg, met on the schematic
     - 57.379 deg, met on the schematic
     - 60.921 deg, met on the schematic
     - 69.176 deg, met on the schematic
     - 56.833 deg, met on the schematic
     - 61.851 deg, met on the schematic
   * - vc_ceiling
     - 103.76 mV, met on the schematic
     - 96.625 mV, met on the schematic
     - 44.321 mV, met on the schematic
     - 84.398 mV, met on the schematic
     - 45.323 mV, met on the schematic
     - 88.874 mV, met on the schematic
     - 60.039 mV, met on the schematic
     - 113.61 mV, met on the schematic
     - 42.144 mV, met on the schematic
     - 111.17 mV, met on the schematic
