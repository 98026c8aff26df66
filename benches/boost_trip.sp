sawlume slew-boost trip point against y
.include $ROOT/benches/conditions.spice

vdd vdd 0 {vdd}
xibias ibias 0 bench_ibias
vy y 0 dc 0.45
vx x 0 dc 0.45
vg g 0 dc 0.8
vd4 d4 0 dc 1.0
vz z 0 dc 0.85
vbst ibst 0 dc 0.7
vbuf ibuf 0 dc 0.7
xbias ibias g d4 z y ibst ibuf vdd 0 bias_mirrors
xfvf x y g g d4 ibias vdd 0 ccii_fvf

.control
save @m.xfvf.xmbo.msky130_fd_pr__pfet_01v8[id]
dc vx 0.35 0.8 0.0005
let boost = abs(@m.xfvf.xmbo.msky130_fd_pr__pfet_01v8[id])
meas dc x_trip when boost=100n cross=1
let trip_mv = 1e3 * (x_trip - 0.45)
let leak_pa = 1e12 * boost[200]
echo "trip_mv = $&trip_mv"
echo "leak_pa = $&leak_pa"
.endc
.end
