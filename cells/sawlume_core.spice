* sawlume_core -- hand-written; the drawn core
* GS is the MS gate, joined to GM here and kept apart inside ccii_fvf so
* that the loop-gain bench can break the FVF loop at that wire. GM, the MZ
* gate, sits a level shift below G, the follower's drain.

.subckt sawlume_core VDD VSS IBIAS X Y Z IBUF
xfvf X Y G GM GM D4 IBIAS VDD VSS ccii_fvf
xzout GM D Z VC VSS ccii_zout
xboost X D VC IBST VDD VSS boost_amp
xbias IBIAS G D4 Z Y IBST IBUF VDD VSS bias_mirrors
.ends sawlume_core
