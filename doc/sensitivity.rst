Mismatch sensitivity
====================

Written by ``records/sensitivity.py`` (``make sensitivity``) from the run
below; do not edit. The sensitivity bench holds Ix at 10 uA and Z at
0.85 V at tt on the schematic, raises each MOSFET's threshold by 1 mV
through ``delvto`` in turn, and prints the change in Iz/Ix - 1. The kit's
mismatch is a threshold shift of each device alone, so each change is
scaled by that device's own threshold sigma and the products are summed
in quadrature. The sigma is the kit's ``delvto`` expression for the model
evaluated at the device's W and L for a unit mismatch draw, with the
matching constants ``sw_mm_vth0_*`` of the kit's global parameters. Poly
resistors and MIM capacitors also carry mismatch in the kit and are not
in this sum. The device list is taken from the schematic netlists, and a
device that the bench did not shift fails the record. Changes below
about 1e-8 %/mV are at the resolution of the solver.

Iz/Ix - 1 at the bias point reads 0.01682 %, and the expected
sigma of Iz/Ix - 1 at 10 uA is 1.18 %.

Command::

   signoff sim signoff/sawlume.toml sensitivity --corner tt --schematic --samples 0 -j 1 --out build/sensitivity

Kit files (under ``$PDK_ROOT``)::

   sky130A/libs.tech/combined/continuous/models_global.spice
   sky130A/libs.tech/combined/continuous/models_fet.spice

============  ======  =============  ========  ==============  =========  =========  =========
Cell          Device  Model          W/L (um)  Sigma Vth (mV)  %/mV       Sigma (%)  Share (%)
============  ======  =============  ========  ==============  =========  =========  =========
ccii_fvf      MS      nfet_01v8      80/5      0.163           4.37       0.712      36.4
ccii_zout     MZ      nfet_01v8      80/5      0.163           -4.32      0.705      35.7
bias_mirrors  MPF     pfet_01v8      144/6     0.199           2.2        0.438      13.8
bias_mirrors  MPZ     pfet_01v8      144/6     0.199           -2.2       0.438      13.8
boost_amp     MIP     pfet_01v8_lvt  20/1      2.435           -0.0138    0.0335     0.0807
boost_amp     MIN     pfet_01v8_lvt  20/1      2.435           0.0138     0.0335     0.0805
boost_amp     MN2     nfet_01v8      2/2       1.893           0.0149     0.0282     0.057
boost_amp     MN1     nfet_01v8      2/2       1.893           -0.0149    0.0281     0.0569
bias_mirrors  MCZ     pfet_01v8_lvt  120/3     0.574           -0.0205    0.0117     0.00989
bias_mirrors  MCF     pfet_01v8_lvt  120/3     0.574           0.0202     0.0116     0.00964
boost_amp     MP1     pfet_01v8_lvt  24/4      1.111           -0.00903   0.01       0.00724
boost_amp     MP2     pfet_01v8_lvt  24/4      1.111           0.00903    0.01       0.00723
boost_amp     MNC1    nfet_01v8      4/0.5     2.801           -0.000491  0.00137    0.000136
boost_amp     MNC2    nfet_01v8      4/0.5     2.801           0.000491   0.00137    0.000136
bias_mirrors  MNC     nfet_01v8      4/4       0.870           0.000981   0.000853   5.23e-05
bias_mirrors  MCB     pfet_01v8_lvt  20/4      1.218           0.000252   0.000307   6.76e-06
bias_mirrors  MNP     nfet_01v8      8/4       0.596           -0.000504  0.0003     6.48e-06
bias_mirrors  MPR     pfet_01v8      72/6      0.282           -0.000618  0.000174   2.17e-06
bias_mirrors  MNR     nfet_01v8      16/4      0.414           -0.000358  0.000148   1.58e-06
boost_amp     MB1     nfet_01v8      4/2       1.254           -8.26e-05  0.000104   7.7e-07
boost_amp     MB0     nfet_01v8      8/2       0.858           8.2e-05    7.03e-05   3.55e-07
bias_mirrors  MNCC    nfet_01v8_lvt  15/1      1.409           4.17e-05   5.88e-05   2.48e-07
boost_amp     MPB     pfet_01v8_lvt  24/4      1.111           -4.74e-05  5.27e-05   1.99e-07
boost_amp     MPT     pfet_01v8_lvt  48/4      0.786           4.42e-05   3.47e-05   8.65e-08
bias_mirrors  MNY     nfet_01v8      16/4      0.414           -6.88e-05  2.85e-05   5.84e-08
bias_mirrors  MNPC    nfet_01v8_lvt  30/1      0.996           -2.41e-05  2.4e-05    4.14e-08
ccii_zout     MC      nfet_01v8_lvt  200/0.5   0.546           -3.9e-05   2.13e-05   3.26e-08
bias_mirrors  MPD     pfet_01v8      144/6     0.199           -0.0001    1.99e-05   2.86e-08
bias_mirrors  MPS     pfet_01v8      72/6      0.282           6.88e-05   1.94e-05   2.7e-08
ccii_fvf      M1      nfet_01v8_lvt  240/1     0.352           3.35e-05   1.18e-05   1e-08
bias_mirrors  MNRC    nfet_01v8_lvt  60/1      0.704           -1.65e-05  1.16e-05   9.73e-09
ccii_fvf      MN4     nfet_01v8_lvt  240/1     0.352           -3.3e-05   1.16e-05   9.68e-09
bias_mirrors  MCR     pfet_01v8_lvt  60/3      0.812           -5.75e-06  4.67e-06   1.56e-09
bias_mirrors  MNYC    nfet_01v8_lvt  60/1      0.704           -3.35e-06  2.36e-06   4e-10
boost_amp     MBC     nfet_01v8      0.42/6    3.352           2.54e-07   8.51e-07   5.2e-11
boost_amp     MPB2    pfet_01v8_lvt  12/4      1.572           5.16e-07   8.11e-07   4.72e-11
boost_amp     MR      pfet_01v8_lvt  1/0.5     15.401          4.49e-08   6.91e-07   3.43e-11
bias_mirrors  MCS     pfet_01v8_lvt  60/3      0.812           6.8e-07    5.52e-07   2.19e-11
bias_mirrors  MCD     pfet_01v8_lvt  120/3     0.574           -8.95e-07  5.14e-07   1.89e-11
ccii_fvf      MBU     pfet_01v8_lvt  1/4       5.445           4.39e-08   2.39e-07   4.1e-12
ccii_fvf      MBK     nfet_01v8_lvt  2/0.5     5.456           4.33e-08   2.36e-07   4.01e-12
ccii_fvf      MBY     pfet_01v8_lvt  6/1       4.446           4.13e-08   1.83e-07   2.42e-12
ccii_fvf      MBD     pfet_01v8_lvt  2/4       3.850           4.25e-08   1.63e-07   1.92e-12
ccii_fvf      MBX     pfet_01v8_lvt  9/1       3.630           4.19e-08   1.52e-07   1.66e-12
ccii_fvf      MBO     pfet_01v8      12/0.5    2.391           4.33e-08   1.04e-07   7.71e-13
ccii_fvf      MBH     pfet_01v8      0.42/20   2.021           4.32e-08   8.73e-08   5.47e-13
ccii_fvf      MBT     pfet_01v8_lvt  12/4      1.572           4.41e-08   6.93e-08   3.45e-13
boost_amp     MB2     nfet_01v8      4/2       1.254           4.55e-08   5.7e-08    2.34e-13
boost_amp     MK      pfet_01v8_lvt  160/0.5   1.218           4.27e-08   5.2e-08    1.94e-13
buffer        M5      pfet_01v8_lvt  112/1     1.029           4.67e-08   4.8e-08    1.66e-13
ccii_fvf      MBS     nfet_01v8      3.2/4     0.988           4.69e-08   4.63e-08   1.54e-13
buffer        M4      pfet_01v8_lvt  32/4      0.963           4.53e-08   4.36e-08   1.37e-13
buffer        M3      pfet_01v8_lvt  32/4      0.963           4.49e-08   4.32e-08   1.34e-13
bias_mirrors  MCU     pfet_01v8_lvt  60/3      0.812           4.16e-08   3.37e-08   8.17e-14
ccii_fvf      MBE     nfet_01v8      32/1      0.610           4.6e-08    2.8e-08    5.64e-14
ccii_fvf      MBL     nfet_01v8      24/2      0.484           4.42e-08   2.14e-08   3.28e-14
ccii_fvf      MBM     nfet_01v8      24/2      0.484           4.16e-08   2.01e-08   2.91e-14
buffer        MT      nfet_01v8      40/2      0.373           4.48e-08   1.67e-08   2.01e-14
buffer        M1      nfet_01v8_lvt  128/2     0.341           4.65e-08   1.58e-08   1.8e-14
buffer        MB      nfet_01v8      40/2      0.373           4.14e-08   1.54e-08   1.71e-14
buffer        M2      nfet_01v8_lvt  128/2     0.341           4.43e-08   1.51e-08   1.64e-14
bias_mirrors  MPU     pfet_01v8      72/6      0.282           4.36e-08   1.23e-08   1.08e-14
buffer        M6      nfet_01v8      320/2     0.131           4.81e-08   6.31e-09   2.86e-15
total                                                                     1.18       100
============  ======  =============  ========  ==============  =========  =========  =========
