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

   make crossings  (python3 records/crossings.py -j 4)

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
     - 0.045393 %, met on the schematic
     - 0.085917 %, met on the schematic
     - 0.05889 %, met on the schematic
     - 0.066095 %, met on the schematic
     - 0.063343 %, met on the schematic
     - 0.052112 %, met on the schematic
     - 0.029669 %, met on the schematic
     - 0.052315 %, met on the schematic
     - 0.086518 %, met on the schematic
     - 0.043515 %, met on the schematic
   * - rz
     - 76.294 MOhm, met on the schematic
     - 47.508 MOhm, met on the schematic
     - 37.47 MOhm, met on the schematic
     - 34.982 MOhm, met on the schematic
     - 36.407 MOhm, met on the schematic
     - 54.415 MOhm, met on the schematic
     - 54.333 MOhm, met on the schematic
     - 83.585 MOhm, met on the schematic
     - 24.463 MOhm, met on the schematic
     - 109.08 MOhm, met on the schematic
   * - rz_vs_baseline
     - 287.76 x, met on the schematic
     - 179.12 x, met on the schematic
     - 172.33 x, met on the schematic
     - 132.69 x, met on the schematic
     - 166.87 x, met on the schematic
     - 205.84 x, met on the schematic
     - 248.63 x, met on the schematic
     - 316.2 x, met on the schematic
     - 111.59 x, met on the schematic
     - 413.88 x, met on the schematic
   * - bandwidth
     - 6.0159 MHz, met on the schematic
     - 6.0086 MHz, met on the schematic
     - 9.9337 MHz, met on the schematic
     - 7.6447 MHz, met on the schematic
     - 8.7413 MHz, met on the schematic
     - 6.7476 MHz, met on the schematic
     - 8.7282 MHz, met on the schematic
     - 6.7984 MHz, met on the schematic
     - 9.8395 MHz, met on the schematic
     - 6.0389 MHz, met on the schematic
   * - pm_fvf
     - 73.867 deg, met on the schematic
     - 73.745 deg, met on the schematic
     - 61.434 deg, met on the schematic
     - 65.445 deg, met on the schematic
     - 65.131 deg, met on the schematic
     - 70.005 deg, met on the schematic
     - 65.154 deg, met on the schematic
     - 69.531 deg, met on the schematic
     - 61.421 deg, met on the schematic
     - 74.161 deg, met on the schematic
   * - pm_boost
     - 77.806 deg, met on the schematic
     - 78.346 deg, met on the schematic
     - 78.939 deg, met on the schematic
     - 78.204 deg, met on the schematic
     - 79.648 deg, met on the schematic
     - 78.192 deg, met on the schematic
     - 78.685 deg, met on the schematic
     - 77.753 deg, met on the schematic
     - 78.686 deg, met on the schematic
     - 78.439 deg, met on the schematic
   * - pm_buffer
     - 93.754 deg, met on the schematic
     - 93.572 deg, met on the schematic
     - 83.041 deg, met on the schematic
     - 77.818 deg, met on the schematic
     - 93.857 deg, met on the schematic
     - 88.593 deg, met on the schematic
     - 88.576 deg, met on the schematic
     - 83.878 deg, met on the schematic
     - 83.82 deg, met on the schematic
     - 93.802 deg, met on the schematic
   * - supply_current
     - 0.32656 mA, met on the schematic
     - 0.31853 mA, met on the schematic
     - 0.31753 mA, met on the schematic
     - 0.31984 mA, met on the schematic
     - 0.31042 mA, met on the schematic
     - 0.32597 mA, met on the schematic
     - 0.31788 mA, met on the schematic
     - 0.32572 mA, met on the schematic
     - 0.31342 mA, met on the schematic
     - 0.32518 mA, met on the schematic
   * - function_tt
     - 0.045332 %, met on the schematic
     - 0.085588 %, met on the schematic
     - 0.059454 %, met on the schematic
     - 0.066957 %, met on the schematic
     - 0.067418 %, met on the schematic
     - 0.051219 %, met on the schematic
     - 0.029012 %, met on the schematic
     - 0.054268 %, met on the schematic
     - 0.084815 %, met on the schematic
     - 0.046796 %, met on the schematic
   * - function
     - 0.045332 %, met on the schematic
     - 0.085588 %, met on the schematic
     - 0.059454 %, met on the schematic
     - 0.066957 %, met on the schematic
     - 0.067418 %, met on the schematic
     - 0.051219 %, met on the schematic
     - 0.029012 %, met on the schematic
     - 0.054268 %, met on the schematic
     - 0.084815 %, met on the schematic
     - 0.046796 %, met on the schematic
   * - startup
     - 0.1962 us, met on the schematic
     - 0.19686 us, met on the schematic
     - 0.15154 us, met on the schematic
     - 0.17619 us, met on the schematic
     - 0.16689 us, met on the schematic
     - 0.18654 us, met on the schematic
     - 0.61838 us, met on the schematic
     - 0.18732 us, met on the schematic
     - 0.54136 us, met on the schematic
     - 0.19692 us, met on the schematic
   * - rz_stretch
     - 76.294 MOhm, met on the schematic (stretch)
     - 47.508 MOhm, met on the schematic (stretch)
     - 37.47 MOhm, met on the schematic (stretch)
     - 34.982 MOhm, met on the schematic (stretch)
     - 36.407 MOhm, met on the schematic (stretch)
     - 54.415 MOhm, met on the schematic (stretch)
     - 54.333 MOhm, met on the schematic (stretch)
     - 83.585 MOhm, met on the schematic (stretch)
     - 24.463 MOhm, met on the schematic (stretch)
     - 109.08 MOhm, met on the schematic (stretch)
   * - transfer_error_stretch
     - 0.045393 %, met on the schematic (stretch)
     - 0.085917 %, met on the schematic (stretch)
     - 0.05889 %, met on the schematic (stretch)
     - 0.066095 %, met on the schematic (stretch)
     - 0.063343 %, met on the schematic (stretch)
     - 0.052112 %, met on the schematic (stretch)
     - 0.029669 %, met on the schematic (stretch)
     - 0.052315 %, met on the schematic (stretch)
     - 0.086518 %, met on the schematic (stretch)
     - 0.043515 %, met on the schematic (stretch)
   * - rz_copy
     - 0.002565 %, met on the schematic
     - 0.0032589 %, met on the schematic
     - 0.0023576 %, met on the schematic
     - 0.0022428 %, met on the schematic
     - 0.0023184 %, met on the schematic
     - 0.0019626 %, met on the schematic
     - 0.0035797 %, met on the schematic
     - 0.0030128 %, met on the schematic
     - 0.0032744 %, met on the schematic
     - 0.0027349 %, met on the schematic
   * - rz_supercascode
     - 2580.5 MOhm, met on the schematic
     - 1637.3 MOhm, met on the schematic
     - 2752 MOhm, met on the schematic
     - 1763.8 MOhm, met on the schematic
     - 2820.4 MOhm, met on the schematic
     - 2534.5 MOhm, met on the schematic
     - 2460.7 MOhm, met on the schematic
     - 2158.2 MOhm, met on the schematic
     - 2706 MOhm, met on the schematic
     - 2409 MOhm, met on the schematic
   * - startup_x_late
     - 0.44819 V, met on the schematic
     - 0.44766 V, met on the schematic
     - 0.44669 V, met on the schematic
     - 0.44956 V, met on the schematic
     - 0.44716 V, met on the schematic
     - 0.44813 V, met on the schematic
     - 0.44677 V, met on the schematic
     - 0.44888 V, met on the schematic
     - 0.4469 V, met on the schematic
     - 0.44783 V, met on the schematic
   * - startup_ripple
     - 4.9245e-08 %, met on the schematic
     - 5.9304e-08 %, met on the schematic
     - 4.942e-08 %, met on the schematic
     - 8.8956e-08 %, met on the schematic
     - 2.9652e-08 %, met on the schematic
     - 4.9245e-08 %, met on the schematic
     - 4.942e-08 %, met on the schematic
     - 4.9245e-08 %, met on the schematic
     - 5.9304e-08 %, met on the schematic
     - 4.9245e-08 %, met on the schematic
   * - startup_ripple_late
     - 0.00019558 %, met on the schematic
     - 8.2818e-05 %, met on the schematic
     - 4.9094e-05 %, met on the schematic
     - 0.00015608 %, met on the schematic
     - 0.00012755 %, met on the schematic
     - 0.00037291 %, met on the schematic
     - 1.703e-05 %, met on the schematic
     - 0.00083018 %, met on the schematic
     - 4.8522e-05 %, met on the schematic
     - 0.00027106 %, met on the schematic
   * - startup_buffer_ripple
     - 1e-08 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 2e-08 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 2e-08 mV, met on the schematic
     - 1e-08 mV, met on the schematic
     - 0 mV, met on the schematic
     - 1e-08 mV, met on the schematic
   * - startup_buffer_ripple_late
     - 9.13e-06 mV, met on the schematic
     - 4.43e-06 mV, met on the schematic
     - 1.7e-07 mV, met on the schematic
     - 1.792e-05 mV, met on the schematic
     - 9.08e-06 mV, met on the schematic
     - 1.318e-05 mV, met on the schematic
     - 2.04e-06 mV, met on the schematic
     - 9.86e-06 mV, met on the schematic
     - 8.3e-07 mV, met on the schematic
     - 8.89e-06 mV, met on the schematic
   * - function_ripple
     - 1.4044e-05 %, met on the schematic
     - 2.1735e-05 %, met on the schematic
     - 8.8562e-06 %, met on the schematic
     - 1.0634e-05 %, met on the schematic
     - 2.906e-06 %, met on the schematic
     - 1.9471e-05 %, met on the schematic
     - 4.4784e-05 %, met on the schematic
     - 6.825e-06 %, met on the schematic
     - 4.4279e-06 %, met on the schematic
     - 3.0965e-05 %, met on the schematic
   * - buffer_track_ripple
     - 1.19e-06 mV, met on the schematic
     - 2.17e-06 mV, met on the schematic
     - 1.05e-06 mV, met on the schematic
     - 3.56e-06 mV, met on the schematic
     - 2.43e-06 mV, met on the schematic
     - 1.31e-06 mV, met on the schematic
     - 1.35e-06 mV, met on the schematic
     - 2.68e-06 mV, met on the schematic
     - 1.1e-06 mV, met on the schematic
     - 6.89e-06 mV, met on the schematic
   * - buffer_track
     - 0.03928 mV, met on the schematic
     - 0.10316 mV, met on the schematic
     - 0.098043 mV, met on the schematic
     - 0.067161 mV, met on the schematic
     - 0.1176 mV, met on the schematic
     - 0.051135 mV, met on the schematic
     - 0.10878 mV, met on the schematic
     - 0.1465 mV, met on the schematic
     - 0.091331 mV, met on the schematic
     - 0.12843 mV, met on the schematic
   * - startup_buffer
     - 0.03928 mV, met on the schematic
     - 0.10316 mV, met on the schematic
     - 0.06797 mV, met on the schematic
     - 0.030689 mV, met on the schematic
     - 0.1176 mV, met on the schematic
     - 0.051135 mV, met on the schematic
     - 0.078772 mV, met on the schematic
     - 0.11046 mV, met on the schematic
     - 0.091331 mV, met on the schematic
     - 0.089946 mV, met on the schematic
   * - startup_buffer_late
     - 0.03928 mV, met on the schematic
     - 0.10316 mV, met on the schematic
     - 0.06797 mV, met on the schematic
     - 0.030689 mV, met on the schematic
     - 0.1176 mV, met on the schematic
     - 0.051135 mV, met on the schematic
     - 0.078772 mV, met on the schematic
     - 0.11046 mV, met on the schematic
     - 0.091331 mV, met on the schematic
     - 0.089946 mV, met on the schematic
   * - x_excursion
     - 0.72764 V, met on the schematic
     - 0.74031 V, met on the schematic
     - 0.68624 V, met on the schematic
     - 0.75604 V, met on the schematic
     - 0.74253 V, met on the schematic
     - 0.7191 V, met on the schematic
     - 0.70775 V, met on the schematic
     - 0.78314 V, met on the schematic
     - 0.72519 V, met on the schematic
     - 0.73562 V, met on the schematic
   * - x_excursion_window
     - 0.78011 V, met on the schematic
     - 0.78011 V, met on the schematic
     - 0.78918 V, met on the schematic
     - 0.78918 V, met on the schematic
     - 0.83156 V, met on the schematic
     - 0.83156 V, met on the schematic
     - 0.8195 V, met on the schematic
     - 0.8195 V, met on the schematic
     - 0.80574 V, met on the schematic
     - 0.77171 V, met on the schematic
   * - edge_rise
     - 1.5422 %, met on the schematic
     - 1.3189 %, met on the schematic
     - 4.0525 %, met on the schematic
     - 2.1433 %, met on the schematic
     - 3.0258 %, met on the schematic
     - 1.5019 %, met on the schematic
     - 4.0115 %, met on the schematic
     - 2.3426 %, met on the schematic
     - 4.103 %, met on the schematic
     - 1.5912 %, met on the schematic
   * - edge_fall
     - -0.031308 %, met on the schematic
     - -0.039136 %, met on the schematic
     - -0.057325 %, met on the schematic
     - -0.062664 %, met on the schematic
     - -0.061692 %, met on the schematic
     - -0.050782 %, met on the schematic
     - -0.028518 %, met on the schematic
     - -0.026895 %, met on the schematic
     - -0.084204 %, met on the schematic
     - -0.017919 %, met on the schematic
   * - edge_z_low
     - 0.70432 V, met on the schematic
     - 0.70499 V, met on the schematic
     - 0.77394 V, met on the schematic
     - 0.77026 V, met on the schematic
     - 0.74237 V, met on the schematic
     - 0.73711 V, met on the schematic
     - 0.73991 V, met on the schematic
     - 0.73494 V, met on the schematic
     - 0.77717 V, met on the schematic
     - 0.69972 V, missed on the schematic
   * - edge_z_high
     - 0.99422 V, met on the schematic
     - 0.99424 V, met on the schematic
     - 0.99569 V, met on the schematic
     - 0.99555 V, met on the schematic
     - 0.99503 V, met on the schematic
     - 0.99486 V, met on the schematic
     - 0.99503 V, met on the schematic
     - 0.99486 V, met on the schematic
     - 0.99574 V, met on the schematic
     - 0.99415 V, met on the schematic
   * - edge_settle
     - 0.23613 us, met on the schematic
     - 0.23882 us, met on the schematic
     - 0.11416 us, met on the schematic
     - 0.20264 us, met on the schematic
     - 0.12515 us, met on the schematic
     - 0.21511 us, met on the schematic
     - 0.12824 us, met on the schematic
     - 0.22016 us, met on the schematic
     - 0.11753 us, met on the schematic
     - 0.23379 us, met on the schematic
   * - edge_x_excursion
     - 0.68873 V, met on the schematic
     - 0.69706 V, met on the schematic
     - 0.63214 V, met on the schematic
     - 0.70933 V, met on the schematic
     - 0.65238 V, met on the schematic
     - 0.67909 V, met on the schematic
     - 0.65652 V, met on the schematic
     - 0.7401 V, met on the schematic
     - 0.64773 V, met on the schematic
     - 0.69911 V, met on the schematic
   * - headroom
     - 72.125 mV, met on the schematic
     - 72.125 mV, met on the schematic
     - 59.657 mV, met on the schematic
     - 59.657 mV, met on the schematic
     - 54.389 mV, met on the schematic
     - 54.389 mV, met on the schematic
     - 54.531 mV, met on the schematic
     - 54.531 mV, met on the schematic
     - 40.269 mV, met on the schematic
     - 70.305 mV, met on the schematic
   * - headroom_window
     - 38.695 mV, met on the schematic
     - 38.695 mV, met on the schematic
     - 19.654 mV, met on the schematic
     - 19.654 mV, met on the schematic
     - 13.637 mV, met on the schematic
     - 13.637 mV, met on the schematic
     - 16.81 mV, met on the schematic
     - 16.81 mV, met on the schematic
     - 33.415 mV, met on the schematic
     - 30.919 mV, met on the schematic
   * - headroom_fvf_loop
     - 49.763 dB, met on the schematic
     - 49.763 dB, met on the schematic
     - 50.357 dB, met on the schematic
     - 50.357 dB, met on the schematic
     - 50.398 dB, met on the schematic
     - 50.398 dB, met on the schematic
     - 49.586 dB, met on the schematic
     - 49.586 dB, met on the schematic
     - 49.693 dB, met on the schematic
     - 50.395 dB, met on the schematic
   * - headroom_fvf_loop_window
     - 46.635 dB, met on the schematic
     - 46.635 dB, met on the schematic
     - 47.368 dB, met on the schematic
     - 47.368 dB, met on the schematic
     - 47.452 dB, met on the schematic
     - 47.452 dB, met on the schematic
     - 46.328 dB, met on the schematic
     - 46.328 dB, met on the schematic
     - 46.701 dB, met on the schematic
     - 47.31 dB, met on the schematic
   * - x_clamp_leak
     - 0.056314 nA, met on the schematic
     - 0.056314 nA, met on the schematic
     - 0.50529 nA, met on the schematic
     - 0.50529 nA, met on the schematic
     - 0.25033 nA, met on the schematic
     - 0.25033 nA, met on the schematic
     - 0.074417 nA, met on the schematic
     - 0.074417 nA, met on the schematic
     - 0.056307 nA, met on the schematic
     - 0.50539 nA, met on the schematic
   * - en_rise_threshold
     - 0.6074 VDD, met on the schematic
     - 0.6074 VDD, met on the schematic
     - 0.61479 VDD, met on the schematic
     - 0.61479 VDD, met on the schematic
     - 0.59142 VDD, met on the schematic
     - 0.59142 VDD, met on the schematic
     - 0.62856 VDD, met on the schematic
     - 0.62856 VDD, met on the schematic
     - 0.6074 VDD, met on the schematic
     - 0.61479 VDD, met on the schematic
   * - en_fall_threshold
     - 0.42719 VDD, met on the schematic
     - 0.42719 VDD, met on the schematic
     - 0.44636 VDD, met on the schematic
     - 0.44636 VDD, met on the schematic
     - 0.40452 VDD, met on the schematic
     - 0.40452 VDD, met on the schematic
     - 0.46779 VDD, met on the schematic
     - 0.46779 VDD, met on the schematic
     - 0.42719 VDD, met on the schematic
     - 0.44636 VDD, met on the schematic
   * - en_hysteresis
     - 193.39 mV, met on the schematic
     - 193.39 mV, met on the schematic
     - 163.47 mV, met on the schematic
     - 163.47 mV, met on the schematic
     - 214.77 mV, met on the schematic
     - 214.77 mV, met on the schematic
     - 141.22 mV, met on the schematic
     - 141.22 mV, met on the schematic
     - 193.39 mV, met on the schematic
     - 163.47 mV, met on the schematic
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
     - 78.353 mV, met on the schematic
   * - shunt_leak
     - 0.13032 nA, met on the schematic
     - 0.13032 nA, met on the schematic
     - 0.11795 nA, met on the schematic
     - 0.11795 nA, met on the schematic
     - 0.34002 nA, met on the schematic
     - 0.34002 nA, met on the schematic
     - 0.063523 nA, met on the schematic
     - 0.063523 nA, met on the schematic
     - 0.1266 nA, met on the schematic
     - 0.12208 nA, met on the schematic
   * - pm_shunt
     - 56.834 deg, met on the schematic
     - 56.209 deg, met on the schematic
     - 60.234 deg, met on the schematic
     - 63.032 deg, met on the schematic
     - 63.908 deg, met on the schematic
     - 57.458 deg, met on the schematic
     - 61.015 deg, met on the schematic
     - 69.258 deg, met on the schematic
     - 56.931 deg, met on the schematic
     - 61.93 deg, met on the schematic
   * - vc_ceiling
     - 104.39 mV, met on the schematic
     - 97.086 mV, met on the schematic
     - 44.724 mV, met on the schematic
     - 85.082 mV, met on the schematic
     - 45.666 mV, met on the schematic
     - 89.285 mV, met on the schematic
     - 60.329 mV, met on the schematic
     - 114.13 mV, met on the schematic
     - 42.606 mV, met on the schematic
     - 111.69 mV, met on the schematic
   * - pd_current
     - 0.022397 uA, met on the schematic
     - 0.020314 uA, met on the schematic
     - 0.011747 uA, met on the schematic
     - 0.22409 uA, met on the schematic
     - 0.010897 uA, met on the schematic
     - 0.023052 uA, met on the schematic
     - 0.012143 uA, met on the schematic
     - 0.60259 uA, met on the schematic
     - 0.01113 uA, met on the schematic
     - 0.31229 uA, met on the schematic
   * - pd_x_fall
     - 0.45371 V, met on the schematic
     - 0.4531 V, met on the schematic
     - 0.45088 V, met on the schematic
     - 0.45313 V, met on the schematic
     - 0.45077 V, met on the schematic
     - 0.45363 V, met on the schematic
     - 0.45097 V, met on the schematic
     - 0.45376 V, met on the schematic
     - 0.45064 V, met on the schematic
     - 0.45373 V, met on the schematic
   * - pd_en_open
     - 0.022475 uA, met on the schematic
     - 0.021293 uA, met on the schematic
     - 0.011689 uA, met on the schematic
     - 0.22415 uA, met on the schematic
     - 0.010851 uA, met on the schematic
     - 0.023051 uA, met on the schematic
     - 0.012141 uA, met on the schematic
     - 0.6026 uA, met on the schematic
     - 0.011151 uA, met on the schematic
     - 0.31227 uA, met on the schematic
   * - wake_lit
     - 1.9131 us, met on the schematic
     - 1.9497 us, met on the schematic
     - 2.0352 us, met on the schematic
     - 1.8802 us, met on the schematic
     - 2.2223 us, met on the schematic
     - 1.9005 us, met on the schematic
     - 2.0464 us, met on the schematic
     - 1.8618 us, met on the schematic
     - 2.138 us, met on the schematic
     - 1.7953 us, met on the schematic
   * - wake_dark
     - 2.199 us, met on the schematic
     - 2.199 us, met on the schematic
     - 2.1563 us, met on the schematic
     - 2.1713 us, met on the schematic
     - 2.217 us, met on the schematic
     - 2.1751 us, met on the schematic
     - 2.1646 us, met on the schematic
     - 2.1751 us, met on the schematic
     - 2.138 us, met on the schematic
     - 2.199 us, met on the schematic
   * - wake_x
     - 0.65303 V, met on the schematic
     - 0.6582 V, met on the schematic
     - 0.61103 V, met on the schematic
     - 0.68919 V, met on the schematic
     - 0.63908 V, met on the schematic
     - 0.63517 V, met on the schematic
     - 0.65397 V, met on the schematic
     - 0.73536 V, met on the schematic
     - 0.63668 V, met on the schematic
     - 0.675 V, met on the schematic
   * - wake_buffer
     - 0.039261 mV, met on the schematic
     - 0.10319 mV, met on the schematic
     - 0.097976 mV, met on the schematic
     - 0.06713 mV, met on the schematic
     - 0.1176 mV, met on the schematic
     - 0.05112 mV, met on the schematic
     - 0.10871 mV, met on the schematic
     - 0.14652 mV, met on the schematic
     - 0.09135 mV, met on the schematic
     - 0.12847 mV, met on the schematic
   * - bias_absent_x
     - 0.6505 V, met on the schematic
     - 0.66434 V, met on the schematic
     - 0.61996 V, met on the schematic
     - 0.69027 V, met on the schematic
     - 0.65387 V, met on the schematic
     - 0.635 V, met on the schematic
     - 0.66323 V, met on the schematic
     - 0.6891 V, met on the schematic
     - 0.64922 V, met on the schematic
     - 0.64419 V, met on the schematic
   * - bias_absent_settle
     - 1.3841 us, met on the schematic
     - 1.2824 us, met on the schematic
     - 1.0796 us, met on the schematic
     - 1.2621 us, met on the schematic
     - 1.0854 us, met on the schematic
     - 1.2936 us, met on the schematic
     - 1.0878 us, met on the schematic
     - 1.6534 us, met on the schematic
     - 1.0918 us, met on the schematic
     - 1.5468 us, met on the schematic
