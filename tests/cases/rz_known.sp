rz method on known resistances
* the rz bench's drive and ac run on a 4.7 mohm and a 100 kohm resistor
vzs z 0 dc 0.85 ac 1
rdut z 0 4.7meg
cdut z 0 1p
vzsb zb 0 dc 0.85 ac 1
rbase zb 0 100k

.control
set wr_singlescale
set wr_vecnames
ac dec 5 1 100
let iz = i(vzs)
let izbase = i(vzsb)
wrdata rz_known.dat iz izbase
.endc
.end
