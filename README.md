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
            │                            IBST ─► boost_amp      IBUF ─► buffer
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

IBIAS must flow before the photodiode is lit. With photocurrent and no IBIAS nothing sinks X,
because the X shunt is held off too. In ngspice X then rises to 14.6 to 20.0 V (the late-IBIAS
startup run of the results below, extracted core; the bench's photodiode has no junction), and
on silicon to the photodiode's own forward voltage above VDD.

## Results

Every figure below is from one `signoff run signoff/sawlume.toml`, the one in the clean-clone
run of `.ci/run` on the commit that changed the circuit last, at tt (1.8 V, 27 C), ss (1.62 V,
-40 C, resistors and capacitors high) and ff (1.98 V, 85 C, low). In every deck that includes
`sawlume_core` the core is its capacitance-only extraction of the drawn layout (`make layout`),
and the buffer, which is not drawn, is its schematic. For that reason signoff's own status says
"met on the schematic" for those rows. Benches that wire the leaf cells themselves (the loop gains
of the FVF, the gain boost and the X shunt, headroom and the shunt trip) run on the leaf
schematics. Errors are untrimmed. The
model bench fits the behavioural model at each corner from the extracted core and compares the
two there.

| Row | Limit | Netlist | tt | ss | ff |
|---|---|---|---|---|---|
| Transfer error, Ix 10 to 500 uA, Z 0.7 to 1.0 V (%) | <= 1.0 | extracted core | 0.044 | 0.035 | 0.054 |
| Vx - Vy offset sigma, 30 mismatch samples, Ix = 100 uA (mV) | <= 1.5 | extracted core | 0.41 | | |
| Rz at Ix = 100 uA, least over Z (MOhm) | >= 3 | extracted core | 56.9 | 50.4 | 56.2 |
| Rz over the baseline's (x) | >= 10 | extracted core | 228 | | |
| Current-gain bandwidth at Ix = 10 uA (MHz) | >= 5 | extracted core | 7.55 | 7.72 | 7.65 |
| FVF loop phase margin, least of six currents (deg) | >= 55 | leaf schematics | 69.4 | 67.7 | 65.6 |
| Gain-boost loop phase margin (deg) | >= 55 | leaf schematics | 78.4 | 79.3 | 77.7 |
| Buffer phase margin on 2 pF (deg) | >= 55 | extracted core | 88.5 | 97.3 | 78.0 |
| Supply current at Ix = 0 (mA) | <= 0.6 | extracted core | 0.320 | | |
| Function, settled error in the stepped transient (%) | <= 1.0 | extracted core | 0.043 | 0.034 | 0.053 |
| Start-up, ramp end to Iz within 1% (us) | <= 20 | extracted core | 0.18 | 0.17 | 0.18 |
| Model Iz against the transistors', five currents, Z = 0.85 V (%) | <= 0.3 | model and extracted core | 0.019 | 0.0070 | 0.035 |

The stretch rows read Rz of 56.9 MOhm (goal 20) and a transfer error of 0.044 % (goal 0.3) at
tt. The project's own rows, from the same run:

| Row | Limit | Netlist | Worst |
|---|---|---|---|
| Random error at 10 uA, sigma of 100 samples, tt (%) | <= 2.6 (stretch 1.3) | extracted core | 1.25 |
| Buffer offset, 3 sigma of 100 samples, tt (mV) | <= 3 | buffer schematic | 1.97 |
| DC copy on the rz bench, Z at 0.85 V (%) | <= 1.0 | both | 0.0035 |
| Super-cascode side's own Rz (MOhm) | >= 300 | leaf schematics | 2408 |
| Buffer output against Z, settled, and its ripple (mV) | <= 3 | extracted core | 0.12 |
| Iz ripple on the settled plateaus (%) | <= 1.0 | extracted core | 3.7e-5 |
| Peak V(X), direct 10 to 500 uA steps with 10 ns edges, corners (V) | <= 0.9 | extracted core | 0.751 |
| Peak V(X), also at the supply, temperature and window ends (V) | <= 0.9 | extracted core | 0.789 |
| Peak Iz above the settled Ix after 100 ns, 300 ns and 1 us edges (%) | <= 10 | extracted core | 2.90 |
| Iz below the settled 10 uA after the falling edges (%) | <= 10 | extracted core | -0.032 |
| V(Z) during the edge runs (V) | 0.7 to 1.0 | extracted core | 0.711 to 0.996 |
| Settling to 1 % of Ix after each edge's end (us) | <= 1 | extracted core | 0.20 |
| Peak V(X) during those edges (V) | <= 0.9 | extracted core | 0.706 |
| Start-up over 30 samples, settled to its own level (us) | <= 20 | extracted core | 0.18 |
| Start-up with IBIAS 5 us late, 30 samples (us) | <= 20 | extracted core | 7.09 |
| OUT against Z after power-up, 30 samples, both runs (mV) | <= 3 | extracted core | 1.88 |
| Least headroom margin, supply and temperature crossings (mV) | >= 0 | leaf schematics | 59.7 |
| Least headroom margin, also at the window ends, Y 0.42 to 0.48 V (mV) | >= 0 | leaf schematics | 19.7 |
| FVF loop gain at 500 uA, where MS and MZ may be in triode (dB) | >= 40 | leaf schematics | 49.8 |
| The same at the window ends (dB) | >= 40 | leaf schematics | 46.6 |
| X shunt trip (1 uA), X above Y, supply, temperature and window ends (mV) | >= 25 | leaf schematics | 80.7 |
| X shunt current with X at Y, the same ends (nA) | <= 1 | leaf schematics | 0.134 |
| The same over 30 samples, 85 C, Y at 0.42 and 0.48 V (nA) | <= 1 | leaf schematics | 0.194 |
| X shunt loop margin, six shunt currents from 10 to 500 uA (deg) | >= 45 | leaf schematics | 55.2 |
| Least VDD - V(VC) after Z is shorted to VSS and released (mV) | >= 0 | extracted core | 57.0 |
| Transfer error that the model predicts, Ix 10 to 500 uA, Z 0.7 to 1.0 V (%) | <= 1.0 | model | 0.053 |

A negative dip means that Iz never fell below its settled level after a falling edge. Over the
30 offset samples the Vx - Vy offset has a mean of -1.7 mV (the different Vds of M1 and MN4)
and the Y pin current a mean of -2.4 nA and a sigma of 151 nA. With IBIAS 5 us late, Iz
settles 7.0 to 7.2 us after the ramp's end at tt, ss and ff (extracted core). The random error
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
| `ccii_fvf` | X Y G GS GM XS D4 IBIAS VDD VSS | M1, M1B, MN4, MS, level shift RS and CS, RC at GM, bypass at D4, X shunt |
| `ccii_zout` | G D Z VC VSS | MZ, MC (G is joined to GM one level up) |
| `boost_amp` | INP INN OUT IB VDD VSS | folded gain stage with capacitor at VC, ceiling on VC |
| `bias_mirrors` | IBIAS G D4 Z Y IBST IBUF VDD VSS | NMOS reference, PMOS low-voltage cascode sources, Y sink |
| `buffer` | IN FB OUT IB VDD VSS | two-stage Miller unity-gain buffer |
| `sawlume_core` | VDD VSS IBIAS X Y Z IBUF | the four cells above, drawn |
| `sawlume` | VDD VSS IBIAS X Y Z OUT | core and buffer |
| `ccii_base` | VDD VSS IBIAS X Y Z | baseline for the Rz comparison |

GS (the MS gate) and FB (the buffer's inverting input) are tied to GM and OUT one level up, so
that the loop-gain benches can break those loops. Each leaf schematic carries its estimated
wire loads as ideal capacitors, one a net, set by `cells/wire_loads.py` (2 fF plus 1 fF a
device terminal, plus 10 fF on a port). They are marked `lvs_ignore`, so a netlist written for
LVS leaves them out. The drawn core showed that the estimate is far low for nets that run
between rows (see the design notes).

## Layout

`layout/sawlume_core.tcl` draws `sawlume_core` in Magic as one flat cell (`make layout` writes
`build/layout/sawlume_core.gds`, which is never committed). The devices are the kit's own
generators, placed from a device table and a row floorplan at the top of the script, and the
script draws their straps and risers itself. The cell is 272.6 by 204.0 um in eight rows (read
from the GDS of the run of the results above), and signoff gives 55,608 um2 for
`sawlume_core.area_um2`. It grew from 35,183 um2 with the X shunt, the VC ceiling, the wider Ibf
cascodes and the larger capacitors, and the floorplan by signal flow comes with the whole
macro. MS and MZ form one row of sixteen one-finger units (ABBA order) with a dummy at each end, their sources returned to VSS at the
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
| `idd` | supply current averaged from 20 to 30 us after power-up, photodiode dark |
| `func` | photocurrent stepped 10, 50, 200, 500, 100, 10 uA with 100 ns edges, then straight to 500 and back to 10 uA with 10 ns edges; settled error, ripple and peak V(X) |
| `edges` | photocurrent 10 to 500 uA and back with 100 ns, 300 ns and 1 us edges and 6 us plateaus; peak Iz over the settled Ix, dip under it, V(Z), settling to 1 % and peak V(X) |
| `startup` | supply ramp over 10 us, photodiode lit at its end, a second circuit with IBIAS 5 us late; settling to Ix and to its own level, ripple, OUT - Z, Ix against the lit current |
| `headroom` | leaf-wired; saturation margin of every matched device at Ix of 0, 10 and 500 uA and Z of 0.7 and 1.0 V, and the FVF loop gain at 500 uA |
| `shunt_trip` | leaf-wired; X swept against Y, the X - Y at which the X shunt sinks 1 uA from X and its current with X at Y |
| `mismatch` | DC at 10 uA with Z at 0.85 V, signed Iz/Ix - 1, one mismatch sample a run |
| `mismatch_range` | DC at 10, 100 and 500 uA, each sample's two-point fit; run by `make mismatch-range` only |
| `sensitivity` | DC at 10 uA with Z at 0.85 V, each MOSFET's threshold raised by 1 mV in turn; run by `make sensitivity` only, on the schematic |
| `z_short` | the macro with Z shorted to VSS through 10 Ohm for 3 us and released, at 10 and 500 uA; least VDD - V(VC) and the settling after the release |
| `buffer_offset` | the buffer alone on 2 pF, OUT - IN, one mismatch sample a run |
| `core_dc` | the core alone, DC copy at 100 uA (in `signoff/core.toml`) |
| `model` | command bench: block runs, the model's fit, then model and transistors at five currents with Z at 0.85 V |

`tests/test_decks.py` runs the Rz drive on known resistors, and the double-injection sweep on
a two-pole loop whose phase margin is known and on the same loop with its injection reversed,
which the reader must refuse, all in ngspice. `tests/test_model_va.py` compiles the model and
holds it in ngspice to known DC, Rz and pole-pair answers.

Five faults are planted by `signoff run`, each a patch applied to a copy:
`tests/faults/buffer_inputs_swapped.patch` wires the buffer with its inputs swapped and must
fail `startup_buffer`, `tests/faults/zout_cascode_gate_vss.patch` ties the MC gate to VSS and
must fail `rz_copy`, `tests/faults/mz_length_short.patch` sizes MZ at L = 4 um in the schematic
and in the layout alike and must fail the model's `model_transfer`, and
`tests/faults/layout_mz_drain_on_x.patch` straps the MZ drains of the drawn array to X and must
fail the core's LVS, and `tests/faults/shunt_dead_band_lost.patch` draws the X shunt's pull-down
equal to its diode, which collapses the dead band, and must fail `shunt_leak`.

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
built yet (power-down, the low-current range, the buffer's supply rejection, the drawn macro and
the dark-current DAC), under keys of the project's own, and no row of a configuration. Both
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
