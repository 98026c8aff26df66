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

   make crossings  (python3 records/crossings.py -j 2)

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
     - 0.044814 %, met on the schematic
     - 0.060836 %, met on the schematic
     - 0.038043 %, met on the schematic
     - 0.058971 %, met on the schematic
     - 0.031175 %, met on the schematic
     - 0.042931 %, met on the schematic
     - 0.019671 %, met on the schematic
     - 0.051978 %, met on the schematic
     - 0.052219 %, met on the schematic
     - 0.043118 %, met on the schematic
   * - rz
     - 136.55 MOhm, met on the schematic
     - 55.858 MOhm, met on the schematic
     - 54.815 MOhm, met on the schematic
     - 35.165 MOhm, met on the schematic
     - 68.362 MOhm, met on the schematic
     - 96.195 MOhm, met on the schematic
     - 74.362 MOhm, met on the schematic
     - 122.6 MOhm, met on the schematic
     - 40.498 MOhm, met on the schematic
     - 178.2 MOhm, met on the schematic
   * - rz_vs_baseline
     - 515.04 x, met on the schematic
     - 210.61 x, met on the schematic
     - 252.1 x, met on the schematic
     - 133.39 x, met on the schematic
     - 313.34 x, met on the schematic
     - 363.89 x, met on the schematic
     - 340.29 x, met on the schematic
     - 463.8 x, met on the schematic
     - 184.73 x, met on the schematic
     - 676.13 x, met on the schematic
   * - bandwidth
     - 5.3796 MHz, met on the schematic
     - 5.3704 MHz, met on the schematic
     - 9.0379 MHz, met on the schematic
     - 6.8446 MHz, met on the schematic
     - 7.9315 MHz, met on the schematic
     - 6.0142 MHz, met on the schematic
     - 7.897 MHz, met on the schematic
     - 6.0865 MHz, met on the schematic
     - 8.9419 MHz, met on the schematic
     - 5.3871 MHz, met on the schematic
   * - pm_fvf
     - 75.482 deg, met on the schematic
     - 75.438 deg, met on the schematic
     - 62.984 deg, met on the schematic
     - 66.905 deg, met on the schematic
     - 66.866 deg, met on the schematic
     - 71.456 deg, met on the schematic
     - 66.896 deg, met on the schematic
     - 71.085 deg, met on the schematic
     - 63.179 deg, met on the schematic
     - 75.632 deg, met on the schematic
   * - pm_boost
     - 73.663 deg, met on the schematic
     - 73.897 deg, met on the schematic
     - 75.043 deg, met on the schematic
     - 74.028 deg, met on the schematic
     - 75.605 deg, met on the schematic
     - 74.064 deg, met on the schematic
     - 74.785 deg, met on the schematic
     - 73.943 deg, met on the schematic
     - 74.01 deg, met on the schematic
     - 75.04 deg, met on the schematic
   * - pm_buffer
     - 93.769 deg, met on the schematic
     - 93.589 deg, met on the schematic
     - 83.061 deg, met on the schematic
     - 77.834 deg, met on the schematic
     - 93.879 deg, met on the schematic
     - 88.606 deg, met on the schematic
     - 88.598 deg, met on the schematic
     - 83.894 deg, met on the schematic
     - 83.843 deg, met on the schematic
     - 93.817 deg, met on the schematic
   * - supply_current
     - 0.24516 mA, met on the schematic
     - 0.24234 mA, met on the schematic
     - 0.24211 mA, met on the schematic
     - 0.24332 mA, met on the schematic
     - 0.23939 mA, met on the schematic
     - 0.24513 mA, met on the schematic
     - 0.24211 mA, met on the schematic
     - 0.24539 mA, met on the schematic
     - 0.24022 mA, met on the schematic
     - 0.24531 mA, met on the schematic
   * - function_tt
     - 0.044744 %, met on the schematic
     - 0.060793 %, met on the schematic
     - 0.037294 %, met on the schematic
     - 0.057903 %, met on the schematic
     - 0.030505 %, met on the schematic
     - 0.042651 %, met on the schematic
     - 0.019028 %, met on the schematic
     - 0.051871 %, met on the schematic
     - 0.051191 %, met on the schematic
     - 0.04484 %, met on the schematic
   * - function
     - 0.044744 %, met on the schematic
     - 0.060793 %, met on the schematic
     - 0.037294 %, met on the schematic
     - 0.057903 %, met on the schematic
     - 0.030505 %, met on the schematic
     - 0.042651 %, met on the schematic
     - 0.019028 %, met on the schematic
     - 0.051871 %, met on the schematic
     - 0.051191 %, met on the schematic
     - 0.04484 %, met on the schematic
   * - startup
     - 0.23104 us, met on the schematic
     - 0.23532 us, met on the schematic
     - 0.17007 us, met on the schematic
     - 0.19504 us, met on the schematic
     - 0.18022 us, met on the schematic
     - 0.21836 us, met on the schematic
     - 0.18423 us, met on the schematic
     - 0.21683 us, met on the schematic
     - 0.16412 us, met on the schematic
     - 0.23412 us, met on the schematic
   * - rz_stretch
     - 136.55 MOhm, met on the schematic (stretch)
     - 55.858 MOhm, met on the schematic (stretch)
     - 54.815 MOhm, met on the schematic (stretch)
     - 35.165 MOhm, met on the schematic (stretch)
     - 68.362 MOhm, met on the schematic (stretch)
     - 96.195 MOhm, met on the schematic (stretch)
     - 74.362 MOhm, met on the schematic (stretch)
     - 122.6 MOhm, met on the schematic (stretch)
     - 40.498 MOhm, met on the schematic (stretch)
     - 178.2 MOhm, met on the schematic (stretch)
   * - transfer_error_stretch
     - 0.044814 %, met on the schematic (stretch)
     - 0.060836 %, met on the schematic (stretch)
     - 0.038043 %, met on the schematic (stretch)
     - 0.058971 %, met on the schematic (stretch)
     - 0.031175 %, met on the schematic (stretch)
     - 0.042931 %, met on the schematic (stretch)
     - 0.019671 %, met on the schematic (stretch)
     - 0.051978 %, met on the schematic (stretch)
     - 0.052219 %, met on the schematic (stretch)
     - 0.043118 %, met on the schematic (stretch)
   * - rz_copy
     - 0.0020764 %, met on the schematic
     - 0.0025651 %, met on the schematic
     - 0.0021525 %, met on the schematic
     - 0.0015563 %, met on the schematic
     - 0.002313 %, met on the schematic
     - 0.0013917 %, met on the schematic
     - 0.0030655 %, met on the schematic
     - 0.0025387 %, met on the schematic
     - 0.0025633 %, met on the schematic
     - 0.0019717 %, met on the schematic
   * - rz_supercascode
     - 2577.3 MOhm, met on the schematic
     - 1951.2 MOhm, met on the schematic
     - 2757.5 MOhm, met on the schematic
     - 1898.2 MOhm, met on the schematic
     - 2822.3 MOhm, met on the schematic
     - 2531.5 MOhm, met on the schematic
     - 2533.3 MOhm, met on the schematic
     - 2154.2 MOhm, met on the schematic
     - 2725.7 MOhm, met on the schematic
     - 2405.2 MOhm, met on the schematic
   * - startup_ripple
     - 1.9698e-08 %, met on the schematic
     - 3.9536e-08 %, met on the schematic
     - 3.9536e-08 %, met on the schematic
     - 3.9536e-08 %, met on the schematic
     - 2.9652e-08 %, met on the schematic
     - 2.9547e-08 %, met on the schematic
     - 2.9652e-08 %, met on the schematic
     - 4.9245e-08 %, met on the schematic
     - 4.942e-08 %, met on the schematic
     - 2.9547e-08 %, met on the schematic
   * - startup_ripple_late
     - 0.004074 %, met on the schematic
     - 0.00040669 %, met on the schematic
     - 0.0021112 %, met on the schematic
     - 0.017073 %, met on the schematic
     - 0.00041407 %, met on the schematic
     - 0.0030122 %, met on the schematic
     - 0.00084323 %, met on the schematic
     - 0.22662 %, met on the schematic
     - 0.00026415 %, met on the schematic
     - 0.055588 %, met on the schematic
   * - startup_buffer_ripple
     - 2e-08 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 0 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 0 mV, met on the schematic
     - 2e-08 mV, met on the schematic
     - 1e-08 mV, met on the schematic
   * - startup_buffer_ripple_late
     - 0.00010172 mV, met on the schematic
     - 2.405e-05 mV, met on the schematic
     - 3.227e-05 mV, met on the schematic
     - 7.976e-05 mV, met on the schematic
     - 8.75e-06 mV, met on the schematic
     - 9.7e-06 mV, met on the schematic
     - 2.128e-05 mV, met on the schematic
     - 0.00055175 mV, met on the schematic
     - 2.44e-06 mV, met on the schematic
     - 0.00023558 mV, met on the schematic
   * - function_ripple
     - 2.4893e-06 %, met on the schematic
     - 3.5187e-06 %, met on the schematic
     - 2.2535e-06 %, met on the schematic
     - 2.5007e-06 %, met on the schematic
     - 2.9355e-06 %, met on the schematic
     - 1.1326e-06 %, met on the schematic
     - 1.0082e-06 %, met on the schematic
     - 1.891e-06 %, met on the schematic
     - 1.3442e-06 %, met on the schematic
     - 4.2055e-06 %, met on the schematic
   * - buffer_track_ripple
     - 2.389e-05 mV, met on the schematic
     - 4.95e-06 mV, met on the schematic
     - 2.25e-06 mV, met on the schematic
     - 1.75e-06 mV, met on the schematic
     - 1.98e-06 mV, met on the schematic
     - 3.8e-06 mV, met on the schematic
     - 6.07e-06 mV, met on the schematic
     - 4.23e-06 mV, met on the schematic
     - 7e-07 mV, met on the schematic
     - 2.898e-05 mV, met on the schematic
   * - buffer_track
     - 0.03927 mV, met on the schematic
     - 0.10315 mV, met on the schematic
     - 0.098052 mV, met on the schematic
     - 0.067174 mV, met on the schematic
     - 0.11759 mV, met on the schematic
     - 0.051125 mV, met on the schematic
     - 0.1088 mV, met on the schematic
     - 0.14651 mV, met on the schematic
     - 0.091324 mV, met on the schematic
     - 0.12843 mV, met on the schematic
   * - startup_buffer
     - 0.03927 mV, met on the schematic
     - 0.10315 mV, met on the schematic
     - 0.067979 mV, met on the schematic
     - 0.0307 mV, met on the schematic
     - 0.11759 mV, met on the schematic
     - 0.051125 mV, met on the schematic
     - 0.078783 mV, met on the schematic
     - 0.11046 mV, met on the schematic
     - 0.091324 mV, met on the schematic
     - 0.089953 mV, met on the schematic
   * - startup_buffer_late
     - 0.03927 mV, met on the schematic
     - 0.10315 mV, met on the schematic
     - 0.067979 mV, met on the schematic
     - 0.0307 mV, met on the schematic
     - 0.11759 mV, met on the schematic
     - 0.051125 mV, met on the schematic
     - 0.078784 mV, met on the schematic
     - 0.11046 mV, met on the schematic
     - 0.091324 mV, met on the schematic
     - 0.089955 mV, met on the schematic
   * - x_excursion
     - 0.7755 V, met on the schematic
     - 0.79506 V, met on the schematic
     - 0.71538 V, met on the schematic
     - 0.78775 V, met on the schematic
     - 0.71688 V, met on the schematic
     - 0.7537 V, met on the schematic
     - 0.73319 V, met on the schematic
     - 0.8081 V, met on the schematic
     - 0.7263 V, met on the schematic
     - 0.77822 V, met on the schematic
   * - x_excursion_window
     - 0.81147 V, met on the schematic
     - 0.81147 V, met on the schematic
     - 0.80382 V, met on the schematic
     - 0.80382 V, met on the schematic
     - 0.79335 V, met on the schematic
     - 0.79335 V, met on the schematic
     - 0.83079 V, met on the schematic
     - 0.83079 V, met on the schematic
     - 0.81688 V, met on the schematic
     - 0.80047 V, met on the schematic
   * - headroom
     - 51.147 mV, met on the schematic
     - 51.147 mV, met on the schematic
     - 20.915 mV, met on the schematic
     - 20.915 mV, met on the schematic
     - 9.4574 mV, met on the schematic
     - 9.4574 mV, met on the schematic
     - 43.798 mV, met on the schematic
     - 43.798 mV, met on the schematic
     - 47.316 mV, met on the schematic
     - 20.901 mV, met on the schematic
   * - headroom_window
     - 29.95 mV, met on the schematic
     - 29.95 mV, met on the schematic
     - 14.899 mV, met on the schematic
     - 14.899 mV, met on the schematic
     - 3.498 mV, met on the schematic
     - 3.498 mV, met on the schematic
     - 7.1922 mV, met on the schematic
     - 7.1922 mV, met on the schematic
     - 36.195 mV, met on the schematic
     - 14.882 mV, met on the schematic
   * - headroom_fvf_loop
     - 49.776 dB, met on the schematic
     - 49.776 dB, met on the schematic
     - 50.265 dB, met on the schematic
     - 50.265 dB, met on the schematic
     - 50.347 dB, met on the schematic
     - 50.347 dB, met on the schematic
     - 49.553 dB, met on the schematic
     - 49.553 dB, met on the schematic
     - 49.639 dB, met on the schematic
     - 50.31 dB, met on the schematic
   * - boost_trip
     - 35.289 mV, met on the schematic
     - 35.289 mV, met on the schematic
     - 39.067 mV, met on the schematic
     - 39.067 mV, met on the schematic
     - 32.509 mV, met on the schematic
     - 32.509 mV, met on the schematic
     - 42.5 mV, met on the schematic
     - 42.5 mV, met on the schematic
     - 35.289 mV, met on the schematic
     - 39.067 mV, met on the schematic
   * - boost_leak
     - 9.1445e-06 nA, met on the schematic
     - 9.1445e-06 nA, met on the schematic
     - 2.1798e-05 nA, met on the schematic
     - 2.1798e-05 nA, met on the schematic
     - 4.0038e-06 nA, met on the schematic
     - 4.0038e-06 nA, met on the schematic
     - 4.9452e-05 nA, met on the schematic
     - 4.9452e-05 nA, met on the schematic
     - 9.1445e-06 nA, met on the schematic
     - 2.1798e-05 nA, met on the schematic
