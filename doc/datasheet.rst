LADREF datasheet
================

LADREF is a 1.200 V curvature-corrected bandgap reference hard macro for IHP SG13G2. It runs straight from a single cell at 2.3 to 3.6 V over -20 to 85 C, draws 11 to 15 uA and is trimmed by static pins to 1.200 V within about 1 mV at 27 C, with a box-method temperature coefficient of 1.6 to 2.5 ppm/C after trim at the three corners.

A pre-regulator makes a 2.0 V rail (VREG) from the cell with a PMOS pass device, a five-transistor OTA and a cascode self-biased current source with a diode-and-switch start-up. The core runs on VREG and sums three currents into an output resistor R_out. The PTAT current is NF V_T ln(8) / R1 from a pair of 64 and 512 npn13G2 units, held by a two-stage Miller amplifier (A1). The CTAT current is V_BE / R2, held by a second amplifier (A2). The curvature current comes from two groups of npn13G2 units, Q3 on a copy of the PTAT current and Q4 on a copy of the CTAT current, whose V_BE difference drives a matched sg13_hv NMOS pair in weak inversion. The pair's current grows exponentially with that difference and cancels most of the T ln(T/T0) term of V_BE. The level trim shorts binary segments of R_out, and the slope trim shorts binary segments of R2, each slope bit with a companion segment of R_out that holds the output at 27 C.

.. code-block:: text

    VDD ──┬──────────────────────────────────────────────────────────┐
          │ prereg: prereg_bias (PTAT source, start-up, VPRE 1.0 V)   │
          │         prereg_ota ── gate ──> prereg_pass ───────────────┼── VREG 2.0 V
          │                                                           │
          │ core (on VREG)                                            │
          │  core_npn Q1 64 / Q2 512 ── X, Y ──> A1 ──> core_mirror ── I_P ──┐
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
     - ``signoff run --release signoff/ladref.toml`` on commit 092bd67, 2026-12-25, ngspice 45. Verdict SIGNOFF PASS.
     - extracted core
   * - R2
     - ``signoff run --release signoff/CELL.toml`` for each drawn leaf on commit 092bd67, 2026-12-25. Each ended SIGNOFF PASS.
     - each leaf extracted, against its schematic
   * - R3
     - ``make trim-map`` on commit 9aa86a2, 2026-12-25: the model bench's transistor runs and fit at each corner, then every code of the fitted model
     - model, fitted on the extracted core
   * - R4
     - ``signoff sim signoff/ladref.toml mismatch --samples 100`` on commit b84d0e2, whose circuit is that of R1
     - extracted core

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
     - 1.1996
     - 1.2030
     - 1.2077
     - V
     - 1.180 to 1.220, 1.190 to 1.210 at tt
     - R1, main bench
   * - VREF at 27 C after trim
     - 1.1994
     - 1.2008
     - 1.2010
     - V
     - 1.198 to 1.202
     - R1, trim bench
   * - Box-method TC, -20 to 85 C, after trim
     - 1.61
     - 2.17
     - 2.53
     - ppm/C
     - 20, and 8 at tt
     - R1, trim bench
   * - VREF sigma before trim, mismatch, 27 C
     -
     - 5.47
     -
     - mV
     - 6
     - R1, 30 samples at tt; 5.42 in R4, 100 samples
   * - Line regulation, 2.3 to 3.6 V, at -20 and 85 C
     - 0.00009
     - 0.00039
     - 0.00059
     - mV
     - 0.5
     - R1, line bench
   * - PSRR at 1 kHz, 2.3 and 3.6 V
     - 90.8
     - 93.1
     - 96.1
     - dB
     - 55 min
     - R1, psrr bench
   * - PSRR at 100 kHz, 2.3 and 3.6 V
     - 40.2
     - 46.9
     - 47.3
     - dB
     - 30 min
     - R1, psrr bench
   * - Supply current at the corner's supply and temperature
     - 10.71
     - 12.55
     - 15.06
     - uA
     - 30, at 3.0 V and 27 C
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
     - 0.00004
     - 0.0070
     - %
     - 1
     - R1, startup bench
   * - VREG error 50 us after the same ramp
     -
     - 0.0072
     - 0.0078
     - %
     - 1
     - R1, startup bench
   * - Phase margin, pre-regulator loop, 2.3 and 3.6 V
     - 85.0
     - 90.5
     - 95.4
     - deg
     - 45 min
     - R1, loops bench
   * - Phase margin, PTAT loop (A1)
     - 49.3
     - 65.7
     - 74.4
     - deg
     - 45 min
     - R1, loops bench
   * - Phase margin, CTAT loop (A2)
     - 63.3
     - 79.2
     - 90.4
     - deg
     - 45 min
     - R1, loops bench
   * - Core trim gate above VREG during the ramp
     -
     - 0.0021
     - 0.0027
     - V
     - 0.1
     - R1, startup bench
   * - Output resistance at 27 C, centre codes
     - 491
     - 545
     - 599
     - kOhm
     -
     - R1, model bench (\|Z\| at 1 Hz)
   * - Model error against the transistors, -20 to 85 C
     - 0.032
     - 0.038
     - 0.038
     - mV
     - 0.5
     - R1, model bench

The PTAT and CTAT loops run on VREG, so their margins do not depend on VDD. The PTAT loop holds 49.3 degrees at fast_hot, above the limit of 45 and short of the 55 degrees that the design aimed for. Between 100 Hz and 1 MHz the rejection is lowest at fast_hot and 2.3 V, near 50 kHz (see the curve below).

Line regulation
^^^^^^^^^^^^^^^

The line bench starts the circuit at 2.3 V and holds plateaus at 2.3, 2.95 and 3.6 V, and reads the output on each plateau as the average over its last 50 us, in microvolts from 1.2 V, because a measure keeps only seven digits. The figure is the spread of the three plateaus. Its resolution was checked by running R1's line deck at tt and 85 C once more with reltol 1e-6 and vntol 1 nV in place of the sign-off options (reltol 1e-4). The plateaus moved by less than 0.005 uV and the figure from 0.393 to 0.394 uV, so the bench resolves line regulation to about 0.01 uV, and the figures above are well resolved against the limit of 0.5 mV.

Trim
----

The output at 27 C moves about 2.0 mV a level code, and the slope about 8.4 ppm/C a slope code, which is about 0.58 mV of rise from 27 to 85 C. The companion segments hold the output at 27 C within -0.25 to +0.14 mV of a slope step (R3). The procedure has two temperature insertions:

1. At level 16 and slope 8, measure VREF at 27 C and at 85 C.
2. Choose the slope code whose rise from 27 to 85 C is nearest +0.19 mV. A higher slope code gives a larger rise.
3. With that slope code, choose the level code that puts VREF at 27 C nearest 1.200 V.
4. Tie or drive both codes.

The rise of +0.19 mV centres the remaining curvature in its box. It was derived from the fitted model (R3), where the rise that centres the curve of the centre codes in its least box is +0.195 mV at tt, +0.128 mV at slow_cold and +0.232 mV at fast_hot. The trim bench follows this procedure with a search (a probe code, a straight-line guess and its neighbours), then holds both codes and sweeps -20 to 85 C in 5 C steps.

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
     - 1.20295
     - +11.71
     - 7
     - 15
     - 1.20081
     - 2.17
   * - slow_cold
     - 1.20900
     - +25.92
     - 5
     - 12
     - 1.20103
     - 1.61
   * - fast_hot
     - 1.19936
     - +3.24
     - 8
     - 16
     - 1.19936
     - 2.53

The table is R1's trim bench on the extracted core. The target of +0.19 mV replaced a target of zero rise. On the extracted core the two targets pick the same codes at all three corners, so the trimmed TC is 2.17, 1.61 and 2.53 ppm/C with either (R1, and the sign-off run of commit dde41f6 with the former target). Over the untrimmed spread below the new target lowers the worst trimmed TC in the model from 7.00 to 5.66 ppm/C at tt, from 6.24 to 5.28 at slow_cold and from 7.85 to 6.36 at fast_hot (R3, and ``model/trim_map.py`` on R3's cards with ``--target-mv 0``).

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
     - 1.994 (1.915 to 2.194)
     - 2.001 (1.923 to 2.200)
     - 1.991 (1.911 to 2.198)
   * - Slope step, 27 to 85 C, mean (least to greatest), ppm/C
     - 8.42 (8.09 to 8.69)
     - 8.29 (7.95 to 8.60)
     - 8.49 (8.16 to 8.77)
   * - Level shift of one slope step at 27 C, mV
     - -0.234 to +0.134
     - -0.251 to +0.120
     - -0.225 to +0.143
   * - VREF rises with the level code at every slope code
     - yes
     - yes
     - yes
   * - Slope rises with the slope code at every level code
     - yes
     - yes
     - yes
   * - Trimmed TC by the two-point rule over the untrimmed spread, ppm/C
     - 2.24 to 5.66
     - 1.53 to 5.28
     - 2.46 to 6.36
   * - Trimmed VREF at 27 C over the same spread, V
     - 1.19909 to 1.20095
     - 1.19898 to 1.20107
     - 1.19908 to 1.20088
   * - Level codes used (margin to the ends)
     - 6 to 23 (6 and 8)
     - 3 to 20 (3 and 11)
     - 8 to 25 (8 and 6)
   * - Slope codes used (margin to the ends)
     - 1 to 13 (1 and 2)
     - 0 to 11 (0 and 4)
     - 2 to 14 (2 and 1)

The largest level steps (near 2.2 mV) are those from code 15 to 16, where the largest segment enters the string and the switches across the four smaller segments close, each adding its on-resistance of about 22 Ohm. No failure was found in the map.

Trim ranges
^^^^^^^^^^^

The ranges are derived from the untrimmed spread, the corner spread plus 3 sigma of mismatch. In the map (R3) the mismatch moves each corner's model by up to 3 sigma of VREF (3 times 5.42 mV from R4), carried by the PTAT current, by the CTAT current or by a mixture of the two. Thirteen cases a corner are trimmed.

.. list-table::
   :header-rows: 1

   * - Trim
     - Untrimmed spread to cover
     - Reach from the centre code
     - Margin left
   * - Level, 5 bits, centre code 16
     - VREF at 27 C from 1.18309 (fast_hot) to 1.22525 V (slow_cold), so corrections of -25.3 to +16.9 mV
     - -31.9 to -32.1 mV at code 0, +29.7 to +29.9 mV at code 31
     - 3 codes below and 6 codes above at the worst corner, about 6 mV and 12 mV
   * - Slope, 4 bits, centre code 8
     - slope from -44.5 (fast_hot) to +72.5 ppm/C (slow_cold)
     - -67.5 to -69.1 ppm/C at code 0, +56.9 to +58.3 ppm/C at code 15
     - none at slow_cold, where the case of +3 sigma of PTAT current takes code 0; 1 code above at fast_hot

At slow_cold the case with 3 sigma more PTAT current asks for about 2 ppm/C more slope correction than code 0 gives, and it trims to a box TC within the 5.28 ppm/C worst of that corner. The slope range is therefore used in full at slow_cold and still meets the limit of 20 ppm/C with margin. The mismatch of the slope is modelled, not simulated, because the mismatch bench runs at 27 C only.

Noise
-----

The noise bench runs ``.noise`` from VDD to VREF on the working operating point at tt and centre codes, with the 5 pF load and the sparse solver (R1). Its figures are stretch rows, which gate nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Output noise density at 10 Hz
     - 4.63
     - uV/sqrt(Hz)
   * - Output noise density at 1 kHz
     - 1.24
     - uV/sqrt(Hz)
   * - Integrated output noise, 0.1 to 10 Hz
     - 36.4
     - uV rms
   * - Integrated output noise, 0.05 to 150 Hz (the ECG band)
     - 47.6
     - uV rms

The bench integrates the density over one spectrum at 20 points a decade. In a comparison run once outside the project, 100 points a decade changed the integrals by less than 0.02 %. The kit's rppd and rhigh resistors make noise in ``.noise``: one unbiased bar of each gives 1.000 times 4kTR (R1, noise_resistors bench). A listing of the device contributions from ngspice's noise summary, run once outside the project on R1's netlist, put three quarters of the power at 10 Hz in the flicker noise of the PMOS copies in core_mirror and a fifth in A1's input pair, and two thirds of the power at 1 kHz in A1's input pair. The noise is high for a reference of an ECG front end, and it must be filtered where the application needs less, for example by an RC low-pass filter at VREF ahead of a buffered load.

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

The fitted eta and V_G0 are effective values that also carry the curvature that the pair's current does not follow exactly, and n is held at 1.31, the pair's subthreshold slope factor at 20 to 60 nA (``model/pair_slope.sp``). The fitted curvature current at 27 C is 17.6 nA at tt, 12.8 nA at slow_cold and 19.3 nA at fast_hot. At each corner the bench fits 57 points at six code and supply pairs (level 16 at slope 0, 8 and 15, levels 0 and 31 at slope 8, and the far supply), and compares the model with the transistors on 24 points at level 21 with slope 5, level 10 with slope 10, level 31 with slope 15 and level 0 with slope 0, at 2.3 and 3.6 V from -20 to 85 C. The largest VREF difference is 0.038 mV (R1), and the largest supply current difference is 0.22 uA. With slope bit 2 wired to the bit 1 segment (the planted fault of the project), the same comparison gives 7.2 mV.

Layout
------

The four drawn core leaves come from ``layout/core.py`` and pass the kit's DRC with no error and LVS against their schematics (R2). The pre-regulator, the amplifiers, the mirror and the start-up circuit are not drawn yet, so the macro's area is not known.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (um)
     - Area (um2)
   * - core_npn
     - 192.0 x 229.6
     - 44083
   * - core_curv
     - 43.1 x 62.6
     - 2698
   * - core_res
     - 229.5 x 152.1
     - 34898
   * - core_trim
     - 237.5 x 59.9
     - 14232
   * - total drawn
     -
     - 95911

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
