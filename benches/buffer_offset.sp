sawlume buffer offset on its sampling load, one mismatch sample
.include $ROOT/benches/conditions.spice

vdd vdd 0 {vdd}

* z stand-in: a source behind a load resistor like the one at z
vin src 0 dc 0.85
xsource src in 0 bench_load

* ib from a kit mirror, as bias_mirrors gives it
iref 0 nref dc 10u
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xnsink pref nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=72 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xpout ib pref vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=72 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

xen vdd enb pdn vdd 0 enable
xdut in out out ib enb pdn vdd 0 buffer
cadc out 0 2p

.control
option reltol=1e-5 abstol=1e-13 vntol=1e-9
let vos = vector(3)
let k = 0
foreach vz 0.7 0.85 1.0
  alter vin dc = $vz
  op
  let vos[k] = 1e3 * (v(out) - v(in))
  let k = k + 1
end
let vos_07_mv = vos[0]
let vos_mv = vos[1]
let vos_10_mv = vos[2]
echo "vos_mv = $&vos_mv"
echo "vos_07_mv = $&vos_07_mv"
echo "vos_10_mv = $&vos_10_mv"
.endc
.end
