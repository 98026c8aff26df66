Design notes
============

Each entry is a failure met while designing the first cut, with its cause and
the fix that was kept. Figures are from ngspice on the schematic netlists.

ccii_fvf
--------

M1 out of saturation at ff
   With M1 at W/L = 25/3 its Vdsat at ff, 85 C was 0.158 V against a G - X of
   0.134 V at Ix = 0. The same 75 um2 at W/L = 48 (60/1.25) brings Vdsat to
   0.085 V.

X driven to 4.4 V by a direct 10 to 500 uA step
   Only Ibf (20 uA) charges the 6.1 pF compensation capacitor at G, so after a
   laser turn-on step with a 100 ns edge MS lags the photocurrent by about
   100 ns and the excess charge lands on X. The function bench showed V(X) at
   4.4 V at tt (ngspice has no junction breakdown). A slew boost was added to
   ccii_fvf: an inverter on X (MBN, MBP) drives a pfet_01v8 source (MBO) into
   G once X passes about 0.65 V. Peak V(X) fell to 0.71, 0.78 and 0.67 V at
   tt, ss and ff, and the transfer error did not move, because MBO leaks
   below 1 pA with X at 0.45 V. ccii_fvf gained a VDD port for it.

X with photocurrent before the bias
   With IBIAS 5 us late, the photocurrent had no path out of X and the
   startup bench showed V(X) at 21.8 V. The slew boost turns MS on from the
   supply alone, and the same run now peaks at 1.0 V.

bias_mirrors
------------

PMOS gate bias below the NMOS sink's Vdsat at ss
   pfet_01v8 sources at W/L = 2 needed 1.47 V of Vsg at ss, -40 C, which put
   VBP at 0.15 V. W/L = 12 (36/3 per 10 uA) brings VBP to 0.35 V.

Cascode bias too close to the sources
   With a 54 kOhm cascode-bias resistor the source devices had 0.23 V of Vsd
   (47 mV above Vdsat) and Ibz - Ibf reached 35 nA at tt. 70 kOhm gives about
   0.3 V and 1.6 nA.

Low Ibz output resistance
   L = 1 pfet_01v8_lvt cascodes gave only 28 to 36 MOhm at Z. L = 4 cascodes
   over L = 3 sources give 160 to 220 MOhm.

Current into the Y pin
   Plain NMOS sinks put up to -352 nA into Y at ff, because the drain of the
   VBP sink follows VBP from 0.32 to 0.91 V. nfet_01v8_lvt cascodes gated by
   IBIAS, over W/L = 4 bottoms, hold it within 94 nA.

buffer
------

Tail Vdsat above 0.1 V
   At W/L = 5 the tail read 0.12 V at tt and 0.14 V at ff. W/L = 20 (40/2)
   brings it to 0.057 to 0.087 V.

Load mismatch
   A W/L = 8/1 pfet_01v8_lvt load gave 2.0 mV of offset sigma. At 16/2 it is
   1.15 to 1.3 mV, at the cost of phase margin at ff (62 degrees), which a
   longer nulling resistor (L = 4) restored to 65 degrees. M5 was narrowed
   from 128 to 112 um so that its Vsg matches the load again, which took the
   systematic offset from 0.3 to 0.08 mV.

Longer input pair
   An L = 2 pair, tried to cut the random offset further, dropped the phase
   margin to 46 degrees at ff through the added capacitance at TAIL, N1 and
   N2, and was not kept.

Benches
-------

Startup read against the instantaneous Ix
   The current through the X ammeter carries the photodiode capacitance's
   share of every solver step, about 20% of 10 uA at reltol 1e-4, so the
   settling time never ended. Iz is now judged against Ix averaged over the
   last microsecond, and the transient benches run at reltol 1e-5.
