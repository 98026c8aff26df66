sawlume transfer error over current and z voltage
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

* a twin of the load gives its value at this corner
xtwin twin 0 0 bench_load
vtwin twin 0 dc 0.2

.control
let errs = vector(18)
let fine = vector(18)
let zs = vector(18)
let ixs = vector(18)
let vzs = vector(18)
let signed = vector(18)
let k = 0
option reltol=1e-5 abstol=1e-13 vntol=1e-9
op
let rload = -0.2 / i(vtwin)
set load_ohm = "$&rload"
foreach ix 10e-6 20e-6 50e-6 100e-6 200e-6 500e-6
  foreach vz 0.7 0.85 1.0
    alter iph dc = $ix
    let vset = $vz + $ix * $load_ohm
    alter vref dc = $&vset
    option reltol=1e-5
    op
    let errs[k] = abs(i(vzm) / i(vxm) - 1)
    let zs[k] = v(z)
    let ixs[k] = i(vxm)
    let vzs[k] = $vz
    let signed[k] = i(vzm) / i(vxm) - 1
    option reltol=1e-6
    op
    let fine[k] = abs(i(vzm) / i(vxm) - 1)
    let k = k + 1
  end
end
let err_pct = 100 * vecmax(errs)
let tolerance_pct = 100 * vecmax(abs(errs - fine))
let z_min_v = vecmin(zs)
let z_max_v = vecmax(zs)
echo "err_pct = $&err_pct"
echo "tolerance_pct = $&tolerance_pct"
echo "z_min_v = $&z_min_v"
echo "z_max_v = $&z_max_v"

* the points at reltol 1e-5, in a plot of their own so that ix is the scale
set wr_singlescale
set wr_vecnames
setplot new
let ix = const.ixs
let vz = const.vzs
let z = const.zs
let err = const.signed
wrdata xfer.dat vz z err
.endc
.end
