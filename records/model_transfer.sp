sawlume model alone, transfer over current and z voltage
.include $HEADER
.include $ROOT/benches/conditions.spice
.include $CARD

.control
pre_osdi $OSDI
.endc

vdd vdd 0 {vdd}
xibias ibias 0 bench_ibias
xy y 0 bench_y
xpd vdd pd bench_photodiode
iph vdd pd dc 10u
vxm pd x dc 0
xload zl vref 0 bench_load
vref vref 0 dc 1
vzm zl z dc 0
cadc z 0 1p
nmodel vdd 0 ibias x y z sawlume_fit

* a twin of the load gives its value at this corner
xtwin twin 0 0 bench_load
vtwin twin 0 dc 0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option reltol=1e-6 abstol=1e-13 vntol=1e-9

* made before the first analysis, so that they sit in the constants plot and outlive each one
let total = $CURRENTS * $VOLTAGES
let iphs = vector(total)
let ixs = vector(total)
let izs = vector(total)
let vzs = vector(total)
let zs = vector(total)
let rload = 0
let iset = 0
let vset = 0
let k = 0
let n = 0

op
let rload = -0.2 / i(vtwin)

foreach vz $Z_LIST
  let n = 0
  while n < $CURRENTS
    let iset = $LOW * exp(n / ($CURRENTS - 1) * ln($HIGH / $LOW))
    alter iph dc = $&iset
    let vset = $vz + iset * rload
    alter vref dc = $&vset
    op

    * one correction of the reference, so that z sits at the wanted voltage
    let vset = vset + $vz - v(z)
    alter vref dc = $&vset
    op
    let iphs[k] = iset
    let ixs[k] = i(vxm)
    let izs[k] = i(vzm)
    let vzs[k] = $vz
    let zs[k] = v(z)
    let k = k + 1
    let n = n + 1
  end
end

setplot new
let iph = const.iphs
let ix = const.ixs
let iz = const.izs
let vz = const.vzs
let z = const.zs
wrdata transfer.dat ix iz vz z
.endc
.end
