zout block bench: ccii_zout with boost_amp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/ccii_zout.spice
.include ../../cells/boost_amp.spice
.temp 27
.param vdd=1.8

* supplies, the boost amplifier has its own so that its current can be read
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vddb vddb 0 dc {vdd} pwl(0 0 10u {vdd})

* x and g from a replica of the ccii_fvf core
* the ms replica carries 20 ua + ix with its drain held near y by an lvt follower, and x is that drain.
* a diode-connected replica would run at vds = v(g) and read about 5 % high at 500 ua.
ibf vdd g dc 20u pwl(0 0 10u 20u)
iix vdd x dc 10u pwl(0 0 10u 10u)
xmsr x g 0 0 sky130_fd_pr__nfet_01v8 L=5 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xm1r g d4 x 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmn4r d4 d4 y 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
ibd vdd d4 dc 20u pwl(0 0 10u 20u)
vy y 0 0.45
* bench capacitor, keeps the replica loop stable and g quiet in ac
cg g 0 20p

* block under test, gain-boost loop broken at vc for double injection
xzout g d zi vc 0 ccii_zout
xen vddb enb pdn vddb 0 enable
xboost x d vca ib enb vddb 0 boost_amp
vinj vc vca dc 0 ac 0
iinj 0 vca dc 0 ac 0
iib vdd ib dc 10u pwl(0 0 10u 10u)

* z load, ibz stand-in and z current sense
vzm z zi 0
ibz vdd z dc 20u pwl(0 0 10u 20u)
xrl z zr 0 sky130_fd_pr__res_high_po W=1.41 L=1.05 mult=1 m=1
vref zr 0 dc 0.85 ac 0 pwl(0 0 10u 0.855)

.control
set num_threads=1
let err_worst = 0
let dx_worst = 0
let rz_min = 1e12
let pm_min = 1e3
let ugf_min = 1e12
let ugf_max = 0
let mc_margin = 1
let iboost = 0
let vc_hi = 0
let op_fail = 0

foreach ix 10e-6 20e-6 50e-6 100e-6 200e-6 500e-6
  foreach zt 0.7 0.85 1.0

    * bias, then trim vref until z sits at its target
    alter iix dc = $ix
    let vr = $zt + 520*$ix
    alter vref dc = vr
    op
    let vr = vr + $zt - v(z)
    alter vref dc = vr
    op
    let vr = vr + $zt - v(z)
    alter vref dc = vr
    op
    if abs(v(z) - $zt) > 1e-3
      let op_fail = op_fail + 1
    end

    let iz = i(vzm) - 20e-6
    let err = abs(iz/$ix - 1)*100
    let dx = (v(d) - v(x))*1000
    let margin = v(z) - v(d) - @m.xzout.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if err > err_worst
      let err_worst = err
    end
    if abs(dx) > abs(dx_worst)
      let dx_worst = dx
    end
    if margin < mc_margin
      let mc_margin = margin
    end
    if $ix = 500e-6
      if $zt = 0.7
        let vc_hi = v(vc)
        let iboost = -i(vddb)*1e6
      end
    end

    * gain-boost loop, voltage then current injection
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 40 1k 10g
    let tv = -v(vca)/v(vc)
    set plot_tv = $curplot
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 40 1k 10g
    let ti = (1 + i(vinj))/(-i(vinj))
    let tvx = {$plot_tv}.tv
    let t = (tvx*ti - 1)/(tvx + ti + 2)
    let tmag = mag(t)
    let tph = cph(t)*180/pi
    let ugf = -1
    let ph = -360
    meas ac ugf when tmag=1 fall=1
    meas ac ph find tph at=ugf
    let pm = 180 + ph
    if ugf < 0
      let pm = -1
    end
    if pm < pm_min
      let pm_min = pm
    end
    if ugf < ugf_min
      let ugf_min = ugf
    end
    if ugf > ugf_max
      let ugf_max = ugf
    end
    alter @iinj[acmag] = 0

    * output impedance at z
    if $ix = 100e-6
      alter @vref[acmag] = 1
      ac lin 1 10 10
      let rz = mag(v(z)/i(vzm))
      if rz < rz_min
        let rz_min = rz
      end
      alter @vref[acmag] = 0
    end

    destroy all
  end
end

echo "d_minus_x_mv = $&dx_worst"
echo "err_pct = $&err_worst"
let rz_mohm = rz_min/1e6
echo "rz_mohm = $&rz_mohm"
echo "pm_deg = $&pm_min"
let ugf_mhz = ugf_min/1e6
echo "ugf_mhz = $&ugf_mhz"
let ugf_max_mhz = ugf_max/1e6
echo "ugf_max_mhz = $&ugf_max_mhz"
echo "vc_v = $&vc_hi"
let mc_margin_mv = mc_margin*1000
echo "mc_margin_mv = $&mc_margin_mv"
echo "iboost_ua = $&iboost"
echo "op_fail = $&op_fail"

* power-up at ix = 10 ua, z near 0.85 v
alter iix dc = 10e-6
tran 20n 60u uic
let iz_err = abs(i(vzm) - 30e-6)
meas tran t_settle when iz_err=0.1e-6 cross=last
meas tran vc_end find v(vc) at=60u
meas tran d_end find v(d) at=60u
meas tran x_end find v(x) at=60u
let startup_settle_us = (t_settle - 10e-6)*1e6
let startup_dx_mv = (d_end - x_end)*1000
echo "startup_settle_us = $&startup_settle_us"
echo "startup_vc_v = $&vc_end"
echo "startup_dx_mv = $&startup_dx_mv"
.endc
.end
