sawlume power-down from 500 ua lit, with fast and slow en edges and with en left open
.include $ROOT/benches/conditions.spice
.include $ROOT/cells/sawlume_core.spice
.include $ROOT/cells/sawlume.spice

* photodiode cathodes and the ibias mirrors have supplies of their own
vcathode cathode 0 {vdd}
vmirror mirror 0 {vdd}
vref vref 0 dc 1
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* en falls at 2 us in 1 ns
vdd_fast vdd_fast 0 {vdd}
xibias_fast ibias_src_fast ref_fast mirror 0 bench_ibias_mirror
iref_fast ref_fast 0 dc {i_bias}
vbm_fast ibias_src_fast ibias_fast dc 0
xy_fast y_fast 0 bench_y
xpd_fast cathode pd_fast bench_photodiode
iph_fast cathode pd_fast dc 500u
vxm_fast pd_fast x_fast dc 0
xload_fast zl_fast vref 0 bench_load
vzm_fast zl_fast z_fast dc 0
cadc_fast out_fast 0 2p
ven_fast drive_fast 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
ren_fast drive_fast en_fast 1k
xfast vdd_fast 0 ibias_fast en_fast x_fast y_fast z_fast out_fast sawlume

* en falls at 2 us in 1 us
vdd_slow vdd_slow 0 {vdd}
xibias_slow ibias_src_slow ref_slow mirror 0 bench_ibias_mirror
iref_slow ref_slow 0 dc {i_bias}
vbm_slow ibias_src_slow ibias_slow dc 0
xy_slow y_slow 0 bench_y
xpd_slow cathode pd_slow bench_photodiode
iph_slow cathode pd_slow dc 500u
vxm_slow pd_slow x_slow dc 0
xload_slow zl_slow vref 0 bench_load
vzm_slow zl_slow z_slow dc 0
cadc_slow out_slow 0 2p
ven_slow drive_slow 0 pwl(0 {vdd} 2u {vdd} 3u 0)
ren_slow drive_slow en_slow 1k
xslow vdd_slow 0 ibias_slow en_slow x_slow y_slow z_slow out_slow sawlume

* en driver disconnected at 2 us, so that only the pin's own pull-down acts
vdd_open vdd_open 0 {vdd}
xibias_open ibias_src_open ref_open mirror 0 bench_ibias_mirror
iref_open ref_open 0 dc {i_bias}
vbm_open ibias_src_open ibias_open dc 0
xy_open y_open 0 bench_y
xpd_open cathode pd_open bench_photodiode
iph_open cathode pd_open dc 500u
vxm_open pd_open x_open dc 0
xload_open zl_open vref 0 bench_load
vzm_open zl_open z_open dc 0
cadc_open out_open 0 2p
ven_open drive_open 0 pwl(0 {vdd} 30u {vdd})
ren_open drive_open switch_open 1k
vhold hold 0 pwl(0 1 2u 1 2.001u 0)
sopen switch_open en_open hold 0 bench_switch
cen_open en_open 0 1p
xopen vdd_open 0 ibias_open en_open x_open y_open z_open out_open sawlume

.control
option reltol=1e-5 abstol=1e-13
save cathode hold
save drive_fast x_fast vxm_fast#branch vzm_fast#branch vdd_fast#branch vbm_fast#branch @iph_fast[current] @r.xpd_fast.rshunt[i]
save drive_slow x_slow vxm_slow#branch vzm_slow#branch vdd_slow#branch vbm_slow#branch @iph_slow[current] @r.xpd_slow.rshunt[i]
save x_open vxm_open#branch vzm_open#branch vdd_open#branch vbm_open#branch @iph_open[current] @r.xpd_open.rshunt[i]
tran 5n 30u 0 10n
set wr_singlescale
set wr_vecnames
let supply = v(cathode)
foreach copy fast slow
  * en timed at its driver, because the pin carries the trigger's few mV of kickback through 1 kohm
  let en = v(drive_{$copy})
  let iph = @iph_{$copy}[current]
  let shunt = @r.xpd_{$copy}.rshunt[i]
  let ix = i(vxm_{$copy})
  let iz = i(vzm_{$copy})
  let vx = v(x_{$copy})
  let idd = -i(vdd_{$copy})
  let ibias = i(vbm_{$copy})
  wrdata pd_fall_{$copy}.dat supply en iph shunt ix iz vx idd ibias
end
let hold = v(hold)
let iph = @iph_open[current]
let shunt = @r.xpd_open.rshunt[i]
let ix = i(vxm_open)
let iz = i(vzm_open)
let vx = v(x_open)
let idd = -i(vdd_open)
let ibias = i(vbm_open)
wrdata pd_fall_open.dat supply hold iph shunt ix iz vx idd ibias
.endc
.end
