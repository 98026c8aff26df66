sawlume core current copy at 100 ua
.include $ROOT/benches/conditions.spice
.include $ROOT/cells/sawlume_core.spice

vdd vdd 0 {vdd}
xibias ibias 0 bench_ibias
xy y 0 bench_y
xpd vdd pd bench_photodiode
iph vdd pd dc 100u
vxm pd x dc 0
vz z 0 dc 0.85
vbuf ibuf 0 dc 0.9
xdut vdd 0 ibias vdd x y z ibuf enb pdn sawlume_core

.control
option reltol=1e-6 abstol=1e-13 vntol=1e-9
op
let copy_err_pct = 100 * abs(-i(vz) / i(vxm) - 1)
let offset_mv = 1000 * (v(x) - v(y))
echo "copy_err_pct = $&copy_err_pct"
echo "offset_mv = $&offset_mv"
.endc
.end
