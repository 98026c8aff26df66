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

Iz/Ix - 1 at the bias point reads 0.0217 %, and the expected
sigma of Iz/Ix - 1 at 10 uA is 1.18 %.

Command::

   signoff sim signoff/sawlume.toml sensitivity --corner tt --schematic --samples 0 -j 1 --out build/sensitivity

Kit files (under ``$PDK_ROOT``)::

   sky130A/libs.tech/combined/continuous/models_global.spice
   sky130A/libs.tech/combined/continuous/models_fet.spice

============  ======  =============  ========  ==============  =========  =========  =========
Cell          Device  Model          W/L (um)  Sigma Vth (mV)  %/mV       Sigma (%)  Share (%)
============  ======  =============  ========  ==============  =========  =========  =========
ccii_fvf      MS      nfet_01v8      80/5      0.163           4.37       0.712      36.6
ccii_zout     MZ      nfet_01v8      80/5      0.163           -4.32      0.705      35.9
bias_mirrors  MPF     pfet_01v8      144/6     0.199           2.18       0.435      13.6
bias_mirrors  MPZ     pfet_01v8      144/6     0.199           -2.18      0.435      13.6
boost_amp     MIP     pfet_01v8_lvt  20/1      2.435           -0.0138    0.0335     0.081
boost_amp     MIN     pfet_01v8_lvt  20/1      2.435           0.0137     0.0335     0.0808
boost_amp     MN2     nfet_01v8      2/2       1.893           0.0149     0.0282     0.0572
boost_amp     MN1     nfet_01v8      2/2       1.893           -0.0149    0.0281     0.0571
bias_mirrors  MCZ     pfet_01v8_lvt  240/3     0.406           -0.0313    0.0127     0.0116
bias_mirrors  MCF     pfet_01v8_lvt  240/3     0.406           0.0309     0.0125     0.0114
boost_amp     MP1     pfet_01v8_lvt  24/4      1.111           -0.00903   0.01       0.00726
boost_amp     MP2     pfet_01v8_lvt  24/4      1.111           0.00902    0.01       0.00726
boost_amp     MNC1    nfet_01v8      4/0.5     2.801           -0.00049   0.00137    0.000136
boost_amp     MNC2    nfet_01v8      4/0.5     2.801           0.00049    0.00137    0.000136
bias_mirrors  MNC     nfet_01v8      4/4       0.870           0.0011     0.000959   6.63e-05
bias_mirrors  MCB     pfet_01v8_lvt  20/4      1.218           0.000372   0.000452   1.48e-05
bias_mirrors  MNP     nfet_01v8      8/4       0.596           -0.000584  0.000348   8.73e-06
bias_mirrors  MPR     pfet_01v8      72/6      0.282           -0.00071   0.0002     2.89e-06
bias_mirrors  MNR     nfet_01v8      16/4      0.414           -0.000404  0.000167   2.02e-06
boost_amp     MB1     nfet_01v8      4/2       1.254           -8.26e-05  0.000104   7.75e-07
ccii_fvf      M1B     nfet_01v8_lvt  80/1      0.610           0.000131   8e-05      4.61e-07
boost_amp     MB0     nfet_01v8      8/2       0.858           8.19e-05   7.02e-05   3.55e-07
bias_mirrors  MNCC    nfet_01v8_lvt  15/1      1.409           4.63e-05   6.52e-05   3.06e-07
boost_amp     MPB     pfet_01v8_lvt  24/4      1.111           -4.75e-05  5.28e-05   2.01e-07
ccii_fvf      M1      nfet_01v8_lvt  160/1     0.431           -9.84e-05  4.25e-05   1.3e-07
boost_amp     MPT     pfet_01v8_lvt  48/4      0.786           4.41e-05   3.47e-05   8.68e-08
bias_mirrors  MNY     nfet_01v8      16/4      0.414           -6.81e-05  2.82e-05   5.75e-08
bias_mirrors  MNPC    nfet_01v8_lvt  30/1      0.996           -2.79e-05  2.78e-05   5.59e-08
ccii_zout     MC      nfet_01v8_lvt  200/0.5   0.546           -3.91e-05  2.13e-05   3.29e-08
bias_mirrors  MPD     pfet_01v8      144/6     0.199           -9.86e-05  1.96e-05   2.78e-08
bias_mirrors  MPS     pfet_01v8      72/6      0.282           6.82e-05   1.92e-05   2.66e-08
bias_mirrors  MNRC    nfet_01v8_lvt  60/1      0.704           -1.86e-05  1.31e-05   1.24e-08
ccii_fvf      MN4     nfet_01v8_lvt  240/1     0.352           -3.35e-05  1.18e-05   1e-08
bias_mirrors  MCR     pfet_01v8_lvt  120/3     0.574           -1.02e-05  5.88e-06   2.49e-09
ccii_fvf      MHY     pfet_01v8_lvt  10/0.5    4.870           -8.18e-07  3.98e-06   1.14e-09
ccii_fvf      MHQ     nfet_01v8_lvt  8/0.5     2.728           1.36e-06   3.71e-06   9.93e-10
ccii_fvf      MHP     nfet_01v8_lvt  13/0.5    2.140           -1.68e-06  3.59e-06   9.29e-10
ccii_fvf      MHX     pfet_01v8_lvt  10/0.5    4.870           6.93e-07   3.37e-06   8.21e-10
bias_mirrors  MNYC    nfet_01v8_lvt  60/1      0.704           -3.41e-06  2.4e-06    4.15e-10
ccii_fvf      MHS     nfet_01v8      20/0.15   2.734           8.25e-07   2.26e-06   3.67e-10
ccii_fvf      MHM     nfet_01v8      1/0.15    20.413          -4.43e-08  9.04e-07   5.89e-11
boost_amp     MPB2    pfet_01v8_lvt  12/4      1.572           4.37e-07   6.86e-07   3.4e-11
bias_mirrors  MCD     pfet_01v8_lvt  240/3     0.406           -1.48e-06  5.99e-07   2.59e-11
boost_amp     MBC     nfet_01v8      0.42/6    3.352           1.7e-07    5.68e-07   2.33e-11
bias_mirrors  MCS     pfet_01v8_lvt  120/3     0.574           9.29e-07   5.33e-07   2.05e-11
boost_amp     MR      pfet_01v8_lvt  2/0.5     10.890          -4.41e-08  4.8e-07    1.66e-11
ccii_fvf      MHB     nfet_01v8      3.2/4     0.988           1.38e-07   1.37e-07   1.35e-12
ccii_fvf      MHT     pfet_01v8_lvt  24/4      1.111           -9.17e-08  1.02e-07   7.49e-13
boost_amp     MB2     nfet_01v8      4/2       1.254           -4.36e-08  5.47e-08   2.16e-13
buffer        M5      pfet_01v8_lvt  112/1     1.029           -4.33e-08  4.45e-08   1.43e-13
buffer        M3      pfet_01v8_lvt  32/4      0.963           -4.42e-08  4.25e-08   1.31e-13
ccii_fvf      MHD     pfet_01v8_lvt  2/4       3.850           1.1e-08    4.22e-08   1.29e-13
boost_amp     MK      pfet_01v8_lvt  320/0.5   0.861           -4.72e-08  4.07e-08   1.19e-13
buffer        M4      pfet_01v8_lvt  32/4      0.963           -4.19e-08  4.03e-08   1.17e-13
bias_mirrors  MCU     pfet_01v8_lvt  120/3     0.574           -4.41e-08  2.53e-08   4.62e-14
buffer        MT      nfet_01v8      40/2      0.373           -4.55e-08  1.7e-08    2.07e-14
buffer        MB      nfet_01v8      40/2      0.373           -4.38e-08  1.63e-08   1.92e-14
buffer        M1      nfet_01v8_lvt  128/2     0.341           -4.45e-08  1.52e-08   1.66e-14
buffer        M2      nfet_01v8_lvt  128/2     0.341           -4.41e-08  1.5e-08    1.63e-14
bias_mirrors  MPU     pfet_01v8      72/6      0.282           -4.31e-08  1.21e-08   1.06e-14
buffer        M6      nfet_01v8      320/2     0.131           -4.38e-08  5.74e-09   2.38e-15
total                                                                     1.18       100
============  ======  =============  ========  ==============  =========  =========  =========
