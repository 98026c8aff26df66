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
boost_amp     MNC2    nfet_01v8      4/0.5     2.801           0.00049    0.00137    0.000136
bias_mirrors  MNC     nfet_01v8      4/4       0.870           0.000981   0.000853   5.23e-05
bias_mirrors  MCB     pfet_01v8_lvt  20/4      1.218           0.000252   0.000307   6.76e-06
bias_mirrors  MNP     nfet_01v8      8/4       0.596           -0.000504  0.000301   6.48e-06
bias_mirrors  MPR     pfet_01v8      72/6      0.282           -0.000618  0.000174   2.17e-06
bias_mirrors  MNR     nfet_01v8      16/4      0.414           -0.000358  0.000148   1.58e-06
boost_amp     MB1     nfet_01v8      4/2       1.254           -8.26e-05  0.000104   7.71e-07
boost_amp     MB0     nfet_01v8      8/2       0.858           8.19e-05   7.02e-05   3.54e-07
bias_mirrors  MNCC    nfet_01v8_lvt  15/1      1.409           4.17e-05   5.87e-05   2.48e-07
boost_amp     MPB     pfet_01v8_lvt  24/4      1.111           -4.75e-05  5.28e-05   2e-07
boost_amp     MPT     pfet_01v8_lvt  48/4      0.786           4.41e-05   3.47e-05   8.63e-08
bias_mirrors  MNY     nfet_01v8      16/4      0.414           -6.89e-05  2.85e-05   5.85e-08
bias_mirrors  MNPC    nfet_01v8_lvt  30/1      0.996           -2.42e-05  2.41e-05   4.16e-08
ccii_zout     MC      nfet_01v8_lvt  200/0.5   0.546           -3.91e-05  2.13e-05   3.27e-08
bias_mirrors  MPD     pfet_01v8      144/6     0.199           -0.0001    2e-05      2.86e-08
bias_mirrors  MPS     pfet_01v8      72/6      0.282           6.88e-05   1.94e-05   2.7e-08
ccii_fvf      M1      nfet_01v8_lvt  240/1     0.352           3.35e-05   1.18e-05   9.97e-09
bias_mirrors  MNRC    nfet_01v8_lvt  60/1      0.704           -1.66e-05  1.17e-05   9.8e-09
ccii_fvf      MN4     nfet_01v8_lvt  240/1     0.352           -3.3e-05   1.16e-05   9.71e-09
bias_mirrors  MCR     pfet_01v8_lvt  60/3      0.812           -5.81e-06  4.72e-06   1.6e-09
bias_mirrors  MNYC    nfet_01v8_lvt  60/1      0.704           -3.42e-06  2.41e-06   4.16e-10
boost_amp     MPB2    pfet_01v8_lvt  12/4      1.572           4.5e-07    7.07e-07   3.59e-11
boost_amp     MBC     nfet_01v8      0.42/6    3.352           1.96e-07   6.56e-07   3.09e-11
bias_mirrors  MCD     pfet_01v8_lvt  120/3     0.574           -9.56e-07  5.49e-07   2.16e-11
bias_mirrors  MCS     pfet_01v8_lvt  60/3      0.812           6.23e-07   5.06e-07   1.84e-11
boost_amp     MR      pfet_01v8_lvt  2/0.5     10.890          -1.85e-08  2.01e-07   2.9e-12
ccii_fvf      MBU     pfet_01v8_lvt  1/4       5.445           -1.67e-08  9.09e-08   5.94e-13
ccii_fvf      MBY     pfet_01v8_lvt  6/1       4.446           -1.99e-08  8.86e-08   5.64e-13
ccii_fvf      MBK     nfet_01v8_lvt  2/0.5     5.456           -1.62e-08  8.82e-08   5.59e-13
ccii_fvf      MBD     pfet_01v8_lvt  2/4       3.850           -1.87e-08  7.22e-08   3.74e-13
ccii_fvf      MBX     pfet_01v8_lvt  9/1       3.630           -1.88e-08  6.84e-08   3.36e-13
ccii_fvf      MBO     pfet_01v8      12/0.5    2.391           -1.83e-08  4.37e-08   1.37e-13
ccii_fvf      MBH     pfet_01v8      0.42/20   2.021           -1.6e-08   3.23e-08   7.47e-14
ccii_fvf      MBT     pfet_01v8_lvt  12/4      1.572           -1.7e-08   2.67e-08   5.11e-14
ccii_fvf      MBS     nfet_01v8      3.2/4     0.988           -1.89e-08  1.87e-08   2.51e-14
boost_amp     MB2     nfet_01v8      4/2       1.254           -1.47e-08  1.85e-08   2.45e-14
bias_mirrors  MCU     pfet_01v8_lvt  60/3      0.812           -2.1e-08   1.7e-08    2.08e-14
buffer        M4      pfet_01v8_lvt  32/4      0.963           -1.66e-08  1.6e-08    1.84e-14
buffer        M5      pfet_01v8_lvt  112/1     1.029           -1.53e-08  1.57e-08   1.78e-14
buffer        M3      pfet_01v8_lvt  32/4      0.963           -1.59e-08  1.53e-08   1.67e-14
boost_amp     MK      pfet_01v8_lvt  320/0.5   0.861           -1.54e-08  1.32e-08   1.26e-14
ccii_fvf      MBE     nfet_01v8      32/1      0.610           -1.93e-08  1.17e-08   9.9e-15
ccii_fvf      MBL     nfet_01v8      24/2      0.484           -1.77e-08  8.55e-09   5.24e-15
ccii_fvf      MBM     nfet_01v8      24/2      0.484           -1.7e-08   8.24e-09   4.87e-15
buffer        M1      nfet_01v8_lvt  128/2     0.341           -2.23e-08  7.59e-09   4.14e-15
buffer        MB      nfet_01v8      40/2      0.373           -1.81e-08  6.77e-09   3.29e-15
buffer        MT      nfet_01v8      40/2      0.373           -1.64e-08  6.13e-09   2.7e-15
buffer        M2      nfet_01v8_lvt  128/2     0.341           -1.7e-08   5.78e-09   2.4e-15
bias_mirrors  MPU     pfet_01v8      72/6      0.282           -1.75e-08  4.94e-09   1.75e-15
buffer        M6      nfet_01v8      320/2     0.131           -2.12e-08  2.77e-09   5.53e-16
total                                                                     1.18       100
============  ======  =============  ========  ==============  =========  =========  =========
