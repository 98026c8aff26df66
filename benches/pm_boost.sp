sawlume gain-boost loop gain, broken at vc
.include $ROOT/benches/conditions.spice
.include $ROOT/benches/loop_sweep.spice

vdd vdd 0 {vdd}
xibias ibias 0 bench_ibias
xy y 0 bench_y
xpd vdd pd bench_photodiode
iph vdd pd dc 10u
vxm pd x dc 0
xload zl vref 0 bench_load
vref vref 0 dc 1
vzm zl z dc 0
cadc out 0 2p

* sawlume wired out here so that the boost output and the mc gate can be parted
xen vdd enb pdn vdd 0 enable
xfvf x y g gm gm x d4 iref enb pdn vdd 0 ccii_fvf
xzout gm d z loop_b 0 ccii_zout
xboost x d loop_a ibst enb vdd 0 boost_amp
xbias ibias iref g d4 z y ibst ibuf enb pdn vdd 0 bias_mirrors
xbuf z out out ibuf enb pdn vdd 0 buffer
vinj loop_b loop_a dc 0 ac 0
iinj 0 loop_a dc 0 ac 0
.end
