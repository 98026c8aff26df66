* sawlume_core -- hand-written; the drawn core
* GS is the MS gate and XS the X shunt's output, joined to GM and X here and
* kept apart inside ccii_fvf so that the loop-gain benches can break the FVF
* loop and the shunt's loop at those wires. GM, the MZ gate, sits a level
* shift below G, the follower's drain.

.subckt sawlume_core VDD VSS IBIAS X Y Z IBUF
xfvf X Y G GM GM X D4 IBIAS VDD VSS ccii_fvf
xzout GM D Z VC VSS ccii_zout
xboost X D VC IBST VDD VSS boost_amp
xbias IBIAS G D4 Z Y IBST IBUF VDD VSS bias_mirrors
.ends sawlume_core
