sawlume model beside the transistors, z at 0.85 v
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/conditions.spice
.include $ROOT/cells/sawlume.spice
.include $MODEL_CARD

.control
pre_osdi $MODEL_OSDI
.endc

vdd vdd 0 {vdd}

* transistors
xibias ibias 0 bench_ibias
xy y 0 bench_y
xpd vdd pd bench_photodiode
iph vdd pd dc 10u ac 1
vxm pd x dc 0
xload zl vref 0 bench_load
vref vref 0 dc 1
vzm zl z dc 0
cadc out 0 2p
xdut vdd 0 ibias vdd x y z out sawlume

* model, on the same bench
xibiasm ibiasm 0 bench_ibias
xym ym 0 bench_y
xpdm vdd pdm bench_photodiode
iphm vdd pdm dc 10u ac 1
vxmm pdm xm dc 0
xloadm zlm vrefm 0 bench_load
vrefm vrefm 0 dc 1
vzmm zlm zm dc 0
cadcm zm 0 1p
nmodel vdd 0 ibiasm xm ym zm sawlume_fit

* a twin of the load gives its value at this corner
xtwin twin 0 0 bench_load
vtwin twin 0 dc 0.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-6 abstol=1e-13 vntol=1e-9
op
let rload = -0.2 / i(vtwin)
set load_ohm = "$&rload"

* five currents with z at 0.85 v, both sides
echo "ix iz ix_model iz_model vxy vxy_model" > compare.dat
foreach ix 10e-6 30e-6 100e-6 250e-6 500e-6
  alter iph dc = $ix
  alter iphm dc = $ix
  let vset = 0.85 + $ix * $load_ohm
  alter vref dc = $&vset
  alter vrefm dc = $&vset
  op
  let vxy = v(x) - v(y)
  let vxy_model = v(xm) - v(ym)
  echo "$&i(vxm) $&i(vzm) $&i(vxmm) $&i(vzmm) $&vxy $&vxy_model" >> compare.dat
end

* the model alone over the range and the z window
echo "ix vz iz" > model_transfer.dat
foreach ix 10e-6 20e-6 50e-6 100e-6 200e-6 500e-6
  foreach vz 0.7 0.85 1.0
    alter iphm dc = $ix
    let vset = $vz + $ix * $load_ohm
    alter vrefm dc = $&vset
    op
    echo "$&i(vxmm) $&v(zm) $&i(vzmm)" >> model_transfer.dat
  end
end

* current-gain response from the photodiode, both sides
foreach ix 10e-6 500e-6
  alter iph dc = $ix
  alter iphm dc = $ix
  let vset = 0.85 + $ix * $load_ohm
  alter vref dc = $&vset
  alter vrefm dc = $&vset
  ac dec 20 1k 200meg
  let gain = i(vzm)
  let gain_model = i(vzmm)
  wrdata response_{$ix}.dat gain gain_model
end
.endc
.end
