sawlume en runt pulses and a supply dip, lit at 500 ua
.include $ROOT/benches/conditions.spice
.include $ROOT/cells/sawlume_core.spice
.include $ROOT/cells/sawlume.spice

vref vref 0 dc 1

* en low for 1 to 20 ns, finer near the 4 to 6 ns that hurt most, 3.5 us apart, 0.3 ns edges
vdd_runt vdd_runt 0 {vdd}
vcathode_runt cathode_runt 0 {vdd}
vmirror_runt mirror_runt 0 {vdd}
xibias_runt ibias_runt ref_runt mirror_runt 0 bench_ibias_mirror
iref_runt ref_runt 0 dc {i_bias}
xy_runt y_runt 0 bench_y
xpd_runt cathode_runt pd_runt bench_photodiode
iph_runt cathode_runt pd_runt dc 500u
vxm_runt pd_runt x_runt dc 0
xload_runt zl_runt vref 0 bench_load
vzm_runt zl_runt z_runt dc 0
cadc_runt out_runt 0 2p
ven_runt drive_runt 0 pwl(0 {vdd}
+ 2u {vdd} 2.0003u 0 2.0013u 0 2.0016u {vdd}
+ 5.5u {vdd} 5.5003u 0 5.5023u 0 5.5026u {vdd}
+ 9u {vdd} 9.0003u 0 9.0033u 0 9.0036u {vdd}
+ 12.5u {vdd} 12.5003u 0 12.5038u 0 12.5041u {vdd}
+ 16u {vdd} 16.0003u 0 16.0043u 0 16.0046u {vdd}
+ 19.5u {vdd} 19.5003u 0 19.5048u 0 19.5051u {vdd}
+ 23u {vdd} 23.0003u 0 23.0053u 0 23.0056u {vdd}
+ 26.5u {vdd} 26.5003u 0 26.5058u 0 26.5061u {vdd}
+ 30u {vdd} 30.0003u 0 30.0063u 0 30.0066u {vdd}
+ 33.5u {vdd} 33.5003u 0 33.5073u 0 33.5076u {vdd}
+ 37u {vdd} 37.0003u 0 37.0083u 0 37.0086u {vdd}
+ 40.5u {vdd} 40.5003u 0 40.5103u 0 40.5106u {vdd}
+ 44u {vdd} 44.0003u 0 44.0143u 0 44.0146u {vdd}
+ 47.5u {vdd} 47.5003u 0 47.5203u 0 47.5206u {vdd})
ren_runt drive_runt en_runt 1k
xrunt vdd_runt 0 ibias_runt en_runt x_runt y_runt z_runt out_runt sawlume

* supply, photodiode cathode, en and the ibias source dip to 1.1 v for 2 us from 2 us
vdd_dip vdd_dip 0 pwl(0 {vdd} 2u {vdd} 2.1u 1.1 4.1u 1.1 4.2u {vdd})
xibias_dip ibias_dip ref_dip vdd_dip 0 bench_ibias_mirror
iref_dip ref_dip 0 dc {i_bias}
xy_dip y_dip 0 bench_y
xpd_dip vdd_dip pd_dip bench_photodiode
iph_dip vdd_dip pd_dip dc 500u
vxm_dip pd_dip x_dip dc 0
xload_dip zl_dip vref 0 bench_load
vzm_dip zl_dip z_dip dc 0
cadc_dip out_dip 0 2p
ren_dip vdd_dip en_dip 1k
xdip vdd_dip 0 ibias_dip en_dip x_dip y_dip z_dip out_dip sawlume

.control
option reltol=1e-5 abstol=1e-13
save x_runt vxm_runt#branch vzm_runt#branch x_dip vxm_dip#branch vzm_dip#branch
tran 1n 54u 0 10n

* normal operation before the first event, and again at the end
meas tran ix_runt_start avg vxm_runt#branch from=1u to=1.9u
meas tran iz_runt_start avg vzm_runt#branch from=1u to=1.9u
meas tran ix_runt_end avg vxm_runt#branch from=53u to=54u
meas tran iz_runt_end avg vzm_runt#branch from=53u to=54u
meas tran ix_dip_start avg vxm_dip#branch from=1u to=1.9u
meas tran iz_dip_start avg vzm_dip#branch from=1u to=1.9u
meas tran ix_dip_end avg vxm_dip#branch from=53u to=54u
meas tran iz_dip_end avg vzm_dip#branch from=53u to=54u
meas tran vx_runt_v max v(x_runt)
meas tran vx_dip_v max v(x_dip)
let start_copy_pct = 100 * max(abs(iz_runt_start / ix_runt_start - 1), abs(iz_dip_start / ix_dip_start - 1))
let runt_copy_pct = 100 * abs(iz_runt_end / ix_runt_end - 1)
let dip_copy_pct = 100 * abs(iz_dip_end / ix_dip_end - 1)
echo "start_copy_pct = $&start_copy_pct"
echo "vx_runt_v = $&vx_runt_v"
echo "runt_copy_pct = $&runt_copy_pct"
echo "vx_dip_v = $&vx_dip_v"
echo "dip_copy_pct = $&dip_copy_pct"
.endc
.end
