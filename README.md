# LADREF

LADREF is a 1.200 V curvature-corrected bandgap reference hard macro on IHP SG13G2 (the open PDK `ihp-sg13g2`). It feeds the ADC and bias generators of a battery-powered ECG patch, runs straight from the cell at 2.3 to 3.6 V over -20 to 85 C, and is trimmed by static pins. A pre-regulator makes a 2.0 V rail (VREG) from the cell, and a current-mode core on that rail sums a PTAT current, a CTAT current and an exponential curvature current into an output resistor.

```
 VDD ──┬──────────────────────────────────────────────────────────┐
       │ prereg: prereg_bias (PTAT source, start-up, VPRE 1.0 V)   │
       │         prereg_ota ── gate ──> prereg_pass ───────────────┼── VREG 2.0 V
       │                                                           │      │
       │ core (on VREG)                                            │      │
       │  core_npn Q1 121 / Q2 968 ── X, Y > core_amp A1 ── gate_ptat ──> core_mirror ── I_P ──┐
       │  R2 at Z ──────────────────────────> core_amp A2 ── gate_ctat ──> core_mirror ── I_C ──┤
       │  core_curv Q3, Q4, weak-inversion pair ─────────────────────────────────── I_EXP ─────┤
       │  core_start                                                                          v
       │  core_res + core_trim: R1, R2 (slope trim), R_out (level trim) ─────────────────────> VREF
 VSS ──┴──────────────────────────────────────────────────────────────────────────────────────────
```

## Results

Both columns come from `signoff run --release signoff/ladref.toml` of 2026-12-25 with ngspice 45, on the extracted core: the four drawn core leaves (core_npn, core_curv, core_res and core_trim) are simulated from their extracted layout, and the other blocks stay schematics with estimated wire loads. signoff's report therefore marks each row "met on the schematic", and its notes name the netlist of each leaf: core_res and core_trim from signoff's own extraction, core_npn and core_curv from the configured extraction with selft=0 (below), and the six other blocks from their SPICE netlists. "Before" is the run on commit 092bd67, which ended SIGNOFF PASS. "Now" is the run on commit 471cbc3, which ended SIGNOFF PASS. Between the two the margins were bought: A1's mirror load and its well filter, a longer nulling resistor, three stacks of three in the masters and copies of core_mirror, Q1 and Q2 at 121 and 968 units with R2 and R_out at 92 and 107 units, and the Q3 copy at 1.33 um (`doc/failures.rst` gives each step). Worst is over the corners tt, slow_cold and fast_hot and the conditions that each row sweeps. The datasheet (`doc/datasheet.rst`) gives every figure with its minimum, typical and maximum, the sigma of each device group, the trim procedure, the trim map and ranges, the noise with an RC filter at VREF and the curves, and `doc/crossings.rst` the figures at the crossings of the specification's ranges and at the skewed MOS corners.

| Row | Limit | Before (092bd67) | Now (471cbc3) | Where, now |
|---|---|---|---|---|
| VREF at centre codes, tt | 1.190 to 1.210 V | 1.2030 V | 1.2024 V | tt |
| VREF at centre codes, every corner | 1.180 to 1.220 V | 1.1996 to 1.2077 V | 1.1978 to 1.2085 V | fast_hot, slow_cold |
| VREF at 27 C after trim | 1.198 to 1.202 V | 1.1994 to 1.2010 V | 1.2004 to 1.2007 V | tt, fast_hot |
| Box-method TC after trim, -20 to 85 C | at most 20 ppm/C | 2.53 ppm/C | 6.20 ppm/C | fast_hot |
| Box-method TC after trim, tt (stretch) | at most 8 ppm/C | 2.17 ppm/C | 5.47 ppm/C | tt |
| VREF sigma before trim, mismatch | at most 6 mV | 5.47 mV | 3.70 mV | tt, 30 samples |
| Line regulation, 2.3 to 3.6 V | at most 0.5 mV | 0.0006 mV | 0.0051 mV | slow_cold, -20 C |
| PSRR at 1 kHz | at least 55 dB | 90.8 dB | 90.7 dB | fast_hot, 3.6 V |
| PSRR at 100 kHz | at least 30 dB | 40.2 dB | 57.1 dB | fast_hot, 2.3 V |
| Supply current, 3.0 V, 27 C | at most 30 uA | 12.55 uA | 12.35 uA | tt |
| VREF error 200 us after a 10 us ramp | at most 1 % | 0.0070 % | 0.232 % | slow_cold, 2.3 V |
| VREG error 50 us after a 10 us ramp | at most 1 % | 0.0078 % | 0.0042 % | tt, 2.3 V |
| VREF at the end of the start-up run | 1.1 to 1.3 V | 1.1996 to 1.2077 V | 1.1978 to 1.2085 V | fast_hot, slow_cold |
| Phase margin, pre-regulator | at least 45 deg | 85.0 deg | 93.3 deg | fast_hot, 2.3 V |
| Phase margin, PTAT loop | at least 45 deg | 49.3 deg | 68.0 deg | fast_hot, 2.3 V |
| Phase margin, CTAT loop | at least 45 deg | 63.3 deg | 92.9 deg | fast_hot, 2.3 V |
| Core trim gate above VREG, ramp to 3.6 V | at most 0.1 V | 0.0027 V | 0.0029 V | slow_cold, 3.6 V |
| Model error, -20 to 85 C | at most 0.5 mV | 0.038 mV | 0.103 mV | slow_cold |

The project's own rows of the margins, on the same run:

| Row | Target | Before (092bd67) | Now (471cbc3) | Where, now |
|---|---|---|---|---|
| vref_sigma_design, 30 samples | at most 5.1 mV | 5.47 mV | 3.70 mV | tt |
| VREF sigma over 100 samples (`make mismatch-100`, outside CI) | at most 4.5 mV | 5.42 mV (b84d0e2) | 4.02 mV (471cbc3) | tt |
| pm_ptat_design | at least 55 deg | 49.3 deg | 68.0 deg | fast_hot, 2.3 V |
| psrr_100k_design | at least 45 dB | 40.2 dB | 57.1 dB | fast_hot, 2.3 V |
| noise_01_10 | at most 30 uV rms | 36.4 uV rms (stretch then) | 27.8 uV rms | tt |
| idd_design | at most 16 uA | 12.55 uA | 12.35 uA | tt |
| startup_time (stretch) | aim of 50 us | 50 to 135 us (curves of 9def794) | 47.5 to 154.4 us, missed | slow_cold, 2.3 V |
| Output noise, 0.05 to 150 Hz (stretch) | none | 47.6 uV rms | 37.6 uV rms | tt |

The sigma of each device group was located with `make mismatch-groups` (30 samples a group, every other device without mismatch). Before the resizing (commit 5c3c8db) the npn13G2 array of core_npn held 4.51 mV of the whole circuit's 5.20 mV, core_mirror 2.30 mV, A1 1.89 mV, core_curv 0.83 mV, A2 0.59 mV and core_res 0.43 mV, and the sum of squares was 30.4 mV2 against 27.0 +- 7.1 mV2 for the whole. On the circuit of R1 (commit 90fcb8d) the array holds 3.24 mV, A1 2.62 mV, core_mirror 1.31 mV, core_curv 0.82 mV, A2 0.74 mV and core_res 0.45 mV of 3.70 mV. The datasheet gives the tables with the parts of core_mirror and A1.

The trimmed TC rose from 1.6 to 2.5 ppm/C to 5.4 to 6.2 ppm/C at the three corners, within the limit of 20 and the stretch of 8 at tt. A1's new mirror load moved the untrimmed slope between two slope codes, and with the larger npn13G2 array I_C falls faster with temperature, so the curvature current grows faster towards 85 C; the design failures give both. The start-up time to 1 % is a stretch figure and misses its aim of 50 us at tt and slow_cold; the start-up row (1 % at 200 us) is met with 0.23 % at slow_cold, against 0.007 % before. The extraction is capacitance only, except core_res, whose wire resistance is extracted too because its long R1 links would otherwise be missed. The wiring that each leaf now carries replaces none of the estimated wire loads, since those sit on the nets between leaves and stay in the upper levels until they are drawn.

The npn13G2 units of core_npn and core_curv are simulated in the whole circuit without self-heating. signoff writes each extracted npn13G2 with nx alone, so the kit's self-heating comes back on every unit. With it on, every transient and ac row was met at every corner in `signoff run signoff/ladref.toml` on commit 5ab5826 (the circuit before the wider Q3 copy), but the operating points of the trim search stalled at slow_cold, and those of the loop measurement at fast_hot until its starting guess was made to follow V_BE with temperature. The whole circuit therefore simulates the project's own extracted netlist of these two leaves: signoff's extraction with selft=0 added to every npn13G2 by `layout/selft.py` and nothing else changed. Their analog configurations sign off that netlist, so it is checked against the schematic and against Magic's capacitance, and `signoff/selfheat.toml` runs the supply ramps on signoff's own extraction, with self-heating, at every corner in CI. The temperature rise that self-heating gives is below 1 mK in these units, and it changed the npn array's own row by under 0.001 %.

`model/ladref.va` is a Verilog-A model of the macro for OpenVAF, whose parameters `model/fit.py` fits at each corner from transistor runs of the whole circuit in the model bench. On code and supply pairs that the fit does not use (at its temperatures and at 15 and 50 C, which no fitted run visits), with every trim bit both set and clear, it agrees with the extracted core within 0.076 to 0.103 mV at the three corners (model_err, limit 0.5 mV, release run on commit 471cbc3). Since commit 749cf25 the bench fits the temperature shape at 15 C steps (36 points in place of 57), and the clean-clone CI run of that commit gives 0.061 to 0.083 mV. With slope bit 2 wired to the bit 1 segment in core_trim's table, rebuilt into the netlist and the drawn cell, the same comparison gives 6.93 to 6.98 mV, so the planted slope_bit fault is caught. The Miller capacitor fault is caught by pm_ptat (-14.7 degrees at fast_hot and 2.3 V), and the dummy-emitter fault of core_npn by LVS. `make trim-map` evaluates the fitted model at all 32 by 16 codes, and its steps, monotonicity, reach and trimmed TC over the untrimmed spread are in the datasheet. The slope target of the trim search, a rise of +0.19 mV from 27 to 85 C, came from the curvature of that model on the circuit of commit 9aa86a2. On the present circuit the model puts that rise at +0.34 to +0.37 mV; the target was not moved in this release, and the datasheet gives what a new target would change.

`signoff/pending`, which CI prints, holds one row: the start-up time to 1 %, a stretch row of the project's own, misses its aim of 50 us with 47.5 to 154.4 us. It gates nothing, so the row is listed under a key of the project's own, and no row, cell or fault of the specification or of the project's gating rows is open or unbuilt. 100 mismatch samples at tt run outside CI as `make mismatch-100`, because they take about 114 CPU minutes, and CI runs the rows' 30 samples. All 100 ran through on commit 471cbc3 with a sigma of 4.02 mV, within the design target of 4.5 mV (`signoff sim signoff/ladref.toml mismatch --samples 100 -j 3 --out build/mismatch-100`, the command of that target with three cores, 40 minutes of wall time). `signoff run --release` ended SIGNOFF PASS on every configuration in `signoff/` on commit 471cbc3, and again on commit 749cf25 for the five configurations whose decks or sessions the CI-time commits changed (ladref, selfheat and the three crossing cases); the four core leaf configurations were not run again, since nothing that they simulate changed.

## Layout

`layout/core.py` draws the four core leaves from the kit's PCells with KLayout, each as its own top cell in `build/gds/`. The placement of core_npn and the segments of core_trim with the bit that switches each of them come from the same tables that write their netlists. Each leaf passes the kit's DRC deck with no error and matches its schematic in LVS, in its own configuration of kind analog with one row on that leaf alone. The figures are from `signoff run --release signoff/CELL.toml` of 2026-12-25 on commit 471cbc3 (extracted, at tt, slow_cold and fast_hot), each of which ended SIGNOFF PASS.

| Leaf | Size | Contents | Own row | Worst, extracted |
|---|---|---|---|---|
| core_npn | 256.8 x 307.0 um | 35 by 35 npn13G2 units: 121 Q1 units at the centres of 11 by 11 tiles of 3 by 3, 968 Q2 units, a ring of 136 dummies, a substrate-tie strip between rows | V(X) - V(YQ) against NF V_T ln 8 at 1 uA each, -1 to +1 % | +0.77 % at fast_hot |
| core_curv | 43.1 x 62.6 um | Q3 and Q4 in a 4 by 4 checkerboard, the weak-inversion pair as ABBA, the PMOS mirror | curvature current into VREF at 1.2 V, 9.5 to 66 nA | 10.2 nA at slow_cold |
| core_res | 235.5 x 152.1 um | R1, R2 and R_out (11, 92 and 107 units) interleaved in three rows of one rppd unit, dummies at both ends of each row | R2/R1 and R_out/R1 against their unit counts, -0.1 to +0.1 % | -0.015 % at fast_hot |
| core_trim | 237.5 x 59.9 um | the level, companion and slope segments with their switches, the nine input stages | largest switch resistance, at most 50 Ohm | 21.7 Ohm at fast_hot |

`layout/rules.py` measures two of the kit's rules on every drawn leaf in CI and fails on a violation: the largest distance from an N+ area outside a well to a substrate tie (LU.b, at most 20 um) and the smallest margin beside a wide line (M1.e, M1.f, Mn.e, Mn.f and TM2.bR). The largest distance was 2.10 um in core_npn, 8.80 um in core_curv and 13.12 um in core_trim, and core_res holds no N+ area. The smallest wide-line margin was +0.105 um (M1.e, core_curv). These are from `layout/rules.py` on the cells of commit 67cab59, whose layout is that of 471cbc3.

![core_npn, the npn13G2 array](doc/layout_core_npn.png)

![core_curv, the curvature generator](doc/layout_core_curv.png)

![core_res, the resistor arrays](doc/layout_core_res.png)

![core_trim, the trim segments, switches and input stages](doc/layout_core_trim.png)

The pictures are written by `layout/pictures.py` from the drawn cells.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.3 to 3.6 V | cell supply |
| VSS | ground | 0 V | ground and substrate |
| VREF | output | 1.200 V | unbuffered reference, about 0.54 MOhm, drives 5 pF |
| TRIM_LEVEL[4:0] | static input | 0 or VDD | level code, binary, about 2 mV a step, code 16 at the centre |
| TRIM_SLOPE[3:0] | static input | 0 or VDD | slope code, binary, about 8 ppm/C a step, code 8 at the centre |

A trim input reads as 1 above 1.6 V and as 0 below 0.4 V. Each input enters the core through an NMOS with its gate on VREG and a PMOS keeper, so no core gate sees more than VREG.

## Using it

The project needs these tools on the PATH: ngspice 45, `signoff` (the sign-off command installed on this machine), Magic and KLayout (which signoff calls for DRC, LVS and extraction), OpenVAF (which compiles the model), Python 3 with numpy, pytest and the klayout module, and the IHP SG13G2 PDK under `PDK_ROOT`. The layout script runs with `$PYTHON_EXE` where it is set, and with `python3` otherwise. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has met every check except those listed in `signoff/pending`.

On a fresh machine, the main job (the whole circuit from a 10 us supply ramp at the typical corner, printing VREF, VREG and the supply current):

    make main

The tests, which are what `.ci/run` calls (the generated netlists, the layout and its rule measurement, pytest, the compiled model, and `signoff run` on every configuration, then the pending list):

    make test

`.ci/run` in a fresh clone with an empty HOME and a copy of the shared documents beside it, on this 8-core machine (2026-12-25, commit 749cf25), took 25 min 20 s of wall time, 1001 s of it in the rows of the whole circuit and 450 s in its two faults, and exited with status 0. Every configuration in `signoff/` ended SIGNOFF PASS, 158 tests passed, and the pending list printed empty (the start-up time row was added to it after that run). The same run on commit 9ccfd69 also passed but took 33 min 48 s, over the 30 minutes that CI may take: the whole circuit's model bench starts last in its row order, and its slope_bit fault runs the same bench again after it. Commit f94098a put the main, startup, line and mismatch decks on ngspice's KLU solver and ran the other configurations at a lower priority with the longest first (29 min 41 s), and commit 749cf25 the trim and model sessions on KLU with the model's temperature shape fitted at 15 C steps. The commits after 749cf25 change only the documents.

`make layout` draws the four core leaves into `build/gds/`, and `make extract` writes signoff's extraction of core_npn and core_curv with selft=0 added. `make trim` runs the trim search at the typical corner. `make model` compiles the Verilog-A model into `build/model/ladref.osdi`. `make trim-map` runs the model bench at every corner and then `model/trim_map.py` on its fitted cards, writing `build/trim-map/report.txt` and `doc/trim_transfer.png`; it takes about 5 minutes and needs matplotlib. `make crossings` runs every bench of the whole circuit and of the drawn leaves at the crossings of the specification's ranges and at the skewed MOS corners, outside CI (78 minutes on three cores for the whole circuit), and `doc/crossings.rst` records its figures. `make mismatch-groups` runs the VREF sigma of each device group (43 and 68 minutes on three cores in the two runs of the datasheet), and `make filter` the noise and start-up time with an RC filter at VREF (7 minutes); the datasheet records both. `python3 doc/plots.py build/signoff/ladref` draws the datasheet curves from a finished sign-off run, and needs matplotlib.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a file; `core_npn`, `core_res` and `core_trim` are written by the `gen_*.py` scripts beside them, every other file is hand-written |
| `layout/` | `core.py`, the KLayout script that draws the core leaves; `rules.py`, the LU.b and wide-line spacing measurement; `selft.py`, which adds selft=0 to signoff's extraction; `pictures.py`, which writes the layout pictures in `doc/` |
| `benches/` | ngspice decks: main, startup (with `settle.inc`, the time into the 1 % band), line, psrr, mismatch, noise, noise_resistors, one for each drawn leaf, `mismatch_op.sp` (the operating-point copy of the mismatch bench that `make mismatch-groups` runs) and the RC filter decks of `make filter` |
| `measure/` | the trim search, the loop-gain measurement and the model bench, run by `signoff` as command benches; `sigma_groups.py`, the VREF sigma of each device group (`make mismatch-groups`) |
| `model/` | `ladref.va`, the Verilog-A model; `fit.py`, its fit from transistor runs; `trim_map.py`, the trim map; `pair_slope.sp`, the deck that gives the curvature pair's slope factor |
| `signoff/` | `ladref.toml` (the whole circuit), one analog configuration for each drawn leaf, `selfheat.toml` (the supply ramps with self-heating), three crossing cases kept as rows, the locked corners and limits, `pending`, and `include/` with the cells and simulator options that the configurations share |
| `crossings/` | the configurations of `make crossings`, which CI does not run |
| `tests/` | pytest tests of `measure/`, `model/` and `layout/`, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, crossings, design review, design failures, plots and pictures, and their scripts |
