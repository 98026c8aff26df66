sawlume random transfer error at 10 ua, one mismatch sample
.include $ROOT/benches/conditions.spice
.include $ROOT/cells/sawlume_core.spice
.include $ROOT/cells/sawlume.spice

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
xdut vdd 0 ibias vdd x y z out sawlume

xtwin twin 0 0 bench_load
vtwin twin 0 dc 0.2

.control
option reltol=1e-5 abstol=1e-13 vntol=1e-9
op
let rload = -0.2 / i(vtwin)
let vset = 0.85 + 10e-6 * rload
alter vref dc = $&vset
op
let err_pct = 100 * (i(vzm) / i(vxm) - 1)
let z_v = v(z)
echo "err_pct = $&err_pct"
echo "z_v = $&z_v"
.endc
.end
