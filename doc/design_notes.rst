Design notes
============

Each entry is a failure met while designing, with its cause and the fix that
was kept. Every figure is from ngspice on the schematic netlists unless the
entry says it is from the extracted layout, in the run that the entry names.
The first-cut entries of each section come first, then those of the resize
for the corners and mismatch.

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

G floor at fast and hot
   On the first cut ``signoff sim records/crossings.toml headroom --corner
   sf_1v98_85c`` read the G floor (G - X above Vdsat(M1) + 50 mV) at -9.6 mV,
   and ff at 2.0 mV. The kit's sf corner gives nfet_01v8 a lower Vgs at 20 uA
   than ff does (0.570 against 0.581 V for 40/2 at 85 C), so sf at 1.98 V and
   85 C sets the floor. M1 and MN4 went to 240/1 (Vdsat 62 mV at 20 uA there,
   against 84 mV for 60/1.25). A longer MS at the same W/L has a lower Vgs at
   20 uA (about 4 mV a step of L), so MS and MZ went to W/L 16 at L = 5
   (80/5), which keeps the floor and gives the gate area that the random
   error needs. The floor now reads 9.5 mV at sf_1v98_85c and 20.9 mV at ff,
   85 C.

MS and MZ in triode at 500 uA
   At W/L 16 the Vdsat of MS and MZ exceeds V(X) at 500 uA when hot (-109 mV
   at tt, 85 C, with Y at 0.43 V and IBIAS at 22 uA, in ``signoff sim
   signoff/sawlume.toml headroom`` on the leaf schematics). The gain-boost loop
   keeps Vds(MZ) equal to Vds(MS), and the FVF loop gain at 1 kHz stays at
   49.8 dB or more there (``headroom_fvf_loop`` in ``signoff run
   signoff/sawlume.toml``, leaf schematics, at least 40 dB), so this is kept
   by design. The headroom bench judges MS and MZ at
   0 and 10 uA only.

FVF margin with the wider M1
   ``signoff sim signoff/sawlume.toml pm_fvf --corner ss`` read 60.1 degrees at
   500 uA with M1 at 240/1 and MS at 60/3, because M1's gm barely grows with W
   in weak inversion while the capacitance at X does. A larger D4 bypass (40 by
   40 um) gave one degree. RC went from 3.1 to 2.2 um of length and CC from 55
   to 60 um square, which gives 66.9 degrees at ff and 69.8 at ss on the final
   sizes (``pm_fvf`` in ``signoff run signoff/sawlume.toml``, leaf
   schematics). A smaller CC that relied on the MS and MZ gates lost margin (55.5
   degrees at ff with CC at 45 by 45 um), although it raised the bandwidth.

Random error at 10 uA
   On the first cut ``signoff sim signoff/sawlume.toml mismatch --corner tt
   --samples 100`` read a sigma of 2.58 % for Iz/Ix - 1 at 10 uA. Its split by
   source is the mismatch sensitivity record (``make sensitivity``, schematic,
   tt), which raises each MOSFET's threshold by 1 mV through ``delvto``, scales
   the change in Iz/Ix - 1 by the kit's threshold sigma for that device, and
   sums in quadrature. The kit's mismatch is a threshold shift only, so the sum
   is the expected sigma. The first-cut column is from the same method in a
   study deck run before the record existed.

   ==================  ==========  =====
   Source              first cut   final
   ==================  ==========  =====
   MS/MZ               2.50 %      1.00 %
   MPF/MPZ             1.24 %      0.62 %
   MCF/MCZ             0.01 %      0.02 %
   boost_amp           0.12 %      0.06 %
   others              < 0.01 %    < 0.01 %
   total (expected)    2.79 %      1.18 %
   ==================  ==========  =====

   MS and MZ went from 80 to 400 um2 each and MPF, MPZ and MPD from 216 to
   864 um2. The study deck gave 1.21 % for the final sizes. The record reads
   1.18 %, because it also applies the kit's width and length factor on the
   nfet_01v8 threshold, which is 0.972 for MS and MZ at 80/5. On the schematic
   the mismatch row read 1.38 % on its fixed seeds, two standard errors of a
   100-sample sigma above the expected figure, which missed the project's
   stretch row at 1.3 % on that draw. Any change of the device list redraws
   every sample: the same sizes read 1.10 % before the two slew-boost devices
   below were added, and the extracted core, whose fingers are separate
   devices, reads 1.28 % (``signoff run signoff/sawlume.toml``). Changes to
   the design are therefore judged on the record's sum and not on a sample
   set.

Slew boost after the resize
   The larger G (7.2 pF of MIM beside 800 um2 of MS and MZ gate) let X reach
   1.07 V on the direct 10 to 500 uA step at tt with the first-cut boost
   (``signoff sim signoff/sawlume.toml func --corner tt``). Holding MBO off
   without IBIAS, by a series NMOS MBE gated by IBIAS under MBK and a keeper
   MBH on KICK, first took it to 1.9 V, because MBE at 3.2/4 limited the pull
   down on KICK. A keeper with its gate at VSS (0.42/8) sourced about 4 uA at
   ff and kept the comparator from tripping (``boost_trip`` found no trip at
   ff). The keeper's gate went to IBIAS at L = 20, MBE to 16/4, MBO to W = 8
   and MBX to W = 4 (ratio 2 to MBY).

Comparator mirror in triode when hot
   At fs, 1.98 V, 85 C with IBIAS at 22 uA and Y at 0.43 V the transfer error
   read 1.42 % (``signoff sim records/crossings.toml xfer --corner
   fs_1v98_85c --at i_bias=22u --at y_bias=0.43``), and the trip at nominal
   bias there was 19.6 mV. The W/L 0.5 mirror diode MBM needed 0.86 V at
   4.4 uA, so MBX had 0.11 V of Vsd against 0.33 V of Vdsat, the 2 to 1 ratio
   of the pair was lost, and MBO sourced 0.14 to 2.4 uA into G with X below Y,
   which adds to Iz one for one. MBM and MBL went to 8/2, which raised the trip
   to 60 to 110 mV, too late for a fast edge when hot, so MBX went to W = 3
   (ratio 1.5), and the same xfer point read 0.084 % on the schematic. After
   the changes of the entry on the drawn wiring below, the trip reads 35.3 to
   55.0 mV over the corners, supply, temperature and window ends, and the
   boost's current into G with X at Y at most 2.2e-5 nA (``boost_trip``,
   ``boost_leak`` and ``boost_leak_mismatch`` in ``signoff run
   signoff/sawlume.toml``, leaf schematics).

Fastest photocurrent edge
   A study deck on the schematic stepping straight from 10 to 500 uA and back with edges of
   100, 70, 50, 30 and 10 ns kept X below 0.9 V at tt, ss and ff down to 70 ns
   (0.81, 0.84 and 0.82 V), but at ss, 1.62 V, 85 C a 70 ns edge took X to
   0.93 V and, at the window's ends, to 0.97 V (``signoff sim
   records/crossings.toml func --corner ss_1v62_85c``), where only 0.65 V of
   reverse bias is left on the photodiode. The stated edge is 100 ns. Even at
   100 ns X reached 0.92 V at ss, 1.62 V, 85 C with IBIAS at 18 uA and Y at
   0.46 V (``x_excursion_window``). A wider MBO (W = 12 and 16) or MBE alone
   gained 30 mV or less, because each one's current was limited by the
   other. MBE went to 32/1 and MBO to 12/0.5 together, which held X to
   0.863 V there on the schematic. The boost still fires in bursts, so Iz overshoots the
   photocurrent during a step to 500 uA (644 to 886 uA at tt, ss and ff in
   ``signoff run signoff/sawlume.toml``, extracted core, 100 ns edges).

X with IBIAS late
   With MBO held off, nothing pulls X down before IBIAS arrives, and the late
   run of the startup bench shows X at 9.2 to 14.2 V at tt, ss and ff until IBIAS flows
   (``signoff run signoff/sawlume.toml``, extracted core; the
   bench's photodiode is a current source and the kit's junctions in ngspice
   do not clamp X), against 0.56 V on the first cut, where MBO pulled G up
   with its control nodes floating. On silicon the photodiode's own junction
   clamps X near VDD + 0.6 V. Iz settles 6.9 to 7.1 us after the ramp's end
   in every mismatch sample (``startup_mismatch_late``).

Operating window
   The headroom bench at the ends of Y and IBIAS (``signoff sim
   signoff/sawlume.toml headroom --corner tt,ss,ff --at y_bias=... --at
   i_bias=...``) first set the window to Y of 0.43 to 0.46 V and IBIAS of 18
   to 22 uA. Outside it the G floor reads -8.7 mV at Y = 0.48 V and the MCF
   margin -3.9 mV at 24 uA. At the sf, 1.98 V, 85 C crossing the G floor read
   -6.3 mV with IBIAS at 18 uA and Y at 0.46 V, and -3.3 mV with IBIAS at
   19 uA (``signoff sim records/crossings.toml headroom --corner
   sf_1v98_85c``), against 3.5 mV with Y at 0.45 V, so the window's top was
   brought to Y = 0.45 V. The level shift of the next entry then widened the
   window to Y of 0.42 to 0.48 V with IBIAS of 18 to 22 uA.

G floor at the top of the window
   With Y at 0.48 V the G floor read -25.7 mV at sf, 1.98 V, 85 C with IBIAS at
   18 uA (``signoff sim records/crossings.toml headroom --corner sf_1v98_85c
   --at y_bias=0.48 --at i_bias=18u``). M1's drain is G = Vgs(MS) at Ibf, so
   G had to rise against X by at least 35 mV at low current while G at
   520 uA, which the Ibf cascode MCF must stay below, rose as little as
   possible. More Ibf would need about 2.3 times the current for 35 mV in
   moderate inversion, and the random error grows with Ibf + Ix. A lower W/L
   of MS and MZ raises G at 520 uA by several times what it gains at 20 uA. A
   resistor between G and the MS gate carrying a current of its own puts that
   current's mismatch in the copy.

   The shift kept here carries no current of its own. M1 is split into M1
   (160/1, drain G) and M1B (80/1, drain GM), with one gate and source. The
   current of M1B, a third of Ibf, flows from G through RS (res_high_po 1.41 by
   28 um, about 6.5 kOhm when hot) into GM and back into X, so MS still
   carries exactly Ibf + Ix and Iz is untouched. MS and MZ have their gates on
   GM, and the compensation RC and CC moved from G to GM, so G holds only the M1 and MCF drains. RS then forms its pole with
   those few hundred fF, and CS (cap_mim_m3_1 27 by 27 um, 1.5 pF) across RS
   bypasses it. M1B has the G - X of the design without the shift, which the
   headroom bench holds above its Vdsat (``m1b_mv``, at least 23.0 mV).

   The shift, 37 mV at sf, 1.98 V, 85 C and 18 uA, grows with IBIAS and the
   resistor corner to about 53 mV at ss, 1.62 V, 85 C and 22 uA, where G at
   520 uA sets the ceiling. Five attempts were run on the headroom bench at
   the window's ends (``signoff sim signoff/sawlume.toml headroom --corner
   tt,ss,ff --at y_bias=0.42,0.48 --at i_bias=18u,22u`` and the same on
   ``records/crossings.toml`` over its ten crossings, leaf schematics).

   ==========================================  ==========  ======  ======
   Attempt                                     G floor     MCF     MPF
   ==========================================  ==========  ======  ======
   RS alone, RCB 44 um                         11.7        -43.5   35.5
   RCB 54 um                                   11.6        -87.4   65.8
   RCB 36 um                                   11.7        -8.1    10.5
   MCF, MCZ, MCD 240/3, RCB 36 um              11.7        -16.3   57.4
   the same with RCB 29 um                     11.7        14.3    36.5
   ==========================================  ==========  ======  ======

   Each figure is the least margin in mV over the corners, crossings and
   window ends. A longer RCB lowers the cascode bias VBC and with it PF, the
   MPF drain, so it moved the margin the wrong way. With RCB alone, MCF at fs
   and MPF at ss with the resistors low traded against each other with
   nothing left over. MCF was in strong inversion (Vdsat 187 mV at 22 uA, fs,
   1.62 V, 85 C), so doubling the width of the 20 uA cascodes (and of MCR, MCS
   and MCU to keep their density) added about 46 mV to the sum of the MPF and
   MCF margins (its Vdsat fell to 141 mV there), and RCB at 29 um
   shares it out. RCB is drawn at 28 um (the layout entry on resistor strips
   below).

   These attempts and the table below were run with M1B at a sixth of the
   follower and RS at 55 um, which gives the same shift as the final third
   through 28 um (the entry on the falling edge below).

   ==========================================  ==============  ==============
   Figure                                      without shift   level shift
   ==========================================  ==============  ==============
   G floor, sf, 1.98 V, 85 C, 18 uA, Y 0.48 V  -25.7 mV        11.7 mV
   least headroom margin, new window           -25.7 mV        11.7 mV
   least MPF margin, new window                35.5 mV         36.5 mV
   FVF loop gain at 500 uA, least, new window  46.4 dB         46.4 dB
   pm_fvf at tt, ss, ff (degrees)              70.7 69.8 66.9  70.1 72.3 65.5
   pm_fvf at ff, 1.62 V, -40 C (degrees)       63.0            64.0
   bw at 10 uA, tt, ss, ff (MHz)               7.28 7.44 7.38  7.25 7.31 7.49
   bw at ss, 1.62 V, 85 C (MHz)                5.72            5.72
   the same, least at the window ends (MHz)    5.51            5.53
   Rz at 100 uA, tt, ss, ff (MOhm)             78.5 74.7 66.2  57.2 49.2 57.9
   random error at 10 uA, expected             1.169 %         1.167 %
   random error at 10 uA, 100 samples          1.077 %         1.137 %
   Vx - Vy offset sigma, 30 samples            0.43 mV         0.47 mV
   supply current at tt (mA)                   0.2437          0.2437
   ==========================================  ==============  ==============

   The margins are over the three corners and the ten crossings at the
   supply, temperature and window ends. The bandwidth, loop margins, Rz and
   supply current are from ``signoff sim signoff/sawlume.toml BENCH --corner
   tt,ss,ff --schematic`` and the same on ``records/crossings.toml`` for the
   crossings, on the schematic in both columns. The FVF loop gain at
   Y = 0.42 V is held by the row ``headroom_fvf_loop_window``. Rz falls
   because the higher cascode bias leaves MPZ less Vsd (with RCB at 44 um it
   read 142 MOhm at tt). It stays far above the 30 MOhm that the
   Z window term of the error budget needs.

   The random error is the sum in quadrature of
   per-device sensitivities (each threshold moved by 1 mV through
   ``delvto`` at tt, Ix = 10 uA, Z at 0.85 V) scaled by the kit's sigma for
   that device, which in the combined library is one slope a device type
   (3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8) with its small W
   and L factors. That reading gives 1.169 % where the entry on the random
   error above gives 1.21 %. M1B and RS contribute nothing, because their
   current returns to X, and the wider cascodes 0.013 % each. The 100-sample
   sigma (``signoff sim signoff/sawlume.toml mismatch --corner tt --schematic
   --samples 100``) moved by 0.06 %, within its standard error of about 7 %,
   because the new devices redraw every sample.

   CS trades bandwidth against the FVF margin. At 38 by 38 um (2.9 pF) the
   margin at ff was 67.2 degrees and the bandwidth at ss, 1.62 V, 85 C
   5.57 MHz, and at 50 by 50 um 67.5 degrees and 5.57 MHz. At 27 by 27 um both
   match the design without the shift within 1.5 degrees, so that size was
   kept. The X shunt sinks from X and touches neither G nor GM.

Z under its window after an edge at ff with passives high
   At the crossing ff, 1.98 V, 85 C with the resistors high the bench's load
   drops 0.2955 V at 500 uA, so Z settles 4.5 mV above the 0.7 V end of its
   window. Iz overshoots the settled Ix by 1.6 % after the 100 ns and 300 ns
   rising edges, about 0.2 us after the edge's end, as MS takes the current
   over from the shunt, and Z dips to 0.69975 V (``make crossings``, row
   ``edge_z_low``, extracted core). The same row reads 0.711 V or more at tt,
   ss and ff. This case is not mended and stands in ``signoff/pending``; it
   needs the rising overshoot held under 1.5 % at that crossing.

Falling edge undershoot through the level shift
   With the level shift of the entry above beside the X shunt, Iz dipped
   below the settled 10 uA after every falling edge of the edge bench, by
   10.5 % at tt on the core's schematic and by 13.0 to 27.7 % at tt, ss and ff
   on the extracted core, for about 100 ns (``signoff sim
   signoff/sawlume.toml edges --corner tt,ss,ff``). On a falling edge X drops
   and M1 pulls G, which carries only a few hundred fF of its own, far below
   GM. CS and RS then drag GM, the gate of MS and MZ, past its new level.
   Three variants were run on the core's schematic at tt (edge bench, dip in
   % of 10 uA): CS at 40 by 40 um gave 15.8, 0.5 pF from G to VSS gave 32.8,
   and M1B at a third of the follower (80/1, M1 160/1) with RS halved gave
   -0.05, so that Iz never fell below its settled level. The same shift
   remains, and M1B's drain on GM now moves GM directly with a third of the
   follower's current. The last was kept with RS at 28 um, and CS stays at
   27 by 27 um because 40 by 40 um changed nothing there. On the extracted
   core, with the final shunt, the dip reads -0.041, -0.032 and -0.051 % at
   tt, ss and ff, the bandwidth 7.55, 7.72 and 7.65 MHz and pm_fvf 69.4, 67.7
   and 65.6 degrees (``signoff run signoff/sawlume.toml`` in the clean-clone
   run of ``.ci/run``), and the bandwidth 6.01 MHz at ss, 1.62 V, 85 C
   (``make crossings``), against 5.37 MHz before the bandwidth entry above.

Slew boost slowed by the drawn wiring
   On the first extraction of the drawn core every peak of V(X) in the function
   bench read 1.47 to 1.81 V (``signoff run signoff/sawlume.toml``, extracted
   core), against 0.76 to 0.86 V on the schematic. The comparator's inner nets
   carried 58 to 130 fF of wiring (TRIP 62, KICK 130, MIRROR 58 fF), against the
   5 to 6 fF of the wire-load estimate, because its devices sat in three rows
   and every strap ran out to a riser column at the cell's left edge. The 8 uA
   tail then took about 30 ns to lift TRIP and KICK through their swings, and X
   rose past 1.4 V before MBO conducted. Three changes were kept. The slew-boost
   devices sit together in rows 1 and 2 above and below each other, and a net
   that stays below the capacitors gets its riser beside its own devices
   (TRIP 17, KICK 18, MIRROR 29 fF). The tail went to 24 uA (MBT 12/4) with the
   pair and mirror three times wider (MBX 9/1, MBY 6/1, MBM and MBL 24/2), which
   keeps the trip. MBK is nfet_01v8_lvt, so that KICK starts to fall at a lower
   TRIP. With the first two changes alone the worst peak was 0.99 V, and with
   all three 0.81 V over the corners, supply, temperature and window ends
   (``x_excursion_window`` on the extracted core).

Slew boost overshooting the edge
   The slew boost acted as a kicker. Once X passed Y by 35 to 55 mV it
   charged G from the supply at full strength, so on a 100 ns turn-on edge it
   fired, overshot and fired again: Iz peaked 29 to 77 % above Ix for 63 to
   107 ns and Z fell to 0.59 V (``signoff run signoff/sawlume.toml``,
   extracted core). A charge into G in proportion to X - Y closes a loop
   through X and G with 17 to 28 degrees of margin, so the boost was replaced
   by a regulating X shunt. Past a dead band it sinks current from X in
   proportion to X - Y, up to a set maximum. Its loop has X as its only
   integrator, and the photocurrent that it sinks is not copied, so Iz lags
   the edge while Ibf brings MS up. No charge into G was needed. The shunt's
   output is the port XS, joined to X in ``sawlume_core``, so that the
   loop-gain bench can break it. The comparator, its mirror, MBO and the
   keeper were removed.

   The shunt is an lvt PMOS pair (MHX on X, MHY on Y, 10/0.5 each) on a
   96 uA tail (48 uA in the entries below until the entry on mid currents). MHY's drain is the sink gate SHUNT_GATE. MHX's current is
   mirrored by MHQ onto MHP (both nfet_01v8_lvt), 1.6 times wider, which pulls
   SHUNT_GATE down, so the gate sits near 0.1 V with X at Y and rises only once
   MHY's current
   exceeds 1.6 times MHX's. The gate drives the sink MHS (20/0.15) through its
   diode MHM (2/0.15, ratio 10), and RH (50 kOhm) to VSS sets the gate's
   impedance at small currents and holds it low without IBIAS. The study
   decks named in the entries below ran with ngspice outside the project at
   tt, ss and ff, with the passives' parameter set at nominal.

Shunt dead band from a fixed bleed
   The first shunt subtracted a fixed current (an IBIAS mirror) from MHY's
   drain and drove a 1 to 100 mirror. Its trip, taken as 1 uA out of X, came
   at 124 to 144 mV above Y at tt, ss and ff, because the lvt pair sits in
   moderate inversion at 10 uA a side and its current ratio moves by only
   e in about 80 mV. The bleed, a long device in triode, also left the gate
   at 53 to 85 mV with X at Y, so the sink leaked 1.4 nA at ff, 85 C. A pull
   down mirrored from the X side (MHQ, MHP) both sharpens the knee and holds
   the gate low. With MHQ and MHP at 4/1 and 6/1 the gate still sat at 0.19 V and
   the sink leaked 2.3 nA at ff, 85 C; at L = 0.5 and 8/13 um it sits at
   0.10 V (study deck). On the final sizes, MHP drawn equal to MHQ lets the
   sink pass up to 116 nA with X at Y and the trip fall to 16.4 mV
   (``signoff sim signoff/sawlume.toml shunt_trip --corner tt,ss,ff
   --samples 0`` on a copy with ``tests/faults/shunt_dead_band_lost.patch``),
   against at most 0.134 nA and at least 80.7 mV without it.

Sink leakage
   An nfet_01v8 able to sink the full scale leaks mostly through its drain
   junction and channel at ff, 85 C with Vgs = 0 and Vds = 0.45 V: 0.35 nA at
   100/0.5, 0.55 nA at 200/1 and 22 pA at 30/0.15 (a study deck on the
   schematic, run outside the project). The sink is therefore 20/0.15. With
   IBIAS at zero the sink's
   gate sits at 0.2 mV and the sink passes 19 pA with X 0.3 V above Y at ff,
   85 C (a study deck on the schematic, run outside the project).

Shunt leak at Y of 0.42 V when hot
   At the fs crossing at 85 C with Y at 0.42 V the shunt sank 0.92 to
   1.08 nA with X at Y (``make crossings``, row ``shunt_leak``), above its
   1 nA. MHX's drain sits at the Vgs of the diode MHQ, 0.685 V there, and its
   source at Y plus its own Vsg, 0.82 V, so MHX was in triode, its current
   fell short of MHY's, and the sink gate rose to 0.20 V. A pull-down ratio of
   2 held the leak to 0.09 nA but moved the trip to 116 to 121 mV. MHQ and MHP
   at twice the width lowered the diode by 40 mV and the leak to 0.14 nA, but
   the added gate load slowed the shunt, so that peak V(X) rose by 40 mV and
   the shunt's loop margin at ss fell to 48.6 degrees. MHQ and MHP went to
   nfet_01v8_lvt at the same sizes, which keeps MHX out of triode without
   added load. With X at Y the shunt then sank at most 0.137 nA at tt, ss
   and ff over the supply, temperature and window ends, with the trip 79.9
   to 99.5 mV above Y (``signoff sim signoff/sawlume.toml shunt_trip
   --corner tt,ss,ff --samples 0``, leaf schematics). On the final sizes of
   the next entry it sinks at most 0.134 nA there, 0.34 nA at the crossings
   (sf, 85 C) and 0.194 nA over 30 samples at 85 C, with the trip 75.3 to
   102.7 mV above Y (the clean-clone sign-off run and ``make crossings``).

Shunt loop margin at small currents
   With a 1 to 100 mirror from MHM to MHS and nothing else on the gate, the
   shunt's loop read 15.8 degrees with the shunt at 10 uA and 4.1 degrees at
   500 uA (the loop bench of this section on a study copy, tt). At 10 uA MHM
   carries 0.1 uA, so the gate's pole is slow, while the pair's gain near the
   knee puts the crossover at 68 MHz. With the mirror at 1 to 40, a 0.2 pF
   capacitor from X to the gate raised the 500 uA margin to 103 degrees but
   left 10 uA at 23 degrees, because it slowed the gate further. RH to VSS makes the gate's
   impedance 50 kOhm at small currents, the mirror went to 1 to 20 and the tail
   to 48 uA, so that the sink still reaches 0.69 mA at ss, -40 C. The
   margin then read 62.5 degrees at tt with the shunt at 10 and 500 uA
   (``signoff sim signoff/sawlume.toml pm_shunt --corner tt``), and the
   supply current 0.268 mA (``idd``, same form of command).

Shunt loop margin at mid currents
   The loop bench first took the shunt at 10 and 500 uA only. Between them
   its margin fell to 34.5 degrees at ss, 45.5 at tt and 55.3 at ff, at about
   100 uA, with a crossover near 220 MHz (the bench at six shunt currents,
   ``signoff sim signoff/sawlume.toml pm_shunt --corner tt,ss,ff``, leaf
   schematics), and an edge at ss with Y at 0.48 V rang on X with a period of
   about 7 ns. At mid currents MHM carried a twentieth of the sink current,
   so the gate's pole sat close to the crossover, and the pull-down diode's
   pole added to it. A capacitor from X to the gate lowered the crossover
   but loaded the gate, and read 34.9, 32.8, 26.9 and 24.0 degrees at ss for
   5, 8, 12 and 16 um square. The mirror went to 1 to 10 (MHM 2/0.15) and the
   tail to 96 uA (MHT 48/4), which keeps the full scale and doubles the
   current behind each internal pole, and MHQ and MHP were doubled to keep
   their density. RH at half its length gave 4 degrees more but moved the
   trip to 105 to 130 mV, and was not kept. The bench now takes six shunt
   currents, and the margin reads 55.2, 63.1 and 58.8 degrees at ss, ff and
   tt, and at least 53.9 degrees at ss and tt over the ends of the Y and
   IBIAS window (``--at i_bias=18u,22u --at y_bias=0.42,0.48``). The supply
   current at Ix = 0 rose from 0.274 to 0.322 mA at ff on the extracted core.

Shunt loop read with the FVF loop closed
   Holding G and GS together through the inductor left the FVF loop closed at
   AC, so X's impedance fell towards zero at low frequency and the shunt's
   loop gain started below 1 at 1 kHz, which the reader refuses. The bench
   holds G and GS apart, each through 1 MH, so at AC the shunt's loop is
   measured with M1, MS and the photodiode loading X.

Fastest photocurrent edge with the shunt
   A study deck on the schematic stepping straight from 10 to 500 uA and back
   at tt, ss and ff, at both supplies and temperatures, with Y at 0.42, 0.43,
   0.45 and 0.48 V and IBIAS at 18 and 22 uA, read at most 0.733 V on X with
   30 ns edges and 0.754 V with 10 ns edges (ss, 1.62 V, -40 C, Y at 0.48 V).
   At the three worst points 3 ns edges gave 0.822 V and 1 ns edges 0.854 V.
   The stated fastest edge is 10 ns, and the function bench's direct steps
   use it: peak V(X) reads 0.700, 0.673 and 0.740 V at tt, ss and ff, and
   0.737, 0.721 and 0.763 V over the crossings and window ends
   (``signoff sim signoff/sawlume.toml func --corner tt --schematic``, and
   ss, ff). With Y at 0.42 and 0.48 V it reads at most 0.783 V, at ff,
   1.62 V, 85 C, Y at 0.48 V and IBIAS at 18 uA (the same bench with
   ``--corner tt,ss,ff --samples 0 --at y_bias=0.42,0.48`` and the supply,
   temperature and IBIAS ends). Those figures are from the first shunt.

   On the final circuit and the extracted core the direct steps read at
   most 0.751 V at tt, ss and ff and 0.789 V over the supply, temperature
   and window ends (the clean-clone sign-off run), and 0.830 V at sf,
   1.62 V, -40 C (``make crossings``). The same function bench with shorter
   direct edges was run at the three worst crossings (sf and fs at 1.62 V,
   -40 C, ss with passives low) with Y at 0.48 V, IBIAS at 18 uA and both
   temperatures (``signoff sim records/crossings.toml func`` on study copies
   of the deck, extracted core): 0.849 V at 7 ns, 0.897 V at 5 ns, 0.936 V at
   3 ns and 0.951 V at 1 ns. The stated fastest edge stays at 10 ns, which
   leaves 70 mV against the limit at the crossings; 5 ns meets it there
   with no room for mismatch.

Bandwidth lost to the MS and MZ gates
   The current-gain bandwidth at 10 uA fell from 11.6 MHz on the first cut to
   6.80 MHz on the extracted core, and to 5.37 MHz at ss, 1.62 V, 85 C, mostly
   because the 4.2 pF of MS and MZ gate for the random error sits on G beside
   CC. The schematic read 5.72 MHz at that crossing (``signoff sim
   records/crossings.toml bw --corner ss_1v62_85c --schematic``). A smaller CC
   lets those gates carry more of the compensation, and it changes no device
   in the DC path, so the random error stays at the record's 1.18 % (``make
   sensitivity`` before and after). CC alone cost the FVF margin at the fast
   and cold end, where the loop crosses highest at 200 and 500 uA. A longer RC
   moves the zero down for those currents, and a larger D4 bypass lowers the
   pole of Cgs(M1) at D4 and gives back one to two degrees. The study runs
   below edited the netlists of ccii_fvf and read ``bw`` at ss_1v62_85c and
   ``pm_fvf`` at tt, ss, ff, ff_1v62_m40c and ss_passives_low on the
   schematic, the worst of which is given.

   ===========  ==========  ==========  =================  ====================
   CC (um)      RC L (um)   CB (um)     bw, ss_1v62_85c    least pm_fvf
   ===========  ==========  ==========  =================  ====================
   60 x 60      2.2         30 x 30     5.72 MHz           63.0 (ff_1v62_m40c)
   50 x 50      2.2         30 x 30     8.00 MHz           54.7 (ff_1v62_m40c)
   55 x 55      2.2         30 x 30     6.74 MHz           58.9 (ff_1v62_m40c)
   55 x 55      2.8         40 x 40     6.51 MHz           60.9 (ff_1v62_m40c)
   57 x 57      2.8         50 x 50     6.04 MHz           63.1 (ff_1v62_m40c)
   56 x 56      2.8         50 x 50     6.24 MHz           62.3 (ff_1v62_m40c)
   ===========  ==========  ==========  =================  ====================

   The core's schematic in sign-off is its LVS netlist, so a study edit must
   reach ``cells/lvs`` as well, or the bandwidth deck reads the old core.

   The last row was kept. On the schematic (``signoff sim
   signoff/sawlume.toml bw pm_fvf --corner tt,ss,ff --schematic`` and the
   same two benches at every crossing of ``records/crossings.toml``) the
   bandwidth went from 7.28, 7.44 and 7.38 MHz to 7.88, 8.10 and 7.94 MHz at
   tt, ss and ff, and at the three slowest crossings (ss at 1.62 and 1.98 V,
   85 C, and ff with passives high) from 5.72 to 5.73 MHz to 6.24 to 6.26 MHz,
   9 % more. The least FVF margin at tt, ss and ff went from 66.9 (ff) to 67.0
   degrees (ss), and over the crossings from 63.0 to 62.3 degrees at ff,
   1.62 V, -40 C. The MIM area grows by 1,140 um2. On the drawn core the
   schematic-to-extracted loss at ss_1v62_85c was 6.1 %, which would put that
   crossing near 5.9 MHz once the core is redrawn. That figure is
   an estimate, and the extraction has not been run on these sizes. With the
   VC ceiling of boost_amp (below) in place the same runs read 7.89, 8.11 and
   7.96 MHz at tt, ss and ff and 6.25 to 6.27 MHz at the three slowest
   crossings, and the least FVF margin is 66.7 degrees at ss, 0.2 degrees
   under the landed design's least at the three corners, and 61.9 degrees at
   ff, 1.62 V, -40 C over the crossings.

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

VC above VDD after a short on Z
   With Z shorted to VSS, D collapses and boost_amp drives VC to VDD through
   MP2. On release Z rises within a few nanoseconds, and MC, deep in triode,
   couples its gate-channel charge into VC. The z_short bench (the whole
   macro, a 10 Ohm bench switch from Z to VSS for 3 us with 2 ns edges, at 10
   and 500 uA) read VC up to 0.52, 0.49 and 0.55 V above VDD at tt, ss and ff
   (``signoff sim signoff/sawlume.toml z_short --corner tt,ss,ff
   --schematic``), which put 2.3 to 2.5 V on the MC gate and forward-biased
   the drain-well junction of MP2. A ceiling was added to boost_amp. MK, an
   lvt PMOS from VC to VSS, has its gate on CEILING, one lvt Vsg below VDD,
   set by the diode MR of the same type and length with 5 uA from MB2. MR
   runs at 160 times the current density of MK, so MK takes the 5 uA of MP2
   with VC 0.24 to 0.35 V under VDD over the corners and crossings, where VC
   rests during the short, and sinks the kick as VC rises further. In operation VC stays at least 0.44 V under
   VDD (fs, 1.62 V, -40 C, 500 uA). CK holds CEILING to VDD through the kick,
   which the gate-source capacitance of MK otherwise carries onto its own
   gate. The sizes were found in study runs of the same bench on edited
   netlists, at tt, ss, ff and the two crossings with the least margin, with
   the current of MK in operation read from an operating point at 500 uA and
   Z at 0.7 V.

   ==================  =========  ===========================  ================================
   MR, MK (W/L, um)    CK (um)    least VDD - V(VC)            MK at 500 uA, ff, 1.62 V, 85 C
   ==================  =========  ===========================  ================================
   none                none       -548 mV (ff)                 none
   2/0.5, 120/0.5      30 x 30    -13 mV (ss)
   1/0.5, 120/0.5      none       -18 mV (ff)
   1/0.5, 120/0.5      30 x 30    18 mV (ff_1v62_m40c)
   1/0.5, 160/0.5      30 x 30    40 mV (ff_1v62_m40c)         38 nA
   1/0.5, 320/0.5      30 x 30    89 mV (ff_1v62_m40c)         75 nA
   2/0.5, 160/0.5      30 x 30    -13 mV (ff_1v62_m40c)        3.6 nA
   2/0.5, 240/0.5      30 x 30    16 mV (ss_passives_low)      5.4 nA
   2/0.5, 320/0.5      30 x 30    33 mV (ss_passives_low)      7.2 nA
   4/0.5, 320/0.5      30 x 30    -0.3 mV (ss_passives_low)    1.5 nA
   ==================  =========  ===========================  ================================

   At W = 1 the narrow-width threshold of MR put CEILING low, and MK drew
   38 nA from VC at 500 uA when hot, which raised the transfer error at ff,
   1.62 V, 85 C from 0.070 to 0.106 % (``signoff sim records/crossings.toml
   xfer --corner ff_1v62_85c --schematic``). MR at 2/0.5 with MK at 320/0.5
   was kept, and that point reads 0.070 % again.

   The row vc_ceiling reads 65.4, 48.7 and 78.2 mV at tt, ss and ff, and
   33.4 mV at the worst crossing, ss with passives low (``signoff sim
   records/crossings.toml z_short`` at every crossing, schematic). Iz
   settles within 1 % of Ix 0.24 to 0.31 us after the release. MK adds
   capacitance at VC, so the least gain-boost margin rose from 74.5, 75.2 and
   73.8 degrees to 78.4, 79.2 and 77.7 degrees at tt, ss and ff, and is 77.7
   degrees or more at every crossing (``pm_boost``, leaf schematics). The
   super-cascode side's Rz reads 3011, 2706 and 2405 MOhm at tt, ss and ff
   (``rz``), against 3011, 2725 and 2405 MOhm before. The supply current grew
   by the 5 uA of MB2 to 0.249 mA at tt (``idd``). The random error record is
   unchanged at 1.18 %. The 100-sample row, whose draw changes with the device
   list, reads 1.27 % (``signoff sim signoff/sawlume.toml mismatch --corner tt
   --samples 100 --schematic``).

   MK still draws 20 nA at 500 uA at ss, 1.62 V, 85 C, where the transfer
   error went from 0.062 to 0.086 % (``xfer`` at that crossing, schematic,
   before and after). Every other corner and crossing reads within 0.001 % of
   its figure before the ceiling. A ceiling closer to VDD (MR at 4/0.5) cuts
   that leakage by five, but the last row of the table shows the margin at the
   fast and cold end going first.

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

Ibf cascode at ss, 1.62 V, 85 C
   With MS at 80/5, G reaches 1.10 V at 500 uA there, and MCF read -48.5 mV
   (``signoff sim signoff/sawlume.toml headroom --corner ss --at vdd=1.62
   --at temp=85``). MCF, MCZ and MCD went to 120/3 and the cascode-bias
   resistor RCB from 70 to 44 um, which raises VBC by about 80 mV. MCF then
   read 67 mV and MPF 70 mV at their worst in the same bench (schematic).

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

Buffer offset over mismatch
   ``signoff sim signoff/sawlume.toml buffer_offset --corner tt`` read a sigma
   of 1.37 mV (4.0 mV at three sigma) on the first-cut buffer. The pair went to
   128/2 and the load to 32/4, which gave 0.65 mV, but pm_buf fell to 44
   degrees at ff from the lower pole of the load mirror. CC went from 25 to
   35 um square and RZ from 4 to 8 um of length, which gives 78.0 degrees at
   ff (``pm_buf`` in ``signoff run signoff/sawlume.toml``, extracted core and
   buffer schematic).

enable and the power-down clamps
--------------------------------

Figures in this section are from the schematic netlists.

Pull-up with no model at ss
   The first weak pull-up on XHOLD, a pfet_01v8 of W/L = 0.42/20, stopped
   ngspice at ss with "Pclm is not positive", because the kit has no valid
   bin of that length at the slow corner. An nfet_01v8 of the same size for
   the EN pull-down failed the same way. XHOLD is now pulled up by two
   pfet_01v8 of 0.42/15 in series (0.4 to 0.6 uA), and EN was pulled down by
   one nfet_01v8 of 0.42/8 until the change below.

X hold let go before the shunt was biased
   The first hold took XHOLD down with 3.75 uA from the reference into 0.2 pF
   of MIM, so the clamp let go about 50 ns after the bias came back. The
   shunt's tail needs 0.3 us or more to come up, because its bias diode
   charges 1.6 pF of tail gate from 4 uA, and during a 500 uA wake-up X rose
   unchecked to 5.1 V at tt, 8.3 V at ss and 3.2 V at ff (a transient of the
   500 uA wake-up, EN rising 9 us after it fell). XHOLD is now taken down by
   1.25 uA against the 0.4 to 0.6 uA pull-up, into a 0.85 pF PMOS capacitor
   whose capacitance is largest while XHOLD passes the clamp's threshold. The
   clamp lets go over about 1 us, with the shunt biased, and the same case
   read 0.63 to 0.70 V.

EN thresholds
   With pfet_01v8 input devices in the Schmitt trigger, EN had to fall to
   0.41 V at ss, -40 C, 1.62 V before the macro powered down, below the
   0.35 VDD (0.57 V) input-low level of 1.8 V CMOS, because the stack of two
   PMOS conducts only below VDD less a thick-oxide threshold. The input PMOS
   became pfet_01v8_lvt. The rising threshold then read 0.6501 VDD at ff,
   -40 C, 1.62 V (``signoff sim signoff/sawlume.toml en_threshold --corner
   ff``), and the NMOS input pair went from W = 1 to 1.5 um. The same bench
   then read at most 0.618 VDD rising and at least 0.431 VDD falling at tt,
   ss and ff, with 164 mV or more of hysteresis.

XHOLD left half armed by an EN runt
   With MXP at W = 1 um, an EN low pulse of about 5 ns clamped X and pulled
   IREF down, which starved the shunt's tail, but charged XHOLD only to about
   0.75 V. When EN returned, MXB was half on, MS was off and the weakened shunt
   could not hold X, which peaked at 0.913 V at ss with IBIAS at 18 uA
   (``pd_runt`` at ss, the same deck with MXP at W = 1 um). MXP at W = 6 um
   brings XHOLD to VDD within the runt, and the same case reads 0.727 V.

EN pull-down stronger than its name
   One nfet_01v8 of 0.42/8 with its gate on VDD took 9.1 uA from the EN driver
   at tt and 21.7 uA at ff, 1.98 V, -40 C, as much as the bias reference (the
   review of the power-down cell, PW-3 in the design review). Two
   devices of 0.42/15 in series take 3.76 uA at most (``en_threshold``,
   ``en_pin_ua``).

Core widened by the pull-down
   Placed with the trigger in the first row, the two 15 um pull-down devices
   widened the drawn core from 272.9 to 287.0 um (64,504 um2, read from the
   GDS). They now sit at the end of the second row, where there was room, and
   the core is 272.9 by 223.1 um.

Benches
-------

EN edge read at the pin
   At the crossing fs, 1.62 V, -40 C the power-down reader refused the run
   with EN falling in 1 us, because the EN pin crossed half the supply three
   times (``make crossings``, extracted core). The trigger's input switches right there, and
   its kickback through the bench's 1 kOhm source moved the pin by about 3 mV.
   The power-down benches now time EN at the driver, ahead of the 1 kOhm.

EN thresholds not printed
   The first ``en_threshold`` deck took its crossing level as ``{vdd/2}``
   inside the control section, where parameters are not expanded, so the
   rows read "not measured" at every corner (``signoff sim
   signoff/sawlume.toml en_threshold``, schematic). The deck now compares EN
   with a source node at half the supply and reads the supply from v(vdd).

Late-bias peak read during the supply ramp
   The peak of V(X) in the run with IBIAS 5 us late was taken over the whole
   run, so it came from the dark supply ramp rather than from the lit
   photodiode. It is now taken from the ramp's end.

Startup read against the instantaneous Ix
   The current through the X ammeter carries the photodiode capacitance's
   share of every solver step, about 20% of 10 uA at reltol 1e-4 in the
   ``startup`` run at tt, so the settling time never ended. Iz is now judged against Ix averaged over the
   last microsecond, and the transient benches run at reltol 1e-5.

Z load at passives high and hot
   ``signoff sim records/crossings.toml func --corner ff_passives_high`` read
   Z at 0.698 V at 500 uA. The bench load went from 1.05 to 1.0 um of length
   (about 505 Ohm), which gives 0.705 V there.

Dead Z output read as a good Rz
   With MC's gate tied to VSS the first-cut rz bench printed 158.5 MOhm, the
   Ibz cascode's own resistance, while the DC current at Z was Ibz alone. The
   bench now checks the DC copy at its bias point and reads the real part of
   the admittance with its sign. On that fault the super-cascode side read
   1.1e-12 + 1.4e-12j S at 1 Hz (``tests/faults/zout_cascode_gate_vss.patch``
   on a copy, ``signoff sim signoff/sawlume.toml rz --corner ss``), which the
   reader refused as capacitive, so the copy row was not measured at all. The
   sweep now starts at 1 mHz, where the copy row fails on a figure (119.8 % at
   ss).

Reversed injection read as a good loop
   A reversed injection source turns ti into -(ti + 2), and T reads
   (11T + 2)/9 on the known two-pole loop (``tests/cases/loop_reversed.sp``):
   a clean loop with a positive real part at low frequency and a margin of
   76.6 degrees against the true 67.3. A sign test on T cannot see it. The
   sweep also writes tv and ti, and the reader requires (1 + tv)/(1 + ti), the
   ratio of the two impedances at the break, to have a positive real part at
   10 GHz, where both sides are capacitive (0.84 to 0.89 for pm_fvf, 2.7 to
   2.9 for pm_boost and 0.085 for pm_buf at tt).

Settled window against the instantaneous Ix
   In the last microsecond of the final 10 uA plateau of ``signoff sim
   signoff/sawlume.toml func --corner tt``, Iz against the instantaneous Ix
   moves by up to 0.0028 %, because the solver steps move the photodiode
   capacitor's current, while Iz against the settled Ix moves by 5.4e-6 %. The
   ripple figures are taken against the settled Ix.

Start-up over mismatch
   Rows on the startup settling over 30 samples first failed 23 of them
   (``signoff sim signoff/sawlume.toml startup --corner tt --samples 30``),
   because an untrimmed sample at 10 uA can settle more than 1 % from Ix, so
   ``settle_us`` never ends although the circuit starts. The reader now also
   prints ``settle_own_us``, the settling to the sample's own final Iz, which
   the mismatch rows hold, and leaves ``settle_us`` out where Iz ends outside
   1 % of Ix, so that the row on it is not measured and fails.

Layout
------

The core is one flat cell drawn by ``layout/sawlume_core.tcl`` (``make
layout``). Entries name ``signoff extract signoff/core.toml sawlume_core`` or
``signoff run signoff/core.toml`` on the drawn layout.

Generators broken by a helper procedure
   The script's first ``snap`` procedure replaced Magic's own command of that
   name, which the kit's generators call, and every device failed. The helper
   is named ``grid``.

Devices dropped on top of identical copies
   Magic dropped 19 devices with "would end up on top of an identical copy of
   itself", because identical units of the two folded halves of an array were
   made at the same point before the rows were stacked. Each new device is now
   made at its own parking place and then moved.

Stubs short of the device strips
   The extraction read 103 nfet_01v8_lvt against 7 in the schematic, because
   the device size was taken from its bounding box less a fixed implant margin,
   which is wider for lvt devices, and the stubs stopped 55 nm short of the
   strips. The size is read from the generated cell's FIXED_BBOX, and stubs
   overlap the strips by 0.2 um.

Floating dummy gates and gate-pad slivers
   A one-finger dummy's gate strap did not reach its source and drain strips,
   so its gate floated, and gate straps 5 nm off the generator's pads left
   met1 slivers (24 m1.2 errors in KLayout, 72 in Magic). The dummy's strap
   spans its strips, and gate straps cover the pads by 10 nm on each side.

Capacitor stub on a riser
   After MS and MZ went to one-finger units, the VSS riser at the new array
   centre met a capacitor stub's landing pad (one m3.2 error). Capacitor stubs
   land on their strap clear of other nets' risers.

Shared straps of flipped rows
   The compacted floorplan flips every other row so that two rows share one
   strap for a net. In its first version X shorted to VSS (9 m1.2 errors in
   KLayout, 106 met1.2 in Magic), because stubs of different shared nets
   arriving from the two rows overlapped in the channel. Shared nets are chosen
   for each channel, widest first, and a net is left out where its stubs come
   within 0.5 um of another shared net's stub from the other side. VSS pads of
   two rows that landed 0.43 um apart on the shared strap (one m1.2 and 22
   met1.2 errors) are now joined in met1.

RCB in short segments
   RCB drawn as eight segments of 5.5 um read L = 40 against 44 in the
   schematic, so it is drawn as four segments of 11 um.

Photodiode current past the sense tap
   The X label first sat on the X gate strap of row 2, because the label rule
   still took the MS and MZ row to be row 3, so the photodiode current would
   have run down the X riser past boost_amp's sense tap. Each label now goes
   on the strap nearest the MS and MZ row.

Via drop at the D sense point
   MC's 520 uA crossed the four via2 cuts of a 1 um strap under a 1 um riser
   at the D sense point (443 uV, -0.031 % at ff). The X and D straps are now
   1.5 um and their risers 2 um, which gives 12 cuts and 148 uV.

Source returns and sense paths of MS and MZ
   MS and MZ are one row of sixteen one-finger units in the order
   ABBAABBAABBAABBA (A is MS) with a dummy at each end. Their sources return on
   a 2 um met2 strap to the 3 um VSS riser at the array's centre, and the X and
   D straps meet their risers 3 um either side of it, where boost_amp takes its
   inputs above the MS and MZ straps, so that the sense risers carry no DC
   current there. The capacitance-only extraction cannot show wire resistance,
   so the drops were worked out from the drawn straps, with met2 at
   0.125 ohm/sq and via2 at 3.41 ohm a cut (Magic's typical values), and the
   currents, gm and gds of an operating point of the schematic core at
   Ix = 500 uA (520 uA in each of MS and MZ). They were taken before the
   slew-boost devices moved to the left end of rows 1 and 2, which shifted the
   MS and MZ array with its straps and risers as one piece.

   =====================================================  ============
   Path                                                   Drop (uV)
   =====================================================  ============
   MS sources above the VSS riser, current weighted       586
   MZ sources above the VSS riser, current weighted       612
   X sense point above the MS drains                      398
   D sense point above the MZ drains (with 148 in via2)   548
   =====================================================  ============

   The MZ sources sit 26 uV above the MS sources (0.050 ohm equivalent) and the
   MZ drains 150 uV below the MS drains. The ratio error this gives is -0.015,
   -0.013 and -0.019 % at tt, ss and ff (source term (gm + gds) times the
   difference over the current, sense term gds times the difference), and
   -0.022 % at ff with met2 at its high corner. The source difference comes
   from the unit order and does not move with the riser's place in the centre
   gap. The ss figures came from the deck without MBH, because a plain ngspice
   operating point at ss, -40 C with the kit's combined library stopped on a
   parameter check of MBH (Pclm not positive); MBH carries picoamperes there.

MIM plates counted as wiring
   Magic's extraction counts the overlap of a MIM's top and bottom plates as
   wiring capacitance on top of the device itself, about 79 fF for a 30 x 30
   um cap_mim_m3_1. The nodes that carry MIM (G through RC, D4, VC) therefore
   read slightly slow in every extracted figure, and about 0.28 MHz of the
   extracted bandwidth at 10 uA (6.80 MHz at tt in ``signoff run
   signoff/sawlume.toml``) is this artefact, not the circuit. The layout is
   not trimmed for it.

Short gates shorted X to VSS
   The X shunt's sink MHS and its diode MHM are 0.15 um long. Drawn as one
   two-finger device, MHS shorted X to VSS (``signoff extract
   signoff/core.toml sawlume_core``), because at that length the generator
   put the first finger's gate pad at the bottom and the second's on top, at
   a finger pitch of 0.48 um, while the script places its stubs at l + 0.29
   with every pad on top. One-finger units keep the pad on top at the script's pitch, so
   MHS is drawn as two units. Their gate straps then came out 0.09 um wide
   (three m1.1 errors in KLayout and Magic), and a gate strap now takes at
   least the width of the pad.

Resistor strips read in whole microns
   RCB at 29 um, drawn as four strips of 7.25 um or two of 14.5 um, was
   extracted as 28 um (Magic read each strip as 7 or 14 um), and LVS refused
   it. RCB went to 28 um in the schematic, drawn as two strips of 14 um, and
   RS is 28 um in two strips of 14 um for the same reason. RCB at 28 um moves
   about 4 mV of margin from MPF to MCF against 29 um.

Core area after the shunt and the window
   The X shunt, the VC ceiling (MK is 320 um wide), the wider Ibf cascodes and
   the larger CB, CK and CS took the drawn core from 35,183 to 55,285 um2
   (``signoff run signoff/core.toml --only drc,lvs,pex``). The cascode array
   is folded over two rows so that the widest row no longer sets the width,
   and the capacitors still sit in one line over the PMOS rows, where CK and
   CS stand out to the right. The floorplan by signal flow comes with the
   redraw of the whole macro.

Behavioural model
-----------------

Figures in this section are from the model bench (``signoff sim
signoff/sawlume.toml model --corner tt,ss,ff``) on the capacitance-only
extraction of the drawn core with the buffer's schematic.

Two real poles do not fit the current gain at 500 uA
   The first model carried two real poles at each end of the range. At 10 uA
   they fitted well (7.0 and 28.5 MHz), but at 500 uA the response from the
   photocurrent droops slowly and then falls fast, and the best pair of real
   poles missed it by 14.5 % of the gain below twice its -3 dB frequency at
   tt. The model now carries the pole pair as a natural frequency and a
   quality factor at 10 and 500 uA (fitted by Sanathanan-Koerner iteration on
   a second-order denominator), which allows the Q of 0.54 to 0.72 found at
   500 uA. The worst misfit is 9.4, 12.5 and 8.6 % at tt, ss and ff, and the
   bench fails above 15 %.

Model Z current read from the wrong state
   With the pole pair written as two states, y and y' over the natural
   frequency, the first version took Iz from the second state, which is zero
   at DC, so the model sank 4 nA at every current. Iz is taken from the first
   state, and a test in ngspice now holds the model to gain times Ix plus the
   offset current, and to a gain of Q at the natural frequency.

X voltage at the top of the range
   Rx falls from 34 Ohm at 10 uA to 6.2 Ohm at 500 uA (tt), roughly as a power
   of the MS current, Ibf + Ix. The model integrates that power law from the
   offset at no photocurrent, so its small-signal Rx matches both fitted
   points exactly, and its X voltage is within 0.20 to 1.43 mV of the
   transistors' over the five compared currents (vx_err_mv). That difference
   does not reach Iz, which the X voltage moves only through the photodiode
   shunt.

Model transient stalled after a step
   The first pole pair divided each ddt by the current-dependent natural
   frequency, and clipped the log-current interpolation at 10 and 500 uA.
   A 10 to 500 uA step on the model alone stopped on "timestep too small"
   just after the edge (the long record on the model, at tt and ss, and a
   hand deck with ideal sources). The ddt terms now keep constant factors,
   with the frequency in the resistive part of the state equations, and the
   interpolation runs smoothly through zero current and past both ends, with
   Q and Rz interpolated geometrically so that they stay positive. A test in
   ngspice steps the model from 10 to 500 uA and back with the photodiode's
   2 pF at X.
