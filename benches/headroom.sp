sawlume headroom margins at the corners of current and z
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
xdut vdd 0 ibias x y z out sawlume

xtwin twin 0 0 bench_load
vtwin twin 0 dc 0.2

.control
* one column a table row, one entry a bias point
let g_floor = vector(6)
let ibf_source = vector(6)
let ibd_source = vector(6)
let boost_tail = vector(6)
let cascode_gate = vector(6)
let mc_cascode = vector(6)
let vc_ceiling = vector(6)
let ibz_source = vector(6)
let buffer_tail = vector(6)
let buffer_pair = vector(6)
let k = 0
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

    * g above x by vdsat(m1) and 50 mv
    let g_floor[k] = v(xdut.xcore.g) - v(x) - @m.xdut.xcore.xfvf.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] - 0.05

    * pmos sources and their cascodes, vsd - |vdsat|
    let f1 = v(vdd) - v(xdut.xcore.xbias.pf) - abs(@m.xdut.xcore.xbias.xmpf.msky130_fd_pr__pfet_01v8[vdsat])
    let f2 = v(xdut.xcore.xbias.pf) - v(xdut.xcore.g) - abs(@m.xdut.xcore.xbias.xmcf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let ibf_source[k] = min(f1, f2)
    let d1 = v(vdd) - v(xdut.xcore.xbias.pd) - abs(@m.xdut.xcore.xbias.xmpd.msky130_fd_pr__pfet_01v8[vdsat])
    let d2 = v(xdut.xcore.xbias.pd) - v(xdut.xcore.d4) - abs(@m.xdut.xcore.xbias.xmcd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let ibd_source[k] = min(d1, d2)
    let z1 = v(vdd) - v(xdut.xcore.xbias.pz) - abs(@m.xdut.xcore.xbias.xmpz.msky130_fd_pr__pfet_01v8[vdsat])
    let z2 = v(xdut.xcore.xbias.pz) - v(z) - abs(@m.xdut.xcore.xbias.xmcz.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let ibz_source[k] = min(z1, z2)
    let cascode_gate[k] = v(xdut.xcore.xbias.vbc)

    * boost_amp tail, mc and the vc ceiling
    let boost_tail[k] = v(vdd) - v(xdut.xcore.xboost.tail) - abs(@m.xdut.xcore.xboost.xmpt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let mc_cascode[k] = v(z) - v(xdut.xcore.d) - @m.xdut.xcore.xzout.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let vc_ceiling[k] = v(vdd) - 0.2 - v(xdut.xcore.vc)

    * buffer tail and pair
    let buffer_tail[k] = v(xdut.xbuf.tail) - @m.xdut.xbuf.xmt.msky130_fd_pr__nfet_01v8[vdsat]
    let p1 = v(xdut.xbuf.n2) - v(xdut.xbuf.tail) - @m.xdut.xbuf.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let p2 = v(xdut.xbuf.n1) - v(xdut.xbuf.tail) - @m.xdut.xbuf.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let buffer_pair[k] = min(p1, p2)
    let k = k + 1
  end
end

let g_floor_mv = 1e3 * vecmin(g_floor)
let ibf_source_mv = 1e3 * vecmin(ibf_source)
let ibd_source_mv = 1e3 * vecmin(ibd_source)
let ibz_source_mv = 1e3 * vecmin(ibz_source)
let cascode_gate_v = vecmin(cascode_gate)
let boost_tail_mv = 1e3 * vecmin(boost_tail)
let mc_cascode_mv = 1e3 * vecmin(mc_cascode)
let vc_ceiling_mv = 1e3 * vecmin(vc_ceiling)
let buffer_tail_mv = 1e3 * vecmin(buffer_tail)
let buffer_pair_mv = 1e3 * vecmin(buffer_pair)
let margins = vector(9)
let margins[0] = g_floor_mv
let margins[1] = ibf_source_mv
let margins[2] = ibd_source_mv
let margins[3] = ibz_source_mv
let margins[4] = boost_tail_mv
let margins[5] = mc_cascode_mv
let margins[6] = vc_ceiling_mv
let margins[7] = buffer_tail_mv
let margins[8] = buffer_pair_mv
let least_mv = vecmin(margins)
echo "g_floor_mv = $&g_floor_mv"
echo "ibf_source_mv = $&ibf_source_mv"
echo "ibd_source_mv = $&ibd_source_mv"
echo "ibz_source_mv = $&ibz_source_mv"
echo "cascode_gate_v = $&cascode_gate_v"
echo "boost_tail_mv = $&boost_tail_mv"
echo "mc_cascode_mv = $&mc_cascode_mv"
echo "vc_ceiling_mv = $&vc_ceiling_mv"
echo "buffer_tail_mv = $&buffer_tail_mv"
echo "buffer_pair_mv = $&buffer_pair_mv"
echo "least_mv = $&least_mv"
.endc
.end
