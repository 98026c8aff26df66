sawlume wake-up after 9 us of power-down, lit at 10 and 500 ua and dark
.include $ROOT/benches/conditions.spice
.include $ROOT/cells/sawlume_core.spice
.include $ROOT/cells/sawlume.spice

* supplies of the photodiodes and the ibias mirrors, and the en driver
vcathode cathode 0 {vdd}
vmirror mirror 0 {vdd}
vref vref 0 dc 1
ven drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 10u 0 10.001u {vdd})

* lit at 10 ua throughout
vdd_lit10 vdd_lit10 0 {vdd}
xibias_lit10 ibias_lit10 ref_lit10 mirror 0 bench_ibias_mirror
iref_lit10 ref_lit10 0 dc {i_bias}
xy_lit10 y_lit10 0 bench_y
xpd_lit10 cathode pd_lit10 bench_photodiode
iph_lit10 cathode pd_lit10 dc 10u
vxm_lit10 pd_lit10 x_lit10 dc 0
xload_lit10 zl_lit10 vref 0 bench_load
vzm_lit10 zl_lit10 z_lit10 dc 0
cadc_lit10 out_lit10 0 2p
ren_lit10 drive en_lit10 1k
xlit10 vdd_lit10 0 ibias_lit10 en_lit10 x_lit10 y_lit10 z_lit10 out_lit10 sawlume

* lit at 500 ua throughout
vdd_lit500 vdd_lit500 0 {vdd}
xibias_lit500 ibias_lit500 ref_lit500 mirror 0 bench_ibias_mirror
iref_lit500 ref_lit500 0 dc {i_bias}
xy_lit500 y_lit500 0 bench_y
xpd_lit500 cathode pd_lit500 bench_photodiode
iph_lit500 cathode pd_lit500 dc 500u
vxm_lit500 pd_lit500 x_lit500 dc 0
xload_lit500 zl_lit500 vref 0 bench_load
vzm_lit500 zl_lit500 z_lit500 dc 0
cadc_lit500 out_lit500 0 2p
ren_lit500 drive en_lit500 1k
xlit500 vdd_lit500 0 ibias_lit500 en_lit500 x_lit500 y_lit500 z_lit500 out_lit500 sawlume

* dark from 5 us, lit again at 10 ua 2 us after en rises
vdd_dark vdd_dark 0 {vdd}
xibias_dark ibias_dark ref_dark mirror 0 bench_ibias_mirror
iref_dark ref_dark 0 dc {i_bias}
xy_dark y_dark 0 bench_y
xpd_dark cathode pd_dark bench_photodiode
iph_dark cathode pd_dark pwl(0 10u 5u 10u 5.1u 0 12u 0 12.1u 10u)
vxm_dark pd_dark x_dark dc 0
xload_dark zl_dark vref 0 bench_load
vzm_dark zl_dark z_dark dc 0
cadc_dark out_dark 0 2p
ren_dark drive en_dark 1k
xdark vdd_dark 0 ibias_dark en_dark x_dark y_dark z_dark out_dark sawlume

.control
option reltol=1e-5 abstol=1e-13
save cathode drive
save x_lit10 z_lit10 out_lit10 vxm_lit10#branch vzm_lit10#branch @iph_lit10[current]
save x_lit500 z_lit500 out_lit500 vxm_lit500#branch vzm_lit500#branch @iph_lit500[current]
save x_dark z_dark out_dark vxm_dark#branch vzm_dark#branch @iph_dark[current]
tran 5n 40u 0 10n
set wr_singlescale
set wr_vecnames
let supply = v(cathode)
foreach copy lit10 lit500 dark
  * en timed at its driver, because the pin carries the trigger's few mV of kickback through 1 kohm
  let en = v(drive)
  let iph = @iph_{$copy}[current]
  let ix = i(vxm_{$copy})
  let iz = i(vzm_{$copy})
  let vx = v(x_{$copy})
  let vz = v(z_{$copy})
  let vout = v(out_{$copy})
  wrdata pd_wake_{$copy}.dat supply en iph ix iz vx vz vout
end
.endc
.end
