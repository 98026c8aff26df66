Design review
=============

Findings DR-1 to DR-10 were worked through with numbers against the plan
before any circuit was designed, and the plan was corrected for each. DR-11
and DR-12 came from a second reading of the plan and were each shown by a
simulation of the first cut. DR-13 to DR-15 came from a review of the slew
boost added for DR-11, made with the specification and the changed plan only,
and each was shown by ngspice runs at the corners and crossings. The last
column names the bench or run that shows the fix holds. Benches named here
run in ``signoff run signoff/sawlume.toml`` at the tt, ss and ff corners
unless the row says otherwise.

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
