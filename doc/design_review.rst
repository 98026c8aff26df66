Design review
=============

Findings DR-1 to DR-10 were worked through with numbers against the plan
before any circuit was designed, and the plan was corrected for each. DR-11
and DR-12 came from a second reading of the plan and were each shown by a
simulation of the first cut. DR-13 to DR-15 came from a review of the slew
boost added for DR-11, made with the specification and the changed plan only,
and each was shown by ngspice runs at the corners and crossings. FC-1 to FC-11
came from a review of the first cut by simulation, and LR-1 to LR-4 from a
review of the plan for the drawn core. RV findings came from a review of the
resized design and the drawn core, made with the specification and the
changed plan only. DL, ST, PD, PR, UL and RG findings came from reviews of
the drawn core, of the power-down plan, of the changed plan for power-down
and edges, of the landed macro as a user sees it, and of the plan for the
low-current range; each was shown by a run on the landed design. ER
findings came from a review of the X shunt, the level shift and the VC
ceiling, made with the specification, the plan and the changed design, and
each was shown by a run on that design. EW findings came from a review of the
landed X shunt, level shift and VC ceiling, and DK findings from a review of
the plan for the dark-current DAC and the drawn macro; each was shown by a
run on the landed design or on decks of candidate devices. PW findings came
from a review of
the power-down cell and its clamps, made with the specification, the plan
and the changed design, and each was shown by an ngspice run on its
schematic netlists.
Findings
that later work fixes are listed as open, with the entry in
``signoff/pending`` that holds their part. The last column names the bench
or run that shows the fix holds. Benches named here run in ``signoff run signoff/sawlume.toml`` at the
tt, ss and ff corners unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At ss, 1.62 V, -40 C a pfet_01v8 pair on X and D (0.45 V) puts its
       common source at 1.6 to 1.7 V, so the boost_amp tail has no voltage,
       and a pfet_01v8 cascode bias falls to about 40 mV above VSS.
     - serious
     - The boost_amp pair and every PMOS cascode are pfet_01v8_lvt. The
       matched sources stay pfet_01v8.
     - ``headroom`` (boost_amp tail and cascode bias rows)
   * - DR-2
     - At ss, -40 C, 1.62 V the buffer pair at 0.7 V input leaves its tail
       0.05 to 0.1 V, and at 1.0 V a pfet_01v8 load drops the pair out of
       saturation.
     - serious
     - The nfet_01v8_lvt pair runs in weak inversion (W/L 64) over a tail
       with Vdsat below 0.1 V, and the load and second stage are
       pfet_01v8_lvt.
     - ``pm_buf`` and ``buffer_track`` at six currents, which move Z across
       its window, ``headroom`` (buffer tail and pair rows)
   * - DR-3
     - At res high and -40 C a 600 Ohm load drops 0.33 V at 500 uA, so Z
       leaves the 0.7 to 1.0 V window.
     - serious
     - The load is res_high_po W = 1.41 um, L = 1.05 um (520 Ohm at tt,
       600 Ohm at its highest over the resistor corners and temperature).
       Benches that hold Z set VREF from a twin of the load at the corner.
     - ``xfer`` and ``func`` print the least and greatest V(Z)
   * - DR-4
     - At ss, 1.62 V, -40 C, 500 uA, Z = 0.7 V an nfet_01v8 cascode needs
       VC of 1.37 to 1.43 V, above the ceiling of a folded stage with a
       cascoded load, so D falls 50 to 110 mV below X.
     - serious
     - MC is nfet_01v8_lvt with Vov at most 0.12 V at 520 uA and 85 C, and
       the boost_amp output load is a single PMOS source.
     - ``xfer`` at 500 uA with Z at 0.7 V, ``headroom``
   * - DR-5
     - At 500 uA the pole at D4 (Cgs(M1) against 1/gm(MN4) plus the
       10 kOhm Y source) sits near the FVF crossing and leaves about 35
       degrees.
     - serious
     - D4 is bypassed to VSS with MIM.
     - ``pm_fvf`` at six currents with the 10 kOhm Y source
   * - DR-6
     - At ff, 1.98 V, 85 C, Ix = 10 uA an MS sized for Vov 0.25 V at
       520 uA puts G 0.5 to 0.58 V, below what M1 needs to stay saturated.
     - serious
     - MS and MZ are nfet_01v8 W/L = 40/2, and M1 is W/L = 60/1.25 so that
       its Vdsat stays near 0.085 V at ff.
     - ``headroom`` (G floor row), ``pm_fvf`` at 10 uA
   * - DR-7
     - At 10 uA the boost_amp folding pole (400 to 700 MHz) near the D pole
       leaves 28 to 52 degrees if the stage crosses at half the D pole.
     - minor
     - A MIM capacitor at VC holds the boost_amp unity-gain frequency to a
       quarter of the lower pole.
     - ``pm_boost`` at six currents
   * - DR-8
     - Rz of 3 MOhm over 0.3 V is a 100 nA change on a 100 uA branch,
       about the default DC tolerance, and the 10 uA transfer error sits
       near it too.
     - serious
     - Rz is the AC output impedance at Z = 0.7, 0.85 and 1.0 V, and DC
       benches run with reltol 1e-5 and abstol 1e-13.
     - ``tests/test_decks.py`` (the Rz drive and AC run on 4.7 MOhm and
       100 kOhm in ngspice), ``xfer`` (``tolerance_pct``, the shift between
       reltol 1e-5 and 1e-6)
   * - DR-9
     - With photocurrent and no bias, nothing sinks X, which charges toward
       the junction breakdown in ngspice and toward VDD + 0.6 V on silicon.
     - minor
     - The startup bench lights the photodiode at the end of the supply
       ramp. A second circuit in the same run gets IBIAS 5 us late and
       prints the peak V(X) for the datasheet.
     - ``startup`` (``vx_peak_late_v``)
   * - DR-10
     - Measuring the offset against the 0.45 V source adds about 3 mV sigma
       from Ibd against Iby across the 10 kOhm source.
     - minor
     - The offset is V(X) - V(Y) at the pins, and the Y input current is
       reported apart.
     - ``offset`` (``vos_mv``, ``y_input_na``)
   * - DR-11
     - A laser turn-on step straight from 10 to 500 uA with a 100 ns edge.
       Only Ibf (20 uA) charges the compensation network at G, so MS lags
       the photocurrent and the excess charge lands on X. The function bench
       of the first cut read a peak V(X) of 4.4 V at tt.
     - serious
     - A slew boost in ccii_fvf charges G from the supply while X is more
       than about 0.1 V above Y. The function bench now ends with direct
       10 to 500 and 500 to 10 uA steps.
     - ``func`` (``vx_peak_v``, project row ``x_excursion``, at most 0.9 V)
   * - DR-12
     - The startup row watches only Iz, and the buffer loads Z with a gate
       alone, so a buffer latched at a rail after power-up passes startup
       and every other row. Run with the buffer inputs swapped: startup.settle_us
       stayed at 0.15 us while OUT sat 995 mV from Z.
     - serious
     - The startup bench also prints the settled OUT - Z of both runs, held
       to the buffer_track limit of 3 mV.
     - ``startup`` (project rows ``startup_buffer`` and
       ``startup_buffer_late``), and the planted fault
       ``buffer_inputs_swapped``, which must fail ``startup_buffer``
   * - DR-13
     - The first slew boost was an inverter on X, so its trip followed an
       NMOS threshold against VSS and a pull-up that follows VDD. At sf,
       1.62 V, 85 C it tripped 20 mV above X, and with Y at 0.50 V it stayed
       on in steady state with a 129% transfer error at 10 uA (a trip deck
       and one operating point of the whole circuit, run outside CI).
     - serious
     - The boost compares X with Y through a ratioed lvt PMOS pair on an
       IBIAS-derived tail. Its trip is 100 to 134 mV above Y at tt, ss and
       ff, and it leaks under 1 pA into G with X at Y.
     - ``boost_trip`` (project row, at least 25 mV), ``xfer``
   * - DR-14
     - The first boost's W = 10 um PMOS pushed up to 475 uA into G and was
       released late, so at fs, 1.98 V, -40 C Iz reached 924 uA while the
       photocurrent was 160 uA, and Z fell to 0.47 V during the edge (the
       function bench at that crossing, run outside CI).
     - minor
     - MBO is W = 2 um, and at fs, 1.98 V, -40 C the edge now peaks at
       506 uA. At ss, 1.98 V, 85 C, a crossing outside the sign-off corners,
       it still reaches 673 uA with Z at 0.60 V for a moment. W = 1 um removes
       that but lets X reach 1.05 V at sf, 1.62 V, 85 C, and a boost limited
       to 100 uA by an lvt mirror let X reach 1.0 to 1.3 V, so W = 2 um was
       kept and the overshoot stands in the pending list with the crossings.
     - ``func`` (settled error and ``vx_peak_v``), function bench at seven
       corners and crossings run outside CI
   * - DR-15
     - The peak V(X) of the run with IBIAS 5 us late was taken over the whole
       run and came from the dark supply ramp, not from the lit photodiode.
     - minor
     - The peak is taken from the ramp's end, when the photodiode lights.
     - ``startup`` (``vx_peak_late_v``), ``tests/test_startup.py``
   * - FC-1
     - At tt with Z at 0.85 V the sigma of Iz/Ix - 1 at 10 uA was 2.6 % over
       30 samples (2.58 % over 100), 19 of 30 samples beyond 1 %, and nothing
       in sign-off saw it.
     - serious
     - MS and MZ went to 400 um2 and MPF, MPZ and MPD to 864 um2 each. The
       sigma reads 1.38 % over 100 samples on the schematic and 1.28 % on the
       extracted core (1.21 % expected from the split by source). The random
       error is given as an offset current and a gain error, which a
       two-point trim removes.
     - ``mismatch`` (project row ``random_error``, at most 2.6 %, and the
       stretch row ``random_error_stretch`` at 1.3 %, met at 1.28 % on the
       extracted core),
       ``make mismatch-range`` (record in doc/mismatch_range.rst)
   * - FC-2
     - At ff, 1.98 V, 85 C MS and MZ were just in triode at 500 uA, the G
       floor had 2 mV left, and at sf, 1.98 V, 85 C it missed by 9.6 mV.
     - serious
     - M1 and MN4 went to 240/1 and MS and MZ to 80/5. MS and MZ in triode
       at 500 uA when hot is kept by design, with the FVF loop gain at 48 dB
       or more there.
     - ``headroom`` with a row for every matched device at every corner and
       supply and temperature crossing (``headroom``), at the window's ends
       (``headroom_window``), and the loop gain (``headroom_fvf_loop``, at
       least 40 dB), and ``make crossings``
   * - FC-3
     - MS sits in ccii_fvf and MZ in ccii_zout, so no cell could hold their
       common-centroid array.
     - serious
     - The core is drawn as one flat cell, in which MS and MZ form one
       common-centroid array with dummies at both ends.
     - ``signoff run signoff/core.toml`` (LVS of the core against the leaf
       schematics)
   * - FC-4
     - With the MC gate tied to VSS the rz bench read 158.5 MOhm and a ratio
       of 1153, while the DC current at Z was Ibz alone, and a bare 1 pF at
       Z read as 159 GOhm.
     - serious
     - The rz bench checks the DC copy at its bias point, reads the real part
       of the admittance with its sign, and prints the super-cascode side's
       own Rz from a leaf-wired twin.
     - ``rz`` (project rows ``rz_copy`` and ``rz_supercascode``), the planted
       fault ``zout_cascode_gate_vss``, which must fail ``rz_copy``, and
       ``tests/test_rz_bandwidth.py``
   * - FC-5
     - The reversed injection on the known loop read 76.6 degrees against
       the true 67.3, and a conjugated T read 284 degrees, both accepted.
     - minor
     - The reader refuses a margin outside 0 to 180 degrees, a T without a
       positive real part at the lowest frequency, and a ratio
       (1 + tv)/(1 + ti) without a positive real part at the top of the
       sweep, which is what shows the reversed injection.
     - ``tests/test_decks.py`` (``tests/cases/loop_reversed.sp`` in ngspice)
       and ``tests/test_loopgain.py``
   * - FC-6
     - An Iz rippling by 30 % at 20 MHz with OUT swinging 100 mV gave
       err_pct 0.088 and buf_mv 0.29, and the startup reader read out_z_mv
       near 0 with OUT swinging 200 mV and never checked Ix.
     - minor
     - Each settled window also gives its peak-to-peak ripple, and the
       startup reader checks the settled Ix against the lit current.
     - ``func`` and ``startup`` (project rows ``function_ripple``,
       ``buffer_track_ripple``, ``startup_ripple``,
       ``startup_buffer_ripple`` and their late twins),
       ``tests/test_steps.py``, ``tests/test_startup.py``
   * - FC-7
     - An AC gain of 0.5 or -1 gave the same bandwidth.
     - minor
     - The reader requires the low-frequency gain within 1 % of +1.
     - ``tests/test_rz_bandwidth.py``
   * - FC-8
     - With IBIAS 5 us late the slew-boost nodes floated, and MBO pulled G to
       VDD and X to 0 V until about 1.5 us after IBIAS arrived.
     - minor
     - MBE, gated by IBIAS, sits in series under the comparator's pull-down,
       and the keeper MBH holds KICK high without IBIAS, so MBO stays off.
       X now rises until IBIAS flows (9.2 to 14.2 V on the extracted core in ngspice, whose bench
       photodiode has no junction), so the datasheet requires IBIAS before
       the laser is lit.
     - ``startup`` (the late run, ``startup_mismatch_late`` over 30
       samples)
   * - FC-9
     - On a fresh machine .ci/run installed only make, block benches named
       the kit's absolute path, and documents gave figures that no named run
       made.
     - minor
     - .ci/run installs python3, pip, patch, diffutils and make and fails
       without PDK_ROOT, the block benches use $PDK_ROOT, and every figure in
       the README and doc/ names its run.
     - .ci/run with an empty HOME on a clean clone
   * - FC-10
     - headroom and boost_trip read @m device parameters, and the loop-gain
       benches wire the leaf cells, so they break once the core is drawn.
     - minor
     - Those benches wire the leaf cells themselves and stay on the leaf
       schematics, while decks that include sawlume_core get its extracted
       netlist. The README says which figures are which.
     - every bench in ``signoff run`` with the core's layout key set
   * - FC-11
     - During a direct 10 to 500 uA step the boost fires in bursts, so Iz
       overshoots the photocurrent (655 to 808 uA at tt, ss and ff with
       100 and 70 ns edges on the resized schematic, 644 to 886 uA with
       100 ns edges on the extracted core).
     - minor
     - The slew boost was replaced by the regulating X shunt of ST-1 and
       PR-2, which sinks from X in proportion to X - Y past a dead band, so
       Iz lags the edge instead of overshooting it.
     - ``edges`` (project rows ``edge_rise`` to ``edge_x_excursion``),
       ``func`` (``x_excursion`` with 10 ns edges)
   * - LR-1
     - The committed leaf netlists hold the wire-load capacitors, which the
       LVS check refuses as ideal elements.
     - serious
     - ``make lvs-netlists`` writes each leaf with xschem's lvs_ignore set and
       the core's LVS netlist cells/lvs/sawlume_core.spice, which CI
       regenerates and compares.
     - ``make check-netlists``, ``signoff run signoff/core.toml`` (LVS)
   * - LR-2
     - At 500 uA each ohm between the MS and MZ source returns is a 0.25 %
       ratio error, which a capacitance-only extraction cannot show.
     - serious
     - MS and MZ return their sources at the array's centre through wide
       straps, and boost_amp senses X and D at the MS and MZ drain straps.
       The difference worked out from the drawn geometry is in the design
       notes.
     - doc/design_notes.rst (layout), from the drawn geometry
   * - LR-3
     - The drawn core redraws the fixed-seed mismatch sample, and a 30-seed
       sigma has a 13 % standard error.
     - serious
     - The random-error row takes 100 samples and is held at 2.6 %, far
       above what it reads (1.38 % on the schematic, 1.28 % on the
       extracted core, whose devices draw new samples).
     - ``mismatch`` on the extracted core
   * - LR-4
     - The loop margins can only be taken on the leaf schematics, because
       G and GS, and VC and the MC gate, are joined inside sawlume_core.
     - minor
     - Not changed. The three margins are the schematic's and say so, and
       the layout adds tens of fF against pF at X, G and D4.
     - ``pm_fvf``, ``pm_boost``, ``pm_buf`` on the leaf schematics
   * - RV-1
     - At fs, 1.98 V, 85 C with IBIAS at 22 uA and Y at 0.43 V the transfer
       error read 1.42 %, and the slew-boost trip at nominal bias there was
       19.6 mV. The comparator's W/L 0.5 mirror diode left MBX in triode, so
       the pair lost its ratio and MBO sourced up to 2.4 uA into G with X
       below Y, which adds to Iz.
     - serious
     - MBM and MBL went to 8/2 and MBX to W = 3. The trip reads 35.5 to
       59.7 mV and the boost's current with X at Y at most 2.5e-5 nA over
       the corners, supply, temperature and window ends, and the same xfer
       point reads 0.084 %.
     - ``boost_trip`` and ``boost_leak`` at the supply and temperature
       crossings and window ends, ``boost_leak_mismatch`` over 30 samples,
       ``make crossings``
   * - RV-2
     - A direct 10 to 500 uA step with the 70 ns edge first planned for the
       datasheet took X to 0.93 V at ss, 1.62 V, 85 C and to 0.97 V at the
       window's ends, where x_excursion (0.9 V) ran only at the three
       corners.
     - serious
     - The stated fastest edge is 100 ns. MBE went to 32/1 and MBO to 12/0.5,
       which hold X to 0.863 V at the worst crossing and window end with
       100 ns edges.
     - ``func`` (project row ``x_excursion_window`` at the supply and
       temperature crossings and window ends)
   * - RV-3
     - At sf, 1.98 V, 85 C with IBIAS at 18 uA and Y at 0.46 V the G floor
       read -6.3 mV.
     - minor
     - The window's top was brought to Y = 0.45 V, where the floor reads
       3.5 mV at that crossing.
     - ``headroom_window``, ``make crossings``
   * - RV-4
     - MS and MZ in triode when hot make Iz follow Vds(MZ) - Vds(MS), so the
       boost_amp offset weighs twice as much at 85 C. The sigma of the gain
       error over mismatch grows from 0.23 % at 27 C to 0.41 % at 85 C, and
       a trim at 27 C moves by 0.19 % sigma at 85 C (20 samples on the
       schematic; 0.17 %, 0.32 % and 0.16 % over 30 samples on the extracted
       core in ``make mismatch-range``).
     - minor
     - Not fixed. No row of the specification covers it, and every sample's
       untrimmed error at 500 uA stays far inside 1 %. The datasheet gives
       the gain error at both temperatures and its drift.
     - ``make mismatch-range`` (doc/mismatch_range.rst, 27 and 85 C)
   * - ST-1
     - During the datasheet's 100 ns 10 to 500 uA edge the slew boost fired,
       overshot and fired again: Iz peaked 29 to 77 % above Ix for 63 to
       107 ns and Z fell to 0.59 V, below its window.
     - serious
     - The boost became a regulating X shunt: an lvt PMOS pair on a 48 uA
       tail (96 uA in the final sizes), whose Y side less 1.6 times its X
       side drives a 1 to 10 NMOS mirror that sinks from X, up to about
       0.7 mA. The sunk current is not copied, so Iz lags the edge. On the
       extracted core the worst rising overshoot is 2.9 %, Z stays within
       0.711 to 0.996 V and Iz settles to 1 % in 0.20 us at tt, ss and ff.
       At the crossing ff, 1.98 V, 85 C with passives high, where the load
       leaves Z 4.5 mV above 0.7 V at 500 uA, a 1.6 % overshoot takes Z to
       0.69972 V in the latest run; that case is open and listed.
     - ``edges`` (project rows ``edge_rise``, ``edge_fall``, ``edge_z_low``,
       ``edge_z_high``, ``edge_settle``, ``edge_x_excursion``), ``make
       crossings``, ``signoff/pending`` (``edge_z_crossing``)
   * - ST-2
     - With IBIAS 20 us late and the photodiode lit, X reached 7.8 to
       16.6 V in ngspice, and on silicon it would reach the photodiode's
       forward voltage above VDD.
     - serious
     - A second X clamp (MXB) is driven by XHOLD, which a weak PMOS pulls
       high whenever no reference current flows, with EN high too, and
       which 1.25 uA from the reference takes down over about 1 us once the
       bias flows. The X shunt then holds X while G charges. The shunt is
       still held off without IBIAS (RH pulls its gate to VSS), so it does
       not mask the case.
     - ``pd_bias`` (``bias_absent_x``, ``bias_absent_settle``: IBIAS absent
       for 20 us and back at 10 and 500 uA), ``startup``
       (``startup_x_late``)
   * - ST-3
     - At sf, 1.98 V, 85 C with IBIAS at 18 uA the G floor was 3.5 mV at
       Y = 0.45 V, the top of the stated Y window, and crossed zero at
       0.454 V.
     - serious
     - A level shift between G and the MS and MZ gates (GM): M1B, a third
       of the follower, passes its share of Ibf from G through RS (about
       6.5 kOhm, bypassed by CS) into GM and back into X, so G sits about
       40 mV above GM while MS still carries exactly Ibf + Ix. The Ibf
       cascodes were widened for the higher G. The window is now Y of 0.42
       to 0.48 V with IBIAS of 18 to 22 uA.
     - ``headroom_window`` and ``headroom_fvf_loop_window`` at Y of 0.42
       and 0.48 V, ``x_excursion_window``, ``shunt_trip``, ``make
       crossings``
   * - ST-4
     - The bandwidth at ss, 1.62 V, 85 C was 5.37 MHz on the extracted core,
       7 % over the row.
     - minor
     - CC went from 60 to 56 um square, RC from 2.2 to 2.8 um, CB from 30 to
       50 um square, and M1B drives GM directly. The same crossing reads
       6.01 MHz on the extracted core, 20 % over the row.
     - ``bw`` (bandwidth), ``make crossings``
   * - DL-1
     - Tap rings of the drawn core are joined through li only, and no guard
       ring surrounds the matched arrays.
     - serious
     - Open, for the redraw of the whole macro.
     - ``signoff/pending`` (``macro_layout``)
   * - DL-2
     - Matched units lie under unequal metal and MIM cover, and MN1/MN2 are
       placed AB.
     - serious
     - Open, for the redraw of the whole macro.
     - ``signoff/pending`` (``macro_layout``)
   * - DL-3
     - No pin of the core lies on its boundary, and IBIAS sits inside the
       LEF obstruction.
     - serious
     - Open, for the drawn macro with boundary pins and its LEF.
     - ``signoff/pending`` (``macro_layout``)
   * - DL-4
     - The loop margins are blind to 0.1 to 0.3 pF of extracted wiring.
     - minor
     - Open. GS, GM and the MC gate become pins of the drawn macro so that
       the loop benches run on the extraction.
     - ``signoff/pending`` (``macro_layout``)
   * - DL-5
     - The stated core size differed from the GDS (191.7 x 172.8 um stated,
       207.5 x 169.6 um drawn), and MN1/MN2 were called common centroid
       though they are placed side by side.
     - minor
     - The documents quote the size and area that signoff reads from the
       GDS in the run they name, and describe MN1/MN2 as drawn (AB between
       dummies) until the macro is redrawn.
     - ``signoff run signoff/core.toml`` (``sawlume_core.area_um2``,
       ``width_um``, ``height_um``)
   * - DL-6
     - The core took 35,183 um2, half of it strap channels of a
       table-driven router. The X shunt, the VC ceiling, the wider cascodes
       and the larger capacitors have since grown it further.
     - serious
     - Open, for the redraw of the whole macro by signal flow.
     - ``signoff/pending`` (``macro_layout``)
   * - DL-7
     - The bandwidth fell from 11.6 to 6.8 MHz, 91 % of it from the MS/MZ
       gate capacitance on G, and Magic counts MIM plate overlap as wiring.
     - minor
     - Bandwidth was won back at the same expected random error (ST-4,
       PR-7). The MIM artefact (about 79 fF per 30 x 30 um) is noted in the
       design notes beside the extracted figure.
     - ``bw``, ``make sensitivity`` (doc/sensitivity.rst)
   * - DL-8
     - The IBIAS strap couples 18.6 fF into G and 24.8 fF into D4.
     - minor
     - Open, for the redraw of the whole macro.
     - ``signoff/pending`` (``macro_layout``)
   * - PD-1
     - EN rising with 500 uA lit and the X clamp released on EN alone: X
       reached 9.3, 11.0 and 8.3 V at tt, ss and ff.
     - serious
     - The clamp on ENB (MXC) lets go with EN, but the hold clamp MXB stays
       on until the reference current flows and then lets go over about
       1 us, so the X shunt, already biased, takes X and holds it past its
       dead band while G charges. The release is closed loop and needs no
       timer.
     - ``pd_wake`` (``wake_x``, ``wake_lit``), fault
       ``x_clamp_removed``
   * - PD-2
     - EN low with 500 uA lit at ff, 85 C: the buffer's N2 floated, M5
       fought the OUT clamp and the supply drew 1.2 to 2.6 mA.
     - serious
     - MPN2 holds N2 at VDD and MIBC holds IB at VSS in power-down. The
       current is taken from a transient that starts in normal operation.
     - ``pd_fall`` (``pd_current``), ``make crossings``
   * - PD-3
     - A dark wake-up cannot come within 1 % of Ix, which is only the
       shunt's 0.13 uA.
     - serious
     - The dark wake-up is lit to 10 uA 2 us after EN rises and is judged
       against its own settled level.
     - ``pd_wake`` (``wake_dark``)
   * - PD-4
     - An IBIAS clamp to VSS keeps the chip's 20 uA reference flowing in
       power-down, 20 times the 1 uA row, and an ideal bench source hides
       it.
     - serious
     - MEN, an lvt series switch, opens the reference so that the pin rises
       to its source's compliance, and MIC holds the sink gates at VSS. The
       power-down benches feed IBIAS from a PMOS mirror with real compliance,
       and the row counts the VDD pin and the IBIAS pin together.
     - ``pd_fall`` (``pd_current``)
   * - PD-5
     - The core's ports lacked the clamp gate lines, and EN at mid-supply
       could leave the X clamp half on.
     - minor
     - EN, ENB and PDN are ports of the core and the buffer takes ENB and
       PDN. The EN input is a Schmitt trigger with a weak pull-down, so an
       open pin reads as power-down.
     - ``en_threshold`` (``en_rise_threshold``, ``en_fall_threshold``,
       ``en_hysteresis``), ``pd_fall`` (``pd_en_open``)
   * - PR-1
     - A level shift between G and GS sits in the current-gain path, and a
       resistor carrying a current from its own sources adds that current's
       mismatch to the copy. pm_fvf wired MZ's gate to G.
     - serious
     - The shift current is M1B's share of Ibf, which returns to X, so no
       source of its own is needed and the copy is untouched. CS bypasses RS.
       MZ's gate is on GM, as is MS's through GS, and pm_fvf wires it there.
       The trade is recorded in the design notes.
     - ``pm_fvf``, ``headroom_window``, ``bw``, ``make sensitivity``
   * - PR-2
     - A boost into G proportional to X - Y closes a loop through X and G
       with 17 to 28 degrees of margin, which pm_fvf never sees.
     - serious
     - The shunt sinks from X, a loop with X as its one integrator. Its
       margin is 55.2 degrees at worst over six shunt currents from 10 to
       500 uA (ER-1).
     - ``pm_shunt``, ``edges``
   * - PR-3
     - EN falling with 500 uA lit: a fast G clamp turns MS off while a slow
       X clamp is still off, and X rises 0.45 V in 1.8 ns.
     - serious
     - MXC is driven by ENB straight from the enable cell, one inverter
       ahead of PDN, and the G clamp MGC is a weak 1/0.5 device. Once X is
       clamped, M1 pulls G down with it.
     - ``pd_fall`` (``pd_x_fall``, EN edges of 1 ns and 1 us, ss at -40 C)
   * - PR-4
     - EN rising with 500 uA lit: with X clamped, M1 pins G to X, so a timed
       release lets go of X with G still 1.1 V short.
     - serious
     - The hand-over is closed loop: the hold clamp gives way to the X
       shunt, which holds X just past its dead band while Ibf charges G,
       and MS then takes the photocurrent over.
     - ``pd_wake`` (``wake_x``, ``wake_lit``)
   * - PR-5
     - The power-down current row counted the 500 uA that the X clamp
       returns to VSS, and the photodiode shunt's 0.16 to 0.20 uA.
     - serious
     - In the power-down benches the photodiode's cathode returns to a
       source of its own, the row counts the VDD and IBIAS pins, and the
       photocurrent and shunt current are printed apart.
     - ``pd_fall`` (``pd_current``)
   * - PR-6
     - The IBIAS series switch sits near 0.8 V, where an nfet_01v8 switch
       passes only half the current at ss, -40 C.
     - minor
     - MEN is nfet_01v8_lvt 10/0.5. The headroom bench holds it in triode
       and prints the pin voltage (0.825 V at ss, -40 C, 22 uA, leaf
       schematics, ``signoff run signoff/sawlume.toml``).
     - ``headroom`` and ``headroom_window`` (``ibias_switch_mv``)
   * - PR-8
     - VC, D and D4 are not held in power-down.
     - minor
     - MOC clamps VC to VSS. D and D4 are left unheld, and the wake-up rows
       show that they recover.
     - ``pd_wake`` (``wake_lit``, ``wake_dark``, ``wake_buffer``)
   * - PR-7
     - A 100-sample sigma moves by about 7 % whenever the device list
       changes, so a bandwidth trade judged on it is inside the noise.
     - minor
     - The random error is judged on the sum of per-device threshold
       sensitivities scaled by the kit's mismatch (1.18 % expected at 10 uA
       on the landed sizes).
     - ``make sensitivity`` (doc/sensitivity.rst)
   * - UL-1
     - The ADC reads 5.1 mV at 10 uA, and the buffer offset is 17 % sigma of
       it.
     - serious
     - Open, with the low-current range.
     - ``signoff/pending`` (``zrange``, ``low_range``)
   * - UL-2
     - A 10 mV ripple on VDD at 1 MHz moves OUT by 1.2 to 1.3 mV.
     - serious
     - Open, with the buffer's rearrangement.
     - ``signoff/pending`` (``buffer_supply``)
   * - UL-3
     - Z shorted to VSS and released lifted VC to 2.50 V at 1.98 V; OUT
       shorted to VSS draws 8 to 9 mA.
     - minor
     - A ceiling in boost_amp: MK (lvt PMOS 320/0.5) from VC to VSS, its gate
       on a diode MR from VDD held by CK, sinks the charge kicked onto VC.
       VC stays at least 56.9 mV under VDD on the extracted core. The OUT
       current limit is open, with the buffer.
     - ``z_short`` (project row ``vc_ceiling``), ``signoff/pending``
       (``buffer_supply``)
   * - UL-4
     - Noise, supply coupling through the photodiode and errors below the Z
       window are not stated.
     - minor
     - Open, with the datasheet of the low-current range.
     - ``signoff/pending`` (``low_range``)
   * - RG-1, RG-2, RG-3, RG-6, RG-7, RG-8
     - Low-current range: the range ratio's temperature drift, the reading
       error budget, the over-range recovery of VC, the low range's Z
       window, its tracking limit, and the switch, supply rejection and
       sampling kick.
     - serious
     - Open, with zrange.
     - ``signoff/pending`` (``zrange``, ``low_range``, ``zrange_fault``)
   * - RG-4
     - An NMOS able to sink 500 uA leaks 45 to 208 pA at ff, 85 C, so a
       shunt leakage limit of a picoampere cannot be met.
     - minor
     - The limit is 1 nA at 85 C. The sink is 20/0.15, whose gate sits near
       0.1 V with X at Y; it sinks at most 0.14 nA at the supply,
       temperature and window ends. The lvt pull-down mirror keeps the X side
       out of triode at Y of 0.42 V when hot, where the first version leaked
       1.08 nA.
     - ``shunt_trip`` (project rows ``shunt_leak`` and
       ``shunt_leak_mismatch``), planted fault ``shunt_dead_band_lost``
   * - RG-5
     - G integrates Ibf - I(M1), so at any operating point X returns to Y
       with the shunt off, and its margin cannot be read there.
     - minor
     - The loop bench holds GM and GS through 1 MH from GM's 10 uA level and
       raises the photocurrent until the shunt carries each of six currents
       from 10 to 500 uA, which it prints and checks within 2 %.
     - ``pm_shunt``
   * - ER-1
     - The shunt's loop bench took only 10 and 500 uA. In between, at about
       100 uA, the margin was 34.5 degrees at ss with a crossover near
       220 MHz, and a 100 ns edge at ss with Y at 0.48 V rang on X with a
       7 ns period.
     - serious
     - The sink mirror went from 1 to 20 to 1 to 10 and the tail from 48 to
       96 uA, which doubles the current behind the gate and pull-down poles at
       the same full scale. The bench takes six shunt currents; the margin is
       55.2 degrees at worst, and at least 53.9 degrees at ss and tt over the
       Y and IBIAS window ends.
     - ``pm_shunt`` (six currents), ``make crossings``
   * - ER-2
     - At fs, 1.98 V, 85 C with Y at 0.42 V and IBIAS at 22 uA the shunt sank
       1.08 nA with X at Y, and 0.30 to 6.93 nA over 30 samples there. MHX
       sat in triode on the diode voltage of its pull-down mirror.
     - minor
     - MHQ and MHP are nfet_01v8_lvt. The same point reads 0.064 nA, and 0.044
       to 0.100 nA over 30 samples (``signoff sim records/crossings.toml
       shunt_trip --corner fs_1v98_85c --samples 30`` at that point). The
       mismatch row now runs hot at both ends of the Y window.
     - ``shunt_leak`` at the crossings (``make crossings``),
       ``shunt_leak_mismatch`` at 85 C and Y of 0.42 and 0.48 V
   * - ER-3
     - Shunt figures quoted from the three corners did not hold at the
       crossings: the trip read 67.8 mV at sf, 1.98 V, -40 C, the sink
       reached only 451 uA at X 0.3 V above Y and 509 uA at 0.9 V at sf,
       1.62 V, -40 C, and a 10 ns edge there took X to 0.813 V.
     - minor
     - The documents give the shunt's figures over the crossings from the
       crossings record. Every row holds there, and peak V(X) at sf, 1.62 V,
       -40 C is in ``x_excursion_window`` at that crossing.
     - ``make crossings`` (doc/crossings.rst)
   * - EW-1
     - The drawn core took 55,608 um2 (now 60,881 um2 with the power-down
       cell), about 4.2 times the 13,100 um2 of its transistors, because the
       MIM sits in a line beside the PMOS rows and the nets run in
       full-width channels.
     - serious
     - Open, for the redraw of the whole macro with the MIM over the arrays
       and a floorplan by signal flow, at most 24,000 um2 read from the GDS.
     - ``signoff/pending`` (``macro_layout``)
   * - EW-2
     - ``tests/test_sensitivity.py`` fell back to a machine path for the kit
       when PDK_ROOT was unset.
     - minor
     - The test has no default and fails with a message naming PDK_ROOT.
     - ``tests/test_sensitivity.py`` (run with PDK_ROOT unset, it fails)
   * - EW-3
     - edge_z_low at the crossing ff, 1.98 V, 85 C with passives high reads
       0.69972 V against 0.7 V, and the pending entry records no attempt.
     - minor
     - Open, with no attempt recorded yet. The entry keeps its best figure.
     - ``make crossings``, ``signoff/pending`` (``edge_z_crossing``)
   * - DK-1
     - Joining G to GS in the top, as the plan first said, puts the MS gate
       44 mV above the MZ gate and the copy error at 152 % at 10 uA, and
       pm_shunt needs XS apart too.
     - serious
     - Open, for the drawn macro: the core brings out GS beside GM, XS
       beside X and VCG beside VC, and the top joins each pair. Today the
       core joins GS to GM and XS to X inside ``sawlume_core.spice``.
     - ``signoff/pending`` (``macro_layout``)
   * - DK-2
     - A DAC mirror gate on the IBIAS pin sits a series-switch drop above the
       reference, 21.5 mV at ss, -40 C, so the full scale reads 25.7 % high.
     - serious
     - Open, for the DAC: IDAC, a reference current from bias_mirrors
       behind the switch MEN, which stops in power-down.
     - ``signoff/pending`` (``dark_dac``)
   * - DK-3
     - A D0 and D1 swap above the DAC cell passes rows that use codes 0, 31,
       32 and 63 only.
     - serious
     - Open, for the DAC: the linearity row sweeps every code on the
       macro's D pins.
     - ``signoff/pending`` (``dark_dac``)
   * - DK-4
     - signoff's LEF check passes a pin deep inside the cell.
     - serious
     - Open, for the drawn macro: every port is a stub that touches the cell
       edge, and a short project test reads the LEF.
     - ``signoff/pending`` (``macro_layout``)
   * - DK-5
     - The DAC's noise budget counts shot noise only, while 1/f noise and the
       reference sink give 2.60 nA rms against 2.2 nA.
     - minor
     - Open, for the DAC: the budget includes 1/f noise and the reference.
     - ``signoff/pending`` (``dark_dac``)
   * - DK-6
     - The DAC gate line (about 11 pF on a 1 uA reference) takes 11.4 us at
       ss, -40 C to settle at code 63 on top of the bias's own wake-up.
     - minor
     - Open, for the DAC: the wake-up rows run at code 63 as well.
     - ``signoff/pending`` (``dark_dac``)
   * - DK-7
     - A D-pin pull-down held high in power-down adds 17 to 21 uA that a row
       on VDD and IBIAS does not see.
     - minor
     - Open, for the DAC. The power-down rows built here count the VDD and
       IBIAS pins. EN is low in power-down, so its pull-down draws nothing
       there, and the D pins do not exist yet.
     - ``signoff/pending`` (``dark_dac``)
   * - DK-8
     - The top's Z strap from zrange to the pin carries up to 500 uA with no
       extracted resistance, 0.2 % of gain an ohm.
     - minor
     - Open, for the drawn macro: the buffer senses the Z pin by a wire of
       its own.
     - ``signoff/pending`` (``macro_layout``)
   * - PW-1
     - An EN low pulse of 4.2 to 5.2 ns at ss with 500 uA lit clamped X and
       starved the shunt's tail, but left XHOLD near 0.75 V, so MXB was half
       on when EN returned and X peaked at 0.91 to 0.97 V.
     - serious
     - MXP went from W = 1 to 6 um, so XHOLD reaches VDD within the runt.
     - ``pd_runt`` (``pd_runt_x`` over EN pulses of 1 to 20 ns with IBIAS at
       18 and 22 uA, ``pd_runt_copy``)
   * - PW-2
     - A supply dip from 1.62 to 1.0 V for 200 ns with 500 uA lit let X rise
       to 3.1 V at ss, because the hold's pull-up follows the supply down.
       Dips to 1.1 and 1.2 V held X at 0.66 V or less.
     - minor
     - None in the circuit. The dip lies outside the 1.62 to 1.98 V supply
       range, and the datasheet states that X stays held for dips to 1.1 V.
       A supply monitor that holds EN low below that level is the chip's.
     - ``pd_runt`` (``supply_dip_x``, ``supply_dip_copy``: a 2 us dip to
       1.1 V)
   * - PW-3
     - The EN pull-down took 9.1 uA at tt and 21.7 uA at ff, 1.98 V, -40 C
       from the EN driver.
     - minor
     - Two nfet_01v8 of 0.42/15 in series in place of one of 0.42/8.
     - ``en_threshold`` (``en_pin_ua``, printed)
