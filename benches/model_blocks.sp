sawlume block runs for the model parameters
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/conditions.spice
.include $ROOT/cells/sawlume.spice

* the photodiode's cathode has its own supply, so that i(vdd) is the conveyor's alone
vdd vdd 0 {vdd}
vpd cathode 0 {vdd}
xibias ibiasr 0 bench_ibias
vibm ibiasr ibias dc 0
xy yr 0 bench_y
vym yr y dc 0
xpd cathode pd bench_photodiode
iph cathode pd dc 10u
vxm pd x dc 0
vzs z 0 dc 0.85
cadc out 0 2p
xdut vdd 0 ibias vdd x y z out sawlume

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
option reltol=1e-6 abstol=1e-13 vntol=1e-9

* kept in the constants plot, so that it outlives the analysis that set it
let rz_now = vector(1)

echo "ix iz dz vxy iy vbias ibias idd" > blocks_dc.dat
echo "ix vz iz rz" > z_port.dat
foreach ix 10e-6 500e-6
  alter iph dc = $ix
  alter vzs dc = 0.85

  * operating point, z at 0.85 v
  op
  let iz = -i(vzs)
  let vxy = v(x) - v(y)
  let iy = i(vym)
  let ibias_pin = i(vibm)
  let idd = -i(vdd)
  let dz = iz - i(vxm)
  echo "$&i(vxm) $&iz $&dz $&vxy $&iy $&v(ibias) $&ibias_pin $&idd" >> blocks_dc.dat

  * current gain from the photodiode, and x impedance
  alter iph ac = 1
  alter vzs ac = 0
  ac dec 20 1k 200meg
  let gain = -i(vzs)
  let zx = v(x) / i(vxm)
  wrdata gain_{$ix}.dat gain zx

  * z port over its window, rz from the ac admittance
  alter iph ac = 0
  alter vzs ac = 1
  foreach vz 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1
    alter vzs dc = $vz
    ac lin 1 1 1
    let rz_now[0] = 1 / real(-i(vzs))
    op
    let iz = -i(vzs)
    echo "$&i(vxm) $vz $&iz $&rz_now" >> z_port.dat
  end
end
.endc
.end
