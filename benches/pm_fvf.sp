sawlume fvf loop gain, broken at the ms gate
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

* sawlume wired out here so that gm and gs can be parted; mz sits on gm as in the core
xen vdd enb pdn vdd 0 enable
xfvf x y g loop_b loop_a x d4 iref enb pdn vdd 0 ccii_fvf
xzout loop_a d z vc 0 ccii_zout
xboost x d vc ibst enb vdd 0 boost_amp
xbias ibias iref g d4 z y ibst ibuf enb pdn vdd 0 bias_mirrors
xbuf z out out ibuf enb pdn vdd 0 buffer
vinj loop_b loop_a dc 0 ac 0
iinj 0 loop_a dc 0 ac 0
.end
