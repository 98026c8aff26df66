rz method on known resistances
* the rz bench's drive and ac run on known loads, currents taken into each node

* conveyor: 4.7 mohm with 1 pf
vzs z 0 dc 0.85 ac 1
rdut z 0 4.7meg
cdut z 0 1p

* leaf twin: 5 mohm behind the ammeter and 50 mohm on the node itself
vzsl zl 0 dc 0.85 ac 1
vzpl zpl zl dc 0
rcascode zpl 0 5meg
rsuper zl 0 50meg
csuper zl 0 0.2p

* baseline: 100 kohm
vzsb zb 0 dc 0.85 ac 1
rbase zb 0 100k

* a bare capacitor and a negative resistance, which must not read as rz
vzsc zc 0 dc 0.85 ac 1
cbare zc 0 1p
vzsn zn 0 dc 0.85 ac 1
rnegative zn 0 -4.7meg

.control
set wr_singlescale
set wr_vecnames
ac dec 5 1m 100
let iz = -i(vzs)
let iz_leaf = -i(vzsl)
let iz_supercascode = -i(vzsl) + i(vzpl)
let izbase = -i(vzsb)
wrdata rz_known.dat iz iz_leaf iz_supercascode izbase
let iz = -i(vzsc)
wrdata rz_capacitor.dat iz
let iz = -i(vzsn)
wrdata rz_negative.dat iz
.endc
.end
