sawlume threshold sensitivity of the transfer error at 10 ua
.include $ROOT/benches/conditions.spice
.include $ROOT/cells/sawlume_core.spice
.include $ROOT/cells/sawlume.spice

vdd vdd 0 {vdd}
xibias ibias 0 bench_ibias
xy y 0 bench_y
xpd vdd pd bench_photodiode
iph vdd pd dc 10u
vxm pd x dc 0
xload zl vref 0 bench_load
vref vref 0 dc 1
vzm zl z dc 0
cadc out 0 2p
xdut vdd 0 ibias vdd x y z out sawlume

xtwin twin 0 0 bench_load
vtwin twin 0 dc 0.2

.control
option reltol=1e-7 abstol=1e-15 vntol=1e-10

* every mosfet of the macro, as its path below xdut
set devices = ( xcore.xfvf.xmn4.msky130_fd_pr__nfet_01v8_lvt xcore.xfvf.xm1.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xcore.xfvf.xm1b.msky130_fd_pr__nfet_01v8_lvt xcore.xfvf.xms.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xfvf.xmhb.msky130_fd_pr__nfet_01v8 xcore.xfvf.xmhd.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xfvf.xmht.msky130_fd_pr__pfet_01v8_lvt xcore.xfvf.xmhx.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xfvf.xmhy.msky130_fd_pr__pfet_01v8_lvt xcore.xfvf.xmhq.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xcore.xfvf.xmhp.msky130_fd_pr__nfet_01v8_lvt xcore.xfvf.xmhm.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xfvf.xmhs.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xzout.xmz.msky130_fd_pr__nfet_01v8 xcore.xzout.xmc.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xcore.xboost.xmb0.msky130_fd_pr__nfet_01v8 xcore.xboost.xmb1.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xboost.xmpb.msky130_fd_pr__pfet_01v8_lvt xcore.xboost.xmpt.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xboost.xmp1.msky130_fd_pr__pfet_01v8_lvt xcore.xboost.xmp2.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xboost.xmip.msky130_fd_pr__pfet_01v8_lvt xcore.xboost.xmin.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xboost.xmn1.msky130_fd_pr__nfet_01v8 xcore.xboost.xmn2.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xboost.xmnc1.msky130_fd_pr__nfet_01v8 xcore.xboost.xmnc2.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xboost.xmpb2.msky130_fd_pr__pfet_01v8_lvt xcore.xboost.xmbc.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xboost.xmb2.msky130_fd_pr__nfet_01v8 xcore.xboost.xmr.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xboost.xmk.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xbias.xmnr.msky130_fd_pr__nfet_01v8 xcore.xbias.xmnrc.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xcore.xbias.xmny.msky130_fd_pr__nfet_01v8 xcore.xbias.xmnyc.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xcore.xbias.xmnp.msky130_fd_pr__nfet_01v8 xcore.xbias.xmnpc.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xcore.xbias.xmnc.msky130_fd_pr__nfet_01v8 xcore.xbias.xmncc.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xcore.xbias.xmpr.msky130_fd_pr__pfet_01v8 xcore.xbias.xmcr.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xbias.xmpf.msky130_fd_pr__pfet_01v8 xcore.xbias.xmcf.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xbias.xmpz.msky130_fd_pr__pfet_01v8 xcore.xbias.xmcz.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xbias.xmpd.msky130_fd_pr__pfet_01v8 xcore.xbias.xmcd.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xbias.xmps.msky130_fd_pr__pfet_01v8 xcore.xbias.xmcs.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xbias.xmpu.msky130_fd_pr__pfet_01v8 xcore.xbias.xmcu.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xbias.xmcb.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xbuf.xm1.msky130_fd_pr__nfet_01v8_lvt xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xbuf.xm3.msky130_fd_pr__pfet_01v8_lvt xbuf.xm4.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xbuf.xm5.msky130_fd_pr__pfet_01v8_lvt xbuf.xm6.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xbuf.xmb.msky130_fd_pr__nfet_01v8 xbuf.xmt.msky130_fd_pr__nfet_01v8 )
* the power-down clamps and the enable cell
set devices = ( $devices xcore.xfvf.xmxc.msky130_fd_pr__nfet_01v8 xcore.xfvf.xmxb.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xfvf.xmxu1.msky130_fd_pr__pfet_01v8 xcore.xfvf.xmxu2.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xcore.xfvf.xmxn.msky130_fd_pr__nfet_01v8 xcore.xfvf.xmxcap.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xcore.xfvf.xmxp.msky130_fd_pr__pfet_01v8 xcore.xfvf.xmgc.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xfvf.xmhc.msky130_fd_pr__pfet_01v8 xcore.xboost.xmoc.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xboost.xmibc.msky130_fd_pr__nfet_01v8 xcore.xbias.xmen.msky130_fd_pr__nfet_01v8_lvt )
set devices = ( $devices xcore.xbias.xmic.msky130_fd_pr__nfet_01v8 xcore.xbias.xmvp.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xcore.xbias.xmvc.msky130_fd_pr__pfet_01v8 xcore.xen.xmpull1.msky130_fd_pr__nfet_01v8 xcore.xen.xmpull2.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xen.xmsp1.msky130_fd_pr__pfet_01v8_lvt xcore.xen.xmsp2.msky130_fd_pr__pfet_01v8_lvt )
set devices = ( $devices xcore.xen.xmsn2.msky130_fd_pr__nfet_01v8 xcore.xen.xmsn1.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xen.xmspf.msky130_fd_pr__pfet_01v8 xcore.xen.xmsnf.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xen.xmip1.msky130_fd_pr__pfet_01v8 xcore.xen.xmin1.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xen.xmip2.msky130_fd_pr__pfet_01v8 xcore.xen.xmin2.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xcore.xen.xmip3.msky130_fd_pr__pfet_01v8 xcore.xen.xmin3.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xbuf.xmpn2.msky130_fd_pr__pfet_01v8 xbuf.xmoc.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xbuf.xmibc.msky130_fd_pr__nfet_01v8 )

* z at 0.85 v
op
let rload = -0.2 / i(vtwin)
let vset = 0.85 + 10e-6 * rload
alter vref dc = $&vset
op
let err_pct = 100 * (i(vzm) / i(vxm) - 1)
let z_v = v(z)
echo "err_pct = $&err_pct"
echo "z_v = $&z_v"
set reference = "$&err_pct"

* one device at a time, 1 mv up and back
foreach device $devices
  let base = @m.xdut.{$device}[delvto]
  set base = "$&base"
  alter @m.xdut.{$device}[delvto] = $base + 1e-3
  op
  let change = 100 * (i(vzm) / i(vxm) - 1) - $reference
  echo "shift {$device} $&change"
  alter @m.xdut.{$device}[delvto] = $base
end
.endc
.end
