LADREF datasheet
================

LADREF is a 1.200 V curvature-corrected bandgap reference hard macro for IHP SG13G2. It runs straight from a single cell at 2.3 to 3.6 V over -20 to 85 C, draws 10.5 to 14.8 uA and is trimmed by static pins to 1.200 V within about 1 mV at 27 C, with a box-method temperature coefficient of 5.4 to 6.2 ppm/C after trim at the three corners.

A pre-regulator makes a 2.0 V rail (VREG) from the cell with a PMOS pass device, a five-transistor OTA and a cascode self-biased current source with a diode-and-switch start-up. The core runs on VREG and sums three currents into an output resistor R_out. The PTAT current is NF V_T ln(8) / R1 from a pair of 121 and 968 npn13G2 units, held by a two-stage Miller amplifier (A1). The CTAT current is V_BE / R2, held by a second amplifier (A2). The curvature current comes from two groups of npn13G2 units, Q3 on a copy of the PTAT current and Q4 on a copy of the CTAT current, whose V_BE difference drives a matched sg13_hv NMOS pair in weak inversion. The pair's current grows exponentially with that difference and cancels most of the T ln(T/T0) term of V_BE. The level trim shorts binary segments of R_out, and the slope trim shorts binary segments of R2, each slope bit with a companion segment of R_out that holds the output at 27 C.

.. code-block:: text

    VDD ──┬──────────────────────────────────────────────────────────┐
          │ prereg: prereg_bias (PTAT source, start-up, VPRE 1.0 V)   │
          │         prereg_ota ── gate ──> prereg_pass ───────────────┼── VREG 2.0 V
          │                                                           │
          │ core (on VREG)                                            │
          │  core_npn Q1 121 / Q2 968 ── X, Y > A1 ──> core_mirror ── I_P ──┐
          │  R2 at Z ──────────────────────────> A2 ──> core_mirror ── I_C ──┤
          │  core_curv Q3, Q4, weak-inversion pair ──────────────── I_EXP ───┤
          │  core_start                                                      v
          │  core_res + core_trim: R1, R2 (slope trim), R_out (level trim) ──> VREF
    VSS ──┴──────────────────────────────────────────────────────────────────────

Sources of the figures
----------------------

Every figure names the run that made it and whether it comes from the extracted core, the schematic or the model. "Extracted core" means that core_npn, core_curv, core_res and core_trim are simulated from their drawn layout (capacitance extracted, and wire resistance in core_res as well), while the pre-regulator, the amplifiers, the mirror and the start-up circuit are transistor schematics with estimated wire loads. The runs are:

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Run
     - Command
     - Netlist
   * - R1
     - ``signoff run --release -j 2 signoff/ladref.toml`` on commit 471cbc3, 2026-12-25, ngspice 45. Verdict SIGNOFF PASS.
     - extracted core
   * - R2
     - ``signoff run --release signoff/CELL.toml`` for each drawn leaf on commit 471cbc3, 2026-12-25. Each ended SIGNOFF PASS.
     - each leaf extracted, against its schematic
   * - R3
     - the commands of ``make trim-map`` on commit 90fcb8d, 2026-12-25, with three cores for the model bench (``signoff sim signoff/ladref.toml model -j 3 --out build/trim-map/model``), then ``model/trim_map.py`` on its fitted cards with the 100-sample sigma of R4 (``SIGMA_V`` in ``model/trim_map.py``, 4.02 mV)
     - model, fitted on the extracted core
   * - R4
     - ``signoff sim signoff/ladref.toml mismatch --samples 100 -j 3 --out build/mismatch-100``, the command of ``make mismatch-100`` with three cores, on commit 471cbc3
     - extracted core
   * - R5
     - ``make mismatch-groups`` on commits 5c3c8db (before the resizing) and 90fcb8d (the circuit of R1)
     - extracted core, operating point
   * - R6
     - ``make filter`` on commit 90fcb8d, whose circuit is that of R1
     - extracted core, external capacitor on VREF
   * - R7
     - ``.ci/run`` in a fresh clone of commit 749cf25, 2026-12-25 (``signoff run`` of every configuration, without ``--release``). Every verdict SIGNOFF PASS.
     - extracted core

Commit 471cbc3 differs from 90fcb8d only in the model's default parameters, which no bench uses.

Commits f94098a and 749cf25 change no circuit, for CI time: the main, startup, line and mismatch decks and the trim and model sessions use ngspice's KLU solver in place of its default Sparse solver, and the model bench fits the temperature shape at 15 C steps in place of 7.5 C. R7 ran after both. Its figures of the table below agree with R1 to the printed digits, except the line change (within 0.05 uV, 0.00027 to 0.0051 mV), the trimmed TC at tt (5.48 against 5.47 ppm/C) and the model error, which the new fit gives as 0.061 to 0.083 mV against 0.076 to 0.103 mV in R1.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 2.3 to 3.6 V
     - cell supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - VREF
     - output
     - 1.200 V
     - unbuffered reference, 0.49 to 0.60 MOhm source resistance
   * - TRIM_LEVEL[4:0]
     - static input
     - VSS or VDD
     - level code, binary, code 16 at the centre
   * - TRIM_SLOPE[3:0]
     - static input
     - VSS or VDD
     - slope code, binary, code 8 at the centre

A trim input must be tied or driven from the VDD domain, below 0.4 V for a 0 and above 1.6 V for a 1. Inside, each input enters the core through an sg13_hv NMOS whose gate is on VREG, with a PMOS keeper on VREG behind it, and its first inverter trips near 0.85 V. The core's gates therefore never see more than VREG. A pin connects only to the drain of its clamp NMOS, so it draws no more than that device's leakage. VREF must see a high-impedance load of at most 5 pF, such as an ADC reference buffer or the input of a bias generator's amplifier. A resistive load takes its current from R_out and moves VREF by about 0.55 mV per nA.

Limits
------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - Supply VDD, operating
     - 2.3
     - 3.6
     - V
   * - Trim pin voltage
     - 0
     - VDD
     - V
   * - Temperature, operating
     - -20
     - 85
     - C
   * - Load capacitance on VREF
     -
     - 5
     - pF
   * - Supply ramp time for start-up
     - 10
     -
     - us

Only the devices of the pre-regulator on VDD see the cell voltage. Every other device runs on VREG (at most 2.05 V in R1) or below, within the 3.3 V rating of the sg13_hv devices. No stress or reliability analysis beyond the simulated operating range was run, so no absolute rating above 3.6 V is given.

Electrical characteristics
--------------------------

The corners are tt (3.0 V, 27 C), slow_cold (ss, worst-case passives and HBT, 2.3 V, -20 C) and fast_hot (ff, best-case passives and HBT, 3.6 V, 85 C). A row with supply or temperature conditions runs them at each corner. Min and max are over the corners and conditions, typ is tt. Every figure in this table comes from R1 on the extracted core unless its source says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 14 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - VREF at centre codes (level 16, slope 8), settled 1 ms after a 10 us ramp
     - 1.1978
     - 1.2024
     - 1.2085
     - V
     - 1.180 to 1.220, 1.190 to 1.210 at tt
     - R1, main bench
   * - VREF at 27 C after trim
     - 1.2004
     - 1.2004
     - 1.2007
     - V
     - 1.198 to 1.202
     - R1, trim bench
   * - Box-method TC, -20 to 85 C, after trim
     - 5.35
     - 5.47
     - 6.20
     - ppm/C
     - 20, and 8 at tt
     - R1, trim bench
   * - VREF sigma before trim, mismatch, 27 C
     -
     - 3.70
     -
     - mV
     - 6, and 5.1 as a design target
     - R1, 30 samples at tt; 4.02 in R4, 100 samples
   * - Line regulation, 2.3 to 3.6 V, at -20 and 85 C
     - 0.00025
     - 0.00067
     - 0.0051
     - mV
     - 0.5
     - R1, line bench
   * - PSRR at 1 kHz, 2.3 and 3.6 V
     - 90.7
     - 93.2
     - 96.1
     - dB
     - 55 min
     - R1, psrr bench
   * - PSRR at 100 kHz, 2.3 and 3.6 V
     - 57.1
     - 58.5
     - 58.7
     - dB
     - 30 min, and 45 as a design target
     - R1, psrr bench
   * - Supply current at the corner's supply and temperature
     - 10.54
     - 12.35
     - 14.84
     - uA
     - 30, and 16 as a design target, at 3.0 V and 27 C
     - R1, main bench
   * - VREG
     - 1.976
     - 2.010
     - 2.042
     - V
     -
     - R1, main bench
   * - VREF error 200 us after a 10 us ramp to 2.3 and 3.6 V
     -
     - 0.028
     - 0.232
     - %
     - 1
     - R1, startup bench
   * - VREG error 50 us after the same ramp
     -
     - 0.0042
     - 0.0042
     - %
     - 1
     - R1, startup bench
   * - Start-up time, from the start of the ramp until VREF stays within 1 %
     - 47.5
     - 103.1
     - 154.4
     - us
     - aim of 50 (stretch)
     - R1, startup bench
   * - Phase margin, pre-regulator loop, 2.3 and 3.6 V
     - 93.3
     - 99.0
     - 103.9
     - deg
     - 45 min
     - R1, loops bench
   * - Phase margin, PTAT loop (A1)
     - 68.0
     - 86.0
     - 96.3
     - deg
     - 45 min, and 55 as a design target
     - R1, loops bench
   * - Phase margin, CTAT loop (A2)
     - 92.9
     - 115.2
     - 115.5
     - deg
     - 45 min
     - R1, loops bench
   * - Core trim gate above VREG during the ramp
     -
     - 0.0025
     - 0.0029
     - V
     - 0.1
     - R1, startup bench
   * - Output resistance at 27 C, centre codes
     - 504
     - 560
     - 615
     - kOhm
     -
     - R1, model bench (\|Z\| at 1 Hz)
   * - Model error against the transistors, -20 to 85 C
     - 0.076
     - 0.085
     - 0.103
     - mV
     - 0.5
     - R1, model bench

The PTAT and CTAT loops run on VREG, so their margins do not depend on VDD. The PTAT loop holds 68.0 degrees at fast_hot and 2.3 V, its least, against the limit of 45 and the design target of 55. The start-up time is a stretch figure that gates nothing: the output is within 1 % after 47 to 154 us (fast_hot to slow_cold), inside the 200 us of the specification, and longer than the 50 us that the design aimed for.

Supply rejection
^^^^^^^^^^^^^^^^

Between 1 kHz and 1 MHz the rejection is least at fast_hot near 35 kHz (52.0 dB at 2.3 V, 52.7 dB at 3.6 V), at slow_cold near 350 kHz (50.2 dB at 2.3 V), and at 1 MHz it is 50.5 to 51.6 dB at every corner (see the curve below). Before this design had its margins, the rejection at fast_hot and 2.3 V had a dip to 34.7 dB at 50 kHz and was 39.7 dB at 100 kHz (psrr bench on commit ca2247f). A1's input pair had its wells on VREG, so ripple on VREG reached the pair of 2500 um2 devices a side through their body and junctions, and above the PTAT loop's crossing near 15 kHz the loop no longer held it off VREF. The pair's wells now sit on a low-pass from VREG, 3.3 MOhm of rhigh and 2 pF with a pole near 25 kHz. That change alone lifted the dip to 46.9 dB at 45 kHz and the figure at 100 kHz to 53.9 dB, and the longer nulling resistor of A1 and the larger copies of core_mirror brought it to 57.1 dB (psrr bench at fast_hot and 2.3 V, each on the circuit of its step; the design failures give the commits).

Line regulation
^^^^^^^^^^^^^^^

The line bench starts the circuit at 2.3 V and holds plateaus at 2.3, 2.95 and 3.6 V, and reads the output on each plateau as the average over its last 50 us, in microvolts from 1.2 V, because a measure keeps only seven digits. The figure is the spread of the three plateaus. Its resolution was checked by running R1's line deck at tt and 85 C once more with reltol 1e-6 and vntol 1 nV in place of the sign-off options (reltol 1e-4). The plateaus moved by less than 0.005 uV and the figure from 0.393 to 0.394 uV, so the bench resolves line regulation to about 0.01 uV, and the figures above are well resolved against the limit of 0.5 mV.

VREF sigma by device group
^^^^^^^^^^^^^^^^^^^^^^^^^^

``make mismatch-groups`` runs ``python3 -m measure.sigma_groups --samples 30 --jobs 3 --transient``. For each group of devices it writes a copy of the whole circuit in which every kit device outside the group, and the bench's own load, carries ``mm_ok=0``, and runs ``benches/mismatch_op.sp``, an operating-point copy of the mismatch bench, at tt and 27 C with seeds 1 to 30. A1 and A2 are two instances of core_amp, so the copy gives each device of core_amp its own switch, which each instance sets. With every group varied, the operating points were checked against the transient mismatch bench on the same 30 seeds: they agreed within 0.48 uV before and 0.52 uV after. With no device varied the output moved by 0.0000 uV over 3 seeds. Every group had 30 samples, so each sigma2 carries a standard error of about 26 %, shown as +- on the sums.

"Before" is the run on commit 5c3c8db, whose circuit is that of commit 9def794 with A1's new mirror load (see the design failures). "After" is the run on commit 90fcb8d, the circuit of this datasheet, with Q1 and Q2 at 121 and 968 units, R2 and R_out at 92 and 107 units, the masters and copies of core_mirror as three stacks of three and A1's well filter. The share is each group's sigma2 against the whole circuit's, so the shares do not add to 100 %.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Before: sigma, mV (share of the whole)
     - After: sigma, mV (share of the whole)
   * - npn
     - core_npn, npn13G2 units of Q1, Q2 and dummies
     - 4.511 (75.4 %)
     - 3.242 (76.8 %)
   * - a1
     - A1, core_amp xa1
     - 1.891 (13.2 %)
     - 2.622 (50.3 %)
   * - mirror
     - core_mirror, masters, copies and cascodes
     - 2.299 (19.6 %)
     - 1.312 (12.6 %)
   * - curv
     - core_curv
     - 0.832 (2.6 %)
     - 0.816 (4.9 %)
   * - a2
     - A2, core_amp xa2
     - 0.591 (1.3 %)
     - 0.739 (4.0 %)
   * - res
     - core_res
     - 0.430 (0.7 %)
     - 0.446 (1.5 %)
   * - trim
     - core_trim
     - 0.067 (0.0 %)
     - 0.065 (0.0 %)
   * - prereg
     - prereg_bias, prereg_ota, prereg_pass
     - 0.008 (0.0 %)
     - 0.008 (0.0 %)
   * - start
     - core_start
     - 0.000 (0.0 %)
     - 0.000 (0.0 %)
   * - sum of squares
     - 
     - 30.439 mV2 (5.517 mV)
     - 20.520 mV2 (4.530 mV)
   * - whole circuit
     - the group itself varied
     - 26.993 mV2 +- 7.09 (5.195 mV)
     - 13.674 mV2 +- 3.59 (3.698 mV)
   * - residue
     - whole minus the sum of squares
     - -3.446 mV2 +- 9.04
     - -6.846 mV2 +- 4.90

Before the change the npn13G2 array alone held 20.3 mV2 of the 27.0 mV2 of the whole, where the plan's budget had put the array and A1 together at 4.2 mV: that is where the excess that sat on no block was. The array went from 64 and 512 to 121 and 968 units, which cut its term to 3.24 mV (3.28 mV from the root of 121/64), and the copies of core_mirror went to 2.25 times their gate area, which cut the mirror's term from 2.30 to 1.31 mV (1.53 mV expected). The sums of squares and the wholes agree within two standard errors in both runs. The output of the group runs is not kept; the command writes its report to ``build/mismatch-groups/report.txt``.

The parts of core_mirror and of A1, each varied alone:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Before: sigma, mV (share of the whole)
     - After: sigma, mV (share of the whole)
   * - copy_y
     - PTAT copy into Y (R1, Q2)
     - 1.592 (48.0 %)
     - 1.064 (65.8 %)
   * - ctat_out
     - CTAT copy into VREF
     - 1.095 (22.7 %)
     - 0.711 (29.4 %)
   * - copy_z
     - CTAT copy into Z (R2)
     - 1.080 (22.0 %)
     - 0.701 (28.6 %)
   * - ptat_out
     - PTAT copy into VREF
     - 0.988 (18.5 %)
     - 0.662 (25.5 %)
   * - copy_x
     - PTAT copy into X (Q1)
     - 0.572 (6.2 %)
     - 0.382 (8.5 %)
   * - copy_q3
     - PTAT copy into Q3
     - 0.122 (0.3 %)
     - 0.122 (0.9 %)
   * - copy_q4
     - CTAT copy into Q4
     - 0.028 (0.0 %)
     - 0.028 (0.0 %)
   * - cascodes
     - cascodes and their bias
     - 0.010 (0.0 %)
     - 0.006 (0.0 %)
   * - ctat_master
     - CTAT master and its driver
     - 0.000 (0.0 %)
     - 0.000 (0.0 %)
   * - ptat_master
     - PTAT master and its driver
     - 0.000 (0.0 %)
     - 0.000 (0.0 %)
   * - sum of squares
     - 
     - 6.218 mV2 (2.494 mV)
     - 2.730 mV2 (1.652 mV)
   * - core_mirror
     - the group itself varied
     - 5.288 mV2 +- 1.39 (2.299 mV)
     - 1.721 mV2 +- 0.45 (1.312 mV)
   * - residue
     - whole minus the sum of squares
     - -0.931 mV2 +- 1.62
     - -1.009 mV2 +- 0.58

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Before: sigma, mV (share of the whole)
     - After: sigma, mV (share of the whole)
   * - a1_pair
     - A1 input pair
     - 1.314 (48.3 %)
     - 1.346 (26.4 %)
   * - a1_load
     - A1 mirror load with degeneration
     - 1.105 (34.2 %)
     - 1.133 (18.7 %)
   * - a1_copies
     - A1 tail and load copies
     - 0.006 (0.0 %)
     - 0.006 (0.0 %)
   * - a1_stage2
     - A1 second stage and compensation
     - 0.002 (0.0 %)
     - 0.002 (0.0 %)
   * - a1_well
     - A1 well filter
     - not in the circuit
     - 0.000 (0.0 %)
   * - sum of squares
     - 
     - 2.948 mV2 (1.717 mV)
     - 3.095 mV2 (1.759 mV)
   * - A1
     - the group itself varied
     - 3.575 mV2 +- 0.94 (1.891 mV)
     - 6.876 mV2 +- 1.81 (2.622 mV)
   * - residue
     - whole minus the sum of squares
     - 0.627 mV2 +- 1.09
     - 3.780 mV2 +- 1.90


The masters carry no sigma of their own, because A1 and A2 set the gate voltages and only the copies' ratios reach VREF. A1's group is 2.0 standard errors above the sum of its parts after the change, which 30 samples a group can't resolve; its input pair and its mirror load each gave the same figure before and after within their errors.

Trim
----

The output at 27 C moves about 1.94 mV a level code, and the slope about 8.6 ppm/C a slope code, which is about 0.6 mV of rise from 27 to 85 C. The companion segments hold the output at 27 C within -0.18 to +0.18 mV of a slope step (R3). The procedure has two temperature insertions:

1. At level 16 and slope 8, measure VREF at 27 C and at 85 C.
2. Choose the slope code whose rise from 27 to 85 C is nearest +0.19 mV. A higher slope code gives a larger rise.
3. With that slope code, choose the level code that puts VREF at 27 C nearest 1.200 V.
4. Tie or drive both codes.

The rise of +0.19 mV was derived from the fitted model of the circuit of commit 9aa86a2, where the rise that centres the curve of the centre codes in its least box was +0.195 mV at tt, +0.128 mV at slow_cold and +0.232 mV at fast_hot. On the present circuit that rise is +0.361, +0.342 and +0.372 mV (R3), since the curve now bows up at the hot end; the target was not moved in this release, and at the three corners of R1 the trim picks the slope code nearest to either. The trim bench follows this procedure with a search (a probe code, a straight-line guess and its neighbours), then holds both codes and sweeps -20 to 85 C in 5 C steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed VREF at 27 C (V)
     - Untrimmed slope, 27 to 85 C (ppm/C)
     - Slope code
     - Level code
     - Trimmed VREF at 27 C (V)
     - Trimmed TC (ppm/C)
   * - tt
     - 1.20240
     - -5.62
     - 9
     - 15
     - 1.20036
     - 5.47
   * - slow_cold
     - 1.20854
     - +10.77
     - 7
     - 12
     - 1.20063
     - 5.35
   * - fast_hot
     - 1.19875
     - -14.02
     - 10
     - 17
     - 1.20074
     - 6.20

The table is R1's trim bench on the extracted core. The target of +0.19 mV replaced a target of zero rise, on the circuit of commit 9aa86a2; there the two targets picked the same codes at all three corners, and over the untrimmed spread the new target lowered the worst trimmed TC in the model from 7.00 to 5.66 ppm/C at tt, from 6.24 to 5.28 at slow_cold and from 7.85 to 6.36 at fast_hot (``make trim-map`` on commit 9aa86a2, and ``model/trim_map.py`` on its cards with ``--target-mv 0``).

The trimmed TC was 1.61 to 2.53 ppm/C at the three corners before the margins were bought (the release run on commit 092bd67), and is 5.35 to 6.20 ppm/C now. Two changes moved it, both recorded in the design failures: A1's new mirror load moved the untrimmed slope between two slope codes, and the larger npn13G2 array makes I_C fall faster with temperature, so the curvature current grows faster towards 85 C and the trimmed curve bows up at the hot end. At tt the curve's least box with a free slope is 4.0 ppm/C, and a slope step moves the rise from 27 to 85 C by about 0.6 mV, which is coarse against that bow.

Trim map
^^^^^^^^

``make trim-map`` evaluates the fitted model of each corner at every one of the 32 by 16 codes from -20 to 85 C (R3). It also runs the compiled model at every code at 27 and 85 C, which agrees with the fit's equations within 0.001 uV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Level step at 27 C, mean (least to greatest), mV
     - 1.940 (1.876 to 2.088)
     - 1.947 (1.885 to 2.090)
     - 1.937 (1.872 to 2.091)
   * - Slope step, 27 to 85 C, mean (least to greatest), ppm/C
     - 8.59 (8.30 to 8.82)
     - 8.50 (8.23 to 8.71)
     - 8.65 (8.35 to 8.90)
   * - Level shift of one slope step at 27 C, mV
     - -0.160 to +0.172
     - -0.175 to +0.157
     - -0.150 to +0.182
   * - VREF rises with the level code at every slope code
     - yes
     - yes
     - yes
   * - Slope rises with the slope code at every level code
     - yes
     - yes
     - yes
   * - Least box of the centre codes' curve with a free slope, ppm/C
     - 3.76
     - 3.66
     - 3.80
   * - Trimmed TC by the two-point rule over the untrimmed spread, ppm/C
     - 3.77 to 10.92
     - 3.59 to 7.03
     - 4.76 to 8.47
   * - Trimmed VREF at 27 C over the same spread, V
     - 1.19990 to 1.20061
     - 1.20025 to 1.20082
     - 1.20010 to 1.20086
   * - Level codes used (margin to the ends)
     - 9 to 21 (9 and 10)
     - 6 to 18 (6 and 13)
     - 11 to 23 (11 and 8)
   * - Slope codes used (margin to the ends)
     - 5 to 13 (5 and 2)
     - 3 to 11 (3 and 4)
     - 6 to 14 (6 and 1)

The largest level steps (near 2.1 mV) are those from code 15 to 16, where the largest segment enters the string and the switches across the four smaller segments close, each adding its on-resistance of about 22 Ohm. No failure was found in the map. The worst trimmed TC over the spread, 10.92 ppm/C at tt, is the case with 3 sigma less CTAT current; it is within the limit of 20 ppm/C. With a target rise of +0.36 mV the same map gives 3.77 to 7.38 ppm/C at tt, 3.59 to 7.03 ppm/C at slow_cold and 4.61 to 7.18 ppm/C at fast_hot (``model/trim_map.py --target-mv 0.36`` on R3's cards), but the case of 3 sigma less PTAT current at fast_hot then takes slope code 15, the end of the range. The target was not moved in this release, since that would change the trim search that the sign-off runs; it is left for the next release.

Trim ranges
^^^^^^^^^^^

The ranges are derived from the untrimmed spread, the corner spread plus 3 sigma of mismatch. In the map (R3) the mismatch moves each corner's model by up to 3 sigma of VREF (3 times 4.02 mV from R4), carried by the PTAT current, by the CTAT current or by a mixture of the two. Thirteen cases a corner are trimmed.

.. list-table::
   :header-rows: 1

   * - Trim
     - Untrimmed spread to cover
     - Reach from the centre code
     - Margin left
   * - Level, 5 bits, centre code 16
     - VREF at 27 C from 1.18668 (fast_hot) to 1.22058 V (slow_cold), so corrections of -20.6 to +13.3 mV
     - -31.0 to -31.2 mV at code 0, +29.0 to +29.1 mV at code 31
     - 6 codes below and 8 codes above at the worst corner, about 12 mV and 16 mV
   * - Slope, 4 bits, centre code 8
     - slope from -50.2 (fast_hot) to +45.6 ppm/C (slow_cold)
     - -68.9 to -70.3 ppm/C at code 0, +58.5 to +59.5 ppm/C at code 15
     - 3 codes below at slow_cold, 1 code above at fast_hot

The mismatch of the slope is modelled, not simulated, because the mismatch bench runs at 27 C only.

Noise
-----

The noise bench runs ``.noise`` from VDD to VREF on the working operating point at tt and centre codes, with the 5 pF load and the sparse solver (R1). The noise from 0.1 to 10 Hz is a row of the project's own, at most 30 uV rms at tt; the other figures are stretch rows, which gate nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Output noise density at 10 Hz
     - 3.64
     - uV/sqrt(Hz)
   * - Output noise density at 1 kHz
     - 1.25
     - uV/sqrt(Hz)
   * - Integrated output noise, 0.1 to 10 Hz
     - 27.8
     - uV rms
   * - Integrated output noise, 0.05 to 150 Hz (the ECG band)
     - 37.6
     - uV rms

The bench integrates the density over one spectrum at 20 points a decade. In a comparison run once outside the project, 100 points a decade changed the integrals by less than 0.02 %. The kit's rppd and rhigh resistors make noise in ``.noise``: one unbiased bar of each gives 1.000 times 4kTR (R1, noise_resistors bench). A listing of the device contributions from ngspice's noise summary, run once outside the project on the netlist of commit 092bd67, put three quarters of the power at 10 Hz in the flicker noise of the PMOS copies in core_mirror and a fifth in A1's input pair, and two thirds of the power at 1 kHz in A1's input pair. The masters and copies of core_mirror have since gone to 2.25 times their gate area, which lowered the noise from 0.1 to 10 Hz from 36.4 to 27.8 uV rms; the listing was not run again. The noise is high for a reference of an ECG front end, and it must be filtered where the application needs less, for example by an RC low-pass filter at VREF ahead of a buffered load.

RC filter at VREF
^^^^^^^^^^^^^^^^^

VREF is driven through R_out, about 0.56 MOhm at tt and centre codes (\|Z\| at 1 Hz in the model bench of R1), so a capacitor from VREF to ground forms a low-pass filter with no part in series. ``make filter`` (``signoff sim doc/filter.toml filter_noise filter_startup --corner tt --at cfilt=10n,100n,1u``) runs ``.noise`` with an ideal external capacitor in place of the 5 pF load, and a 10 us supply ramp to 3.0 V with the same capacitor, on commit 90fcb8d, whose circuit is that of R1. The start-up time runs from the start of the ramp until VREF stays within 1 % of its final value. These are datasheet figures, not rows.

.. list-table::
   :header-rows: 1

   * - Capacitor on VREF
     - Noise, 0.1 to 10 Hz (uV rms)
     - Noise, 0.05 to 150 Hz (uV rms)
     - Start-up time to 1 %
   * - 5 pF (the specification's load, noise bench of R1)
     - 27.8
     - 37.6
     - 100 to 103 us at 3.6 and 2.3 V (startup bench of R1)
   * - 10 nF
     - 27.6
     - 33.0
     - 25.8 ms
   * - 100 nF
     - 24.3
     - 27.5
     - 258 ms
   * - 1 uF
     - 14.9
     - 19.3
     - 2.58 s

The capacitor removes the noise above its corner (28 Hz with 10 nF, 2.8 Hz with 100 nF and 0.28 Hz with 1 uF), and the flicker noise below it stays. The start-up time is about 4.6 R_out C, the time constant times ln 100. The filtered VREF is as high-impedance as before, so its load must draw no DC current: a load of 1 nA moves it by about 0.56 mV. A buffer after the filter drives the ADC.

Model
-----

``model/ladref.va`` is a Verilog-A model of the macro for OpenVAF, with the ports of ``ladref``. ``make model`` compiles it into ``build/model/ladref.osdi``, which ngspice loads with ``osdi`` in its ``.spiceinit`` or through ``spice.osdi`` in a sign-off configuration. An instance takes a model card:

.. code-block:: text

    .model ladref_fit ladref k_ptat=... vg0=... (one card a corner)
    nref vdd 0 vref trim_level4 trim_level3 trim_level2 trim_level1 trim_level0
    + trim_slope3 trim_slope2 trim_slope1 trim_slope0 ladref_fit

The model bench writes the card of each corner, fitted by ``model/fit.py`` from its own transistor runs, as ``spec/model/CORNER/ladref_fit.model`` in its run folder. The model's defaults are the fit at tt of R3. The model gives VREF against temperature, supply and both codes as

VREF = R_out (I_P + I_C + I_EXP) (1 + k_supply (VDD - VDD_nominal))

with I_P = k_ptat NF(T) V_T ln 8 / R1, I_C = V_BE(T) / R2, V_BE(T) = V_G0 - (V_G0 - V_BE0) T/T0 - (eta - 1) V_T ln(T/T0), and I_EXP = I_EXP0 (I_P / I_P0) ((I_P / I_C) / (I_P0 / I_C0))^(NF / n), where the index 0 marks 27 C and centre codes. R_out and R2 are counted in main rppd units, with binary trim segments and a closed switch across every bit at 0. VREF is driven through R_out, so a 5 pF load sees the pole near 60 kHz, and the supply current is a linear function of temperature and VDD. A trim pin reads as 1 above 0.85 V through a smooth step 10 mV wide.

The fitted eta and V_G0 are effective values that also carry the curvature that the pair's current does not follow exactly, and n is held at 1.31, the pair's subthreshold slope factor at 20 to 60 nA (``model/pair_slope.sp``). The fitted curvature current at 27 C is 31.0 nA at tt, 30.5 nA at slow_cold and 32.0 nA at fast_hot (R7). At each corner the bench fits 36 points at six code and supply pairs (level 16 at slope 0, 8 and 15 at 15 C steps, levels 0 and 31 at slope 8 and the far supply at 35 C steps), and compares the model with the transistors on 24 points at level 21 with slope 5, level 10 with slope 10, level 31 with slope 15 and level 0 with slope 0, at 2.3 and 3.6 V from -20 to 85 C. The largest VREF difference is 0.061 to 0.083 mV at the three corners and the largest supply current difference 0.21 uA (R7; R1, with the shape fitted at 7.5 C steps on 57 points, gave 0.076 to 0.103 mV). With slope bit 2 wired to the bit 1 segment (the planted fault of the project), the same comparison gives 6.92 to 6.98 mV (R7).

Layout
------

The four drawn core leaves come from ``layout/core.py`` and pass the kit's DRC with no error and LVS against their schematics (R2). The pre-regulator, the amplifiers, the mirror and the start-up circuit are not drawn yet, so the macro's area is not known.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (um)
     - Area (um2)
   * - core_npn
     - 256.8 x 307.0
     - 78838
   * - core_curv
     - 43.1 x 62.6
     - 2698
   * - core_res
     - 235.5 x 152.1
     - 35810
   * - core_trim
     - 237.5 x 59.9
     - 14232
   * - total drawn
     -
     - 131578

.. figure:: layout_core_npn.png

   core_npn, the npn13G2 array.

.. figure:: layout_core_res.png

   core_res, the resistor arrays.

.. figure:: layout_core_trim.png

   core_trim, the trim segments, switches and input stages.

.. figure:: layout_core_curv.png

   core_curv, the curvature generator.

Curves
------

``doc/plots.py`` draws the curves of R1 from its run folder, and ``make trim-map`` draws the trim transfer of R3.

.. figure:: vref_temperature.png

   VREF after trim against temperature at each corner, with the codes of the trim table (R1, extracted core).

.. figure:: trim_transfer.png

   Trim transfer of the fitted model: VREF at 27 C against the level code at slope 8, and the slope from 27 to 85 C against the slope code at level 16 (R3, model).

.. figure:: psrr.png

   Supply rejection from VDD to VREF at centre codes, at 2.3 and 3.6 V at each corner (R1, extracted core).

.. figure:: startup.png

   VREF after a 10 us supply ramp to 2.3 and 3.6 V at each corner. The dotted line is the 200 us point of the start-up row (R1, extracted core).

.. figure:: noise.png

   Output noise density at tt and centre codes, with the ECG band shaded (R1, extracted core).
