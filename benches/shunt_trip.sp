sawlume x shunt trip point and leakage against y
.include $ROOT/benches/conditions.spice

vdd vdd 0 {vdd}
xibias ibias 0 bench_ibias
vy y 0 dc {y_bias}
vdiff x y dc 0
vg g 0 dc 0.8
vgm gm 0 dc 0.8
vd4 d4 0 dc 1.0
vz z 0 dc 0.85
vbst ibst 0 dc 0.7
vbuf ibuf 0 dc 0.7
xen vdd enb pdn vdd 0 enable
xbias ibias iref g d4 z y ibst ibuf enb pdn vdd 0 bias_mirrors

* the shunt's output reaches x through vxs, which reads its sink current
vxs x xs dc 0
xfvf x y g gm gm xs d4 iref enb pdn vdd 0 ccii_fvf

.control
option reltol=1e-5 abstol=1e-14
save vxs#branch
dc vdiff -0.1 0.35 0.0005
let shunt = vxs#branch
let x_trip = -1
meas dc x_trip when shunt=1u cross=1
if x_trip < -0.05
  echo "shunt_trip: the shunt never sinks 1 uA from x"
  quit 1
end
let trip_mv = 1e3 * x_trip

* the shunt's current with x at y is taken from the photocurrent before it reaches ms
meas dc leak find shunt at=0
let leak_na = 1e9 * leak
echo "trip_mv = $&trip_mv"
echo "leak_na = $&leak_na"
.endc
.end
