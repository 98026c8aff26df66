sawlume output resistance at z, with the plain fvf ccii beside it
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
xdut vdd 0 ibias x y z out sawlume

* baseline on the same bench and bias
xibiasb ibiasb 0 bench_ibias
xyb yb 0 bench_y
xpdb vdd pdb bench_photodiode
iphb vdd pdb dc 100u
vxmb pdb xb dc 0
vzsb zb 0 dc 0.85 ac 1
xbase vdd 0 ibiasb xb yb zb ccii_base

.control
set wr_singlescale
set wr_vecnames
foreach vz 0.7 0.85 1.0
  alter vzs dc = $vz
  alter vzsb dc = $vz
  ac dec 5 1 100
  let iz = i(vzs)
  let izbase = i(vzsb)
  wrdata rz_{$vz}.dat iz izbase
end
.endc
.end
