sawlume random transfer error over the range, with a two-point trim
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
let ix = vector(3)
let iz = vector(3)
let k = 0
op
let rload = -0.2 / i(vtwin)
set load_ohm = "$&rload"
foreach current 10e-6 100e-6 500e-6
  alter iph dc = $current
  let vset = 0.85 + $current * $load_ohm
  alter vref dc = $&vset
  op
  let ix[k] = i(vxm)
  let iz[k] = i(vzm)
  let k = k + 1
end

let err_10_pct = 100 * (iz[0] / ix[0] - 1)
let err_100_pct = 100 * (iz[1] / ix[1] - 1)
let err_500_pct = 100 * (iz[2] / ix[2] - 1)

* two-point fit iz = gain * ix + offset through 10 and 500 ua
let gain = (iz[2] - iz[0]) / (ix[2] - ix[0])
let offset = iz[0] - gain * ix[0]
let offset_na = 1e9 * offset
let gain_err_pct = 100 * (gain - 1)
let trimmed_100_pct = 100 * ((iz[1] - offset) / gain / ix[1] - 1)
echo "err_10_pct = $&err_10_pct"
echo "err_100_pct = $&err_100_pct"
echo "err_500_pct = $&err_500_pct"
echo "offset_na = $&offset_na"
echo "gain_err_pct = $&gain_err_pct"
echo "trimmed_100_pct = $&trimmed_100_pct"
.endc
.end
