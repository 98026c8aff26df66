* bench conditions shared by the decks

* y bias and ibias, the middle of the operating window
.param y_bias=0.45 i_bias=20u

* y from 0.45 v through its source impedance
.subckt bench_y Y VSS
vsource ref VSS dc {y_bias}
rsource ref Y 10k
.ends bench_y

* photodiode junction and shunt; the deck adds the photocurrent
.subckt bench_photodiode CATHODE ANODE
cjunction CATHODE ANODE 2p
rshunt CATHODE ANODE 10meg
.ends bench_photodiode

* z load, at most 0.3 v across it at 500 ua over resistor corners and temperature
.subckt bench_load Z REF VSS
xload REF Z VSS sky130_fd_pr__res_high_po w=1.41 l=1.0
.ends bench_load

* ibias source and its impedance
.subckt bench_ibias IBIAS VSS
isource VSS IBIAS dc {i_bias}
rsource IBIAS VSS 10meg
csource IBIAS VSS 1p
.ends bench_ibias

* ibias from a pmos mirror on a supply of its own, with real compliance
* (the deck draws the reference current out of REF)
.subckt bench_ibias_mirror IBIAS REF SUPPLY VSS
xdiode REF REF SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 l=2 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
xoutput IBIAS REF SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 l=2 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029
cpin IBIAS VSS 1p
.ends bench_ibias_mirror
