sawlume model alone, photocurrent steps across the range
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
iph vdd pd pwl($PWL)
vxm pd x dc 0
xload zl vref 0 bench_load
vref vref 0 dc 1
vzm zl z dc 0
cadc z 0 1p
nmodel vdd 0 ibias x y z sawlume_fit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option reltol=1e-6 abstol=1e-13 vntol=1e-9
save x z vxm#branch vzm#branch @iph[current]
tran $STEP $STOP 0 $STEP
let iph = @iph[current]
let ix = i(vxm)
let iz = i(vzm)
wrdata steps.dat iph ix iz v(x) v(z)
.endc
.end
