sawlume z shorted to vss and released, at 10 and 500 ua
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

* bench switch from z to vss through 10 ohm, on from 2 to 5 us with 2 ns edges
vshort short 0 pwl(0 0 2u 0 2.002u {vdd} 5u {vdd} 5.002u 0)
xswitch z short tap 0 sky130_fd_pr__nfet_01v8 l=0.15 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029
rtap tap 0 10

.control
option reltol=1e-5 abstol=1e-12
save vdd z short xdut.xcore.vc vxm#branch vzm#branch
set wr_singlescale
set wr_vecnames
foreach current 10e-6 500e-6
  alter iph dc = $current
  tran 1n 9u 0 5n
  let ix = i(vxm)
  let iz = i(vzm)
  let vc = v(xdut.xcore.vc)
  let vshort = v(short)
  wrdata z_short_{$current}.dat v(vdd) vc iz ix vshort
end
.endc
.end
