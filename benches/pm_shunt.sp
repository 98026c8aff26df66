sawlume x shunt loop gain, broken at the shunt's output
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

* sawlume wired out here so that the shunt's output, gm and gs can be parted
xen vdd enb pdn vdd 0 enable
xfvf x y g gs gm loop_a d4 iref enb pdn vdd 0 ccii_fvf
xzout gm d z vc 0 ccii_zout
xboost x d vc ibst enb vdd 0 boost_amp
xbias ibias iref g d4 z y ibst ibuf enb pdn vdd 0 bias_mirrors
xbuf z out out ibuf enb pdn vdd 0 buffer
vinj x loop_a dc 0 ac 0
iinj 0 loop_a dc 0 ac 0

* g integrates ibf - i(m1), so x returns to y at any free operating point. gm and gs are
* held instead from the level that gm takes at 10 ua, each through 1 mh (open at ac), and
* the photocurrent is raised until the shunt carries what the loop is judged at
rjoin gm gs 1
vhold hold 0 dc 0
rhold hold hold_m 1e12
lhold hold_m gm 1e6
rhold_s hold hold_s 1e12
lhold_s hold_s gs 1e6

* double injection at loop_a (the shunt's output) and x, the shunt at 10 and 500 ua
.control
option reltol=1e-5 abstol=1e-13
set wr_singlescale
set wr_vecnames
op
let gm_level = v(gm)
alter vhold dc = gm_level
alter rhold = 1
alter rhold_s = 1
alter rjoin = 1e15
foreach target 10e-6 20e-6 50e-6 100e-6 200e-6 500e-6
  let source = 10e-6 + $target
  set level = "$&source"
  alter iph dc = $level
  op
  repeat 12
    let source = $level + $target - i(vinj)
    set level = "$&source"
    alter iph dc = $level
    op
  end
  let shunt = i(vinj)
  let miss = abs(shunt / $target - 1)
  echo "shunt at $target: $&shunt A, photocurrent $level A"
  if miss > 0.02
    echo "pm_shunt: the shunt carries $&shunt A, not $target A"
    quit 1
  end
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1k 10g
  set voltage_run = $curplot
  let tv = -v(loop_a) / v(x)
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1k 10g
  let ti = (1 + i(vinj)) / (-i(vinj))
  let tv = {$voltage_run}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  wrdata shunt_{$target}.dat t tv ti
  alter @iinj[acmag] = 0
end
.endc
.end
