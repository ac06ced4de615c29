LADREF datasheet
================

LADREF is a 1.200 V curvature-corrected bandgap reference hard macro for IHP SG13G2. It runs straight from a single cell at 2.3 to 3.6 V over -20 to 85 C and draws 11.3 to 16.1 uA. Static pins trim it to 1.200 V within 0.33 mV at 27 C at the three corners, with a box-method temperature coefficient of 0.67 to 1.66 ppm/C after trim. A second output, VPTAT, is proportional to absolute temperature (0.601 V at 27 C, 2.1 mV/K). Read against VREF and calibrated at two temperatures, it gives the temperature within 0.083 C from -20 to 85 C at the three corners.

A pre-regulator makes a 2.0 V rail (VREG) from the cell with a PMOS pass device, a five-transistor OTA and a cascode self-biased current source with a diode-and-switch start-up. The core runs on VREG and sums three currents into an output resistor R_out. The PTAT current is NF V_T ln(8) / R1 from a pair of 121 and 968 npn13G2 units, held by a two-stage Miller amplifier (A1). The CTAT current is V_BE / R2, held by a second amplifier (A2). The curvature current comes from two groups of npn13G2 units, Q3 on a copy of the PTAT current and Q4 on a copy of the CTAT current, whose V_BE difference drives a matched sg13_hv NMOS pair in weak inversion. The pair's current grows exponentially with that difference and cancels most of the T ln(T/T0) term of V_BE. A cascoded copy of the PTAT master, with the same stacks as the copy into R1, drives R_PTAT from VPTAT to VSS. R1, R_PTAT and the fixed parts of R2 and R_out are strings of one rppd unit of about 5 kOhm (11, 120, 93 and 107 units), so both outputs depend on their ratios.

The npn13G2 card gives every unit a collector-substrate saturation current (0.76 fA at 27 C, about 2000 times that at 85 C). The 968 Q2 units draw it past their emitters and the 121 Q1 units draw an eighth of that, so the unmatched units lift the PTAT current by about 0.6 nA at 85 C. A diode-connected npn13G2 in core_curv, the hot-end sink, is placed across the 39 fixed units of R_out between a tap 68 units below VREF (RTAP) and the foot of the fixed part (RT), which sits above the level segments. It draws its saturation current times exp(V/V_T), a few pA at 27 C and a few nA at 85 C, past those units and takes the leakage back out of VREF. Its voltage is VREF times those 39 units over the whole string, so a higher level code lowers it, and the level code then offsets the spread of the saturation current over the HBT corners. The PTAT copy carries the same leakage into VPTAT, and a second diode-connected unit in core_curv, on a tap of R_PTAT 56 units below VPTAT (PTAP), takes it back out in the same way.

The level trim shorts binary segments of R_out below RT. The slope trim shorts binary segments of R2, and each slope bit has a companion segment of R_out that holds the output at 27 C. A switch conducts while its bit is 0.

At power-up core_start pulls the PTAT master gate (GP) down while its node st is high, and releases it once a copy of the master current overpowers its pull-up. While the kick is on, core_start drives STB low, and a PMOS switch in each amplifier ties the wells of its input pair to VREG. Without it the 3.3 MOhm well filter would hold the wells below VREG for tens of microseconds after the ramp, and their charging current would hold the PTAT current low. Once the core runs, the switch is off with no voltage across it. A1 is compensated with 1.8 pF on a nulling resistor of about 3.3 MOhm, and A2 with 2.6 pF on about 2.1 MOhm and a second stage of half A1's width.

.. code-block:: text

    VDD ──┬──────────────────────────────────────────────────────────┐
          │ prereg: prereg_bias (PTAT source, start-up, VPRE 1.0 V)   │
          │         prereg_ota ── gate ──> prereg_pass ───────────────┼── VREG 2.0 V
          │                                                           │
          │ core (on VREG)                                            │
          │  core_npn Q1 121 / Q2 968 ── X, Y > A1 ──> core_mirror ── I_P ──┐
          │  R2 at Z ──────────────────────────> A2 ──> core_mirror ── I_C ──┤
          │  core_curv Q3, Q4, weak-inversion pair ──────────────── I_EXP ───┤
          │  core_curv hot-end sink, RTAP to RT across 39 units of R_out     │
          │  core_start kick on GP, STB to the amplifiers' well switches     v
          │  core_res + core_trim: R1, R2 (slope trim), R_out (level trim) ──> VREF
          │  core_mirror PTAT copy ── I_P ──> R_PTAT in core_res ────────────> VPTAT
          │  core_curv second sink, PTAP across 64 units of R_PTAT to VSS
          │ pd_drive: PD pin ──> full-swing PD and PDB to the switches in
          │           prereg_bias, prereg_pass and core_mirror
    VSS ──┴──────────────────────────────────────────────────────────────────────

How the circuit reached this form is recorded in "Design failures".

Sources of the figures
----------------------

Every figure names the run that made it and whether it comes from the extracted core, the schematic or the model. "Extracted core" means that the four drawn leaves (core_npn, core_curv, core_res and core_trim) are simulated from their layout, with wiring capacitance extracted and, in core_res, wire resistance as well. The pre-regulator, the amplifiers, the mirror, the start-up circuit and pd_drive are transistor schematics with estimated wire loads. The sign-off report therefore marks the rows of the whole circuit "met on the schematic". The whole circuit takes core_npn and core_curv from signoff's extraction with selft=0 added to every npn13G2, and core_res and core_trim from signoff's own extraction.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - Command
     - Netlist
   * - R1
     - ``signoff run --release`` on commit 0b9f1cf, 2026-12-26, ngspice 45, for every configuration in ``signoff/``: the whole circuit (ladref) with ``-j 8``, and beside it, each with ``-j 2`` at nice 10, the power-down rows (power_down), the supply ramps with self-heating (selfheat), the four crossing configurations and the four drawn leaves. Every configuration ended SIGNOFF PASS. The whole circuit was run again with ``signoff run --release -j 9 signoff/ladref.toml`` on commit 19ee62e, whose mismatch row takes the operating point and whose psrr deck uses KLU; it ended SIGNOFF PASS with the same figures, the rejection within 0.01 dB.
     - extracted core, and each leaf extracted against its schematic
   * - R2
     - the commands of ``make trim-mismatch`` on commit a2b8678, 2026-12-26, on seven cores: ``signoff sim signoff/ladref.toml trim --corner tt --samples 30 --seed 7 -j 7 --out build/trim-mismatch``, then ``python -m measure.trim_mismatch build/trim-mismatch``
     - extracted core of the circuit before power-down, 30 mismatch samples at tt
   * - R3
     - the commands of ``make trim-map`` on commit b97c568: the model bench ``signoff sim signoff/ladref.toml model -j 3 --out build/trim-map/model``, then ``model/trim_map.py`` on its fitted cards with ``--target-mv -0.05``
     - model, fitted on the extracted core of the circuit before the temperature output
   * - R4
     - ``signoff sim signoff/ladref.toml mismatch --samples 100 -j 3 --out build/mismatch-100`` (``make mismatch-100``) on commit 471cbc3
     - extracted core of an earlier circuit
   * - R5
     - ``make filter`` on commit 90fcb8d
     - extracted core of an earlier circuit, external capacitor on VREF
   * - R6
     - the command of ``make mismatch-100`` on seven cores, ``signoff sim signoff/ladref.toml mismatch --samples 100 -j 7 --out build/mismatch-100``, on commit 2e64ac2, 2026-12-26
     - extracted core of R1's circuit, 100 mismatch samples at tt

R2 ran on the circuit before power-down. Commit a2b8678 differs from d073c30, the commit of the last release run of ladref before power-down, only in tests, documents and a refactoring of two checks in the trim search that does not change its figures, so R2 runs the circuit of that release run. The power-down circuits change the pre-regulator, where the bias start-up switch xsw went from 1/1 um to 0.3/4 um, the pass device's nulling resistor and Miller capacitor swapped places and switches were added. They also add three PMOS holds to core_mirror, which are off in operation. The drawn core leaves did not change.

R3 ran on the circuit before the temperature output. The VPTAT copy and its sink touch the VREF path only through the load of the copy's gates on the mirror's bias lines (GP and VCP) and through the supply current. R1's trim bench chose the same codes at the three corners as the release run of 1d7baa7, with the untrimmed output at 27 C 0.12 to 0.14 mV lower and the untrimmed slope 0.20 to 0.25 ppm/C lower. R4 and R5 ran before the hot-end sink and the start-up retune. R3 and R5 were not repeated on the present circuit, and their figures are given only where this datasheet has no other, each marked as such. R6 repeats R4 on R1's circuit (commit 2e64ac2 differs from 0b9f1cf only in documents).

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
     - unbuffered reference, 504 to 615 kOhm source resistance
   * - VPTAT
     - output
     - 0.601 V at 27 C, 2.1 mV/K
     - unbuffered temperature output, about 0.6 MOhm source resistance
   * - PD
     - static input
     - VSS or VDD
     - power-down, 1 is off (see "Power-down")
   * - TRIM_LEVEL[4:0]
     - static input
     - VSS or VDD
     - level code, binary, code 16 at the centre
   * - TRIM_SLOPE[3:0]
     - static input
     - VSS or VDD
     - slope code, binary, code 8 at the centre

A trim input must be tied or driven from the VDD domain, below 0.4 V for a 0 and above 1.6 V for a 1. Inside, each input enters the core through an sg13_hv NMOS whose gate is on VREG, with a PMOS keeper on VREG behind it, and its first inverter trips near 0.85 V. The core's gates therefore never see more than VREG. A pin connects only to the drain of its clamp NMOS and draws no more than that device's leakage.

VREF must see a high-impedance load of at most 5 pF, such as an ADC reference buffer or the input of a bias generator's amplifier. A resistive load takes its current from R_out and moves VREF by about 0.56 mV per nA at tt. The source resistance is \|Z\| at 1 Hz at 27 C and centre codes (R1, model bench, 560 kOhm at tt). VPTAT has the same load limits, and its use is described in "Temperature output".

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
   * - Trim pin and PD voltage
     - 0
     - VDD
     - V
   * - Temperature, operating
     - -20
     - 85
     - C
   * - Load capacitance on VREF and on VPTAT
     -
     - 5
     - pF
   * - Supply ramp time for start-up
     - 10
     -
     - us

Only the devices of the pre-regulator on VDD see the cell voltage. Every other device runs on VREG or below, within the 3.3 V rating of the sg13_hv devices. VREG settles at 1.975 to 2.042 V and reaches at most 2.042 V during the 10 us ramp, its settled value at slow_cold and 3.6 V (R1, startup bench). The start-up was simulated with supply ramps of 10 us and 1 ms from 0 V. No stress or reliability analysis beyond the simulated operating range was run, so no absolute rating above 3.6 V is given.

Electrical characteristics
--------------------------

The corners are tt (3.0 V, 27 C), slow_cold (ss, worst-case passives and npn13G2, 2.3 V, -20 C) and fast_hot (ff, best-case passives and npn13G2, 3.6 V, 85 C). The trim bench sweeps -20 to 85 C at the corner's supply. A row with supply or temperature conditions runs them at each corner. Min and max are over the corners and conditions. Typ is tt, and where a row runs two conditions it is the worse of the two at tt. Every figure in the tables of this section comes from R1 on the extracted core. The trim codes are at their centres (level 16, slope 8) except in the rows after trim. The rows of the temperature output are given in "Temperature output".

The rows of the specification:

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 8 18 16

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Row (bench)
   * - VREF at centre codes, 1 ms after a 10 us ramp
     - 1.1915
     - 1.1959
     - 1.2009
     - V
     - 1.190 to 1.210 at tt, 1.180 to 1.220 every corner
     - vref_typ, vref_centre (main)
   * - VREF at 27 C after trim
     - 1.1997
     - 1.1997
     - 1.2000
     - V
     - 1.198 to 1.202
     - vref_trim (trim)
   * - Box-method TC after trim, -20 to 85 C
     - 0.67
     - 0.79
     - 1.66
     - ppm/C
     - 20, and 8 at tt (stretch)
     - tc_trim, tc_trim_typ (trim)
   * - VREF sigma before trim, mismatch, 27 C, 30 samples at tt
     -
     - 4.58
     -
     - mV
     - 6
     - vref_sigma (mismatch)
   * - Line regulation, 2.3 to 3.6 V, at -20 and 85 C
     - 0.000245
     - 0.00037
     - 0.00109
     - mV
     - 0.5
     - line_reg (line)
   * - PSRR at 1 kHz, 2.3 and 3.6 V
     - 90.3
     - 92.4
     - 95.4
     - dB
     - 55 min
     - psrr_1k (psrr)
   * - PSRR at 100 kHz, 2.3 and 3.6 V
     - 49.2
     - 53.9
     - 55.2
     - dB
     - 30 min
     - psrr_100k (psrr)
   * - Supply current at 3.0 V and 27 C
     -
     - 13.31
     -
     - uA
     - 30
     - idd (main)
   * - VREF error 200 us after a 10 us ramp to 2.3 and 3.6 V
     - 0.00002
     - 0.00073
     - 0.0049
     - %
     - 1
     - startup (startup)
   * - VREG error 50 us after the same ramp
     - 0.00008
     - 0.0020
     - 0.0078
     - %
     - 1
     - startup_vreg (startup)
   * - Phase margin, pre-regulator loop, 2.3 and 3.6 V
     - 93.0
     - 98.6
     - 103.4
     - deg
     - 45 min
     - pm_prereg (loops)
   * - Phase margin, PTAT loop (A1)
     - 67.2
     - 89.6
     - 96.3
     - deg
     - 45 min
     - pm_ptat (loops)
   * - Phase margin, CTAT loop (A2)
     - 63.45
     - 80.7
     - 82.6
     - deg
     - 45 min
     - pm_ctat (loops)
   * - Model error against the transistors, -20 to 85 C
     - 0.0141
     - 0.0157
     - 0.0163
     - mV
     - 0.5
     - model_err (model)

The rows of the project's own, which hold the design's margins:

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 8 18 16

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Target
     - Row (bench)
   * - VREF at the end of the start-up run
     - 1.1915
     - 1.1959
     - 1.2009
     - V
     - 1.10 to 1.30
     - startup_final (startup)
   * - Start-up time, from the start of the 10 us ramp until VREF stays within 1 %
     - 31.7
     - 43.6
     - 65.8
     - us
     - 80, and 50 (stretch)
     - startup_time_design, startup_time (startup)
   * - VREF error 200 us after the end of a 1 ms ramp from 0 V
     - 0.00002
     - 0.00002
     - 0.00032
     - %
     - 1
     - startup_ramp_1ms (ramp_dip)
   * - VREF error 200 us after the supply returns from 100 us at 1.5 V, 1 us edges
     - 0.00015
     - 0.0039
     - 0.022
     - %
     - 1
     - startup_dip (ramp_dip)
   * - Core trim gate above VREG during the ramp
     - 0.0060
     - 0.0118
     - 0.0118
     - V
     - 0.1
     - trim_gate (startup)
   * - Phase margin, PTAT loop (A1)
     - 67.2
     - 89.6
     - 96.3
     - deg
     - 55 min
     - pm_ptat_design (loops)
   * - Phase margin, CTAT loop (A2)
     - 63.45
     - 80.7
     - 82.6
     - deg
     - 55 min
     - pm_ctat_design (loops)
   * - PSRR at 100 kHz
     - 49.2
     - 53.9
     - 55.2
     - dB
     - 45 min
     - psrr_100k_design (psrr)
   * - Supply current at 3.0 V and 27 C
     -
     - 13.31
     -
     - uA
     - 16
     - idd_design (main)
   * - Bow of the trimmed curve, -20 to 85 C
     - 0.65
     - 0.70
     - 0.90
     - ppm/C
     - 1.0 at tt, 1.35 every corner
     - tc_bow_typ, tc_bow_design (trim)
   * - Box-method TC after trim, -20 to 85 C
     - 0.67
     - 0.79
     - 1.66
     - ppm/C
     - 4.5
     - tc_trim_design (trim)
   * - VREF sigma before trim, 30 samples at tt
     -
     - 4.58
     -
     - mV
     - 5.1
     - vref_sigma_design (mismatch)
   * - Output noise, 0.1 to 10 Hz
     -
     - 27.7
     -
     - uV rms
     - 30
     - noise_01_10 (noise)

Every row of both tables is met at every corner and condition, except the stretch row startup_time. Its aim of 50 us is missed at slow_cold (65.8 us at 2.3 V and 61.0 us at 3.6 V), and like every stretch row it gates nothing. The bow is the box of the trimmed sweep after the straight line that makes it least, which is the part of the curve that no slope code can remove.

The configurations beside the whole circuit hold the crossings where a row was weakest, and the start-up with self-heating:

.. list-table::
   :header-rows: 1
   :widths: 40 30 12 18

   * - Row and condition
     - Configuration
     - Result
     - Limit
   * - Box-method TC after trim at passives_hot (ff MOS, wcs resistors and capacitors, bcs npn13G2, 3.6 V)
     - crossing_passives_hot, tc_trim_passives
     - 3.22 ppm/C
     - 8 ppm/C
   * - Box-method TC after trim at sf MOS, wcs passives and npn13G2, 2.3 V
     - crossing_sf_wcs_hot, tc_trim_skew
     - 0.68 ppm/C
     - 8 ppm/C
   * - VREF at centre codes after a 10 us ramp to 3.6 V at ss, wcs passives and npn13G2, -20 C
     - crossing_cold_high, vref_centre
     - 1.2009 V
     - 1.180 to 1.220 V
   * - Line regulation at ff, wcs passives and npn13G2, -20 C
     - crossing_fast_wcs_cold, line_reg
     - 0.0011 mV
     - 0.5 mV
   * - VREF error 200 us after a 10 us ramp, self-heating on, every corner, 2.3 and 3.6 V
     - selfheat, startup
     - 0.0049 % at most
     - 1 %
   * - VREF at the end of that run
     - selfheat, startup_final
     - 1.1915 to 1.2009 V
     - 1.10 to 1.30 V

The document "Crossings" records every bench of the whole circuit and of the drawn leaves at every crossing and skewed MOS corner, but on commit 90fcb8d, before the hot-end sink and the start-up retune. Those runs were not repeated on the present circuit.

Other figures of R1, with no row of their own (typ is tt, at 2.3 V where a figure runs at both supplies):

.. list-table::
   :header-rows: 1
   :widths: 44 10 10 10 10 16

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Bench
   * - Supply current at the corner's supply and temperature
     - 11.26
     - 13.31
     - 16.13
     - uA
     - main
   * - VREG
     - 1.976
     - 2.010
     - 2.042
     - V
     - main
   * - Unity-gain frequency, pre-regulator loop
     - 1288
     - 1470
     - 1718
     - kHz
     - loops
   * - Unity-gain frequency, PTAT loop
     - 60.3
     - 60.3
     - 68.5
     - kHz
     - loops
   * - Unity-gain frequency, CTAT loop
     - 73.3
     - 92.8
     - 116
     - kHz
     - loops
   * - Output resistance, \|Z\| at 1 Hz, 27 C
     - 504
     - 560
     - 615
     - kOhm
     - model

The PTAT and CTAT loops run on VREG, so their margins do not depend on VDD. Both margins are least at fast_hot. The supply current is least at slow_cold and greatest at fast_hot.

The mismatch bench varies every device of the whole circuit on 30 fixed seeds at tt and 27 C. It takes the operating point and holds it to the working state; on R1's 30 samples, which ran the transient start-up deck, the operating point gives every VREF to the printed 0.01 mV and every VPTAT to 0.001 mV, and the same sigma to four digits (the mismatch bench of the operating point at tt on commit 5d859e3's circuit, outside the sign-off). R1 gives a sigma of 4.58 mV, against 3.44 mV in the release run of ladref on commit d073c30. The power-down devices added to the netlist change the values that the same seeds draw for every device, so the 30 samples are a new draw of the same distribution, not a change of the circuit's matching. Run for samples 1 to 3 at tt on both commits, the mismatch bench gives 1191.88, 1195.96 and 1195.34 mV on commit ee4c83a, before power-down, and 1205.88, 1203.52 and 1189.73 mV on commit 0b9f1cf, while the nominal output is 1.1959 V on both. Over 100 samples the sigma is 4.30 mV (R6), within the design target of 4.5 mV, and the sigma of the one-point temperature reading at 27 C is 0.92 C. On commit 471cbc3, an earlier circuit, it was 4.02 mV (R4).

Supply rejection
^^^^^^^^^^^^^^^^

The psrr bench puts 5 pF on VREF, the most that the operating conditions allow, and every figure here and in the rows psrr_1k, psrr_100k and psrr_100k_design is with that load. The rejection from VDD to VREF is above 90 dB at 1 kHz. Between 1 kHz and 1 MHz, with 5 pF on VREF, it is least at slow_cold near 280 kHz (45.4 dB at 2.3 V, 45.5 dB at 3.6 V), at tt near 280 kHz (47.7 dB at 2.3 V) and at fast_hot near 56 kHz (47.9 dB at 2.3 V). At 1 MHz it is 49.8 to 51.1 dB at every corner (R1, psrr bench, see the curve below). Above about 50 kHz part of this rejection is the low-pass that R_out forms with the load, so with less capacitance on VREF the rejection there is lower than these figures. A1's wells sit on a low-pass from VREG (3.3 MOhm of rhigh and 2 pF, a pole near 25 kHz), which keeps VREG ripple off its input pair above the PTAT loop's crossing.

Line regulation
^^^^^^^^^^^^^^^

The line bench starts the circuit at 2.3 V and holds plateaus at 2.3, 2.95 and 3.6 V. It reads the output on each plateau as the average over its last 50 us, in microvolts from 1.2 V, because a measure keeps only seven digits. The figure is the spread of the three plateaus, 0.245 to 1.09 uV in R1, which is more than 400 times below the limit.

Start-up
--------

The startup bench ramps VDD from 0 to 2.3 or 3.6 V in 10 us with the trim pins tied through 10 kOhm, and runs 1 ms. The pre-regulator's bias starts in a few microseconds. core_start then kicks the core until the PTAT loop takes over. The start-up time runs from the start of the ramp until VREF stays within 1 % of its final value.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up time at 2.3 V (us)
     - Start-up time at 3.6 V (us)
     - Overshoot at 2.3 V (mV)
     - Overshoot at 3.6 V (mV)
   * - tt
     - 43.6
     - 39.8
     - 0.000
     - 0.000
   * - slow_cold
     - 65.8
     - 61.0
     - 0.000
     - 0.000
   * - fast_hot
     - 34.6
     - 31.7
     - 73.4
     - 73.5

The overshoot is the largest VREF above its final value, read from the bench's curves. At fast_hot VREF peaks at 1.265 V 26 to 29 us after the start of the ramp and is back within 1 % by 31.7 to 34.6 us, so a load that samples VREF during start-up must wait for the start-up time. The figures are from R1 on the extracted core.

The ramp_dip bench ramps VDD from 0 in 1 ms, then drops it to 1.5 V for 100 us with 1 us edges and restores it. The output error 200 us after each event is given in the tables above. After the supply returns, VREF is back within 1 % in 31.4 us at tt, 7.6 us at slow_cold and 24.2 us at fast_hot (R1, ramp_dip bench, dip_time_us).

With the kit's self-heating on in every extracted npn13G2 (configuration selfheat), the 10 us ramps reach the same final values within 1 uV and settle within 0.0049 % at 200 us (R1). The temperature rise that self-heating gives in these units is below 1 mK (Design failures, the stalled start-up transient), so the whole circuit simulates the npn13G2 leaves with selft=0.

Trim
----

The output at 27 C moves about 1.93 mV a level code, and the slope about 8.8 ppm/C a slope code, which is about 0.6 mV of rise from 27 to 85 C. The companion segments hold the output at 27 C within -0.13 to +0.23 mV of a slope step (R3). The procedure has two temperature insertions:

1. At level 16 and slope 8, measure VREF at 27 C and at 85 C.
2. Measure the rise from 27 to 85 C at other slope codes, and choose the code whose rise is nearest -0.05 mV. A higher slope code gives a larger rise, about 0.6 mV a code.
3. With that slope code, choose the level code that puts VREF at 27 C nearest 1.200 V.
4. Tie or drive both codes.
5. With both codes set, record the ratio VPTAT / VREF at 27 C and at 85 C, the two calibration points of the temperature output.

The target of -0.05 mV is the rise that centres the trimmed curve in its box. In the fitted model of each corner the rise that puts the curve of the centre codes in its least box is -0.059 mV at tt, -0.011 mV at slow_cold and -0.085 mV at fast_hot (R3). The target is near their mean and within 0.04 mV of each, which is under a tenth of a slope step. The trim bench follows the procedure with a search (a probe code, a straight-line guess and its neighbours), then holds both codes and sweeps -20 to 85 C in 5 C steps, with 27 C added.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed VREF at 27 C (V)
     - Untrimmed slope, 27 to 85 C (ppm/C)
     - Untrimmed box TC (ppm/C)
     - Slope code
     - Level code
     - Trimmed VREF at 27 C (V)
     - Trimmed TC (ppm/C)
     - Bow (ppm/C)
   * - tt
     - 1.19586
     - -1.55
     - 0.94
     - 8
     - 18
     - 1.19968
     - 0.79
     - 0.70
   * - slow_cold
     - 1.20193
     - +16.40
     - 17.51
     - 6
     - 15
     - 1.19974
     - 0.67
     - 0.65
   * - fast_hot
     - 1.19224
     - -11.10
     - 9.85
     - 9
     - 20
     - 1.19998
     - 1.66
     - 0.90
   * - passives_hot
     - 1.18581
     - -32.63
     - 30.58
     - 12
     - 23
     - 1.19947
     - 3.22
     - 0.74
   * - sf_wcs_hot_low
     - 1.20199
     - +16.30
     - 17.45
     - 6
     - 15
     - 1.19979
     - 0.68
     - 0.68

The table comes from the trim bench on the extracted core, in the configurations ladref, crossing_passives_hot and crossing_sf_wcs_hot. Every figure in it is R1's. The trimmed curves at the three corners span 0.085 to 0.21 mV from -20 to 85 C. At passives_hot the bow is as small as at the corners, and the larger trimmed TC is residual slope that the nearest slope code leaves.

Trim map
^^^^^^^^

``make trim-map`` evaluates the fitted model of each corner at every one of the 32 by 16 codes from -20 to 85 C (R3). It also runs the compiled model at every code at 27 and 85 C, which agrees with the fit's equations to the printed 0.001 uV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Level step at 27 C, mean (least to greatest), mV
     - 1.929 (1.858 to 2.111)
     - 1.936 (1.865 to 2.116)
     - 1.927 (1.854 to 2.112)
   * - Slope step, 27 to 85 C, mean (least to greatest), ppm/C
     - 8.80 (8.32 to 9.25)
     - 8.66 (8.20 to 9.09)
     - 8.89 (8.40 to 9.35)
   * - Level shift of one slope step at 27 C, mV
     - -0.114 to +0.221
     - -0.129 to +0.207
     - -0.104 to +0.230
   * - VREF rises with the level code at every slope code
     - yes
     - yes
     - yes
   * - Slope rises with the slope code at every level code
     - yes
     - yes
     - yes
   * - Least box of the centre codes' curve with a free slope, ppm/C
     - 0.683
     - 0.327
     - 1.072
   * - Trimmed TC by the two-point rule over the untrimmed spread, ppm/C
     - 0.34 to 6.88
     - 0.65 to 7.06
     - 0.67 to 6.97
   * - Trimmed VREF at 27 C over the same spread, V
     - 1.19934 to 1.20000
     - 1.19954 to 1.20013
     - 1.19955 to 1.20030
   * - Level codes used (margin to the ends)
     - 12 to 24 (12 and 7)
     - 9 to 21 (9 and 10)
     - 14 to 26 (14 and 5)
   * - Slope codes used (margin to the ends)
     - 4 to 12 (4 and 3)
     - 2 to 10 (2 and 5)
     - 6 to 13 (6 and 2)

The largest level steps (near 2.1 mV) are those from code 15 to 16, where the largest segment enters the string and the switches across the four smaller segments close, each adding its on-resistance of up to 22 Ohm (core_trim's own row). The worst trimmed TC over the spread is the case with 3 sigma more CTAT current at tt and slow_cold, and 3 sigma more PTAT current at fast_hot. It is within the limit of 20 ppm/C at every corner.

Trim ranges
^^^^^^^^^^^

The ranges are derived from the untrimmed spread, the corner spread plus 3 sigma of mismatch. In the map (R3) the mismatch moves each corner's model by up to 3 times 4.02 mV of VREF, carried by the PTAT current, by the CTAT current or by a mixture of the two, in 13 cases a corner. That sigma is R4's, from the circuit before the hot-end sink. R6 gives 4.30 mV over 100 samples of the present one, and R1 4.58 mV over 30.

.. list-table::
   :header-rows: 1

   * - Trim
     - Untrimmed spread to cover
     - Reach from the centre code
     - Margin left
   * - Level, 5 bits, centre code 16
     - VREF at 27 C from 1.18032 (fast_hot) to 1.21411 V (slow_cold), so corrections of -14.1 to +19.7 mV
     - -30.9 to -31.0 mV at code 0, +28.8 to +28.9 mV at code 31
     - 9 codes below at slow_cold and 5 codes above at fast_hot, about 17 mV and 10 mV
   * - Slope, 4 bits, centre code 8
     - slope from -44.3 (fast_hot) to +49.8 ppm/C (slow_cold)
     - -70.8 to -72.8 ppm/C at code 0, +59.0 to +60.6 ppm/C at code 15
     - 2 codes below at slow_cold and 2 codes above at fast_hot

In the map the mismatch of the slope is modelled, because the mismatch bench runs at 27 C only. R2 gives it on the transistors at tt, where the model's spread of -33.8 to +32.2 ppm/C covers the -15.8 to +23.8 ppm/C of its 30 samples.

Trim under mismatch
^^^^^^^^^^^^^^^^^^^

The trim search of the trim bench was run on 30 mismatch samples of the whole circuit at tt (R2). Seed 7 draws samples other than the 30 of the mismatch row. The run also repeats the trim at tt without mismatch, which gave the figures of the release run of ladref on commit d073c30. Over the samples the untrimmed output at 27 C has a sigma of 3.48 mV, and the untrimmed slope from 27 to 85 C a sigma of 10.3 ppm/C (-15.8 to +23.8 ppm/C). The search used slope codes 5 to 10 and level codes 15 to 22. The last two columns are VPTAT at 27 C and centre codes before trim, and the largest error of the datasheet's conversion over the trimmed sweep, with each sample calibrated at its own 27 and 85 C points.

======  ====================  ==========  ==========  ========================  ==================  ===========  =================  =================
Sample  Untrimmed TC (ppm/C)  Slope code  Level code  Trimmed VREF at 27 C (V)  Trimmed TC (ppm/C)  Bow (ppm/C)  VPTAT at 27 C (V)  Reading error (C)
======  ====================  ==========  ==========  ========================  ==================  ===========  =================  =================
70001   10.89                 9           18          1.20045                   2.61                0.84         0.6001             0.035
70002   2.67                  8           20          1.20047                   2.90                0.34         0.5967             0.096
70003   8.52                  7           17          1.19904                   1.87                1.72         0.6007             0.052
70004   5.71                  7           18          1.20043                   3.35                0.17         0.6016             0.058
70005   1.36                  8           15          1.19936                   1.74                0.59         0.6060             0.076
70006   19.18                 6           17          1.20021                   2.86                1.73         0.6031             0.062
70007   9.23                  7           16          1.20054                   0.78                0.44         0.6041             0.089
70008   9.18                  7           17          1.20002                   0.98                0.84         0.6018             0.043
70009   1.79                  8           19          1.20027                   2.00                1.22         0.5984             0.106
70010   7.75                  9           18          1.19983                   0.58                0.36         0.5989             0.051
70011   25.59                 5           18          1.20004                   1.37                1.17         0.6031             0.063
70012   18.26                 6           15          1.19999                   1.34                0.89         0.6076             0.075
70013   9.30                  9           22          1.20057                   1.57                0.58         0.5980             0.041
70014   13.36                 10          19          1.19931                   3.15                0.18         0.5989             0.074
70015   7.87                  9           18          1.19932                   0.76                0.55         0.5978             0.045
70016   9.47                  9           19          1.19904                   1.48                0.59         0.5969             0.041
70017   1.50                  8           16          1.19944                   1.50                1.36         0.6036             0.048
70018   4.32                  9           19          1.20011                   3.68                0.67         0.5998             0.052
70019   4.92                  8           16          1.20060                   4.92                1.15         0.6041             0.043
70020   4.22                  9           19          1.19954                   3.75                0.43         0.6008             0.039
70021   1.74                  8           16          1.19931                   1.74                1.21         0.6033             0.052
70022   7.23                  7           16          1.20053                   1.54                0.91         0.6029             0.057
70023   10.30                 9           18          1.20043                   2.13                0.59         0.5974             0.055
70024   1.57                  8           18          1.19927                   1.43                1.34         0.6011             0.063
70025   13.66                 10          22          1.20021                   2.62                0.43         0.5971             0.036
70026   2.22                  8           20          1.19952                   2.44                0.86         0.5984             0.055
70027   13.40                 10          16          1.19968                   3.17                0.49         0.6000             0.063
70028   13.89                 7           18          1.19939                   4.67                1.02         0.6008             0.032
70029   6.95                  7           16          1.19910                   1.82                1.07         0.6008             0.035
70030   6.71                  9           20          1.20054                   1.40                0.43         0.5972             0.081
======  ====================  ==========  ==========  ========================  ==================  ===========  =================  =================

After trim the median TC is 1.85 ppm/C and the worst 4.92 ppm/C (sample 70019), within the limit of 20 ppm/C in every sample. Two samples are above 4.5 ppm/C, the target that tc_trim_design sets at the corners: 70019 (4.92) and 70028 (4.67 ppm/C), each with a bow near 1 ppm/C (1.15 and 1.02), so most of their trimmed TC is the residual slope that the nearest slope code leaves. Three samples have a bow above 1.35 ppm/C: 70003 (1.72), 70006 (1.73) and 70017 (1.36 ppm/C). The trimmed output at 27 C is within 0.506 mV of 1.200 V in half of the samples and within 0.964 mV in all of them (sample 70016), against the limit of 2 mV.

VPTAT at 27 C spreads from 0.5967 to 0.6076 V (2.84 mV sigma) before calibration. After each sample's two calibration points the conversion's largest error over -20 to 85 C has a median of 0.053 C and a worst of 0.106 C (sample 70009), within the 0.2 C design target in every sample, so the two-point calibration takes out the mismatch of the copies and of R_PTAT against R1 along with the offset of VREF.

Temperature output
------------------

VPTAT is a voltage proportional to absolute temperature for the patch's temperature sensor. A cascoded copy of the PTAT master, with the same stacks as the copy into R1, drives R_PTAT, a string of 120 main rppd units from VPTAT to VSS. R_PTAT is interleaved with R1 in core_res inside the same dummies, so the unit's temperature coefficient cancels and

VPTAT = k_T (120 / 11) NF(T) V_T ln 8,  with NF(T) = NF (1 + TNF (T - T0)).

The copy ratio k_T is 1. VPTAT is 0.503, 0.601 and 0.723 V at -20, 27 and 85 C, about 2.10 mV/K (R1, trim bench at tt), and it moves by less than 4 uV with the trim codes and the supply (R1, model bench). The copy carries I_P, and with it the collector-substrate leakage of the unmatched Q2 units. A second diode-connected npn13G2 unit in core_curv hangs on a tap of R_PTAT 56 units below VPTAT (PTAP) and draws a current that grows like that leakage past the 64 units below the tap. The tap's voltage is a fixed share of VPTAT, so the diode's exp(V/V_T) is nearly constant and its current follows its saturation current alone.

VPTAT is an unbuffered output like VREF. Its source resistance is R_PTAT, about 0.6 MOhm, and its load must be high-impedance and at most 5 pF.

Conversion
^^^^^^^^^^

The ADC reads the ratio r = VPTAT / VREF with VREF as its reference, so the absolute value of either output drops out to first order. The ratio follows

r = a + b g(T),  g(T) = T_K (1 + TNF (T_K - 300.15 K)),  TNF = 1.5e-4 /K,

where T_K is the temperature in kelvin and TNF is the npn13G2 card's temperature coefficient of the emission coefficient, held fixed as a second-order term. Two calibration points are taken after trim at the trim's two insertions, r_1 at 27 C and r_2 at 85 C. They give b = (r_2 - r_1) / (g(85 C) - g(27 C)) and a = r_1 - b g(27 C), and a reading is converted by the positive root of

TNF T_K^2 + (1 - TNF 300.15 K) T_K - (r - a) / b = 0.

``model/ptat.py`` implements this conversion (``two_point``), the straight line through the same points (``straight_line``) and the one-point conversion T = (T_1 + 273.15 K) r / r_1 - 273.15 K (``one_point``). The trim bench applies all three to its trimmed sweep from -20 to 85 C, and the error is the largest difference between the reading and the simulated temperature.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 8 18 16

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Row (bench)
   * - VPTAT at 27 C and centre codes
     - 0.60060
     - 0.60060
     - 0.60062
     - V
     - 0.50 to 0.70
     - ptat_v (trim)
   * - Temperature error of the two-point conversion, -20 to 85 C, after trim
     - 0.038
     - 0.038
     - 0.082
     - C
     - 0.5, and 0.2 (design)
     - ptat_err, ptat_err_design (trim)
   * - Temperature error of the straight line through the same points
     - 0.70
     - 0.73
     - 0.78
     - C
     - none (stretch)
     - ptat_err_linear (trim)
   * - Temperature error of the one-point conversion at 27 C
     - 3.33
     - 3.33
     - 3.39
     - C
     - none (stretch)
     - ptat_err_1pt (trim)
   * - Change of the reading over 2.3 to 3.6 V, larger of -20 and 85 C, after trim
     - 0.00009
     - 0.00009
     - 0.00013
     - C
     - 0.1
     - ptat_line (trim)
   * - Sigma of the one-point reading at 27 C before calibration, against the nominal ratio 0.5022, 30 samples at tt
     -
     - 1.00
     -
     - C
     - none (stretch)
     - ptat_sigma (mismatch)
   * - Model error on VPTAT, -20 to 85 C
     - 0.0392
     - 0.0470
     - 0.0470
     - mV
     - 0.2
     - model_ptat_err (model)

The figures are from R1 on the extracted core. The error rows and ptat_line use the trimmed sweep at the codes of the trim table. The nominal ratio 0.5022 is VPTAT / VREF at tt, 27 C and centre codes without mismatch.

.. figure:: ptat_error.png

   Error of the two-point conversion against temperature at each corner, calibrated at 27 and 85 C on the trimmed sweep (R1, extracted core).

With the sink the two-point conversion leaves a few hundredths of a degree. The largest error is +0.038 C at tt and +0.058 C at fast_hot, both at 70 C, and +0.082 C at slow_cold at -20 C. The sink's saturation current follows the HBT corner (0.74 and 1.26 times the typical at the worst and best cases) while the card's collector-substrate current that it offsets stays, so slow_cold is left slightly under-corrected at the cold end. The straight line through the same points leaves the card's TNF bend, 0.70 to 0.78 C at -20 C, and the one-point conversion is 3.3 to 3.4 C out at 85 C.

Before calibration the reading at 27 C spreads by 1.00 C sigma over the mismatch samples. The untrimmed VREF (4.58 mV sigma) and the mismatch of the mirror copies and of R_PTAT against R1 set that spread. They enter the ratio to first order as a gain and an offset, which the two-point calibration removes, so both calibration points must be taken on every part. Calibrated on each of the 30 samples of R2, the conversion's largest error over -20 to 85 C is 0.053 C in the median and 0.106 C at worst. The figures are those of the ratio as simulated, and the ADC's own gain, offset, nonlinearity and quantisation errors are not included.

The planted fault ptat_rhigh builds R_PTAT from rhigh in core_res's table, rebuilt into the netlist and the drawn cell. Its temperature coefficient is left in VPTAT, and ptat_err catches it with an error of 40.6 to 42.6 C at the three corners (R1).

Power-down
----------

PD = 1 turns the macro off, for shelf life and between recordings. PD is a static input from the VDD domain, tied or driven to VSS or VDD like the trim pins, and it may change at any time, with the supply up or while it ramps. A complementary input stage on VDD, pd_drive, turns the pin into full-swing signals for the switches. It has no feedback, so its threshold is the same for both directions: 46.6 to 48.3 % of VDD (1.07 V at 2.3 V, 1.42 V at 3.0 V and 1.74 V at 3.6 V) at the three corners (R1, pd_threshold bench). With the pin at either rail pd_drive draws only leakage, at most 0.2 nA (fast_hot).

In power-down:

- the pass device is off, with its gate pulled to VDD by a weak PMOS over about a microsecond;
- prereg_bias holds its PMOS mirror gate on VDD and VBN on VSS, which turns off the mirror, the NMOS pair, the OTA's tail and xsn; a series PMOS opens the start-up's pull-up chain at its top, an NMOS holds y on VSS against the charge that xcy couples in on a supply ramp, and another empties the 5 pF on VPRE;
- VREG is pulled to VSS by a 0.5/5 um NMOS and falls in about 1.5 us, while PMOS switches in core_mirror hold GP, GC and VCP to VREG all the way down, so that every copy turns off at once and the mirror gates end near 0 V with VREG;
- VREF and VPTAT fall to VSS through R_out and R_PTAT, about 0.56 and 0.6 MOhm, and the core keeps no state.

.. list-table:: Power-down, R1 (pd_cycle and pd_ramp benches, extracted core, each corner at its supply)
   :header-rows: 1

   * - Figure
     - tt, 3.0 V, 27 C
     - slow_cold, 2.3 V, -20 C
     - fast_hot, 3.6 V, 85 C
     - Limit
   * - Supply current in power-down, 1 ms after PD rises, nA
     - 0.041
     - 0.026
     - 1.23
     - at most 100 (idd_pd)
   * - VREF in power-down, mV
     - 0.015
     - 0.008
     - 0.013
     - at most 10 (vref_pd)
   * - VPTAT in power-down, mV
     - 0.008
     - 0.004
     - 0.009
     - at most 10 (vptat_pd)
   * - Wake after 1 ms in power-down, PD falling to VREF within 1 %, us
     - 27.6
     - 49.5
     - 23.8
     - at most 100 (pd_wake)
   * - Wake after a 2 us pulse, us
     - 29.2
     - 43.4
     - 23.8
     - at most 100 (pd_pulse_wake)
   * - Supply current 200 us after a 10 us ramp with PD held high, nA
     - 0.045
     - 0.028
     - 1.23
     - at most 100 (pd_ramp_idd)
   * - Wake 100 us after that ramp, us
     - 34.4
     - 74.4
     - 26.3
     - at most 100 (pd_ramp_wake)
   * - Largest excursion outside the rails, PD edges and wakes, V
     - 0.14
     - 0.18
     - 0.12
     - at most 0.3 (pd_excursion)
   * - Largest excursion outside the rails, ramp with PD high and its wake, V
     - 0.08
     - 0.12
     - 0.11
     - at most 0.3 (pd_ramp_excursion)
   * - Supply current with PD low, uA
     - 13.31
     - 11.26
     - 16.13
     - at most 13.61 at tt (idd_pd_off)
   * - PD threshold, share of VDD, %
     - 47.3
     - 46.6
     - 48.3
     - 30 to 70 (pd_threshold)

The supply current in power-down is taken 1 ms after PD rises, with TRIM_LEVEL4 and TRIM_SLOPE3 tied to VDD, so it holds the leakage of the devices on VDD: the pass device with its gate on VDD, the pre-regulator's mirrors and cascodes, pd_drive and the trim inputs' clamps. With VREG at 0 V the core has no voltage across it. VREF and VPTAT are taken as their largest value from 100 us after PD rises until it falls.

A wake is a start-up without a supply edge. After PD falls, y rises only through the pull-up chain, 20 to 270 nA, until xsw starts the bias; the 5 pF on VPRE then charges from the bias copy, VREG follows at twice VPRE, and core_start kicks the PTAT loop as VREG rises. The wake is slowest at slow_cold and 2.3 V, where the chain carries least. A 2 us pulse empties VREG as a long power-down does, so the wake after it starts from the same state. The wake 100 us after a supply ramp with PD held high is the slowest, 74.4 us at slow_cold. There y takes about 12 us to reach 1 V and start the bias, VREG rises about 19 us after PD falls, and the rest is the core's own start-up, as after a supply ramp (pd_ramp's curves, R1).

Every coupled node (y, vbp, vbpc, the pass device's gate and its Miller node m, GP, GC, VCP, ie, the wells, Miller nodes and outputs of A1 and A2, core_start's st and STB) stays within 0.18 V of the rails over the PD edges, the wakes, a 10 us supply ramp with PD held high and the wake after it (R1). The largest are GP and GC on a wake, 0.14 V below VSS at tt and 0.18 V at slow_cold. Before the pass device conducts, its gate falls by about 0.7 V, and the Miller branch (130 kOhm and 0.6 pF from the gate to VREG) carries that fall into VREG, which no longer has its pull-down: VREG dips about 0.09 V below VSS at slow_cold (pd_ramp, R1), and the mirror gates follow it. The pass device's gate and m go 0.12 V above VDD at fast_hot on the wake after the pulse. ie in core_curv has no hold of its own; its diode xme couples it to VREG, and it goes at most 0.11 V below VSS. pd_ramp drops the supply to 0 V in 1 us between its two ramps to reach a wake 100 us after a ramp. That fall is a loss of supply, not a PD edge or ramp, and is not judged: while VDD falls, the pass device's gate and m stay up and clamp on a PMOS drain 0.7 to 0.9 V above the falling VDD (pd_ramp on the schematic, power-down branch).

With PD high, these devices hold VDD across their oxide for the whole of power-down: the pass device (gate on VDD, drain on VREG at 0 V); the pull-downs driven by PD in prereg_bias and prereg_pass (on y, VBN, VPRE and VREG); the pull-ups driven by PDB on vbp and on the pass device's gate; the PMOS of the reference branch and the cascodes of prereg_bias with their gates on VDD and their drains at 0 V; the devices of pd_drive, as in any CMOS logic on VDD; and the trim inputs' clamp NMOS whose pin is on VDD, with its gate on VREG at 0 V. The kit's own IO cells, built from the same sg13_hv devices, are characterised at an IO supply of 3.6 V, so VDD up to 3.6 V is within their use. core_mirror's holds see VDD minus VREG in operation (gate on PDB at VDD, well on VREG) and nothing in power-down.

With PD low the supply current is 13.31 uA at tt, 3.0 V and 27 C (R1, pd_cycle before power-down, and the main bench), the same to the printed digits as in the release run of ladref on commit d073c30, before the power-down circuits, so they add less than 0.01 uA against a budget of 0.3 uA. They add 16 devices with about 21 um2 of gate, estimated at about 0.001 mm2 drawn, against a budget of 0.005 mm2. The blocks that hold them are not drawn yet, so the area is an estimate and not a measurement.

Noise
-----

The noise bench runs ``.noise`` from VDD to VREF on the working operating point at tt and centre codes, with the 5 pF load and the sparse solver (R1, extracted core). The noise from 0.1 to 10 Hz is a row of the project's own, at most 30 uV rms at tt. The other figures are stretch rows, which gate nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Output noise density at 10 Hz
     - 3.63
     - uV/sqrt(Hz)
   * - Output noise density at 1 kHz
     - 1.25
     - uV/sqrt(Hz)
   * - Integrated output noise, 0.1 to 10 Hz
     - 27.7
     - uV rms
   * - Integrated output noise, 0.05 to 150 Hz (the ECG band)
     - 37.5
     - uV rms

The bench integrates the density over one spectrum at 20 points a decade. The kit's rppd and rhigh resistors make noise in ``.noise``, and one unbiased bar of each gives 1.000 times 4kTR (R1, noise_resistors bench). The noise is high for a reference of an ECG front end, and it must be filtered where the application needs less, for example by an RC low-pass filter at VREF ahead of a buffered load.

RC filter at VREF
^^^^^^^^^^^^^^^^^

VREF is driven through R_out, about 0.56 MOhm at tt and centre codes, so a capacitor from VREF to ground forms a low-pass filter with no part in series. ``make filter`` (``signoff sim doc/filter.toml filter_noise filter_startup --corner tt --at cfilt=10n,100n,1u``) runs ``.noise`` with an ideal external capacitor in place of the 5 pF load, and a 10 us supply ramp to 3.0 V with the same capacitor. The table is R5, on commit 90fcb8d, before the hot-end sink and the start-up retune, and it was not repeated on the present circuit. The table is therefore a guide only.

.. list-table::
   :header-rows: 1

   * - Capacitor on VREF
     - Noise, 0.1 to 10 Hz (uV rms)
     - Noise, 0.05 to 150 Hz (uV rms)
     - Start-up time to 1 %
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

The capacitor removes the noise above its corner (28 Hz with 10 nF, 2.8 Hz with 100 nF and 0.28 Hz with 1 uF), and the flicker noise below it stays. The start-up time is about 4.6 R_out C, the time constant times ln 100. The filtered VREF is as high-impedance as before, so its load must draw no DC current, since 1 nA moves it by about 0.56 mV. A buffer after the filter drives the ADC.

Model
-----

``model/ladref.va`` is a Verilog-A model of the macro for OpenVAF, with the ports of ``ladref``. ``make model`` compiles it into ``build/model/ladref.osdi``, which ngspice loads with ``osdi`` in its ``.spiceinit`` or through ``spice.osdi`` in a sign-off configuration. An instance takes a model card:

.. code-block:: text

    .model ladref_fit ladref k_ptat=... vg0=... (one card a corner)
    nref vdd 0 vref vptat pd trim_level4 trim_level3 trim_level2 trim_level1 trim_level0
    + trim_slope3 trim_slope2 trim_slope1 trim_slope0 ladref_fit

The model bench writes the card of each corner, fitted by ``model/fit.py`` from its own transistor runs, as ``spec/model/CORNER/ladref_fit.model`` in its run folder. The defaults in ``model/ladref.va`` are a card of tt from the model bench on earlier commits (1d7baa7, and cb3427c for k_vptat and tc_vptat), so an instance must take the card of its corner from R1's model bench. The default supply current, for one, is that of the circuit before the temperature output, about 1 uA below R1's. The model gives the open-circuit output as

V_open = R_out (I_P + I_C + I_EXP) (1 + k_supply (VDD - VDD_nominal))

with

- I_P = k_ptat NF(T) V_T ln 8 / R1 + I_leak, where NF(T) = NF (1 + TNF (T - T0)),
- I_leak = I_leak0 (T/T0)^XII exp(-(EA_IS / V_T) (1 - T/T0)), the collector-substrate leakage of the unmatched Q2 units,
- I_C = V_BE(T) / R2, with V_BE(T) = V_G0 - (V_G0 - V_BE0) T/T0 - (eta - 1) V_T ln(T/T0),
- I_EXP = I_EXP0 (I_P / I_P0) ((I_P / I_C) / (I_P0 / I_C0))^(NF / n).

The index 0 marks 27 C and centre codes. R1, R2 and R_out are unit counts times R_unit, the main rppd unit at 27 C, with binary trim segments and a closed switch across every bit at 0. The hot-end sink takes

I_sink = I_sink0 (T/T0)^(XIS/NF) exp(-(EA / (NF V_T)) (1 - T/T0)) exp(V_tap / (NF(T) V_T)),  with V_tap = VREF N_sink / N_out,

past the N_sink = 39 units between the tap and RT, where N_out is the unit count of R_out at the present codes, so that

VREF = V_open - I_sink N_sink R_unit(T),

which the model solves as an implicit equation at VREF. The unit's temperature coefficient cancels in V_open, and R_unit(T) = R_unit (1 + TC1 (T - T0) + TC2 (T - T0)^2) carries it in the output resistance and the sink's drop. XIS, EA, XII and EA_IS are the npn13G2 card's temperature laws (2.3, 1.056 eV, 3.3 and 1.12 eV), NF is 1.018 with TNF 1.5e-4, and n is held at 1.31, the pair's subthreshold slope factor at 20 to 60 nA (``model/pair_slope.sp``). VREF is driven through R_out, so a 5 pF load sees a pole near 60 kHz. The supply current is a linear function of temperature and VDD. A trim pin reads as 1 above 0.85 V through a smooth step 10 mV wide.

PD is a static input. Above pd_threshold times VDD (0.47, the pin's threshold at tt in R1), through a smooth step 10 mV wide, it sets V_open and V_PTAT,open to zero, so VREF and VPTAT fall to VSS through R_out and R_PTAT, and the supply current becomes idd_pd (40 pA, near R1's 41 pA at tt). The model has no wake dynamics, since OpenVAF handles no events: the wake times are the transistors' (R1). pytest compiles the model and checks both outputs and the supply current on either side of the threshold.

VPTAT is the PTAT copy into R_PTAT, which carries I_P and its leakage, less the drop of its own sink:

V_PTAT,open = (N_PTAT / N_R1) k_vptat (1 + tc_vptat (T - T0)) NF(T) V_T ln 8 + N_PTAT R_unit I_leak,

VPTAT = V_PTAT,open - I_sink,P N_PB R_unit(T),

with N_PTAT = 120, N_R1 = 11 and N_PB = 64, the units between PTAP and VSS. I_sink,P follows the law of I_sink with the same I_sink0 and V_tap = VPTAT N_PB / N_PTAT. VPTAT is driven through R_PTAT = N_PTAT R_unit(T), so the 5 pF load sees a pole near 53 kHz. The bench fits k_vptat and tc_vptat by linear least squares on the same points as VREF, with I_leak and I_sink0 held at the VREF fit's values and the sink taken at the measured VPTAT. The drift is needed because the drop across R1 grows about 1.5e-5 /K faster than NF(T) V_T ln 8, while the copy into R_PTAT follows the current in R1 within 1e-5 (a temperature sweep of the schematic at tt, centre codes and 3.0 V, outside the sign-off, on the circuit of commit 9bb0176 before the second sink). VPTAT does not depend on the trim codes or the supply in the model. In R1's transistor runs it moves by less than 4 uV with them.

At each corner the bench fits 36 points at six code and supply pairs (level 16 at slope 0, 8 and 15 at 15 C steps, levels 0 and 31 at slope 8 and the far supply at 35 C steps). It compares the model with the transistors on 24 points at level 21 with slope 5, level 10 with slope 10, level 31 with slope 15 and level 0 with slope 0, at 2.3 and 3.6 V from -20 to 85 C. These code and supply pairs are not used in the fit, and every level and slope bit is 1 in one of the first two codes and 0 in the other.

.. list-table::
   :header-rows: 1

   * - Figure (R1, model bench)
     - tt
     - slow_cold
     - fast_hot
   * - Largest VREF error on the comparison points, mV
     - 0.0157
     - 0.0141
     - 0.0163
   * - Fit residual, mV rms
     - 0.0041
     - 0.0035
     - 0.0045
   * - Largest supply current error, uA
     - 0.21
     - 0.17
     - 0.18
   * - Fitted curvature current at 27 C (i_exp0), nA
     - 11.6
     - 10.5
     - 12.9
   * - Fitted leakage current at 27 C (i_leak0), pA
     - 0.350
     - 0.350
     - 0.355
   * - Fitted saturation current of the sinks at 27 C (i_sink0), A
     - 1.11e-17
     - 0.84e-17
     - 1.40e-17
   * - Largest VPTAT error on the comparison points, mV
     - 0.0470
     - 0.0392
     - 0.0404
   * - VPTAT fit residual, mV rms
     - 0.0181
     - 0.0155
     - 0.0204
   * - Fitted gain (k_vptat)
     - 1.00554
     - 1.00557
     - 1.00559
   * - Fitted drift (tc_vptat), 1/K
     - 1.50e-5
     - 1.40e-5
     - 1.63e-5

The fitted eta and V_G0 are effective values that also carry the curvature that the pair's current does not follow exactly. The VPTAT error is held to 0.2 mV by model_ptat_err. With slope bit 2 wired to the bit 1 segment (the planted slope_bit fault), the same comparison gives 6.78 to 6.85 mV, and the fault is caught by model_err (R1).

Layout
------

The four drawn core leaves come from ``layout/core.py``. Each passes the kit's DRC with no error and LVS against its schematic, and meets its own row on the extraction at tt, slow_cold and fast_hot (R1). The pre-regulator, the amplifiers, the mirror, the start-up circuit and pd_drive are not drawn yet, so the macro's area is not known.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Area (um2)
     - LVS
     - Wiring extracted
     - Own row, limit
     - Result (least to greatest)
   * - core_npn
     - 78838
     - 1225 devices, 3 ports
     - 2879 fF
     - V(X) - V(YQ) against NF V_T ln 8 at 1 uA each, -1 to +1 %
     - +0.54 to +0.77 %
   * - core_curv
     - 3111
     - 22 devices, 8 ports
     - 82 fF
     - curvature current into VREF at 1.2 V, 9.5 to 66 nA
     - 10.2 to 27.5 nA
   * - core_res
     - 56781
     - 339 devices, 10 ports
     - 4271 fF and 651 resistors
     - R2/R1, R_out/R1 and R_PTAT/R1 against 93/11, 107/11 and 120/11, -0.1 to +0.1 %
     - -0.029 to -0.034 %
   * - core_trim
     - 14232
     - 152 devices, 13 ports
     - 661 fF
     - largest switch resistance, at most 50 Ohm
     - 20.2 to 21.7 Ohm
   * - total drawn
     - 152962
     -
     -
     -
     -

core_res holds R1, R2, R_out and R_PTAT in four rows of rppd units, 51 um apart. Every string is spread over all four rows, interleaved with the others, and every row has a dummy at each end. R_out is tapped 68 units below VREF (RTAP) and R_PTAT 56 units below VPTAT (PTAP). core_curv holds Q3 and Q4 in a 4 by 4 checkerboard, the weak-inversion pair as ABBA and the PMOS mirror, with the two hot-end sinks below its first two columns: the sink of VREF from RTAP to RT and the sink of VPTAT from PTAP to VSS.

The planted dummy_emitter fault of core_npn, which wires a dummy's emitter to YQ, is caught by LVS (R1). ``layout/rules.py`` measures the kit's LU.b and wide-line spacing rules on every drawn leaf in ``make test``. On the cells of R1's leaf runs the largest distance from an N+ area to a substrate tie is 2.10 um in core_npn, 8.80 um in core_curv and 13.12 um in core_trim (limit 20 um), core_res holds no N+ area, and the smallest wide-line margin is +0.105 um (M1.e, core_curv).

.. figure:: layout_core_npn.png

   core_npn, the npn13G2 array.

.. figure:: layout_core_curv.png

   core_curv, the curvature generator with the two hot-end sinks in its bottom row.

.. figure:: layout_core_res.png

   core_res, the four resistor strings in four rows.

.. figure:: layout_core_trim.png

   core_trim, the trim segments, switches and input stages.

Curves
------

``doc/plots.py`` draws the curves of R1 from its run folder, and ``make trim-map`` draws the trim transfer of R3.

.. figure:: vref_temperature.png

   VREF after trim against temperature at each corner, with the codes of the trim table (R1, extracted core).

.. figure:: ptat_error.png

   Temperature error of the two-point conversion of VPTAT / VREF against temperature at each corner, calibrated at 27 and 85 C on the same trimmed sweeps (R1, extracted core).

.. figure:: trim_transfer.png

   Trim transfer of the fitted model: VREF at 27 C against the level code at slope 8, and the slope from 27 to 85 C against the slope code at level 16 (R3, model of the circuit before the temperature output).

.. figure:: psrr.png

   Supply rejection from VDD to VREF at centre codes with 5 pF on VREF, at 2.3 and 3.6 V at each corner (R1, extracted core).

.. figure:: startup.png

   VREF after a 10 us supply ramp to 2.3 and 3.6 V at each corner. The dotted line is the 200 us point of the start-up row (R1, extracted core).

.. figure:: noise.png

   Output noise density at tt and centre codes, with the ECG band shaded (R1, extracted core).
