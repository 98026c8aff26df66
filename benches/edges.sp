sawlume whole circuit, laser turn-on and turn-off edges of three lengths
.include $ROOT/benches/conditions.spice
.include $ROOT/cells/sawlume_core.spice
.include $ROOT/cells/sawlume.spice

vdd vdd 0 {vdd}
xibias ibias 0 bench_ibias
xy y 0 bench_y
xpd vdd pd bench_photodiode
vxm pd x dc 0
xload zl vref 0 bench_load
vref vref 0 dc 1
vzm zl z dc 0
cadc out 0 2p
xdut vdd 0 ibias vdd x y z out sawlume

* 10 to 500 ua and back with 100 ns, 300 ns and 1 us edges, 6 us plateaus
iph vdd pd pwl(0 10u 4u 10u 4.1u 500u 10.1u 500u 10.2u 10u 16.2u 10u 16.5u 500u
+ 22.5u 500u 22.8u 10u 28.8u 10u 29.8u 500u 35.8u 500u 36.8u 10u 42.8u 10u)

.control
option reltol=1e-5 abstol=1e-13
save x z vxm#branch vzm#branch @iph[current]
tran 2n 42.8u 0 5n
let iph = @iph[current]
let ix = i(vxm)
let iz = i(vzm)
set wr_singlescale
set wr_vecnames
wrdata edges.dat iph ix iz v(x) v(z)
.endc
.end
