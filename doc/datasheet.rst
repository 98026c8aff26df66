Sawlume datasheet
=================

Description
-----------

Sawlume is a second-generation current conveyor (CCII+) on SKY130 built from
1.8 V devices only. It reads the monitor photodiode of a laser driver. The
photodiode anode sits on X, which the conveyor holds at the voltage applied
to Y, and Z sinks a copy of the photocurrent, 10 to 500 uA, from a
res_high_po load returned to a reference near 1.0 V. A unity-gain buffer
copies V(Z) onto the 2 pF sampling capacitor of the housekeeping ADC.

The input is a class-A flipped-voltage-follower (FVF) cell. What sets Sawlume
apart from a plain FVF conveyor is its super-cascode Z output. A folded gain
stage with a PMOS input pair holds the drain of the Z-side mirror device at
the X potential by driving the gate of an NMOS cascode. Both mirror devices
then see the same Vds, and the output resistance at Z is multiplied by the
gain of the stage. A change of the load voltage therefore moves the copied
current far less than in a conveyor whose Z port is a simple mirror output.

MS carries the follower bias and the photocurrent (Ibf + Ix). MZ shares its
gate and, with its drain held at V(X), carries the same current. The matched
Ibz is sourced into Z, so Iz = Ix. Ix is the current measured entering X and
includes the current of the photodiode shunt. A regulating X shunt in the
FVF cell sinks the excess from X when a fast laser turn-on lifts X above Y,
until MS has taken the photocurrent over (see `Behaviour beyond the settled
figures`_). EN powers the macro down, and X stays held near VSS whenever the
bias is off, also with the photodiode lit (see `Power-down`_).

::

                          VDD
                           |
                    PD (Iph, 2 pF, 10 MOhm)
                           |
    Y -------------+       X ------------------------------+
                   |       |                               |
              +----+-------+---------------+   GM  +-------+-------------------+
              | ccii_fvf                   |------>| ccii_zout                 |
              |   MN4 diode, source Y      |       |   MZ, gate GM, drain D    |
              |   M1 follower, drain G     |       |   MC cascode, D to Z      |
              |   M1B, RS: G above GM      |       | boost_amp                 |
              |   MS shunt, gate GM, on X  |       |   X and D in, drives VC   |
              |   X shunt, X against Y     |       |   ceiling on VC           |
              +----------------------------+       +------------+--------------+
                  ^ Ibf, Ibd      | Iby                         |
                  |               v                             |
              +----------------------------+        Ibz         |
    IBIAS --->| bias_mirrors               |------------------->+---- Z ---- RL ---- VREF
              |   MEN series switch        |                    |         (res_high_po)
              +----------------------------+                    |
    EN ------>  enable: ENB, PDN to the clamps of every cell    |
                  | IBST          | IBUF                        |
                  v               v                             |
              boost_amp       +-----------------------------+   |
                              | buffer, lvt NMOS pair,      |<--+
                              | two stages, Miller RC       |---- OUT ---- 2 pF
                              +-----------------------------+

Pins
----

``sawlume`` is the core with its buffer. ``sawlume_core`` is the drawn core
alone, which brings out the buffer bias IBUF and the clamp lines ENB and PDN
in place of OUT. Levels are the
operating conditions given below. The Y pin current is from the offset bench
of the sign-off run described under `Performance`_ (30 mismatch samples at
tt, Ix = 100 uA, extracted core) and is taken positive into the pin. The OUT
figure is the worst settled OUT - Z of the function bench in the same run
(tt, ss and ff, extracted core and buffer schematic). The IBIAS pin voltage is
the highest that the headroom bench read (leaf schematics, 18 and 22 uA), and
the EN figures are from the ``en_threshold`` bench (enable schematic), both in
the same run.

.. list-table::
   :header-rows: 1
   :widths: 8 14 10 38 30

   * - Pin
     - Cell
     - Direction
     - Connection
     - Level or current
   * - VDD
     - both
     - supply
     - Supply, shared with the photodiode cathode
     - 1.62 to 1.98 V
   * - VSS
     - both
     - ground
     - Ground, which returns Iz
     - 0 V
   * - IBIAS
     - both
     - input
     - Reference current from a high-impedance source, sunk by an NMOS diode
       behind the lvt series switch MEN
     - 18 to 22 uA into the pin, at most 0.825 V. In power-down the pin
       rises to its source's compliance
   * - EN
     - both
     - input
     - 1.8 V CMOS, high to operate, with a pull-down so that an open pin
       powers the macro down
     - Rising threshold at most 0.615 VDD, falling at least 0.427
       VDD, at most 3.76 uA from the driver when high
   * - X
     - both
     - input
     - Photodiode anode
     - Held at V(Y), 10 to 500 uA into the pin
   * - Y
     - both
     - input
     - Bias voltage for X, through 10 kOhm
     - 0.42 to 0.48 V, pin current mean 22.1 nA and sigma 149 nA
   * - Z
     - both
     - output
     - res_high_po load to a reference near 1.0 V
     - Sinks Iz = Ix, 0.7 to 1.0 V
   * - OUT
     - ``sawlume``
     - output
     - 2 pF sampling capacitor of the ADC
     - Follows V(Z), settled within 0.120 mV
   * - IBUF
     - ``sawlume_core``
     - output
     - IB input of the buffer (a diode-connected NMOS)
     - Bias current of the buffer, from a PMOS cascode source in bias_mirrors
   * - ENB, PDN
     - ``sawlume_core``
     - output
     - Clamp lines of the buffer (ENB high and PDN low in power-down)
     - CMOS levels

Operating conditions
--------------------

Every bench of the sign-off run applies these conditions, and the Y and IBIAS
sources are modelled with the impedances given here
(``benches/conditions.spice``). Rows that are judged at the ends of the Y and
IBIAS window say so in the generated table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Y
     - 0.42 to 0.48 V, from 10 kOhm
   * - IBIAS
     - 18 to 22 uA, from 10 MOhm and 1 pF
   * - Photocurrent
     - 10 to 500 uA, edges of 10 ns or slower
   * - Photodiode
     - Cathode at VDD, anode at X, modelled as a current source with 2 pF and
       a 10 MOhm shunt
   * - Z load
     - res_high_po W 1.41 um, L 1.0 um (about 505 Ohm) to a reference near
       1.0 V, so that Z stays within 0.7 to 1.0 V
   * - OUT load
     - 2 pF
   * - EN
     - 1.8 V CMOS from the supply

The photodiode shunt passes about 0.13 uA into X at the bias of X, and that
current is part of Ix.

Performance
-----------

Every figure in this section is from one ``signoff run signoff/sawlume.toml``
at three corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and
capacitors high) and ff (1.98 V, 85 C, resistors and capacitors low). Every
deck that includes ``sawlume_core`` simulates the capacitance-only extraction
of the drawn core together with the schematic of the buffer, which is not
drawn. For that reason signoff reports "met on the schematic" for those rows.
The benches that wire the leaf cells themselves (the loop gains of the
FVF, the gain boost and the X shunt, headroom and the shunt trip) run on the
leaf schematics. The two model rows
compare the behavioural model, fitted at the same corner from the extracted
core, with the transistors, and every error is untrimmed. Binding limits are the
specification's, and the remaining rows carry the project's own limits. The
run is the one in the clean-clone run of ``.ci/run`` on the commit that
changed the circuit last, and it ended with SIGNOFF PASS, as did the core's
own configuration (``signoff/core.toml``). ``signoff/pending`` lists the
parts of the plan that are not built yet, under keys of the project's own,
and ``signoff run --release`` was not run on this design.

.. include:: datasheet_figures.rst

The main figures, from the same run, are repeated below.

.. list-table::
   :header-rows: 1
   :widths: 40 10 9 9 9 23

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Netlist
   * - Transfer error, Ix 10 to 500 uA, Z 0.7 to 1.0 V (%)
     - <= 1.0
     - 0.0441
     - 0.0348
     - 0.0486
     - extracted core
   * - Vx - Vy offset sigma, 30 mismatch samples, Ix = 100 uA (mV)
     - <= 1.5
     - 0.411
     -
     -
     - extracted core
   * - Rz at Ix = 100 uA, least over Z (MOhm)
     - >= 3
     - 56.9
     - 50.4
     - 56.2
     - extracted core
   * - Rz over the baseline's (x)
     - >= 10
     - 228
     -
     -
     - extracted core
   * - Current-gain bandwidth at Ix = 10 uA (MHz)
     - >= 5
     - 7.55
     - 7.72
     - 7.65
     - extracted core
   * - FVF loop phase margin, least of six currents (deg)
     - >= 55
     - 69.3
     - 67.7
     - 65.6
     - leaf schematics
   * - Gain-boost loop phase margin (deg)
     - >= 55
     - 78.5
     - 79.3
     - 77.7
     - leaf schematics
   * - Buffer phase margin on 2 pF (deg)
     - >= 55
     - 88.4
     - 97.2
     - 78.0
     - extracted core
   * - Supply current at Ix = 0, EN pull-down included (mA)
     - <= 0.6
     - 0.322
     -
     -
     - extracted core
   * - Start-up, ramp end to Iz within 1% (us)
     - <= 20
     - 0.179
     - 0.606
     - 0.176
     - extracted core

The stretch goals are met at tt in the same run, with Rz at 56.9 MOhm against
a goal of 20 MOhm and a transfer error of 0.0441 % against a goal of 0.3 %.
The behavioural model's Z current is within 0.0190, 0.00699 and 0.0359 % of
the transistors' at tt, ss and ff (limit 0.3 %, model against the extracted
core, see `Behavioural model`_).

Power-down
----------

EN (1.8 V CMOS, active high) turns the macro on. An open EN pin is held low by
two long NMOS in series, and a Schmitt trigger with lvt PMOS inputs gives the
pin a rising threshold of at most 0.615 VDD and a falling threshold of at
least 0.427 VDD, with 163 mV or more of hysteresis (``en_threshold``,
enable schematic, at both ends of supply and temperature at each corner).

With EN low, the series switch MEN opens the IBIAS reference, so the IBIAS pin
rises to its source's compliance and the source stops. Every NMOS sink gate,
the PMOS source and cascode gates, G, VC, the X shunt's tail, the buffer's
second-stage gate, its bias and OUT are clamped. X is clamped to VSS by two
devices. MXC is driven straight from the trigger, so X is held before MS turns
off as EN falls. MXB is held on whenever no reference current flows, also with
EN high, and once the bias flows it lets go over about 1 us, after the X shunt
is biased. The shunt then holds X past its dead band while G charges, and MS
takes the photocurrent over. The photodiode may therefore be lit before the
bias flows and before EN rises, and X stays held in both cases.

Every figure below comes from a transient that starts in normal operation.
The photodiode's cathode returns to a source of its own at the supply's
voltage, so the VDD pin is measured alone, and IBIAS comes from a PMOS mirror
with real compliance (benches ``pd_fall``, ``pd_wake``, ``pd_bias`` and
``pd_runt`` in the run described under `Performance`_, extracted core and
buffer schematic).

.. list-table::
   :header-rows: 1
   :widths: 52 10 12 12 12

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Current into VDD and IBIAS in power-down, 500 uA lit (uA)
     - <= 1
     - 0.0150
     - 0.0111
     - 0.312
   * - The same after the EN driver is disconnected (uA)
     - <= 1
     - 0.0149
     - 0.0112
     - 0.312
   * - Peak V(X), EN falling in 1 ns and in 1 us from 500 uA (V)
     - <= 0.9
     - 0.452
     - 0.451
     - 0.454
   * - EN rising to Iz within 1 % of Ix, lit at 10 and 500 uA (us)
     - <= 20
     - 1.96
     - 2.22
     - 1.87
   * - EN rising dark, lit to 10 uA 2 us later, to within 1 % of the settled
       Iz (us)
     - <= 20
     - 2.17
     - 2.21
     - 2.17
   * - Peak V(X) after EN rises (V)
     - <= 0.9
     - 0.648
     - 0.623
     - 0.686
   * - OUT - Z at the end of the wake-up run (mV)
     - <= 3
     - 0.0430
     - 0.0910
     - 0.120
   * - Peak V(X), IBIAS absent for 20 us, lit at 10 and 500 uA (V)
     - <= 0.9
     - 0.657
     - 0.636
     - 0.642
   * - IBIAS returning to Iz within 1 % of Ix (us)
     - <= 20
     - 1.19
     - 1.10
     - 1.54
   * - Peak V(X), EN low pulses of 1 to 20 ns at 500 uA, IBIAS 18 and 22 uA (V)
     - <= 0.9
     - 0.679
     - 0.708
     - 0.632
   * - Peak V(X), supply dip to 1.1 V for 2 us at 500 uA (V)
     - <= 0.9
     - 0.823
     - 0.664
     - 0.651
   * - X clamps' leak from X at 85 C, worst over Ix and Z, ``headroom`` on
       the leaf schematics (nA)
     - <= 1
     - 0.128
     - 0.0563
     - 0.505

The photocurrent and the photodiode shunt's current (0.158 to 0.193 uA with X
held) return to their own source and are not counted in the power-down
current. In power-down with 500 uA lit, X sits at 0.0378 to 0.0454 V. The supply must
stay at 1.1 V or above for X to stay held. A dip to 1.0 V for 200 ns let X
rise to 3.1 V in ngspice at ss on the schematic in the review of the
power-down design (PW-2 in the design review), because the hold's weak pull-up follows the supply down.
The run with IBIAS 5 us late in the start-up bench peaks at 0.447,
0.447 and 0.448 V at tt, ss and ff.

Area
----

The drawn core is 272.9 by 223.1 um, read from the GDS of the run described
under `Performance`_, and signoff reports 60,881 um2 for it
(``sawlume_core.area_um2``) in the same run. The enable cell and the
power-down clamps were added at the ends of the existing rows, without a
redraw, and took it from 55,608 um2. It is drawn in Magic by
``layout/sawlume_core.tcl`` (``make layout``) as one flat cell in eight rows,
with the MIM capacitors placed over the PMOS arrays. MS and MZ form one
common-centroid row with a dummy at each end. The buffer is not drawn and is
not part of the area. The plot below is redrawn from the built GDS by
``make layout-plot``.

.. image:: sawlume_core.png
   :alt: drawn layout of sawlume_core

Errors before trim
------------------

The offset (Vx - Vy) and the random transfer error are untrimmed, and every
figure in this section is before trim.

The figures in the table are from the sign-off run described under
`Performance`_, at tt. The offset samples were taken at Ix = 100 uA, and the
random error at Ix = 10 uA with Z held at 0.85 V. The buffer offset (OUT -
IN) was taken on the buffer alone, on its 2 pF load with the input at 0.85 V.

.. list-table::
   :header-rows: 1
   :widths: 50 14 18 18

   * - Figure
     - Value
     - Samples
     - Netlist
   * - Vx - Vy offset, sigma
     - 0.411 mV
     - 30
     - extracted core
   * - Vx - Vy offset, mean
     - -1.63 mV
     - 30
     - extracted core
   * - Y pin current, mean
     - 22.1 nA
     - 30
     - extracted core
   * - Y pin current, sigma
     - 149 nA
     - 30
     - extracted core
   * - Iz/Ix - 1 at 10 uA, sigma
     - 1.32 %
     - 100
     - extracted core
   * - Buffer offset, 3 sigma
     - 2.23 mV
     - 100
     - buffer schematic

The mean offset is systematic and comes from the different Vds of M1 and MN4.
The random error at 10 uA is held to the project's rows random_error (at most
2.6 %) and random_error_stretch (1.3 %). The stretch row is missed in this run
at 1.32 %, where the run before the power-down cell read
1.25 % on the same sizes (extracted core). The new devices moved every sample's mismatch draw,
and a 100-sample sigma has a standard error near 7 %. The sum of the devices'
threshold sensitivities scaled by the kit's mismatch gives 1.18 % (record
"Mismatch sensitivity", ``make sensitivity``).

Over the range the random error is an offset current and a gain error. They
are taken from each sample's two-point fit through its Iz at 10 and 500 uA,
which is also what a two-point trim would remove. The table below is from the
record "Random error over the range", written by ``make mismatch-range``. That
run took 30 fixed-seed mismatch samples at tt, 27 and 85 C, with Z held at
0.85 V, on the capacitance-only extraction of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 40 8 13 13 13 13

   * - Figure
     - Unit
     - Mean, 27 C
     - Sigma, 27 C
     - Mean, 85 C
     - Sigma, 85 C
   * - Offset current of the two-point fit
     - nA
     - 47
     - 126
     - 45.9
     - 115
   * - Gain error of the two-point fit
     - %
     - -0.0217
     - 0.152
     - -0.0561
     - 0.274
   * - Error left at 100 uA after the two-point trim
     - %
     - 0.0393
     - 0.119
     - 0.0671
     - 0.226
   * - Change of the offset current from 27 to 85 C
     - nA
     - -1.08
     - 18.7
     -
     -
   * - Change of the gain error from 27 to 85 C
     - %
     - -0.0344
     - 0.135
     -
     -

The same seeds draw the same devices at both temperatures, so the last two
rows give how far a trim made at 27 C moves when the part runs at 85 C. The
gain error spreads further when hot because MS and MZ leave saturation at
500 uA there (design review). Iz then follows the difference of their Vds,
which the boost_amp offset sets.

Behaviour beyond the settled figures
------------------------------------

Figures in this section are from the sign-off run described under
`Performance`_ unless a paragraph names another run.

X shunt and laser turn-on
~~~~~~~~~~~~~~~~~~~~~~~~~

Only Ibf charges the compensation network at GM, which on its own would let a
laser turn-on step throw X far above its bias. The X shunt compares X with Y
through an lvt PMOS pair on a 96 uA tail and, past a dead band, sinks current
from X in proportion to X - Y through a 1 to 10 NMOS mirror. It sinks 0.45 to
0.75 mA with X 0.3 V above Y over the corners and crossings, least at sf,
1.62 V, -40 C. With X at Y its gate sits near 0.1 V. The photocurrent that it
sinks is not copied to Z, so Iz lags a fast edge instead of overshooting it,
while Ibf brings MS up. The trip, leakage and loop margin come from the leaf
schematics and the rest from the extracted core, in the run described under
`Performance`_. The trip and leakage rows and the second peak V(X) row are
judged at both ends of the supply, temperature, Y and IBIAS ranges.

.. list-table::
   :header-rows: 1
   :widths: 60 12 14 14

   * - Figure
     - Limit
     - Worst
     - Netlist
   * - X shunt trip (1 uA out of X), X above Y (mV)
     - >= 25
     - 80.7
     - leaf schematics
   * - X shunt current with X at Y (nA)
     - <= 1
     - 0.134
     - leaf schematics
   * - The same over 30 samples at tt, 85 C, Y at 0.42 and 0.48 V (nA)
     - <= 1
     - 0.194
     - leaf schematics
   * - X shunt loop margin, six shunt currents from 10 to 500 uA (degrees)
     - >= 45
     - 55.2
     - leaf schematics
   * - Peak V(X), direct 10 to 500 uA steps with 10 ns edges, corners (V)
     - <= 0.9
     - 0.751
     - extracted core
   * - Peak V(X), also at the supply, temperature and window ends (V)
     - <= 0.9
     - 0.789
     - extracted core
   * - Peak Iz above the settled Ix after 100 ns, 300 ns and 1 us edges (%)
     - <= 10
     - 2.90
     - extracted core
   * - Iz below the settled 10 uA after the falling edges (%)
     - <= 10
     - -0.032
     - extracted core
   * - Least and greatest V(Z) during those edges (V)
     - 0.7 to 1.0
     - 0.711, 0.996
     - extracted core
   * - Settling to 1 % of Ix after each of those edges' end (us)
     - <= 1
     - 0.20
     - extracted core
   * - Peak V(X) during those edges (V)
     - <= 0.9
     - 0.706
     - extracted core

The peak V(X) is taken in the function bench, whose last steps go straight
from 10 to 500 uA and back with 10 ns edges, and its limit keeps at least
0.7 V of reverse bias on the photodiode at the lowest supply. The edge
figures come from the edge bench, which steps between 10 and 500 uA with
100 ns, 300 ns and 1 us edges. A negative dip means that Iz never fell below
the settled level. Edges faster than 10 ns are outside the operating
conditions. The figures at the crossings are in the record "Crossings".

Ceiling on VC
~~~~~~~~~~~~~

When Z is shorted to VSS, D collapses and boost_amp drives VC, the MC gate,
to VDD. On release the gate-drain capacitance of MC kicked VC 0.49 to 0.55 V
above VDD on the core's schematic at tt, ss, ff and the crossings before the
ceiling was added. MK, an lvt PMOS from VC to VSS whose
gate sits a diode below VDD, now takes that charge. In the z_short bench (Z
shorted to VSS through 10 Ohm for 3 us and released, at 10 and 500 uA) VC
stays at least 57.0 mV below VDD at tt, ss and ff on the extracted core.

Start-up with IBIAS late
~~~~~~~~~~~~~~~~~~~~~~~~

The startup bench ramps the supply over 10 us and lights the photodiode at
10 uA at the ramp's end. A second circuit in the same deck receives IBIAS 5 us
late, and X stays held until the bias flows (see `Power-down`_). With IBIAS
late, Iz settles 6.99 to 7.22 us after the ramp's end at tt, ss and ff
(settle_late_us of the startup bench). The
figures below were taken at tt over 30 mismatch samples on the extracted
core. Each settling time ends when Iz stays within 1 % of that sample's own
final value.

.. list-table::
   :header-rows: 1
   :widths: 60 12 14 14

   * - Figure
     - Limit
     - Worst
     - Netlist
   * - Start-up over 30 samples, settled to its own level (us)
     - <= 20
     - 0.181
     - extracted core
   * - Start-up with IBIAS 5 us late, 30 samples (us)
     - <= 20
     - 7.10
     - extracted core
   * - OUT against Z after power-up, 30 samples, both runs (mV)
     - <= 3
     - 1.76
     - extracted core

Crossings
~~~~~~~~~

Beyond the three sign-off corners, the benches were run at ten crossings of
process, supply, temperature and passives by ``make crossings``, without
mismatch, and the results are kept in the record "Crossings". The crossings
are:

- ss with passives high, at 1.98 V and 85 C and at 1.62 V and 85 C
- ff with passives low, at 1.62 V and -40 C and at 1.62 V and 85 C
- sf and fs, each at 1.62 V and -40 C and at 1.98 V and 85 C
- ss at 1.62 V and -40 C with passives low
- ff at 1.98 V and 85 C with passives high

Decks that include the core ran on its extracted layout beside the buffer
schematic, the loop gains of the FVF, the gain boost and the X shunt,
headroom and the shunt trip on the leaf schematics, and the EN thresholds on
the enable cell's schematic. The power-down benches ``pd_fall``, ``pd_wake``
and ``pd_bias`` ran at every crossing, so the power-down current is covered
at the four cold crossings too. ``pd_runt`` was not run at the crossings.
Every row was met at every crossing but one: at ff, 1.98 V, 85 C with
passives high the load leaves Z 4.5 mV above 0.7 V at 500 uA, and a 1.6 %
overshoot of Iz after the 100 ns and 300 ns edges takes Z to 0.69972 V (row
edge_z_low). That case is
listed in ``signoff/pending``. The worst figures of the main rows are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 44 22 34

   * - Row
     - Worst
     - Crossing
   * - transfer_error
     - 0.086518 %
     - ss_passives_low
   * - rz
     - 24.463 MOhm
     - ss_passives_low
   * - rz_vs_baseline
     - 111.59 x
     - ss_passives_low
   * - bandwidth
     - 6.0086 MHz
     - ss_1v62_85c
   * - pm_fvf
     - 61.421 deg
     - ss_passives_low
   * - pm_boost
     - 77.753 deg
     - fs_1v98_85c
   * - pm_buffer
     - 77.818 deg
     - ff_1v62_85c
   * - pm_shunt
     - 56.209 deg
     - ss_1v62_85c
   * - supply_current
     - 0.32656 mA
     - ss_1v98_85c
   * - startup
     - 0.61838 us
     - fs_1v62_m40c
   * - x_excursion_window
     - 0.83156 V
     - sf_1v62_m40c, sf_1v98_85c
   * - edge_rise
     - 4.103 %
     - ss_passives_low
   * - edge_z_low
     - 0.69972 V
     - ff_passives_high
   * - edge_settle
     - 0.23882 us
     - ss_1v62_85c
   * - headroom_window
     - 13.637 mV
     - sf_1v62_m40c, sf_1v98_85c
   * - headroom_fvf_loop_window
     - 46.328 dB
     - fs_1v62_m40c, fs_1v98_85c
   * - shunt_trip
     - 75.333 mV
     - sf_1v62_m40c, sf_1v98_85c
   * - shunt_leak
     - 0.34002 nA
     - sf_1v62_m40c, sf_1v98_85c
   * - vc_ceiling
     - 42.606 mV
     - ss_passives_low
   * - pd_current
     - 0.60259 uA
     - fs_1v98_85c
   * - pd_x_fall
     - 0.45376 V
     - fs_1v98_85c
   * - wake_lit
     - 2.2223 us
     - sf_1v62_m40c
   * - wake_x
     - 0.73536 V
     - fs_1v98_85c
   * - bias_absent_x
     - 0.69027 V
     - ff_1v62_85c
   * - x_clamp_leak
     - 0.50539 nA
     - ff_passives_high
   * - en_rise_threshold
     - 0.62856 VDD
     - fs_1v62_m40c, fs_1v98_85c
   * - en_fall_threshold
     - 0.40452 VDD
     - sf_1v62_m40c, sf_1v98_85c

Rows with their own supply, temperature and window points replace the
crossing's supply and temperature with those points, which is why the window
rows read the same at two crossings of one process.

Behavioural model
-----------------

The behavioural model ``model/sawlume.va`` (module ``sawlume_ccii``) stands
for the conveyor without its buffer, with the pins VDD, VSS, IBIAS, X, Y and
Z of ``sawlume_core`` (IBUF is left out). It is compiled by OpenVAF with
``make model`` into ``build/model/sawlume.osdi``, which ngspice loads with
``pre_osdi``. An instance name must start with N::

   .include model_card.spice
   .control
   pre_osdi build/model/sawlume.osdi
   .endc
   nconveyor vdd 0 ibias x y z sawlume_fit

The model is continuous-time and reads as its equations. With the MS
current taken as Ibf + Ix (Ibf = 20 uA), Rx falls as a power p of it through
its fitted values at 10 and 500 uA, and X sits above Y by the offset plus the
integral of Rx over Ix:

.. math::

   R_x(I) = r_{x10} \left(\frac{I_{bf} + 10\,\mu A}{I_{bf} + I}\right)^{p},
   \qquad
   V_X = V_Y + v_{os} + \int_0^{I_x} R_x(I)\,dI

Z sinks the current gain times Ix through a pole pair, plus an offset
current, plus its output conductance against the Z voltage at which the
gain was fitted (0.85 V):

.. math::

   I_z = \frac{g\,I_x}{1 + s/(Q\,\omega_n) + s^2/\omega_n^2} + i_{off}
         + g_z(I_x)\,(V_Z - 0.85\,V)

The natural frequency, Q and the conductance g_z = 1/Rz are each
interpolated geometrically on log Ix through their fits at 10 and 500 uA, and
carry on along the same line outside that range. The Y pin draws its
measured current, VDD the bias current, and IBIAS is a resistor equal to its
pin voltage over its current at the bench bias.

Parameters
~~~~~~~~~~

The model bench of the sign-off run (``benches/model.py``) fits the
parameters at each corner from block runs on the extracted core with the
buffer's schematic, with the bench's photodiode, Y and IBIAS sources: X - Y
and the X impedance at 10 and 500 uA, the DC copy and the real part of the
AC admittance into Z held at 0.85 V, and the AC current gain from the
photocurrent. The gain and offset current are the line through the copies
at 10 and 500 uA. The pole pair is fitted to the response from the
photocurrent up to twice its -3 dB frequency, with the 2 pF photodiode at X,
so it includes the rise of the X impedance with that photodiode, which the
model's low-frequency Rx does not carry. With another photodiode the poles
must be fitted again. The bench writes the card into its run folder as
``model_card.spice``.

.. include:: datasheet_model.rst

In the table, from the model bench of the sign-off run on the extracted core,
Rx is 27 to 50 Ohm at 10 uA and 5 to 8 Ohm at 500 uA over the corners,
because the FVF loop gain divides the follower's own resistance. The paper
on the FVF-based class-A super-cascode CCII reports 1.12 kOhm at X for its
own design (section 5).

Agreement
~~~~~~~~~

The same bench then runs the model beside the transistors on the same bench
at 10, 30, 100, 250 and 500 uA with Z at 0.85 V. The worst difference in Iz
is the row model_agreement, and the model's own transfer error over 10 to
500 uA and Z from 0.7 to 1.0 V is the project row model_transfer. Both are
in the table of figures above, from the sign-off run.

The model does not carry the X shunt, the start-up, mismatch, a
dependence on IBIAS or Y, or any large-signal limit. Its step response is
that of the fitted pole pair, so it does not show how Iz lags a direct
10 to 500 uA step while the shunt holds X. A longer record on the model alone, the transfer curve
at 200 currents and seven Z voltages and the step response across the
range, is in the record "Behavioural model over the range" (``make model-record``). On
the model alone, rising steps with 100 ns edges settle to 1 % within 105 to
132 ns of the edge's start and the 500 to 10 uA step within 201 to 227 ns,
over tt, ss and ff.

Plots
-----

The plots are drawn by ``make plots`` from a sign-off run of
``signoff/sawlume.toml`` at tt, ss and ff, on the netlists given under
`Performance`_. The committed plots and the two generated tables above come
from the run that ``.ci/run`` made on a clean clone, and each plot names its
bench in a footnote.

.. figure:: plots/transfer_error.png
   :alt: transfer error against Ix

   Transfer error Iz/Ix - 1 against Ix at Z of 0.7, 0.85 and 1.0 V, tt, ss
   and ff (xfer bench, extracted core with the buffer's schematic).

.. figure:: plots/current_gain.png
   :alt: current gain against frequency

   Current gain from the photocurrent to Iz at 10 and 500 uA, tt, ss and ff,
   transistors and the fitted model (model bench, extracted core with the
   buffer's schematic).

.. figure:: plots/loop_gains.png
   :alt: loop gains of the three feedback loops

   Loop gains at 10 and 500 uA at tt (pm_fvf and pm_boost benches on the
   leaf schematics, pm_buf on the extracted core).

.. figure:: plots/rz.png
   :alt: Rz against the Z voltage

   Rz against the Z voltage at 10 and 500 uA, tt, ss and ff (block runs of
   the model bench, extracted core with the buffer's schematic).
