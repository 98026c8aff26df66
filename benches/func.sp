sawlume whole circuit, photodiode stepped through its range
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

* 10 us plateaus with 100 ns edges, then laser turn-on and turn-off in one step with
* 10 ns edges, the fastest edge that the datasheet states
iph vdd pd pwl(0 10u 10u 10u 10.1u 50u 20u 50u 20.1u 200u 30u 200u 30.1u 500u
+ 40u 500u 40.1u 100u 50u 100u 50.1u 10u 60u 10u 60.01u 500u 70u 500u 70.01u 10u 80u 10u)

.control
option reltol=1e-5 abstol=1e-13
save x z out vxm#branch vzm#branch @iph[current]
tran 5n 80u 0 20n
let iph = @iph[current]
let ix = i(vxm)
let iz = i(vzm)
set wr_singlescale
set wr_vecnames
wrdata func.dat iph ix iz v(x) v(z) v(out)
.endc
.end
