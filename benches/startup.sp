sawlume power-up, with the bias on time and 5 us late
.include $ROOT/benches/conditions.spice
.include $ROOT/cells/sawlume_core.spice
.include $ROOT/cells/sawlume.spice

* supply ramps over 10 us, the laser driver lights the photodiode at its end
vdd vdd 0 pwl(0 0 10u {vdd})

* bias on time
ibias 0 ibias pwl(0 0 10u {i_bias})
rbias ibias 0 10meg
cbias ibias 0 1p
xy y 0 bench_y
xpd vdd pd bench_photodiode
iph vdd pd pwl(0 0 10u 0 10.1u 10u)
vxm pd x dc 0
xload zl vref 0 bench_load
vref vref 0 pwl(0 0 10u 1)
vzm zl z dc 0
cadc out 0 2p
xdut vdd 0 ibias vdd x y z out sawlume

* bias 5 us late
ibias_late 0 ibias_late pwl(0 0 15u 0 15.1u {i_bias})
rbias_late ibias_late 0 10meg
cbias_late ibias_late 0 1p
xy_late y_late 0 bench_y
xpd_late vdd pd_late bench_photodiode
iph_late vdd pd_late pwl(0 0 10u 0 10.1u 10u)
vxm_late pd_late x_late dc 0
xload_late zl_late vref 0 bench_load
vzm_late zl_late z_late dc 0
cadc_late out_late 0 2p
xlate vdd 0 ibias_late vdd x_late y_late z_late out_late sawlume

.control
option reltol=1e-5 abstol=1e-13
save vdd x z out x_late z_late out_late vxm#branch vzm#branch vxm_late#branch vzm_late#branch
tran 5n 40u 0 20n uic
set wr_singlescale
set wr_vecnames
let ix = i(vxm)
let iz = i(vzm)
let vx = v(x)
let vz = v(z)
let vout = v(out)
wrdata startup.dat v(vdd) ix iz vx vz vout
let ix = i(vxm_late)
let iz = i(vzm_late)
let vx = v(x_late)
let vz = v(z_late)
let vout = v(out_late)
wrdata startup_late.dat v(vdd) ix iz vx vz vout
.endc
.end
