* sawlume_core -- hand-written; the drawn core
* GS is the MS gate and XS the X shunt's output, joined to GM and X here and
* kept apart inside ccii_fvf so that the loop-gain benches can break the FVF
* loop and the shunt's loop at those wires. GM, the MZ gate, sits a level
* shift below G, the follower's drain. IBIAS reaches the reference through
* the series switch in bias_mirrors, and IREF is the reference behind it.
* ENB and PDN leave the core for the buffer's clamps.

.subckt sawlume_core VDD VSS IBIAS EN X Y Z IBUF ENB PDN
xen EN ENB PDN VDD VSS enable
xfvf X Y G GM GM X D4 IREF ENB PDN VDD VSS ccii_fvf
xzout GM D Z VC VSS ccii_zout
xboost X D VC IBST ENB VDD VSS boost_amp
xbias IBIAS IREF G D4 Z Y IBST IBUF ENB PDN VDD VSS bias_mirrors
.ends sawlume_core
