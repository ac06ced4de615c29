# LADREF

LADREF is a 1.200 V curvature-corrected bandgap reference hard macro on IHP SG13G2 (the open PDK `ihp-sg13g2`). It feeds the ADC and bias generators of a battery-powered ECG patch, runs straight from the cell at 2.3 to 3.6 V over -20 to 85 C, and is trimmed by static pins. A pre-regulator makes a 2.0 V rail (VREG) from the cell, and a current-mode core on that rail sums a PTAT current, a CTAT current and an exponential curvature current into an output resistor. A copy of the PTAT current into a second resistor gives VPTAT, a temperature output that the ADC reads against VREF.

```
 VDD ──┬──────────────────────────────────────────────────────────┐
       │ prereg: prereg_bias (PTAT source, start-up, VPRE 1.0 V)   │
       │         prereg_ota ── gate ──> prereg_pass ───────────────┼── VREG 2.0 V
       │                                                           │      │
       │ core (on VREG)                                            │      │
       │  core_npn Q1 121 / Q2 968 ── X, Y > core_amp A1 ── gate_ptat ──> core_mirror ── I_P ──┐
       │  R2 at Z ──────────────────────────> core_amp A2 ── gate_ctat ──> core_mirror ── I_C ──┤
       │  core_curv Q3, Q4, weak-inversion pair ─────────────────────────────────── I_EXP ─────┤
       │  core_curv hot-end sink, across R_out's units from RTAP to RT <──────────────────────┤
       │  core_start                                                                          v
       │  core_res + core_trim: R1, R2 (slope trim), R_out (level trim) ─────────────────────> VREF
       │  core_mirror PTAT copy ── I_P ──> R_PTAT in core_res ───────────────────────────────> VPTAT
       │  core_curv second sink, across R_PTAT's units from PTAP to VSS
       │ pd_drive: PD pin ──> full-swing PD and PDB to the switches in prereg_bias, prereg_pass and core_mirror
 VSS ──┴──────────────────────────────────────────────────────────────────────────────────────────
```

## Results

Every figure below comes from `signoff run --release -j 8 signoff/ladref.toml` on commit 0b9f1cf (2026-12-26, ngspice 45), which ended SIGNOFF PASS with 34 of 34 rows met and all three planted faults caught. The whole circuit was run again with `signoff run --release -j 9` on commit 19ee62e, whose mismatch row takes the operating point and whose psrr deck uses KLU, and ended SIGNOFF PASS with the same figures, the rejection within 0.01 dB. The four drawn core leaves (core_npn, core_curv, core_res and core_trim) are simulated from their extracted layout, and the other blocks stay schematics with estimated wire loads. signoff's report therefore marks each row "met on the schematic", and its notes name the netlist of each leaf: core_res and core_trim from signoff's own extraction, core_npn and core_curv from the configured extraction with selft=0 (below), and the seven other blocks from their SPICE netlists. Worst is over the corners tt, slow_cold and fast_hot and the conditions that each row sweeps. The datasheet gives every figure with its minimum, typical and maximum, the trim procedure, the temperature output and its conversion, the trim map and ranges, the trim under mismatch, the noise and the curves.

| Row | Limit | Result | Where |
|---|---|---|---|
| VREF at centre codes, tt | 1.190 to 1.210 V | 1.1959 V | tt |
| VREF at centre codes, every corner | 1.180 to 1.220 V | 1.1915 to 1.2009 V | fast_hot, slow_cold |
| VREF at 27 C after trim | 1.198 to 1.202 V | 1.1997 to 1.2000 V | tt, fast_hot |
| Box-method TC after trim, -20 to 85 C | at most 20 ppm/C | 0.67 to 1.66 ppm/C | fast_hot |
| Box-method TC after trim, tt (stretch) | at most 8 ppm/C | 0.79 ppm/C | tt |
| VREF sigma before trim, mismatch | at most 6 mV | 4.58 mV | tt, 30 samples |
| Line regulation, 2.3 to 3.6 V | at most 0.5 mV | 0.0011 mV | slow_cold, -20 C |
| PSRR at 1 kHz | at least 55 dB | 90.3 dB | fast_hot, 3.6 V |
| PSRR at 100 kHz | at least 30 dB | 49.2 dB | fast_hot, 2.3 V |
| Supply current, 3.0 V, 27 C | at most 30 uA | 13.31 uA | tt |
| VREF error 200 us after a 10 us ramp | at most 1 % | 0.0049 % | slow_cold, 2.3 V |
| VREG error 50 us after a 10 us ramp | at most 1 % | 0.0078 % | slow_cold, 2.3 V |
| VREF at the end of the start-up run | 1.1 to 1.3 V | 1.1915 to 1.2009 V | fast_hot, slow_cold |
| Phase margin, pre-regulator | at least 45 deg | 93.0 deg | fast_hot, 2.3 V |
| Phase margin, PTAT loop | at least 45 deg | 67.2 deg | fast_hot |
| Phase margin, CTAT loop | at least 45 deg | 63.45 deg | fast_hot |
| Core trim gate above VREG, ramp | at most 0.1 V | 0.0118 V | tt, 3.6 V |
| Model error, -20 to 85 C | at most 0.5 mV | 0.0141 to 0.0163 mV | fast_hot |

The project's own rows, on the same run:

| Row | Target | Result | Where |
|---|---|---|---|
| tc_bow_typ, bow of the trimmed curve | at most 1.0 ppm/C | 0.70 ppm/C | tt |
| tc_bow_design, the same at every corner | at most 1.35 ppm/C | 0.65 to 0.90 ppm/C | fast_hot |
| tc_trim_design, trimmed TC | at most 4.5 ppm/C | 0.67 to 1.66 ppm/C | fast_hot |
| startup_time_design, 10 us ramp to 1 % | at most 80 us | 31.7 to 65.8 us | slow_cold, 2.3 V |
| startup_ramp_1ms, error 200 us after a 1 ms ramp | at most 1 % | 0.00032 % | slow_cold |
| startup_dip, error 200 us after a dip to 1.5 V | at most 1 % | 0.022 % | slow_cold |
| pm_ptat_design | at least 55 deg | 67.2 deg | fast_hot |
| pm_ctat_design | at least 55 deg | 63.45 deg | fast_hot |
| psrr_100k_design | at least 45 dB | 49.2 dB | fast_hot, 2.3 V |
| noise_01_10, 0.1 to 10 Hz | at most 30 uV rms | 27.7 uV rms | tt |
| idd_design | at most 16 uA | 13.31 uA | tt |
| vref_sigma_design, 30 samples | at most 5.1 mV | 4.58 mV | tt |
| startup_time (stretch) | aim of 50 us | 31.7 to 65.8 us, missed | slow_cold, 2.3 V |
| Output noise, 0.05 to 150 Hz (stretch) | none | 37.5 uV rms | tt |

The project's rows of the temperature output, on the same run. The reading is the ratio VPTAT / VREF, converted with two calibration points at 27 and 85 C after trim and the npn13G2 card's TNF as a fixed second-order term, as the datasheet gives it.

| Row | Target | Result | Where |
|---|---|---|---|
| ptat_v, VPTAT at 27 C, centre codes | 0.50 to 0.70 V | 0.6006 V | every corner |
| ptat_err, error of the reading, -20 to 85 C | at most 0.5 C | 0.038 to 0.082 C | slow_cold, -20 C |
| ptat_err_design, the same | at most 0.2 C | 0.038 to 0.082 C | slow_cold, -20 C |
| ptat_line, change of the reading over 2.3 to 3.6 V | at most 0.1 C | 0.00013 C | slow_cold |
| model_ptat_err, model error on VPTAT | at most 0.2 mV | 0.039 to 0.047 mV | tt |
| ptat_err_linear, straight line through the same points (stretch) | none | 0.70 to 0.78 C | slow_cold, -20 C |
| ptat_err_1pt, one point at 27 C (stretch) | none | 3.33 to 3.39 C | slow_cold, 85 C |
| ptat_sigma, one-point reading at 27 C before calibration, 30 samples (stretch) | none | 1.00 C | tt |

The power-down rows come from the release run of `signoff/power_down.toml` on the same commit, at the three corners each at its supply (tt 3.0 V, slow_cold 2.3 V, fast_hot 3.6 V), and its planted fault pd_ydown (prereg_bias without y's pull-down in power-down) is caught by pd_ramp_idd with 8014 to 16327 nA.

| Row | Target | Result | Where |
|---|---|---|---|
| idd_pd, supply current in power-down, 1 ms after PD rises | at most 100 nA | 0.026 to 1.23 nA | fast_hot |
| vref_pd, VREF in power-down | at most 10 mV | 0.008 to 0.015 mV | tt |
| vptat_pd, VPTAT in power-down | at most 10 mV | 0.004 to 0.009 mV | fast_hot |
| pd_wake, from PD falling after 1 ms in power-down until VREF stays within 1 % | at most 100 us | 23.8 to 49.5 us | slow_cold |
| pd_pulse_wake, the same after a 2 us pulse | at most 100 us | 23.8 to 43.4 us | slow_cold |
| pd_ramp_idd, supply current 200 us after a 10 us ramp with PD held high | at most 100 nA | 0.028 to 1.23 nA | fast_hot |
| pd_ramp_wake, wake 100 us after that ramp | at most 100 us | 26.3 to 74.4 us | slow_cold |
| pd_excursion, coupled nodes outside the rails over the PD edges and wakes | at most 0.3 V | 0.12 to 0.18 V | slow_cold |
| pd_ramp_excursion, the same over the ramp with PD held high and its wake | at most 0.3 V | 0.08 to 0.12 V | slow_cold |
| idd_pd_off, supply current with PD low, 3.0 V, 27 C | at most 13.61 uA | 13.31 uA | tt |
| pd_threshold, PD threshold as a share of VDD | 30 to 70 % | 46.6 to 48.3 % | slow_cold |

The VREF sigma under mismatch is 4.58 mV, against 3.44 mV in the release run of ladref on commit d073c30. The power-down devices added to the netlist change the values that the same seeds draw for every device, so the 30 samples are a new draw of the same distribution, not a change of the circuit's matching. Run for samples 1 to 3 at tt, the mismatch bench gives 1191.88, 1195.96 and 1195.34 mV on commit ee4c83a, before power-down, and 1205.88, 1203.52 and 1189.73 mV on commit 0b9f1cf, while the nominal output is 1.1959 V on both.

The trimmed TC at the crossing passives_hot (ff MOS, wcs resistors and capacitors, bcs npn13G2, 3.6 V) is the row tc_trim_passives of `signoff/crossing_passives_hot.toml`, at most 8 ppm/C; the release run of that configuration on commit 0b9f1cf gives 3.22 ppm/C (SIGNOFF PASS). The trim search picks slope code 8 and level code 18 at tt, 6 and 15 at slow_cold and 9 and 20 at fast_hot, and aims the rise from 27 to 85 C at -0.05 mV, the rise that centres the fitted model's curve in its least box (`make trim-map` on commit b97c568, the circuit before the temperature output). `make trim-mismatch`'s commands on commit a2b8678, before power-down (on seven cores), ran the same search on 30 mismatch samples at tt (seed 7): the trimmed TC has a median of 1.85 ppm/C and a worst of 4.92 ppm/C (sample 70019), two samples trim above 4.5 ppm/C, the trimmed VREF is within 0.964 mV of 1.200 V in every sample, and the temperature reading, calibrated on each sample at 27 and 85 C, is within 0.106 C over -20 to 85 C (median 0.053 C). The datasheet lists every sample.

The bow is the box of the trimmed sweep after the straight line that makes it least, the part of the curve that no slope code can remove. The 968 Q2 units of core_npn draw the npn13G2's collector-substrate saturation current past their emitters and the 121 Q1 units an eighth of it, which lifts I_P by about 0.6 nA at 85 C. One diode-connected npn13G2 in core_curv sits across the 39 fixed units of R_out between a tap 68 units below VREF and RT, and its current, which grows like that leakage, takes the resulting hook back out of VREF. The PTAT copy carries the same leakage into VPTAT, and a second unit in core_curv, on a tap of R_PTAT 56 units below VPTAT, takes it out across the 64 units below the tap. With it the temperature reading is within 0.038 to 0.082 C, and a straight line through the same calibration points, which ignores the card's TNF, is 0.70 to 0.78 C out. The design failures give the decomposition, the attempts and the figures.

The extraction is capacitance only, except core_res, whose wire resistance is extracted too because its long R1 links would otherwise be missed. The wiring that each leaf carries replaces none of the estimated wire loads, since those sit on the nets between leaves and stay in the upper levels until they are drawn.

The npn13G2 units of core_npn and core_curv are simulated in the whole circuit without self-heating. signoff writes each extracted npn13G2 with nx alone, so the kit's self-heating comes back on every unit. With it on, every transient and ac row was met at every corner in `signoff run signoff/ladref.toml` on commit 5ab5826 (an earlier circuit), but the operating points of the trim search stalled at slow_cold, and those of the loop measurement at fast_hot until its starting guess was made to follow V_BE with temperature. The whole circuit therefore simulates the project's own extracted netlist of these two leaves: signoff's extraction with selft=0 added to every npn13G2 by `layout/selft.py` and nothing else changed. Their analog configurations sign off that netlist, so it is checked against the schematic and against Magic's capacitance, and `signoff/selfheat.toml` runs the supply ramps on signoff's own extraction, with self-heating, at every corner in CI.

`model/ladref.va` is a Verilog-A model of the macro for OpenVAF, whose parameters `model/fit.py` fits at each corner from transistor runs of the whole circuit in the model bench. It carries VPTAT, the collector-substrate leakage of the unmatched Q2 units and both hot-end sinks with the card's temperature laws. On code and supply pairs that the fit does not use, at temperatures that the fitted runs also visit, with every trim bit both set and clear, it agrees with the extracted core within 0.0141 to 0.0163 mV on VREF (model_err, limit 0.5 mV) and within 0.039 to 0.047 mV on VPTAT (model_ptat_err, limit 0.2 mV) at the three corners.

The whole circuit has three planted faults, and each is caught. With slope bit 2 wired to the bit 1 segment in core_trim's table, rebuilt into the netlist and the drawn cell (slope_bit), the model comparison gives 6.78 to 6.85 mV, and model_err fails. With the Miller capacitors of the amplifiers cut to a twentieth of their area (miller_cap), pm_ptat gives -52.9 to -67.9 degrees, least at fast_hot and 2.3 V. With R_PTAT built from rhigh in core_res's table, rebuilt into the netlist and the drawn cell (ptat_rhigh), the temperature reading is 40.6 to 42.6 C out, and ptat_err fails. The power-down configuration has one, pd_ydown, which builds prereg_bias without y's pull-down in power-down, and pd_ramp_idd catches it with 8014 to 16327 nA against 100 nA. The dummy-emitter fault of core_npn is caught by LVS in that leaf's own run. `make trim-map` evaluates the fitted model at all 32 by 16 codes, and its steps, monotonicity, reach and trimmed TC over the untrimmed spread are in the datasheet.

`signoff/pending`, which CI prints, holds one row: the start-up time to 1 %, a stretch row of the project's own, misses its aim of 50 us with 31.7 to 65.8 us (release run of ladref on commit 0b9f1cf, 65.8 us at slow_cold and 2.3 V). It gates nothing, so it is listed under a key of the project's own, and no row, cell or fault of the specification or of the project's gating rows is open or unbuilt. `signoff run --release` ended SIGNOFF PASS on every configuration in `signoff/` on commit 0b9f1cf (2026-12-26): ladref, power_down, selfheat, the four crossing cases and the four core leaves, with every planted fault caught.

Figures that were not made again on the present circuit, each on the circuit of its commit: the trim under mismatch (`make trim-mismatch` on commit a2b8678), the trim map (`make trim-map` on commit b97c568), the sigma of each device group (`make mismatch-groups` on commits 5c3c8db and 90fcb8d), the RC filter at VREF (`make filter` on commit 90fcb8d) and the crossings (`make crossings` on commit 90fcb8d, in the document "Crossings"). The datasheet gives them with their runs.

The command of `make mismatch-100`, run on seven cores on commit 2e64ac2 (R1's circuit), gives a VREF sigma of 4.30 mV over 100 samples at tt, within the design target of 4.5 mV, and a sigma of 0.92 C for the one-point temperature reading at 27 C.

## Layout

`layout/core.py` draws the four core leaves from the kit's PCells with KLayout, each as its own top cell in `build/gds/`. The placement of core_npn, the strings of core_res with the taps of R_out and R_PTAT, and the segments of core_trim with the bit that switches each of them come from the same tables that write their netlists. Each leaf passes the kit's DRC deck with no error and matches its schematic in LVS, in its own configuration of kind analog with one row on that leaf alone. The figures are from `signoff run --release signoff/CELL.toml` on commit 0b9f1cf (extracted, at tt, slow_cold and fast_hot), each of which ended SIGNOFF PASS, and the sizes are the bounding boxes of the cells that those runs signed off.

| Leaf | Size | Contents | Own row | Worst, extracted |
|---|---|---|---|---|
| core_npn | 256.8 x 307.0 um | 35 by 35 npn13G2 units: 121 Q1 units at the centres of 11 by 11 tiles of 3 by 3, 968 Q2 units, a ring of 136 dummies, a substrate-tie strip between rows | V(X) - V(YQ) against NF V_T ln 8 at 1 uA each, -1 to +1 % | +0.77 % at fast_hot |
| core_curv | 43.1 x 72.2 um | Q3 and Q4 in a 4 by 4 checkerboard, the weak-inversion pair as ABBA, the PMOS mirror, the two hot-end sinks below the first two columns (RTAP to RT, PTAP to VSS) | curvature current into VREF at 1.2 V, 9.5 to 66 nA | 10.23 nA at slow_cold |
| core_res | 276.9 x 205.1 um | R1, R2, R_out and R_PTAT (11, 93, 107 and 120 units) interleaved in four rows of one rppd unit 51 um apart, a dummy at each end of every row, R_out tapped 68 units below VREF and R_PTAT 56 units below VPTAT | R2/R1, R_out/R1 and R_PTAT/R1 against their unit counts, -0.1 to +0.1 % | -0.034 % at fast_hot |
| core_trim | 237.5 x 59.9 um | the level, companion and slope segments with their switches, the nine input stages | largest switch resistance, at most 50 Ohm | 21.7 Ohm at fast_hot |

`layout/rules.py` measures two of the kit's rules on every drawn leaf in CI and fails on a violation: the largest distance from an N+ area outside a well to a substrate tie (LU.b, at most 20 um) and the smallest margin beside a wide line (M1.e, M1.f, Mn.e, Mn.f and TM2.bR). On the cells that the release runs of commit 0b9f1cf signed off, the largest distance is 2.10 um in core_npn, 8.80 um in core_curv and 13.12 um in core_trim, and core_res holds no N+ area. The smallest wide-line margin is +0.105 um (M1.e, core_curv).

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
| VREF | output | 1.200 V | unbuffered reference, about 0.56 MOhm, drives 5 pF |
| VPTAT | output | 0.601 V at 27 C, 2.1 mV/K | unbuffered temperature output, about 0.6 MOhm, drives 5 pF |
| PD | static input | 0 or VDD | power-down, 1 is off: VREF and VPTAT at VSS, about 1 nA or less from the supply |
| TRIM_LEVEL[4:0] | static input | 0 or VDD | level code, binary, about 2 mV a step, code 16 at the centre |
| TRIM_SLOPE[3:0] | static input | 0 or VDD | slope code, binary, about 8 ppm/C a step, code 8 at the centre |

A trim input reads as 1 above 1.6 V and as 0 below 0.4 V. Each input enters the core through an NMOS with its gate on VREG and a PMOS keeper, so no core gate sees more than VREG.

## Using it

The project needs these tools on the PATH: ngspice 45, `signoff` (the sign-off command installed on this machine), Magic and KLayout (which signoff calls for DRC, LVS and extraction), OpenVAF (which compiles the model), Python 3 with its venv module, and the IHP SG13G2 PDK under `PDK_ROOT`. The Makefile makes a virtual environment in `build/venv` with numpy, pytest and the klayout module from PyPI, runs every Python step in it and puts it first on the PATH, so the command benches that signoff starts run in it too. The layout script runs with `$PYTHON_EXE` where it is set, and in that environment otherwise. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has met every check except those listed in `signoff/pending`.

On a fresh machine, the main job (the whole circuit from a 10 us supply ramp at the typical corner, printing VREF, VREG, VPTAT and the supply current):

    make main

The tests, which are what `.ci/run` calls (the generated netlists, the layout and its rule measurement, pytest, the compiled model, and `signoff run` on every configuration, then the pending list):

    make test

`.ci/run` installs make, git and Python's venv module with apt and then calls `make test`. Run as a new user would, in a fresh clone of commit cd287dc with a copy of the shared documents beside it, under `env -i` with an empty HOME, only /usr/local/bin, /usr/bin and /bin on the PATH and PDK_ROOT (2026-12-26, an 8-core machine), under `time`, it took 33 min 58 s of wall time and 251 min 36 s of CPU (user) time and exited with status 0. Every configuration in `signoff/` ended SIGNOFF PASS, 242 tests passed, and the pending list printed its one stretch row. That is over the 30 minutes that CI aims at (see the design failures). The longest runs were the crossings' trim command (1862 s), pd_cycle (1187 s), the crossings' main and line decks (up to 935 s) and the whole circuit's trim command (791 s), and every bench's time-out is at least three times its longest run in the clean-clone run of commit ef2d3a8, which ran longer on the same machine (42 min 9 s, 313 CPU minutes; the crossings' trim command 2316 s). In an earlier session a fresh clone of commit b2f9c79, with the same circuits and benches, took 24 min 51 s. `make main` in a fresh clone of commit 828d88b, under the same `env -i`, took 2 min 36 s and printed VREF 1.1959 V, VPTAT 0.6006 V and 13.314 uA.

`make layout` draws the four core leaves into `build/gds/`, and `make extract` writes signoff's extraction of core_npn and core_curv with selft=0 added. `make trim` runs the trim search at the typical corner. `make model` compiles the Verilog-A model into `build/model/ladref.osdi`. `make trim-map` runs the model bench at every corner and then `model/trim_map.py` on its fitted cards, writing `build/trim-map/report.txt` and `doc/trim_transfer.png`; it takes about 7 minutes and installs matplotlib into the environment. `make trim-mismatch` runs the trim search on 30 mismatch samples at tt with seed 7 and prints each sample's untrimmed TC, codes, trimmed output, trimmed TC, bow, VPTAT at 27 C and temperature reading error after calibration, then the median and the worst (`build/trim-mismatch/summary.txt`, about an hour on three cores). `make crossings` runs every bench of the whole circuit and of the drawn leaves at the crossings of the specification's ranges and at the skewed MOS corners, outside CI (78 minutes on three cores for the whole circuit), and `doc/crossings.rst` records its figures. `make mismatch-groups` runs the VREF sigma of each device group (43 and 68 minutes on three cores in the two runs of the datasheet), and `make filter` the noise and start-up time with an RC filter at VREF (7 minutes); the datasheet records both. `python3 doc/plots.py build/signoff/ladref` draws the datasheet curves from a finished sign-off run, and needs matplotlib.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a file, among them `pd_drive`, the PD pin's input stage; `core_npn`, `core_res` and `core_trim` are written by the `gen_*.py` scripts beside them, every other file is hand-written |
| `layout/` | `core.py`, the KLayout script that draws the core leaves; `rules.py`, the LU.b and wide-line spacing measurement; `selft.py`, which adds selft=0 to signoff's extraction; `pictures.py`, which writes the layout pictures in `doc/` |
| `benches/` | ngspice decks: main, startup (with `settle.inc`, the time into the 1 % band), ramp_dip (the 1 ms ramp and the supply dip), line, psrr, noise, noise_resistors, one for each drawn leaf, `mismatch_op.sp` (the mismatch bench on the operating point, which CI and `make mismatch-groups` run, and `mismatch.sp`, the transient reference that it is held to), the RC filter decks of `make filter`, and the power-down decks pd_cycle (a long power-down, its wake, a 2 us pulse and its wake), pd_ramp (supply ramps with PD held high and a wake) and pd_threshold (the PD pin's threshold) |
| `measure/` | the trim search, the loop-gain measurement and the model bench, run by `signoff` as command benches; `sigma_groups.py`, the VREF sigma of each device group (`make mismatch-groups`); `trim_mismatch.py`, the summary of `make trim-mismatch` |
| `model/` | `ladref.va`, the Verilog-A model; `fit.py`, its fit from transistor runs; `trim_map.py`, the trim map; `pair_slope.sp`, the deck that gives the curvature pair's slope factor |
| `signoff/` | `ladref.toml` (the whole circuit), `power_down.toml` (the power-down rows), one analog configuration for each drawn leaf, `selfheat.toml` (the supply ramps with self-heating), four crossing cases kept as rows, the locked corners and limits, `pending`, and `include/` with the cells and simulator options that the configurations share |
| `crossings/` | the configurations of `make crossings`, which CI does not run |
| `tests/` | pytest tests of `measure/`, `model/` and `layout/`, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, crossings, design review, design failures, plots and pictures, and their scripts |
