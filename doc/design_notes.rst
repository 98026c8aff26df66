Design notes
============

Each entry is a failure met while designing the first cut, with its cause and
the fix that was kept. Every figure is from ngspice on the schematic
netlists (no layout is drawn), in the run that each entry names.

ccii_fvf
--------

M1 out of saturation at ff
   With M1 at W/L = 25/3 its Vdsat at ff, 85 C was 0.158 V against a G - X of
   0.134 V at Ix = 0. The same 75 um2 at W/L = 48 (60/1.25) brings Vdsat to
   0.085 V. Run: block bench ``benches/blocks/fvf.sp`` at ff.

X driven to 4.4 V by a direct 10 to 500 uA step
   Only Ibf (20 uA) charges the 6.1 pF compensation capacitor at G, so after a
   laser turn-on step with a 100 ns edge MS lags the photocurrent by about
   100 ns and the excess charge lands on X. The function bench showed V(X) at
   4.4 V at tt (``signoff sim signoff/sawlume.toml func --corner tt``;
   ngspice has no junction breakdown). A slew boost was added to
   ccii_fvf, a PMOS (MBO) that charges G from the supply while X is too high.

Slew boost tripping on the supply instead of on Y
   The first boost was an inverter on X (nfet_01v8 down, weak pfet_01v8 up).
   Its trip is set by an NMOS threshold against VSS and a pull-up that
   follows VDD, so over the corners and crossings it moved from 20 to 224 mV
   above Y (a trip deck like ``boost_trip`` run outside CI at tt, ss, ff and
   four crossings). At sf, 1.62 V, 85 C it sat 20 mV above X, and with Y raised to
   0.50 V it fired in steady state and the transfer error at 10 uA reached
   129% (one operating point of the whole circuit, run outside CI). The inverter was replaced by a comparator of X against Y: an
   8 uA tail from an IBIAS mirror (ccii_fvf gained an IBIAS port), an lvt
   PMOS pair with the X side four times wider, an NMOS mirror, and an NMOS
   that pulls KICK low against a 2 uA pull-up. Its trip, taken as 100 nA out
   of MBO, is 100 to 134 mV above Y at tt, ss and ff (``boost_trip`` in
   ``signoff run``). MBO was also cut from
   W = 10 to W = 2 um, because the wide device pushed Iz to 924 uA during the
   edge at fs, 1.98 V, -40 C (the function bench at that crossing). Narrower or current-limited versions let X rise
   further at sf and ff, 1.62 V, 85 C (the function bench at those crossings,
   run outside CI). Peak V(X) on the direct step is now 0.72, 0.69 and 0.74 V
   at tt, ss and ff (``func`` in ``signoff run``).

ccii_zout and boost_amp
-----------------------

Figures in this section are from the block bench ``benches/blocks/zout.sp``
and a 30-sample mismatch run of it.

Fold sinks in triode
   In the first cut the boost_amp folding sinks had 0.17 V of Vds against
   0.18 V of Vdsat, because the cascode bias VCN was only 0.87 V. A longer
   bias diode (MBC, L = 6) raises VCN to 1.14 V.

pfet_01v8 bias diode in boost_amp
   A pfet_01v8 diode needed 1.27 V of Vsg at tt and left its NMOS sink about
   0.3 V at ss. The boost_amp current sources are pfet_01v8_lvt.

Narrow lvt current sources
   At W/L = 4/2 the lvt sources had 0.27 V of Vdsat, which thinned the tail
   and output margins at ss. W/L = 24/4 (per 5 uA) fixed it.

Systematic boost_amp offset
   The MP1 to MP2 Vsd difference (NG at 0.72 V, OUT at 1.1 V) gave -2 mV of
   offset, which moves V(D) against V(X). L = 4 sources cut it to -0.6 to
   -0.9 mV.

Random boost_amp offset against the folding pole
   The random offset was 5.4 mV sigma. A W/L = 40/2 input pair pulled the
   folding pole to 50 to 75 MHz (47 to 55 degrees), and W/L = 4/4 folding
   sinks lowered the mirror pole until the unity-gain frequency was under a
   quarter of it at ff. W/L = 2/2 sinks give 4.0 mV and 74 degrees.

bias_mirrors
------------

Figures in this section are from the block bench ``benches/blocks/fvf.sp``.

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

Figures in this section are from the block bench ``benches/blocks/buffer.sp``
and a 30-sample mismatch run of it.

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

Late-bias peak read during the supply ramp
   The peak of V(X) in the run with IBIAS 5 us late was taken over the whole
   run, so it came from the dark supply ramp rather than from the lit
   photodiode. It is now taken from the ramp's end.

Startup read against the instantaneous Ix
   The current through the X ammeter carries the photodiode capacitance's
   share of every solver step, about 20% of 10 uA at reltol 1e-4 in the
   ``startup`` run at tt, so the settling time never ended. Iz is now judged against Ix averaged over the
   last microsecond, and the transient benches run at reltol 1e-5.
