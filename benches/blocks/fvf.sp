FVF input cell and bias mirrors, block bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../cells/ccii_fvf.spice
.include ../../cells/bias_mirrors.spice

* supplies, ramped only in the startup transient
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vbench bench 0 dc {vdd} pwl(0 0 10u {vdd})
vss vss 0 0

* bias input
ibias bench ibias 20u
rbias bench ibias 10meg
cbias bench ibias 1p

* blocks as wired in sawlume_core
xen vdd enb pdn vdd 0 enable
xbias ibias iref gbias d4 z y ibst ibuf enb pdn vdd vss bias_mirrors
vibf gbias g 0
xfvf x y g gs gm x d4 iref enb pdn vdd vss ccii_fvf

* loop break at the ms gate, both injections off outside the loop-gain runs
vinj gs gm dc 0 ac 0
iinj 0 gm dc 0 ac 0

* photodiode stand-in
ix bench x dc 100u ac 0
cpd x bench 2p
rpd x bench 10meg

* y reference through its source resistance
vyref yref 0 0.45
ry yref y 10k

* z held by the bench, its current is ibz
vz z 0 0.85

* mz stand-in on gm, and the diode loads of ibst and ibuf
xmz dz gm vss vss sky130_fd_pr__nfet_01v8 L=5 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
vdz dz 0 0.45
xbst ibst ibst vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xbuf ibuf ibuf vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

.control
set num_threads=1
set failed = 0

* operating point at ix = 100 ua
op
let op_ok = abs(v(x) - v(y)) lt 0.05 and v(g) gt 0.4 and v(g) lt 1.3 and v(xbias.vbc) gt 0.1
if op_ok eq 0
  set failed = 1
  echo op point did not settle
end
let vos_mv = 1000 * (v(x) - v(y))
let y_input_na = 1e9 * (v(yref) - v(y)) / 10k
print vos_mv y_input_na
print v(x) v(y) v(g) v(d4) v(ibias) v(xbias.vbp) v(xbias.vbc) v(xbias.pf) v(xbias.pz) v(xbias.pd) v(ibst) v(ibuf)
print i(vibf) i(vz) i(vdd)
print v(xbias.nr) v(xbias.np) v(xbias.ny) v(xbias.nc)
print @m.xbias.xmnr.msky130_fd_pr__nfet_01v8[vdsat] @m.xbias.xmnpc.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xbias.xmnyc.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* supply at ix = 0
alter ix dc=0
op
let idd_ua = -1e6 * i(vdd)
print idd_ua
print v(g) v(x) v(d4) v(xbias.vbp) v(xbias.vbc)

* bias currents and margins over ix and z
save all @m.xfvf.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xfvf.xms.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbias.xmpf.msky130_fd_pr__pfet_01v8[vdsat] @m.xbias.xmcf.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xbias.xmpz.msky130_fd_pr__pfet_01v8[vdsat] @m.xbias.xmcz.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xbias.xmpd.msky130_fd_pr__pfet_01v8[vdsat] @m.xbias.xmcd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc ix 0 500u 10u vz 0.7 1.0 0.15
let ibz_minus_ibf_na = 1e9 * vecmax(abs(i(vz) - i(vibf)))
* ibz output resistance at ix = 100 ua between z = 0.7 v and 1.0 v, each z value holding 51 ix points
let ibz_rout_mohm = 0.3 / (i(vz)[10] - i(vz)[112]) / 1e6
let sat_m1_mv = 1000 * vecmin(v(g) - v(x) - @m.xfvf.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let sat_ms_mv = 1000 * vecmin(v(x) - @m.xfvf.xms.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mpf = vecmin(v(vdd) - v(xbias.pf) - abs(@m.xbias.xmpf.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mcf = vecmin(v(xbias.pf) - v(g) - abs(@m.xbias.xmcf.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mpz = vecmin(v(vdd) - v(xbias.pz) - abs(@m.xbias.xmpz.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mcz = vecmin(v(xbias.pz) - v(z) - abs(@m.xbias.xmcz.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_mpd = vecmin(v(vdd) - v(xbias.pd) - abs(@m.xbias.xmpd.msky130_fd_pr__pfet_01v8[vdsat]))
let margin_mcd = vecmin(v(xbias.pd) - v(d4) - abs(@m.xbias.xmcd.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
* min(a, b) written out, as control-language vectors have no two-argument min
let sat_ibf_mv = 500 * (margin_mpf + margin_mcf - abs(margin_mpf - margin_mcf))
let sat_ibz_mv = 500 * (margin_mpz + margin_mcz - abs(margin_mpz - margin_mcz))
let sat_ibd_mv = 500 * (margin_mpd + margin_mcd - abs(margin_mpd - margin_mcd))
print ibz_minus_ibf_na ibz_rout_mohm sat_m1_mv sat_ms_mv sat_ibf_mv sat_ibz_mv sat_ibd_mv
print margin_mpf margin_mcf margin_mpz margin_mcz margin_mpd margin_mcd
print vecmin(v(g)) vecmax(v(g)) vecmax(v(d4))

* fvf loop gain by double injection at the ms gate
alter vz dc=0.85
set pm_worst = 1000
set ugf_worst = 1e10
foreach current 10u 20u 50u 100u 200u 500u
  alter ix dc=$current
  alter vinj acmag=1
  alter iinj acmag=0
  ac dec 40 10 3g
  set vplot = $curplot
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 10 3g
  let tv = -{$vplot}.v(gm) / {$vplot}.v(gs)
  let ti = (1 + i(vinj)) / (-i(vinj))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let ugf_first = -1
  let ugf_last = -1
  meas ac ugf_first when loop_db=0 fall=1
  meas ac ugf_last when loop_db=0 fall=last
  let phase_first = -1000
  let phase_last = -1000
  meas ac phase_first find loop_deg at=ugf_first
  meas ac phase_last find loop_deg at=ugf_last
  let pm_here = 180 + (phase_first + phase_last - abs(phase_first - phase_last)) / 2
  if ugf_first lt 0
    set failed = 1
  end
  let start_deg = loop_deg[0]
  if abs(start_deg) gt 100
    echo loop gain starts far from 0 deg at $current
    set failed = 1
  end
  let low_db = loop_db[0]
  echo ix $current ugf_hz "$&ugf_first" pm "$&pm_here" low_db "$&low_db"
  if pm_here lt $pm_worst
    set pm_worst = "$&pm_here"
  end
  if ugf_first lt $ugf_worst
    set ugf_worst = "$&ugf_first"
  end
end
let pm_deg = $pm_worst
let ugf_mhz = $ugf_worst / 1e6
print pm_deg ugf_mhz

* loop gain at the top of the range, where ms may leave saturation
alter ix dc=520u
alter vinj acmag=1
alter iinj acmag=0
ac dec 10 10 1k
set vplot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 10 10 1k
let tv = -{$vplot}.v(gm) / {$vplot}.v(gs)
let ti = (1 + i(vinj)) / (-i(vinj))
let loop = (tv * ti - 1) / (tv + ti + 2)
let lg_520_db = db(loop[0])
print lg_520_db

* current gain bandwidth, photodiode to mz drain, at ix = 10 ua
alter iinj acmag=0
alter ix dc=10u
alter ix acmag=1
ac dec 40 1k 1g
let gain_db = db(i(vdz)) - db(i(vdz)[0])
let bw = -1
meas ac bw when gain_db=-3 fall=1
if bw lt 0
  set failed = 1
end
let bw_mhz = bw / 1e6
print bw_mhz

* startup from a supply ramp
alter ix acmag=0
alter ix dc=10u
tran 20n 40u
let ibf_start_ua = 1e6 * i(vibf)[length(time) - 1]
let ibz_start_ua = 1e6 * i(vz)[length(time) - 1]
let vbc_start = v(xbias.vbc)[length(time) - 1]
print ibf_start_ua ibz_start_ua vbc_start
if abs(ibf_start_ua - 20) gt 1
  echo bias did not start
  set failed = 1
end

echo failed = $failed
.endc
.end
