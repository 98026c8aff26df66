sawlume output resistance and dc copy at z, with the plain fvf ccii beside it
.include $ROOT/benches/conditions.spice
.include $ROOT/cells/sawlume_core.spice
.include $ROOT/cells/sawlume.spice

vdd vdd 0 {vdd}

* conveyor, z held by a source carrying the ac drive
xibias ibias 0 bench_ibias
xy y 0 bench_y
xpd vdd pd bench_photodiode
iph vdd pd dc 100u
vxm pd x dc 0
vzs z 0 dc 0.85 ac 1
cadc out 0 2p
xdut vdd 0 ibias vdd x y z out sawlume

* the same conveyor wired from its leaf cells, with an ammeter on the ibz cascode drain
* so that the super-cascode side's current is the difference
xibiasl ibiasl 0 bench_ibias
xyl yl 0 bench_y
xpdl vdd pdl bench_photodiode
iphl vdd pdl dc 100u
vxml pdl xl dc 0
vzsl zl 0 dc 0.85 ac 1
cadcl outl 0 2p
xenl vdd enbl pdnl vdd 0 enable
xfvfl xl yl gl gml gml xl d4l irefl enbl pdnl vdd 0 ccii_fvf
xzoutl gml dl zl vcl 0 ccii_zout
xboostl xl dl vcl ibstl enbl vdd 0 boost_amp
xbiasl ibiasl irefl gl d4l zpl yl ibstl ibufl enbl pdnl vdd 0 bias_mirrors
vzpl zpl zl dc 0
xbufl zl outl outl ibufl enbl pdnl vdd 0 buffer

* baseline on the same bench and bias
xibiasb ibiasb 0 bench_ibias
xyb yb 0 bench_y
xpdb vdd pdb bench_photodiode
iphb vdd pdb dc 100u
vxmb pdb xb dc 0
vzsb zb 0 dc 0.85 ac 1
xbase vdd 0 ibiasb xb yb zb ccii_base

.control
option reltol=1e-5 abstol=1e-13
set wr_singlescale
set wr_vecnames

* dc copy at the middle of the z window, currents into x and into z
op
let ix = i(vxm)
let iz = -i(vzs)
let ix_leaf = i(vxml)
let iz_leaf = -i(vzsl)
let ix_base = i(vxmb)
let iz_base = -i(vzsb)
wrdata rz_dc.dat ix iz ix_leaf iz_leaf ix_base iz_base

* ac current into each z for 1 v of drive
foreach vz 0.7 0.85 1.0
  alter vzs dc = $vz
  alter vzsl dc = $vz
  alter vzsb dc = $vz
  ac dec 5 1m 100
  let iz = -i(vzs)
  let iz_leaf = -i(vzsl)
  let iz_supercascode = -i(vzsl) + i(vzpl)
  let izbase = -i(vzsb)
  wrdata rz_{$vz}.dat iz iz_leaf iz_supercascode izbase
end
.endc
.end
