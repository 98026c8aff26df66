sawlume supply current with the photodiode dark
.include $ROOT/benches/conditions.spice
.include $ROOT/cells/sawlume_core.spice
.include $ROOT/cells/sawlume.spice

vdd vdd 0 pwl(0 0 1u {vdd})
xibias ibias 0 bench_ibias
xy y 0 bench_y
xpd vdd pd bench_photodiode
iph vdd pd dc 0
vxm pd x dc 0
xload zl vref 0 bench_load
vref vref 0 dc 1
vzm zl z dc 0
cadc out 0 2p
xdut vdd 0 ibias vdd x y z out sawlume

.control
save vdd#branch
tran 10n 30u 0 50n uic
meas tran idd_avg avg vdd#branch from=20u to=30u
let idd_ma = -1e3 * idd_avg
echo "idd_ma = $&idd_ma"
.endc
.end
