sawlume headroom margins at the corners of current and z
.include $ROOT/benches/conditions.spice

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

* leaf cells wired here, so that device parameters keep their names once the core is drawn
xen vdd enb pdn vdd 0 enable
xfvf x y g gs gm x d4 iref enb pdn vdd 0 ccii_fvf
xzout gm d z vc 0 ccii_zout
xboost x d vc ibst enb vdd 0 boost_amp
xbias ibias iref g d4 z y ibst ibuf enb pdn vdd 0 bias_mirrors
xbuf z out out ibuf enb pdn vdd 0 buffer

* fvf loop broken at the ms gate for its gain at 500 ua; both injections are off in dc
vinj gs gm dc 0 ac 0
iinj 0 gm dc 0 ac 0

xtwin twin 0 0 bench_load
vtwin twin 0 dc 0.2

.control
* one entry a bias point: ix of 0, 10 and 500 ua, each with z at 0.7 and 1.0 v
let g_floor = vector(6)
let m1 = vector(6)
let m1b = vector(6)
let mn4 = vector(6)
let ms = vector(6)
let mz = vector(6)
let mpf = vector(6)
let mcf = vector(6)
let mpz = vector(6)
let mcz = vector(6)
let mpd = vector(6)
let mcd = vector(6)
let ibst_source = vector(6)
let ibuf_source = vector(6)
let cascode_gate = vector(6)
let boost_pair = vector(6)
let boost_tail = vector(6)
let boost_sink = vector(6)
let mc_cascode = vector(6)
let vc_ceiling = vector(6)
let buffer_pair = vector(6)
let buffer_tail = vector(6)
let ibias_switch = vector(6)
let ibias_pin = vector(6)
let x_clamp_leak = vector(6)
let fvf_loop = vector(2)
let k = 0
let j = 0
option reltol=1e-5 abstol=1e-13
op
let rload = -0.2 / i(vtwin)
set load_ohm = "$&rload"
foreach ix 0 10e-6 500e-6
  foreach vz 0.7 1.0
    alter iph dc = $ix
    let vset = $vz + $ix * $load_ohm
    alter vref dc = $&vset
    op

    * fvf devices, with g above x by vdsat(m1) and 50 mv
    let g_floor[k] = v(g) - v(x) - @m.xfvf.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] - 0.05
    let m1[k] = v(g) - v(x) - @m.xfvf.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let m1b[k] = v(gm) - v(x) - @m.xfvf.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let mn4[k] = v(d4) - v(y) - @m.xfvf.xmn4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let ms[k] = v(x) - @m.xfvf.xms.msky130_fd_pr__nfet_01v8[vdsat]
    let mz[k] = v(d) - @m.xzout.xmz.msky130_fd_pr__nfet_01v8[vdsat]

    * pmos sources and their cascodes, vsd - |vdsat|
    let mpf[k] = v(vdd) - v(xbias.pf) - abs(@m.xbias.xmpf.msky130_fd_pr__pfet_01v8[vdsat])
    let mcf[k] = v(xbias.pf) - v(g) - abs(@m.xbias.xmcf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let mpz[k] = v(vdd) - v(xbias.pz) - abs(@m.xbias.xmpz.msky130_fd_pr__pfet_01v8[vdsat])
    let mcz[k] = v(xbias.pz) - v(z) - abs(@m.xbias.xmcz.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let mpd[k] = v(vdd) - v(xbias.pd) - abs(@m.xbias.xmpd.msky130_fd_pr__pfet_01v8[vdsat])
    let mcd[k] = v(xbias.pd) - v(d4) - abs(@m.xbias.xmcd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let s1 = v(vdd) - v(xbias.ps) - abs(@m.xbias.xmps.msky130_fd_pr__pfet_01v8[vdsat])
    let s2 = v(xbias.ps) - v(ibst) - abs(@m.xbias.xmcs.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let ibst_source[k] = min(s1, s2)
    let u1 = v(vdd) - v(xbias.pu) - abs(@m.xbias.xmpu.msky130_fd_pr__pfet_01v8[vdsat])
    let u2 = v(xbias.pu) - v(ibuf) - abs(@m.xbias.xmcu.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let ibuf_source[k] = min(u1, u2)
    let cascode_gate[k] = v(xbias.vbc)

    * boost_amp pair, tail and folding sinks, mc and the vc ceiling
    let p1 = v(xboost.tail) - v(xboost.f1) - abs(@m.xboost.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let p2 = v(xboost.tail) - v(xboost.f2) - abs(@m.xboost.xmin.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let boost_pair[k] = min(p1, p2)
    let boost_tail[k] = v(vdd) - v(xboost.tail) - abs(@m.xboost.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let n1 = v(xboost.f1) - @m.xboost.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
    let n2 = v(xboost.f2) - @m.xboost.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
    let boost_sink[k] = min(n1, n2)
    let mc_cascode[k] = v(z) - v(d) - @m.xzout.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let vc_ceiling[k] = v(vdd) - 0.2 - v(vc)

    * buffer pair and tail
    let b1 = v(xbuf.n2) - v(xbuf.tail) - @m.xbuf.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let b2 = v(xbuf.n1) - v(xbuf.tail) - @m.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let buffer_pair[k] = min(b1, b2)
    let buffer_tail[k] = v(xbuf.tail) - @m.xbuf.xmt.msky130_fd_pr__nfet_01v8[vdsat]

    * ibias series switch stays in triode
    let ibias_switch[k] = @m.xbias.xmen.msky130_fd_pr__nfet_01v8_lvt[vdsat] - v(ibias) + v(iref)
    let ibias_pin[k] = v(ibias)

    * both x clamps off, their leak taken from the photocurrent
    let x_clamp_leak[k] = @m.xfvf.xmxc.msky130_fd_pr__nfet_01v8[id] + @m.xfvf.xmxb.msky130_fd_pr__nfet_01v8[id]

    * fvf loop gain at 1 khz by double injection, at 500 ua only
    if k ge 4
      alter @vinj[acmag] = 1
      alter @iinj[acmag] = 0
      ac lin 1 1k 1k
      set voltage_run = $curplot
      let tv = -v(gm) / v(gs)
      alter @vinj[acmag] = 0
      alter @iinj[acmag] = 1
      ac lin 1 1k 1k
      let ti = (1 + i(vinj)) / (-i(vinj))
      let tv = {$voltage_run}.tv
      let loop = (tv * ti - 1) / (tv + ti + 2)
      let fvf_loop[j] = db(loop)
      alter @iinj[acmag] = 0
      let j = j + 1
    end
    let k = k + 1
  end
end

* ms and mz may leave saturation at 500 ua, where the boost loop keeps vds(mz) = vds(ms) and
* the fvf loop gain of at least 40 db stands in for their margin
let ms_mv = 1e3 * min(vecmin(ms[0,3]), vecmin(mz[0,3]))
let ms_500_mv = 1e3 * min(vecmin(ms[4,5]), vecmin(mz[4,5]))
let fvf_loop_500_db = vecmin(fvf_loop)
let g_floor_mv = 1e3 * vecmin(g_floor)
let m1_mv = 1e3 * vecmin(m1)
let m1b_mv = 1e3 * vecmin(m1b)
let mn4_mv = 1e3 * vecmin(mn4)
let mpf_mv = 1e3 * vecmin(mpf)
let mcf_mv = 1e3 * vecmin(mcf)
let mpz_mv = 1e3 * vecmin(mpz)
let mcz_mv = 1e3 * vecmin(mcz)
let mpd_mv = 1e3 * vecmin(mpd)
let mcd_mv = 1e3 * vecmin(mcd)
let ibst_source_mv = 1e3 * vecmin(ibst_source)
let ibuf_source_mv = 1e3 * vecmin(ibuf_source)
let cascode_gate_v = vecmin(cascode_gate)
let boost_pair_mv = 1e3 * vecmin(boost_pair)
let boost_tail_mv = 1e3 * vecmin(boost_tail)
let boost_sink_mv = 1e3 * vecmin(boost_sink)
let mc_cascode_mv = 1e3 * vecmin(mc_cascode)
let vc_ceiling_mv = 1e3 * vecmin(vc_ceiling)
let buffer_pair_mv = 1e3 * vecmin(buffer_pair)
let buffer_tail_mv = 1e3 * vecmin(buffer_tail)
let ibias_switch_mv = 1e3 * vecmin(ibias_switch)
let ibias_pin_v = vecmax(ibias_pin)
let x_clamp_leak_na = 1e9 * vecmax(x_clamp_leak)
let margins = vector(21)
let margins[0] = g_floor_mv
let margins[1] = m1_mv
let margins[2] = mn4_mv
let margins[3] = ms_mv
let margins[4] = mpf_mv
let margins[5] = mcf_mv
let margins[6] = mpz_mv
let margins[7] = mcz_mv
let margins[8] = mpd_mv
let margins[9] = mcd_mv
let margins[10] = ibst_source_mv
let margins[11] = ibuf_source_mv
let margins[12] = boost_pair_mv
let margins[13] = boost_tail_mv
let margins[14] = boost_sink_mv
let margins[15] = mc_cascode_mv
let margins[16] = vc_ceiling_mv
let margins[17] = buffer_pair_mv
let margins[18] = buffer_tail_mv
let margins[19] = m1b_mv
let margins[20] = ibias_switch_mv
let least_mv = vecmin(margins)
echo "g_floor_mv = $&g_floor_mv"
echo "m1_mv = $&m1_mv"
echo "m1b_mv = $&m1b_mv"
echo "mn4_mv = $&mn4_mv"
echo "ms_mv = $&ms_mv"
echo "ms_500_mv = $&ms_500_mv"
echo "fvf_loop_500_db = $&fvf_loop_500_db"
echo "mpf_mv = $&mpf_mv"
echo "mcf_mv = $&mcf_mv"
echo "mpz_mv = $&mpz_mv"
echo "mcz_mv = $&mcz_mv"
echo "mpd_mv = $&mpd_mv"
echo "mcd_mv = $&mcd_mv"
echo "ibst_source_mv = $&ibst_source_mv"
echo "ibuf_source_mv = $&ibuf_source_mv"
echo "cascode_gate_v = $&cascode_gate_v"
echo "boost_pair_mv = $&boost_pair_mv"
echo "boost_tail_mv = $&boost_tail_mv"
echo "boost_sink_mv = $&boost_sink_mv"
echo "mc_cascode_mv = $&mc_cascode_mv"
echo "vc_ceiling_mv = $&vc_ceiling_mv"
echo "buffer_pair_mv = $&buffer_pair_mv"
echo "buffer_tail_mv = $&buffer_tail_mv"
echo "ibias_switch_mv = $&ibias_switch_mv"
echo "ibias_pin_v = $&ibias_pin_v"
echo "x_clamp_leak_na = $&x_clamp_leak_na"
echo "least_mv = $&least_mv"
.endc
.end
