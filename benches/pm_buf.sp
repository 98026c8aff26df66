sawlume buffer loop gain, broken in the feedback wire
.include $ROOT/benches/conditions.spice
.include $ROOT/cells/sawlume_core.spice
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
cadc loop_a 0 2p

* sawlume wired out here so that out and fb can be parted
xcore vdd 0 ibias vdd x y z ibuf enb pdn sawlume_core
xbuf z loop_b loop_a ibuf enb pdn vdd 0 buffer
vinj loop_b loop_a dc 0 ac 0
iinj 0 loop_a dc 0 ac 0
.end
