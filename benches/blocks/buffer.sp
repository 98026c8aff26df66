* buffer block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/buffer.spice

.param vdd=1.8
.temp 27

.param vin_dc=0.85 inj=0
.param vdd_start={vdd} iref_start=10u
.param in_t0=0.7 in_t1=1u in_v1=0.7 in_t2=1.1u in_v2=1.0 in_t3=4u in_v3=1.0 in_t4=4.1u in_v4=0.7

* supply and input stimulus
vdd vdd 0 dc {vdd} pwl(0 {vdd_start} 10u {vdd})
vin src 0 dc {vin_dc} pwl(0 {in_t0} {in_t1} {in_v1} {in_t2} {in_v2} {in_t3} {in_v3} {in_t4} {in_v4})

* z node source resistance, about 520 ohm
xrsrc src in 0 sky130_fd_pr__res_high_po W=1.41 L=1.05 mult=1 m=1

* ib from a pmos mirror, so it comes up with the supply
iref 0 nref dc 10u pwl(0 {iref_start} 10u 10u)
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
xnsink pref nref 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=1 m=1
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 mult=1 m=1
xpout ib pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 mult=1 m=1

vmeas vdd vdd_dut 0
xen vdd_dut enb pdn vdd_dut 0 enable
xdut in fb out ib enb pdn vdd_dut 0 buffer

* adc sampling load
cload out 0 2p

* feedback wire, broken only for the loop gain
vinj fb out dc 0 ac {1-inj}
iinj 0 out dc 0 ac {inj}

.control
set num_threads=1
save all @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* operating point
op
let op_ok = abs(v(out) - v(in)) lt 0.05
let idd_ua = i(vmeas)*1e6
let ib_v = v(ib)
print op_ok idd_ua ib_v

* tracking and saturation margins
dc vin 0.7 1.0 0.15
let track = abs(v(out) - v(in))*1000
let buf_mv = vecmax(track)
let tail_margin = v(xdut.tail) - @m.xdut.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let m1_margin = v(xdut.n2) - v(xdut.tail) - @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2_margin = v(xdut.n1) - v(xdut.tail) - @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_sat_v = vecmin(tail_margin)
let pair_sat_v = (vecmin(m1_margin) + vecmin(m2_margin) - abs(vecmin(m1_margin) - vecmin(m2_margin)))/2
print buf_mv tail_sat_v pair_sat_v

* loop gain by double injection
set pm_list = ""
set ugf_list = ""
foreach vin_point 0.7 0.85 1.0
  alterparam vin_dc=$vin_point
  alterparam inj=0
  reset
  ac dec 40 1k 1g
  let tv = -v(out)/v(fb)
  set voltage_run = $curplot
  alterparam inj=1
  reset
  ac dec 40 1k 1g
  let ti = (1 + i(vinj))/(-i(vinj))
  let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let ugf = 0
  let phase_ugf = -180
  meas ac ugf when loop_db=0
  meas ac phase_ugf find loop_deg at=ugf
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  set pm_list = "$pm_list $&pm"
  set ugf_list = "$ugf_list $&ugf_mhz"
end
compose pm_all values $pm_list
compose ugf_all values $ugf_list
let pm_deg = vecmin(pm_all)
let ugf_mhz = vecmin(ugf_all)
echo "pm by input (0.7, 0.85, 1.0 v):$pm_list"
echo "ugf by input, mhz:$ugf_list"
print pm_deg ugf_mhz

* 0.3 v step up and back down
alterparam vin_dc=0.7
alterparam inj=0
reset
tran 1n 8u 0 2n
meas tran out_high find v(out) at=3.99u
meas tran out_low find v(out) at=7.99u
let error_up = abs(v(out) - out_high)
let error_down = abs(v(out) - out_low)
meas tran settle_up when error_up=1m cross=last from=1u to=3.99u
meas tran settle_down when error_down=1m cross=last from=4u to=7.99u
let settle_up_ns = (settle_up - 1u)*1e9
let settle_down_ns = (settle_down - 4u)*1e9
let settle_ns = (settle_up_ns + settle_down_ns + abs(settle_up_ns - settle_down_ns))/2
print settle_up_ns settle_down_ns settle_ns

* power-up, input following the supply
alterparam vdd_start=0
alterparam iref_start=0
alterparam in_t0=0
alterparam in_t1=10u
alterparam in_v1=0.85
alterparam in_t2=11u
alterparam in_v2=0.85
alterparam in_t3=12u
alterparam in_v3=0.85
alterparam in_t4=13u
alterparam in_v4=0.85
reset
tran 5n 30u 0 20n
let error_rise = abs(v(out) - v(in))
meas tran ready_rise when error_rise=1m cross=last from=0 to=29.9u
let startup_us = ready_rise*1e6
print startup_us

* power-up, input held low until after the ramp
alterparam in_t1=12u
alterparam in_v1=0
alterparam in_t2=13u
alterparam in_t3=14u
alterparam in_t4=15u
reset
tran 5n 30u 0 20n
meas tran n2_held_low find v(xdut.n2) at=11.9u
meas tran out_held_low find v(out) at=11.9u
let error_held = abs(v(out) - v(in))
meas tran ready_held when error_held=1m cross=last from=13u to=29.9u
let release_ns = (ready_held - 13u)*1e9
print n2_held_low out_held_low release_ns

* full supply with every inner node starting at ground, first stage at the low rail
alterparam vdd_start={vdd}
alterparam iref_start=10u
alterparam in_t0=0.85
alterparam in_v1=0.85
reset
tran 2n 10u 0 5n uic
let error_rail = abs(v(out) - v(in))
meas tran ready_rail when error_rail=1m cross=last from=0 to=9.9u
let rail_ns = ready_rail*1e9
print rail_ns
.endc
.end
