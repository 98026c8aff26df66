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
 X ◄── PD   │           M1 follower (gate D4, source X, drain G)
            │           MS shunt (gate GS = G, drain X), RC at G, bypass at D4
            │           slew boost: comparator on X against Y drives a PMOS into G
            G
            ▼
 Z ◄────── ccii_zout    MZ (gate G, drain D), MC cascode (source D, drain Z, gate VC)
 │         boost_amp    lvt PMOS pair on X and D, folded, drives VC so that V(D) = V(X)
 ├── RL (res_high_po, 520 Ohm) ── VREF
 └──► buffer            lvt NMOS pair, two stages, Miller RC ──► OUT ── 2 pF
```

MS carries the follower bias plus the photocurrent, Ibf + Ix. MZ shares its gate and, with its
drain held at V(X), carries the same current. The matched Ibz is taken from it at Z, so
Iz = Ix. The photodiode shunt passes about 0.13 uA into X and is part of Ix, because Ix is
measured entering X.

Only Ibf charges the compensation network at G, which on its own would let a laser turn-on
step (10 to 500 uA in 100 ns) throw X far above its bias. A slew boost in `ccii_fvf` compares X
with Y (a ratioed lvt PMOS pair on an 8 uA tail) and, once X is about 0.1 V above Y, turns on a
PMOS that charges G from the supply. With X at Y it is off and leaks far below a picoampere.

## Results

Every figure below is from `signoff run signoff/sawlume.toml` on the schematic netlists (kit
devices with junction areas and estimated wire loads), at tt (1.8 V, 27 C), ss (1.62 V, -40 C,
resistors and capacitors high) and ff (1.98 V, 85 C, low). No layout is drawn yet, so no figure
comes from an extracted layout, and no model is built yet. Errors are untrimmed.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Transfer error, Ix 10 to 500 uA, Z 0.7 to 1.0 V (%) | <= 1.0 | 0.019 | 0.015 | 0.032 |
| Vx - Vy offset sigma, 30 mismatch samples, Ix = 100 uA (mV) | <= 1.5 | 0.77 | | |
| Rz at Ix = 100 uA, least over Z (MOhm) | >= 3 | 150 | 90 | 130 |
| Rz over the baseline's (x) | >= 10 | 1092 | | |
| Current-gain bandwidth at Ix = 10 uA (MHz) | >= 5 | 11.6 | 11.3 | 12.1 |
| FVF loop phase margin, least of six currents (deg) | >= 55 | 80.0 | 73.2 | 74.0 |
| Gain-boost loop phase margin (deg) | >= 55 | 75.2 | 75.9 | 74.7 |
| Buffer phase margin on 2 pF (deg) | >= 55 | 74.3 | 86.1 | 64.9 |
| Supply current at Ix = 0 (mA) | <= 0.6 | 0.228 | | |
| Function, settled error in the stepped transient (%) | <= 1.0 | 0.019 | 0.013 | 0.031 |
| Start-up, ramp end to Iz within 1% (us) | <= 20 | 0.16 | 0.15 | 0.14 |
| Buffer output against Z, settled (mV) | <= 3 | 0.049 | 0.046 | 0.061 |
| Peak V(X), direct 10 to 500 uA step (V) | <= 0.9 | 0.72 | 0.69 | 0.74 |
| Slew-boost trip, X above Y (mV) | >= 25 | 120 | 100 | 134 |
| Least headroom margin (mV) | >= 0 | 65 | 96 | 2 |

The Vx - Vy offset also has a systematic part of -2.4 mV (the mean of the mismatch run, from
the different Vds of M1 and MN4), and the Y pin input current has a mean of -66 nA and a
sigma of 241 nA over the same samples. The Z output resistance is set by the PMOS cascode that
supplies Ibz. The super-cascode side alone reads 1.35 to 1.56 GOhm over the corners in the
block bench `benches/blocks/zout.sp`, where Ibz is an ideal source. The baseline is the plain
class-A FVF CCII with the same FVF devices, a simple-mirror Z output and simple PMOS sources
(`cells/ccii_base`), run on the same bench and bias. Its Rz is 0.14 MOhm at tt.

The last four rows are the project's own, beside the specification's. Two more hold OUT
within 3 mV of Z at the end of both power-up runs (0.003 to 0.017 mV), so that a buffer
latched at a rail fails. With IBIAS 5 us late, V(X) peaks at 0.56, 0.60 and 0.53 V (tt, ss, ff)
after the photodiode lights, and Iz settles 6.3 us after the ramp's end. Rows and parts that are not met or not built yet are listed in
`signoff/pending`, which CI prints.

## Cells

Leaf cells are xschem schematics in `cells/`, each with its symbol and the SPICE netlist that
`make netlists` generates from it. `sawlume_core.spice` and `sawlume.spice` are written by
hand.

| Cell | Ports | Contents |
|---|---|---|
| `ccii_fvf` | X Y G GS D4 IBIAS VDD VSS | M1, MN4, MS, RC at G, bypass at D4, slew boost |
| `ccii_zout` | G D Z VC VSS | MZ, MC |
| `boost_amp` | INP INN OUT IB VDD VSS | folded gain stage with capacitor at VC |
| `bias_mirrors` | IBIAS G D4 Z Y IBST IBUF VDD VSS | NMOS reference, PMOS low-voltage cascode sources, Y sink |
| `buffer` | IN FB OUT IB VDD VSS | two-stage Miller unity-gain buffer |
| `sawlume_core` | VDD VSS IBIAS X Y Z IBUF | the four cells above |
| `sawlume` | VDD VSS IBIAS X Y Z OUT | core and buffer |
| `ccii_base` | VDD VSS IBIAS X Y Z | baseline for the Rz comparison |

GS (the MS gate) and FB (the buffer's inverting input) are tied to G and OUT one level up, so
that the loop-gain benches can break those loops. Each leaf schematic carries its estimated
wire loads as ideal capacitors, one a net, set by `cells/wire_loads.py` (2 fF plus 1 fF a
device terminal, plus 10 fF on a port). They are marked `lvs_ignore`, so a netlist written for
LVS leaves them out.

## Benches

Benches are plain ngspice decks in `benches/` and run through `signoff`, which supplies the
models, corner and seed. Measurements that a deck cannot make are Python in `measure/`, with
their tests in `tests/`. `benches/blocks/` holds the block benches used while sizing each
cell; they are not part of sign-off.

| Bench | What it does |
|---|---|
| `xfer` | DC at six currents and three Z voltages, Z held by setting VREF from a twin of the load, at reltol 1e-5 and again at 1e-6 |
| `offset` | V(X) - V(Y) at the pins, one mismatch sample a run |
| `rz` | AC current into Z held at 0.7, 0.85 and 1.0 V, sawlume and baseline side by side |
| `bw` | AC photocurrent to Z current at 10 uA |
| `pm_fvf`, `pm_boost`, `pm_buf` | double injection (Tian) at the MS gate, at VC and in the buffer feedback wire, at six currents |
| `idd` | supply current averaged from 20 to 30 us after power-up, photodiode dark |
| `func` | photocurrent stepped 10, 50, 200, 500, 100, 10, then straight to 500 and back to 10 uA, 100 ns edges |
| `startup` | supply ramp over 10 us, photodiode lit at its end, a second circuit with IBIAS 5 us late |
| `headroom` | saturation margins of the headroom table at Ix of 0, 10 and 500 uA and Z of 0.7 and 1.0 V |
| `boost_trip` | X swept against Y on ccii_fvf with its bias, the X - Y at which the slew boost sources 100 nA into G |

`tests/test_decks.py` runs the Rz drive on known resistors and the double-injection sweep of
the loop-gain benches on a two-pole loop whose phase margin is known, both in ngspice.

The planted fault `tests/faults/buffer_inputs_swapped.patch` wires the buffer with its inputs
swapped; `signoff run` applies it to a copy and requires the start-up buffer row to fail.

## Use

The sign-off tool `signoff` is needed; it is installed on the project's machines together
with ngspice, xschem and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the run ends with
`SIGNOFF OPEN`.

The whole circuit at the typical corner (the function bench):

    make tt

Every test: the netlists regenerated and compared with the committed ones, the measurement
tests, the pending list, and `signoff run` on every configuration in `signoff/`:

    make test

Both install the Python packages in `requirements.txt` first. `.ci/run` installs the Debian
packages as well and then calls `make test`.

Design decisions and failures met on the way are in `doc/design_notes.rst`, and the review of
the plan in `doc/design_review.rst`.
