sawlume x to y offset at the pins, one mismatch sample
.include $ROOT/benches/conditions.spice
.include $ROOT/cells/sawlume_core.spice
.include $ROOT/cells/sawlume.spice

vdd vdd 0 {vdd}
xibias ibias 0 bench_ibias
xy y 0 bench_y
xpd vdd pd bench_photodiode
iph vdd pd dc 100u
vxm pd x dc 0
xload zl vref 0 bench_load
vref vref 0 dc 1
vzm zl z dc 0
cadc out 0 2p
xdut vdd 0 ibias vdd x y z out sawlume

* the y source's own level, for the y pin current
vyref yref 0 dc {y_bias}

.control
option reltol=1e-5 abstol=1e-13 vntol=1e-9
op
let vos_mv = 1e3 * (v(x) - v(y))
let y_input_na = 1e9 * (v(yref) - v(y)) / 10e3
echo "vos_mv = $&vos_mv"
echo "y_input_na = $&y_input_na"
.endc
.end
