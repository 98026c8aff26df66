# Sawlume

Sawlume is a second-generation current conveyor (CCII+) on SKY130 with 1.8 V devices only. It
reads the monitor photodiode of a laser driver. The photodiode anode sits on X, which the
conveyor holds at the voltage on Y (about 0.45 V), and Z sinks a copy of the photocurrent,
10 to 500 uA, from a res_high_po load returned to a reference near 1.0 V. A unity-gain buffer
copies V(Z) onto the 2 pF sampling capacitor of the housekeeping ADC. The supply is 1.62 to
1.98 V and the temperature -40 to 85 C.

The input is a class-A flipped-voltage-follower (FVF) cell. Its Z output is a super-cascode:
a PMOS-input folded gain stage holds the drain of the Z-side mirror device at the X potential by
driving the gate of an NMOS cascode, so both mirror devices see the same Vds and the output
resistance is multiplied by the stage's gain.

```
 VDD ───────┬──────────────────────┬───────────────────────────────────────
            PD (Iph, 2 pF, 10 MOhm) │
 IBIAS ──► bias_mirrors ── Ibf ─► G      Ibd ─► D4     Ibz ─► Z     Iby ◄─ Y
            │  MEN series switch         IBST ─► boost_amp      IBUF ─► buffer
 EN ─────► enable ── ENB, PDN ─► clamps on the bias lines, G, VC, X, N2 and OUT
 Y ──────► ccii_fvf     MN4 diode (source Y, gate and drain D4)
 X ◄── PD   │           M1 follower (gate D4, source X, drain G), M1B beside it (drain GM)
            │           RS with its bypass CS from G down to GM
            │           MS shunt (gate GS = GM, drain X), RC at GM, bypass at D4
            │           X shunt: sinks from X past a dead band of X - Y, output XS = X
            GM
            ▼
 Z ◄────── ccii_zout    MZ (gate GM, drain D), MC cascode (source D, drain Z, gate VC)
 │         boost_amp    lvt PMOS pair on X and D, folded, drives VC so that V(D) = V(X),
 │                      with a ceiling on VC a diode below VDD
 ├── RL (res_high_po, 505 Ohm) ── VREF
 └──► buffer            lvt NMOS pair, two stages, Miller RC ──► OUT ── 2 pF
```

MS carries the follower bias plus the photocurrent, Ibf + Ix. MZ shares its gate and, with its
drain held at V(X), carries the same current. The matched Ibz is taken from it at Z, so
Iz = Ix. The photodiode shunt passes about 0.13 uA into X and is part of Ix, because Ix is
measured entering X.

M1's drain G must stay above X by its Vdsat and 50 mV, while G at low current is only the
Vgs of MS. M1B, a third of the follower, passes its share of Ibf from G through RS (about
6.5 kOhm, bypassed by the 1.5 pF CS) into GM, the gate net of MS and MZ, and on into X, so G
sits about 40 mV above GM. That current returns to X, so MS still carries exactly Ibf + Ix and
the shift adds nothing to the copy. It widens the Y window to 0.42 to 0.48 V.

Only Ibf charges the compensation network at GM, which on its own would let a laser turn-on
step throw X far above its bias. A regulating X shunt in `ccii_fvf` holds X instead. An lvt
PMOS pair on a 96 uA tail compares X with Y, and the Y side's current, less 1.6 times the X
side's (an lvt NMOS mirror), drives a 1 to 10 NMOS mirror whose output sinks from X. The shunt
sinks 1 uA once X is 75 to 103 mV above Y, and 0.45 to 0.75 mA with X 0.3 V above Y, over the
corners, window ends and crossings (the least current at sf, 1.62 V, -40 C). With X at Y its
gate sits near 0.1 V. The photocurrent that it sinks is not copied, so Iz lags a fast edge
rather than overshooting it while Ibf brings MS up. A 50 kOhm resistor holds the sink's gate
low while IBIAS is absent. The shunt's output is the port
XS, joined to X in `sawlume_core`, so that its loop can be broken on a bench.

## Power-down

EN (1.8 V CMOS, active high) turns the macro on. The `enable` cell holds an open pin low through
two long NMOS in series, which take at most 3.76 uA from the EN driver, and a Schmitt
trigger with lvt PMOS inputs gives EN a rising threshold of at most 0.615 VDD, a falling one
of at least 0.427 VDD and 163 mV or more of hysteresis (the `en_threshold` bench of the run under
Results, on the enable cell's schematic, at both ends of supply and temperature). It drives ENB,
and PDN one inverter later. With EN low, the lvt series switch MEN opens the IBIAS reference, so that the pin
rises to its source's compliance and the source stops, and every bias line is held:

| Node | Held by | Cell |
|---|---|---|
| IREF, the gate of every NMOS sink | MIC to VSS | `bias_mirrors` |
| VBP and VBC, the PMOS source and cascode gates | MVP and MVC to VDD | `bias_mirrors` |
| SHUNT_BIAS, the X shunt's tail gate | MHC to VDD | `ccii_fvf` |
| G | MGC to VSS | `ccii_fvf` |
| X | MXC (gate ENB) and MXB (gate XHOLD) to VSS | `ccii_fvf` |
| VC and IBST | MOC and MIBC to VSS | `boost_amp` |
| N2, the gate of M5 | MPN2 to VDD | `buffer` |
| IB and OUT | MIBC and MOC to VSS | `buffer` |

D and D4 are left free, and the wake-up runs show that they recover. X has two clamps. MXC is
driven by ENB straight from the trigger, ahead of the bias lines, so X is held before MS turns
off, and once X is held M1 pulls G down with it. MXB is driven by XHOLD, which a weak PMOS pair
pulls high whenever no reference current flows, with EN high too. Once the bias flows, MXN takes
1.25 uA from the reference and discharges a 0.85 pF MOS capacitor on XHOLD, so MXB lets go over
about 1 us, by which time the X shunt is biased. The shunt holds X just past its dead band while
Ibf charges G, MS then takes the photocurrent over, and the shunt turns itself off. The hand-over
is closed loop and needs no timer, and the same path holds X while IBIAS is absent or late. MXP
pulls XHOLD to VDD within an EN runt of a few ns, so that MXB is never left half on when EN
returns. Both X clamps are off in normal operation and draw at most 0.505 nA from X at 85 C
(`headroom` in the same run, leaf schematics).

The power-down figures come from transients that start in normal operation, with the photodiode
cathode on a source of its own at the supply's voltage and IBIAS fed from a PMOS mirror with real
compliance (the `pd_*` benches of the run under Results, extracted core and buffer schematic).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Current into VDD and IBIAS in power-down, 500 uA lit (uA) | <= 1 | 0.0150 | 0.0111 | 0.312 |
| The same with EN left open (uA) | <= 1 | 0.0149 | 0.0112 | 0.312 |
| Peak V(X) as EN falls in 1 ns or 1 us from 500 uA (V) | <= 0.9 | 0.452 | 0.451 | 0.454 |
| EN rising to Iz within 1 % of Ix, lit at 10 and 500 uA (us) | <= 20 | 1.96 | 2.22 | 1.87 |
| EN rising dark, lit to 10 uA 2 us later, to Iz within 1 % of its own level (us) | <= 20 | 2.17 | 2.21 | 2.17 |
| Peak V(X) after EN rises (V) | <= 0.9 | 0.648 | 0.623 | 0.686 |
| OUT - Z after wake-up (mV) | <= 3 | 0.0430 | 0.0910 | 0.120 |
| Peak V(X), IBIAS absent for 20 us, 10 and 500 uA lit (V) | <= 0.9 | 0.657 | 0.636 | 0.642 |
| Bias return to Iz within 1 % of Ix (us) | <= 20 | 1.19 | 1.10 | 1.54 |
| Peak V(X), EN low pulses of 1 to 20 ns, IBIAS 18 and 22 uA (V) | <= 0.9 | 0.679 | 0.708 | 0.632 |
| Peak V(X), supply dip to 1.1 V for 2 us (V) | <= 0.9 | 0.823 | 0.664 | 0.651 |

The photocurrent and the photodiode shunt's current (0.158 to 0.193 uA with X held) return to their
own source and are not counted. The photodiode may be lit before IBIAS flows and before EN
rises, and X then stays near VSS (0.0378 to 0.0454 V at 500 uA) until the bias returns. The supply
must stay at 1.1 V or above for X to stay held. The run with IBIAS 5 us late in the start-up
bench peaks at 0.448 V, where X reached 14.6 to 20.0 V in ngspice before the clamps.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Y | 0.42 to 0.48 V, from 10 kOhm |
| IBIAS | 18 to 22 uA, from 10 MOhm and 1 pF |
| Photocurrent | 10 to 500 uA, edges of 10 ns or slower |
| Z load | res_high_po W 1.41 um, L 1.0 um (about 505 Ohm) to a reference near 1.0 V |
| OUT load | 2 pF |
| EN | 1.8 V CMOS from the supply, high to operate |

## Results

Every figure below is from one `signoff run signoff/sawlume.toml`, the one in the clean-clone
run of `.ci/run` on the commit that changed the circuit last, at tt (1.8 V, 27 C), ss (1.62 V,
-40 C, resistors and capacitors high) and ff (1.98 V, 85 C, low). In every deck that includes
`sawlume_core` the core is its capacitance-only extraction of the drawn layout (`make layout`),
and the buffer, which is not drawn, is its schematic. For that reason signoff's own status says
"met on the schematic" for those rows. Benches that wire the leaf cells themselves (the loop gains
of the FVF, the gain boost and the X shunt, headroom and the shunt trip) run on the leaf
schematics, and the EN thresholds on the enable cell's schematic. Errors are untrimmed. The
model bench fits the behavioural model at each corner from the extracted core and compares the
two there.

| Row | Limit | Netlist | tt | ss | ff |
|---|---|---|---|---|---|
| Transfer error, Ix 10 to 500 uA, Z 0.7 to 1.0 V (%) | <= 1.0 | extracted core | 0.0441 | 0.0348 | 0.0486 |
| Vx - Vy offset sigma, 30 mismatch samples, Ix = 100 uA (mV) | <= 1.5 | extracted core | 0.411 |  |  |
| Rz at Ix = 100 uA, least over Z (MOhm) | >= 3 | extracted core | 56.9 | 50.4 | 56.2 |
| Rz over the baseline's (x) | >= 10 | extracted core | 228 |  |  |
| Current-gain bandwidth at Ix = 10 uA (MHz) | >= 5 | extracted core | 7.55 | 7.72 | 7.65 |
| FVF loop phase margin, least of six currents (deg) | >= 55 | leaf schematics | 69.3 | 67.7 | 65.6 |
| Gain-boost loop phase margin (deg) | >= 55 | leaf schematics | 78.5 | 79.3 | 77.7 |
| Buffer phase margin on 2 pF (deg) | >= 55 | extracted core | 88.4 | 97.2 | 78.0 |
| Supply current at Ix = 0, EN pull-down included (mA) | <= 0.6 | extracted core | 0.322 |  |  |
| Function, settled error in the stepped transient (%) | <= 1.0 | extracted core | 0.0432 | 0.0350 | 0.0479 |
| Start-up, ramp end to Iz within 1% (us) | <= 20 | extracted core | 0.179 | 0.606 | 0.176 |
| Model Iz against the transistors', five currents, Z = 0.85 V (%) | <= 0.3 | model and extracted core | 0.0190 | 0.00699 | 0.0359 |

The stretch rows read Rz of 56.9 MOhm (goal 20) and a transfer error of 0.0441 % (goal 0.3) at
tt. The project's own rows, from the same run:

| Row | Limit | Netlist | Worst |
|---|---|---|---|
| Random error at 10 uA, sigma of 100 samples, tt (%) | <= 2.6 (stretch 1.3) | extracted core | 1.32 |
| Buffer offset, 3 sigma of 100 samples, tt (mV) | <= 3 | buffer schematic | 2.23 |
| DC copy on the rz bench, Z at 0.85 V (%) | <= 1.0 | both | 0.00352 |
| Super-cascode side's own Rz (MOhm) | >= 300 | leaf schematics | 2408 |
| Buffer output against Z, settled, and its ripple (mV) | <= 3 | extracted core | 0.120 |
| Iz ripple on the settled plateaus (%) | <= 1.0 | extracted core | 2.6e-5 |
| Peak V(X), direct 10 to 500 uA steps with 10 ns edges, corners (V) | <= 0.9 | extracted core | 0.751 |
| Peak V(X), also at the supply, temperature and window ends (V) | <= 0.9 | extracted core | 0.789 |
| Peak Iz above the settled Ix after 100 ns, 300 ns and 1 us edges (%) | <= 10 | extracted core | 2.92 |
| Iz below the settled 10 uA after the falling edges (%) | <= 10 | extracted core | -0.0336 |
| V(Z) during the edge runs (V) | 0.7 to 1.0 | extracted core | 0.711 to 0.996 |
| Settling to 1 % of Ix after each edge's end (us) | <= 1 | extracted core | 0.200 |
| Peak V(X) during those edges (V) | <= 0.9 | extracted core | 0.706 |
| Start-up over 30 samples, settled to its own level (us) | <= 20 | extracted core | 0.181 |
| Start-up with IBIAS 5 us late, 30 samples (us) | <= 20 | extracted core | 7.10 |
| OUT against Z after power-up, 30 samples, both runs (mV) | <= 3 | extracted core | 1.76 |
| Peak V(X) with IBIAS 5 us late, from the ramp's end (V) | <= 0.9 | extracted core | 0.448 |
| Least headroom margin, supply and temperature crossings (mV) | >= 0 | leaf schematics | 59.7 |
| Least headroom margin, also at the window ends, Y 0.42 to 0.48 V (mV) | >= 0 | leaf schematics | 19.7 |
| FVF loop gain at 500 uA, where MS and MZ may be in triode (dB) | >= 40 | leaf schematics | 49.8 |
| The same at the window ends (dB) | >= 40 | leaf schematics | 46.6 |
| X shunt trip (1 uA), X above Y, supply, temperature and window ends (mV) | >= 25 | leaf schematics | 80.7 |
| X shunt current with X at Y, the same ends (nA) | <= 1 | leaf schematics | 0.134 |
| The same over 30 samples, 85 C, Y at 0.42 and 0.48 V (nA) | <= 1 | leaf schematics | 0.186 |
| X shunt loop margin, six shunt currents from 10 to 500 uA (deg) | >= 45 | leaf schematics | 55.3 |
| X clamps' leak from X, 85 C, both supply ends (nA) | <= 1 | leaf schematics | 0.505 |
| EN rising threshold, supply and temperature ends (VDD) | <= 0.65 | enable schematic | 0.615 |
| EN falling threshold, the same ends (VDD) | >= 0.35 | enable schematic | 0.427 |
| EN hysteresis, the same ends (mV) | >= 100 | enable schematic | 163 |
| Least VDD - V(VC) after Z is shorted to VSS and released (mV) | >= 0 | extracted core | 57.2 |
| Transfer error that the model predicts, Ix 10 to 500 uA, Z 0.7 to 1.0 V (%) | <= 1.0 | model | 0.0483 |

The random error's stretch row (1.3 %) is missed in this run at 1.32 %, where the design
before the power-down cell read 1.25 % on the same sizes (its clean-clone run, extracted core). The new devices moved every sample's
mismatch draw, and a 100-sample sigma has a standard error near 7 %. The sum of the devices'
threshold sensitivities gives 1.18 % (`make sensitivity`).

A negative dip means that Iz never fell below its settled level after a falling edge. Over the
30 offset samples the Vx - Vy offset has a mean of -1.63 mV (the different Vds of M1 and MN4)
and the Y pin current a mean of 22.1 nA and a sigma of 149 nA. With IBIAS 5 us late, Iz
settles 6.99 to 7.22 us after the ramp's end at tt, ss and ff (extracted core). The random error
over the range, as an offset current and a gain error with what a two-point trim leaves, is
recorded in `doc/mismatch_range.rst` (`make mismatch-range`), the expected random error at
10 uA from each device's sensitivity in `doc/sensitivity.rst` (`make sensitivity`, 1.18 %), and
the benches at ten crossings of process, supply, temperature and passives in
`doc/crossings.rst` (`make crossings`). Rows and parts that are not met or not built yet are
listed in `signoff/pending`, which CI prints.

## Cells

Leaf cells are xschem schematics in `cells/`, each with its symbol and the SPICE netlist that
`make netlists` generates from it. `make lvs-netlists` writes the same leaves without their
wire-load capacitors into `cells/lvs/`, and with them the core's LVS netlist
`cells/lvs/sawlume_core.spice`. `sawlume_core.spice` and `sawlume.spice` are written by hand.

| Cell | Ports | Contents |
|---|---|---|
| `ccii_fvf` | X Y G GS GM XS D4 IBIAS ENB PDN VDD VSS | M1, M1B, MN4, MS, level shift RS and CS, RC at GM, bypass at D4, X shunt, the X clamps and XHOLD, the G clamp |
| `ccii_zout` | G D Z VC VSS | MZ, MC (G is joined to GM one level up) |
| `boost_amp` | INP INN OUT IB ENB VDD VSS | folded gain stage with capacitor at VC, ceiling on VC, VC and IB clamps |
| `bias_mirrors` | IBIAS IREF G D4 Z Y IBST IBUF ENB PDN VDD VSS | series switch MEN, NMOS reference on IREF, PMOS low-voltage cascode sources, Y sink, bias clamps |
| `enable` | EN ENB PDN VDD VSS | EN pull-down, Schmitt trigger, ENB and PDN drivers |
| `buffer` | IN FB OUT IB ENB PDN VDD VSS | two-stage Miller unity-gain buffer, N2, IB and OUT clamps |
| `sawlume_core` | VDD VSS IBIAS EN X Y Z IBUF ENB PDN | the five cells above, drawn |
| `sawlume` | VDD VSS IBIAS EN X Y Z OUT | core and buffer |
| `ccii_base` | VDD VSS IBIAS X Y Z | baseline for the Rz comparison |

GS (the MS gate) and FB (the buffer's inverting input) are tied to GM and OUT one level up, so
that the loop-gain benches can break those loops. In `ccii_fvf` the IBIAS port takes IREF, the
reference behind the series switch, and the core brings ENB and PDN out for the buffer's clamps. Each leaf schematic carries its estimated
wire loads as ideal capacitors, one a net, set by `cells/wire_loads.py` (2 fF plus 1 fF a
device terminal, plus 10 fF on a port). They are marked `lvs_ignore`, so a netlist written for
LVS leaves them out. The drawn core showed that the estimate is far low for nets that run
between rows (see the design notes).

## Layout

`layout/sawlume_core.tcl` draws `sawlume_core` in Magic as one flat cell (`make layout` writes
`build/layout/sawlume_core.gds`, which is never committed). The devices are the kit's own
generators, placed from a device table and a row floorplan at the top of the script, and the
script draws their straps and risers itself. The cell is 272.9 by 223.1 um in eight rows (read
from the GDS of the run of the results above), and signoff gives 60,881 um2 for
`sawlume_core.area_um2`. It grew from 35,183 um2 with the X shunt, the VC ceiling, the wider Ibf
cascodes, the larger capacitors and, last, the enable cell and the power-down clamps (from
55,608 um2), which were added to the ends of the three NMOS and mixed rows without a redraw. The
floorplan by signal flow comes with the whole macro. The X clamps sit beside the MS/MZ array on
its X strap. MS and MZ form one row of sixteen one-finger units (ABBA order) with a dummy at each end, their sources returned to VSS at the
array's centre through a 2 um strap, and boost_amp takes X and D from the MS and MZ drain
straps at the centre. MPF, MPZ and MPD are interleaved in one array folded over two rows, their
cascodes in a second array folded the same way, M1 and MN4 are a common-centroid pair (M1B
beside them), and the boost_amp pair MIP/MIN and loads MP1/MP2 are ABBA groups with dummies.
The folding sinks MN1 and MN2 are one unit each, drawn side by side (AB) between dummies, and the
X shunt's pair MHX/MHY likewise. The MIM capacitors sit in one line over the PMOS arrays,
with CK and CS beyond their right end. Every
port is labelled on metal in the top cell. `signoff/core.toml` holds the core alone to zero
DRC errors (KLayout and Magic), an LVS match against `cells/lvs/sawlume_core.spice`, and its
DC copy at 100 uA (`benches/core_dc.sp`, at most 1 %). `make layout-plot` redraws
`doc/sawlume_core.png` from the built GDS.

![drawn core](doc/sawlume_core.png)

## Behavioural model

`model/sawlume.va` is a Verilog-A model of the conveyor (module `sawlume_ccii`, pins VDD VSS
IBIAS X Y Z, without the buffer), compiled by OpenVAF into `build/model/sawlume.osdi` with
`make model`. X is held at Y plus an offset through Rx, which falls as a power of the MS current
(Ibf + Ix) through its values at 10 and 500 uA. Z sinks the current gain times Ix plus an
offset current, through a pole pair, and through Rz. The pole pair's natural frequency and Q
and the Z conductance are interpolated geometrically on log Ix through their fits at 10 and
500 uA. Y draws its
measured pin current, VDD the bias current, and IBIAS is a resistor at its bias point. The model
is continuous-time only.

The `model` bench (`benches/model.py`, a command bench of `signoff/sawlume.toml` on
`sawlume_core` and `buffer`) fits the parameters at each corner from block runs on the
extracted core (`benches/model_blocks.sp`): the X impedance and X - Y at 10 and 500 uA, the DC
copy and Rz with Z held at 0.85 V, and the current gain from the photocurrent. It writes them as
`model_card.spice` into its run folder, then runs the model beside the transistors on the same
bench at 10, 30, 100, 250 and 500 uA with Z at 0.85 V (`benches/model_compare.sp`) and prints
`iz_err_pct`. The project row `model_transfer` holds the model's own predicted transfer error
to the 1 % limit, and the planted fault `mz_length_short` must fail it. `make model-record`
runs the long record on the model alone and writes `doc/model_record.rst`.

## Datasheet

`doc/datasheet.rst` is the reference manual of the IP: pins, operating conditions, every
figure with its limit, value at each corner and source, area, the errors before trim and the
model. Its table of figures, `doc/datasheet_figures.rst`, and the plots in `doc/plots/` are
written by `make plots` (`doc/figures.py` and `doc/plots.py`) from the outputs of a sign-off
run, by default `build/signoff/sawlume`; `make plots RUN=FOLDER` takes another. CI draws them
into `build/plots` to show that the scripts run on its own outputs.

## Benches

Benches are plain ngspice decks in `benches/` and run through `signoff`, which supplies the
models, corner, seed and the parameters `y_bias` and `i_bias` of the operating window. Measurements
that a deck cannot make are Python in `measure/`, with their tests in `tests/`.
`benches/blocks/` holds the block benches used while sizing each cell; they are not part of
sign-off.

| Bench | What it does |
|---|---|
| `xfer` | DC at six currents and three Z voltages, Z held by setting VREF from a twin of the load, at reltol 1e-5 and again at 1e-6 |
| `offset` | V(X) - V(Y) at the pins, one mismatch sample a run |
| `rz` | DC copy at Z = 0.85 V, then the real part of the AC admittance into Z held at 0.7, 0.85 and 1.0 V, for sawlume, a leaf-wired twin with an ammeter on the Ibz cascode (the super-cascode side apart), and the baseline |
| `bw` | AC photocurrent to Z current at 10 uA, with the low-frequency gain held within 1 % of one |
| `pm_fvf`, `pm_boost`, `pm_buf` | double injection (Tian) at the MS gate, at VC and in the buffer feedback wire, at six currents |
| `pm_shunt` | double injection at the X shunt's output with G and GS held through 1 MH and the photocurrent raised until the shunt carries 10 and 500 uA |
| `idd` | supply current averaged from 20 to 30 us after power-up, photodiode dark, EN tied to the supply |
| `func` | photocurrent stepped 10, 50, 200, 500, 100, 10 uA with 100 ns edges, then straight to 500 and back to 10 uA with 10 ns edges; settled error, ripple and peak V(X) |
| `edges` | photocurrent 10 to 500 uA and back with 100 ns, 300 ns and 1 us edges and 6 us plateaus; peak Iz over the settled Ix, dip under it, V(Z), settling to 1 % and peak V(X) |
| `startup` | supply ramp over 10 us, photodiode lit at its end, a second circuit with IBIAS 5 us late; settling to Ix and to its own level, ripple, OUT - Z, Ix against the lit current |
| `headroom` | leaf-wired; saturation margin of every matched device at Ix of 0, 10 and 500 uA and Z of 0.7 and 1.0 V, the FVF loop gain at 500 uA, the IBIAS switch's margin in triode, the IBIAS pin voltage and the X clamps' leak |
| `shunt_trip` | leaf-wired; X swept against Y, the X - Y at which the X shunt sinks 1 uA from X and its current with X at Y |
| `mismatch` | DC at 10 uA with Z at 0.85 V, signed Iz/Ix - 1, one mismatch sample a run |
| `mismatch_range` | DC at 10, 100 and 500 uA, each sample's two-point fit; run by `make mismatch-range` only |
| `sensitivity` | DC at 10 uA with Z at 0.85 V, each MOSFET's threshold raised by 1 mV in turn; run by `make sensitivity` only, on the schematic |
| `z_short` | the macro with Z shorted to VSS through 10 Ohm for 3 us and released, at 10 and 500 uA; least VDD - V(VC) and the settling after the release |
| `buffer_offset` | the buffer alone on 2 pF, OUT - IN, one mismatch sample a run |
| `core_dc` | the core alone, DC copy at 100 uA (in `signoff/core.toml`) |
| `model` | command bench: block runs, the model's fit, then model and transistors at five currents with Z at 0.85 V |
| `en_threshold` | the enable cell alone, EN ramped up and down over 10 us each; thresholds, hysteresis and the EN pin current |
| `pd_fall` | from 500 uA lit in normal operation, EN falling in 1 ns and in 1 us, and a third circuit whose EN driver is disconnected; peak V(X), VDD and IBIAS pin current over the last 5 us of 30 us |
| `pd_wake` | power-down for 9 us, then EN rising lit at 10 and 500 uA, and dark with the photodiode lit to 10 uA 2 us later; settling, peak V(X), OUT - Z |
| `pd_bias` | EN high, the IBIAS source's reference removed for 20 us and returned, lit at 10 and 500 uA; peak V(X) and settling |
| `pd_runt` | EN low pulses of 1 to 20 ns at 500 uA, and a supply dip to 1.1 V for 2 us; peak V(X) and the copy at the end |

`tests/test_decks.py` runs the Rz drive on known resistors, and the double-injection sweep on
a two-pole loop whose phase margin is known and on the same loop with its injection reversed,
which the reader must refuse, all in ngspice. `tests/test_model_va.py` compiles the model and
holds it in ngspice to known DC, Rz and pole-pair answers.

Six faults are planted by `signoff run`, each a patch applied to a copy:
`tests/faults/buffer_inputs_swapped.patch` wires the buffer with its inputs swapped and must
fail `startup_buffer`, `tests/faults/zout_cascode_gate_vss.patch` ties the MC gate to VSS and
must fail `rz_copy`, `tests/faults/mz_length_short.patch` sizes MZ at L = 4 um in the schematic
and in the layout alike and must fail the model's `model_transfer`, and
`tests/faults/layout_mz_drain_on_x.patch` straps the MZ drains of the drawn array to X and must
fail the core's LVS, and `tests/faults/shunt_dead_band_lost.patch` draws the X shunt's pull-down
equal to its diode, which collapses the dead band, and must fail `shunt_leak`, and
`tests/faults/x_clamp_removed.patch` leaves both X clamps out of the schematic and the drawn core
and must fail `wake_x`.

## Records

Runs too long for CI are make targets whose results are committed with their generators in
`records/`: `make crossings` runs the benches at ten crossings of process, supply,
temperature and passives (`records/crossings.toml`) and writes `doc/crossings.rst`, failures
too, `make mismatch-range` runs `mismatch_range` over 30 samples at 27 and 85 C and writes
`doc/mismatch_range.rst`, `make sensitivity` runs `sensitivity` and writes
`doc/sensitivity.rst`, the expected random error at 10 uA from each device's threshold
sensitivity and the kit's mismatch, and `make model-record` runs the behavioural model alone over the
range and writes `doc/model_record.rst`.

## Use

The sign-off tool `signoff` is needed; it is installed on the project's machines together
with ngspice, xschem, Magic, Netgen, KLayout, OpenVAF and the SKY130 kit under `$PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the
run ends with `SIGNOFF OPEN`. `signoff/pending` now lists the parts of the plan that are not
built yet (the low-current range, the buffer's supply rejection, the drawn macro and the
dark-current DAC), the edge case missed at one crossing and the missed stretch row of the random
error, under keys of the project's own, and no row of a configuration. Both
configurations ended with `SIGNOFF PASS` in the clean-clone run of `.ci/run` that the results
above come from; `signoff run --release` was not run on this design.

The whole circuit at the typical corner (the function bench):

    make tt

Every test: the netlists regenerated and compared with the committed ones, the measurement
tests, the pending list, the core drawn, the model compiled, `signoff run` on every
configuration in `signoff/`, and the datasheet's plots drawn from that run into `build/plots`:

    make test

Both install the Python packages in `requirements.txt` first. `.ci/run` installs the Debian
packages as well and then calls `make test`. Sawlume has no logic, so it has no logic bench,
reset test or OpenROAD flow.

Design decisions and failures met on the way are in `doc/design_notes.rst`, and the review of
the plan and of the design in `doc/design_review.rst`.
