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

Iz/Ix - 1 at the bias point reads 0.02166 %, and the expected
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
bias_mirrors  MNC     nfet_01v8      4/4       0.870           0.0011     0.000959   6.64e-05
bias_mirrors  MCB     pfet_01v8_lvt  20/4      1.218           0.000372   0.000452   1.48e-05
bias_mirrors  MNP     nfet_01v8      8/4       0.596           -0.000584  0.000348   8.73e-06
bias_mirrors  MPR     pfet_01v8      72/6      0.282           -0.00071   0.0002     2.89e-06
bias_mirrors  MNR     nfet_01v8      16/4      0.414           -0.000404  0.000167   2.02e-06
boost_amp     MB1     nfet_01v8      4/2       1.254           -8.26e-05  0.000104   7.75e-07
ccii_fvf      M1B     nfet_01v8_lvt  80/1      0.610           0.000131   8e-05      4.61e-07
boost_amp     MB0     nfet_01v8      8/2       0.858           8.19e-05   7.02e-05   3.55e-07
bias_mirrors  MNCC    nfet_01v8_lvt  15/1      1.409           4.63e-05   6.52e-05   3.06e-07
boost_amp     MPB     pfet_01v8_lvt  24/4      1.111           -4.75e-05  5.28e-05   2.01e-07
ccii_fvf      M1      nfet_01v8_lvt  160/1     0.431           -9.85e-05  4.25e-05   1.3e-07
boost_amp     MPT     pfet_01v8_lvt  48/4      0.786           4.41e-05   3.47e-05   8.68e-08
bias_mirrors  MNY     nfet_01v8      16/4      0.414           -6.83e-05  2.83e-05   5.78e-08
bias_mirrors  MNPC    nfet_01v8_lvt  30/1      0.996           -2.79e-05  2.78e-05   5.58e-08
ccii_zout     MC      nfet_01v8_lvt  200/0.5   0.546           -3.91e-05  2.13e-05   3.29e-08
bias_mirrors  MPD     pfet_01v8      144/6     0.199           -9.87e-05  1.97e-05   2.79e-08
bias_mirrors  MPS     pfet_01v8      72/6      0.282           6.82e-05   1.92e-05   2.66e-08
bias_mirrors  MNRC    nfet_01v8_lvt  60/1      0.704           -1.86e-05  1.31e-05   1.24e-08
ccii_fvf      MN4     nfet_01v8_lvt  240/1     0.352           -3.34e-05  1.17e-05   9.96e-09
bias_mirrors  MCR     pfet_01v8_lvt  120/3     0.574           -1.02e-05  5.88e-06   2.49e-09
ccii_fvf      MXB     nfet_01v8      5/0.15    5.985           5.19e-07   3.11e-06   6.96e-10
ccii_fvf      MHY     pfet_01v8_lvt  10/0.5    4.870           -6.03e-07  2.94e-06   6.22e-10
ccii_fvf      MHQ     nfet_01v8_lvt  16/0.5    1.929           1.38e-06   2.66e-06   5.11e-10
ccii_fvf      MHP     nfet_01v8_lvt  26/0.5    1.513           -1.69e-06  2.56e-06   4.71e-10
ccii_fvf      MHX     pfet_01v8_lvt  10/0.5    4.870           5.01e-07   2.44e-06   4.29e-10
bias_mirrors  MNYC    nfet_01v8_lvt  60/1      0.704           -3.41e-06  2.4e-06    4.16e-10
ccii_fvf      MHS     nfet_01v8      20/0.15   2.734           7.97e-07   2.18e-06   3.43e-10
enable        MIN1    nfet_01v8      0.5/0.15  44.157          -3.59e-08  1.59e-06   1.82e-10
ccii_fvf      MXC     nfet_01v8      5/0.15    5.985           1.69e-07   1.01e-06   7.36e-11
enable        MIN3    nfet_01v8      1/0.15    20.413          -4.38e-08  8.95e-07   5.78e-11
enable        MIN2    nfet_01v8      1/0.15    20.413          -4.3e-08   8.77e-07   5.55e-11
boost_amp     MPB2    pfet_01v8_lvt  12/4      1.572           4.41e-07   6.93e-07   3.47e-11
enable        MSP1    pfet_01v8_lvt  1/0.5     15.401          -4.25e-08  6.54e-07   3.08e-11
enable        MSP2    pfet_01v8_lvt  1/0.5     15.401          -4.25e-08  6.54e-07   3.08e-11
enable        MIP1    pfet_01v8      1/0.15    15.120          -4.2e-08   6.35e-07   2.91e-11
bias_mirrors  MCD     pfet_01v8_lvt  240/3     0.406           -1.47e-06  5.96e-07   2.56e-11
enable        MSNF    nfet_01v8      0.5/0.5   13.377          -4.39e-08  5.87e-07   2.49e-11
boost_amp     MBC     nfet_01v8      0.42/6    3.352           1.74e-07   5.83e-07   2.45e-11
bias_mirrors  MCS     pfet_01v8_lvt  120/3     0.574           9.33e-07   5.36e-07   2.07e-11
ccii_fvf      MHC     pfet_01v8      0.42/0.5  12.779          -4.08e-08  5.22e-07   1.96e-11
enable        MSPF    pfet_01v8      0.5/0.5   11.712          -4.25e-08  4.97e-07   1.78e-11
boost_amp     MR      pfet_01v8_lvt  2/0.5     10.890          -4.32e-08  4.71e-07   1.6e-11
ccii_fvf      MHM     nfet_01v8      2/0.15    11.208          -4.11e-08  4.61e-07   1.53e-11
enable        MIP2    pfet_01v8      2/0.15    10.692          -4.09e-08  4.37e-07   1.38e-11
enable        MIP3    pfet_01v8      2/0.15    10.692          -4.01e-08  4.29e-07   1.33e-11
ccii_fvf      MXN     nfet_01v8      1/4       2.073           -2.04e-07  4.23e-07   1.29e-11
buffer        MPN2    pfet_01v8      1/0.5     8.282           -4.25e-08  3.52e-07   8.92e-12
bias_mirrors  MVP     pfet_01v8      1/0.5     8.282           -4.13e-08  3.42e-07   8.43e-12
bias_mirrors  MVC     pfet_01v8      1/0.5     8.282           -3.72e-08  3.08e-07   6.83e-12
boost_amp     MIBC    nfet_01v8      1/0.5     7.146           -4.15e-08  2.96e-07   6.33e-12
boost_amp     MOC     nfet_01v8      1/0.5     7.146           -4.03e-08  2.88e-07   5.97e-12
bias_mirrors  MIC     nfet_01v8      1/0.5     7.146           -3.93e-08  2.81e-07   5.7e-12
buffer        MIBC    nfet_01v8      1/0.5     7.146           -3.85e-08  2.75e-07   5.46e-12
ccii_fvf      MXP     pfet_01v8      6/0.15    6.173           -4.08e-08  2.52e-07   4.59e-12
enable        MSN2    nfet_01v8      1.5/0.5   5.258           -3.95e-08  2.08e-07   3.11e-12
enable        MSN1    nfet_01v8      1.5/0.5   5.258           -3.93e-08  2.06e-07   3.07e-12
ccii_fvf      MXU2    pfet_01v8      0.42/15   2.333           -7.66e-08  1.79e-07   2.31e-12
buffer        MOC     nfet_01v8      2/0.5     4.312           -4.08e-08  1.76e-07   2.23e-12
ccii_fvf      MXU1    pfet_01v8      0.42/15   2.333           -5.6e-08   1.31e-07   1.23e-12
ccii_fvf      MHB     nfet_01v8      3.2/4     0.988           1.16e-07   1.15e-07   9.48e-13
ccii_fvf      MGC     nfet_01v8      1/0.5     7.146           -1.46e-08  1.04e-07   7.82e-13
bias_mirrors  MEN     nfet_01v8_lvt  10/0.5    2.440           -4e-08     9.75e-08   6.86e-13
enable        MPULL1  nfet_01v8      0.42/15   2.079           -4.25e-08  8.82e-08   5.62e-13
enable        MPULL2  nfet_01v8      0.42/15   2.079           -4.25e-08  8.82e-08   5.62e-13
ccii_fvf      MHT     pfet_01v8_lvt  48/4      0.786           -8.19e-08  6.44e-08   2.99e-13
boost_amp     MB2     nfet_01v8      4/2       1.254           -4.22e-08  5.29e-08   2.02e-13
buffer        M5      pfet_01v8_lvt  112/1     1.029           -4.28e-08  4.4e-08    1.4e-13
buffer        M4      pfet_01v8_lvt  32/4      0.963           -4.33e-08  4.17e-08   1.25e-13
buffer        M3      pfet_01v8_lvt  32/4      0.963           -4.1e-08   3.95e-08   1.12e-13
boost_amp     MK      pfet_01v8_lvt  320/0.5   0.861           -4.1e-08   3.53e-08   9e-14
ccii_fvf      MXCAP   pfet_01v8      10/10     0.586           -4.25e-08  2.49e-08   4.46e-14
bias_mirrors  MCU     pfet_01v8_lvt  120/3     0.574           -4.04e-08  2.32e-08   3.88e-14
buffer        MT      nfet_01v8      40/2      0.373           -4.12e-08  1.54e-08   1.7e-14
buffer        M2      nfet_01v8_lvt  128/2     0.341           -4.21e-08  1.43e-08   1.48e-14
buffer        MB      nfet_01v8      40/2      0.373           -3.65e-08  1.36e-08   1.34e-14
buffer        M1      nfet_01v8_lvt  128/2     0.341           -3.9e-08   1.33e-08   1.28e-14
bias_mirrors  MPU     pfet_01v8      72/6      0.282           -4.46e-08  1.26e-08   1.14e-14
ccii_fvf      MHD     pfet_01v8_lvt  2/4       3.850           1.6e-09    6.14e-09   2.72e-15
buffer        M6      nfet_01v8      320/2     0.131           -3.97e-08  5.21e-09   1.96e-15
total                                                                     1.18       100
============  ======  =============  ========  ==============  =========  =========  =========
