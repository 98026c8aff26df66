sawlume en input thresholds, en ramped up and back down
.include $ROOT/benches/conditions.spice

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ven drive 0 pwl(0 0 10u {vdd} 20u 0)
rdrive drive en 1k
xen en enb pdn vdd 0 enable
cload enb 0 20f

.control
tran 2n 20u
meas tran rise_at when v(enb)=v(mid) fall=1
meas tran fall_at when v(enb)=v(mid) rise=1
meas tran en_pin find i(ven) at=10u
let supply = vecmax(v(vdd))
let en_rise_v = rise_at / 10u * supply
let en_fall_v = (20u - fall_at) / 10u * supply
let en_rise_frac = en_rise_v / supply
let en_fall_frac = en_fall_v / supply
let hysteresis_mv = 1e3 * (en_rise_v - en_fall_v)
echo "en_rise_v = $&en_rise_v"
echo "en_fall_v = $&en_fall_v"
echo "en_rise_frac = $&en_rise_frac"
echo "en_fall_frac = $&en_fall_frac"
echo "hysteresis_mv = $&hysteresis_mv"

* current that the pull-down takes from the en driver, en at vdd
let en_pin_ua = -1e6 * en_pin
echo "en_pin_ua = $&en_pin_ua"
.endc
.end
