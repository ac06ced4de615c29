LADREF datasheet
================

LADREF is a 1.200 V curvature-corrected bandgap reference for IHP SG13G2. It runs from a single cell at 2.3 to 3.6 V over -20 to 85 C, draws about 13 uA and is trimmed by static pins to 1.200 V within 2 mV, with a box-method temperature coefficient near 5 ppm/C.

A pre-regulator makes a 2.0 V rail (VREG) from the cell with a PMOS pass device, a five-transistor OTA and a cascode self-biased current source with a diode-and-switch start-up. The core runs on VREG and sums three currents into an output resistor. The PTAT current is V_T ln(8) / R1 from a 64 to 512 unit npn13G2 pair, held by a two-stage Miller amplifier (A1). The CTAT current is V_BE / R2, held by a second amplifier (A2). The curvature current comes from two npn13G2 groups, Q3 on a copy of the PTAT current and Q4 on a copy of the CTAT current, whose V_BE difference drives a matched sg13_hv pair in weak inversion. The pair's current grows exponentially with that difference and cancels most of the T ln(T/Tr) term of V_BE. Its shape is set by the copy ratios into Q3 and Q4, so the core has no separate curvature resistor.

All figures below are from the transistor schematics with estimated wire loads (no layout is drawn yet), simulated in ngspice 45 by the sign-off run `signoff run signoff/ladref.toml` of 2026-12-25 on the circuits of commit ee7f081. Its verdict was SIGNOFF OPEN, with only the model's agreement row open because the model is not built yet.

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
     - unbuffered reference, about 0.54 MOhm source resistance
   * - TRIM_LEVEL[4:0]
     - static input
     - VSS or VDD
     - level code, binary
   * - TRIM_SLOPE[3:0]
     - static input
     - VSS or VDD
     - slope code, binary

A trim input reads as 1 above 1.6 V and as 0 below 0.4 V. Each input enters the core through an NMOS whose gate is on VREG, with a PMOS keeper on VREG, so the core's gates never see more than VREG (row trim_gate below). VREF must see a high-impedance load of at most 5 pF, such as an ADC reference buffer or a bias generator's amplifier input.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - Supply VDD
     - 2.3
     - 3.6
     - V
   * - Temperature
     - -20
     - 85
     - C
   * - Load on VREF
     -
     - 5
     - pF
   * - Supply ramp to start-up
     - 10
     -
     - us

Electrical characteristics
--------------------------

The corners are tt (3.0 V, 27 C), slow_cold (ss, worst-case passives and HBT, 2.3 V, -20 C) and fast_hot (ff, best-case passives and HBT, 3.6 V, 85 C). A row with supply or temperature conditions runs them at each corner. Worst is the worst figure over every corner and condition, and the corner where it occurs.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 22 12 8

   * - Parameter
     - Limit
     - tt
     - Worst
     - Range
     - Unit
   * - VREF at centre codes (level 16, slope 8)
     - 1.190 to 1.210 at tt
     - 1.2014
     - 1.2068 (slow_cold)
     - 1.1970 to 1.2068
     - V
   * - VREF at 27 C after trim
     - 1.198 to 1.202
     - 1.1993
     - 1.1993 (tt)
     - 1.1993 to 1.1997
     - V
   * - Box-method TC, -20 to 85 C, after trim
     - 20 (8 at tt)
     - 4.61
     - 5.33 (fast_hot)
     - 3.31 to 5.33
     - ppm/C
   * - VREF sigma before trim, mismatch, 27 C
     - 6
     - 4.32
     - 4.32 (30 samples at tt)
     -
     - mV
   * - Line regulation, 2.3 to 3.6 V, at -20 and 85 C
     - 0.5
     - 0.0004
     - 0.0006 (slow_cold, 85 C)
     - 0.0001 to 0.0006
     - mV
   * - PSRR at 1 kHz, 2.3 and 3.6 V
     - 55 min
     - 93.2
     - 90.9 (fast_hot, 3.6 V)
     - 90.9 to 96.2
     - dB
   * - PSRR at 100 kHz, 2.3 and 3.6 V
     - 30 min
     - 46.9
     - 40.2 (fast_hot, 2.3 V)
     - 40.2 to 47.3
     - dB
   * - Supply current, 3.0 V, 27 C
     - 30
     - 12.56
     - 12.56 (tt)
     -
     - uA
   * - VREF error 200 us after a 10 us ramp to 2.3 and 3.6 V
     - 1
     - 0.00004
     - 0.0068 (slow_cold, 2.3 V)
     -
     - %
   * - VREG error 50 us after the same ramp
     - 1
     - 0.0072
     - 0.0072 (tt, 2.3 V)
     -
     - %
   * - VREF at the end of the start-up run
     - 1.1 to 1.3
     - 1.2014
     - 1.2068 (slow_cold)
     - 1.1970 to 1.2068
     - V
   * - Phase margin, pre-regulator loop
     - 45 min
     - 90.8
     - 85.4 (fast_hot, 2.3 V)
     - 85.4 to 95.6
     - deg
   * - Phase margin, PTAT loop (A1)
     - 45 min
     - 65.8
     - 49.4 (fast_hot)
     - 49.4 to 74.4
     - deg
   * - Phase margin, CTAT loop (A2)
     - 45 min
     - 79.4
     - 63.5 (fast_hot)
     - 63.5 to 90.6
     - deg
   * - Core trim gate above VREG during the ramp to 3.6 V
     - 0.1
     - 0.0027
     - 0.0036 (slow_cold, 2.3 V)
     -
     - V

The main bench (10 us ramp to the corner's supply, 1 ms run) gives a supply current of 10.72 uA at slow_cold and 15.07 uA at fast_hot, and VREG of 2.010 V at tt, 2.042 V at slow_cold and 1.976 V at fast_hot. The PTAT and CTAT loops run on VREG, so their margins do not depend on VDD. Between 100 Hz and 1 MHz the rejection is lowest at fast_hot, 34.9 dB near 50 kHz at 2.3 V, and at least 41 dB at the other corners (see the curve below). The specification states it at 1 kHz and 100 kHz only.

Trim
----

The trim search runs at each corner in the trim bench. It picks the slope code that puts VREF at 85 C closest to VREF at 27 C, then the level code that puts VREF at 27 C closest to 1.200 V, holds both codes and sweeps -20 to 85 C in 5 C steps. Trimming the slope first matters because a slope step also moves the level by a few millivolts.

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
     - 1.2014
     - -3.2
     - 8
     - 15
     - 1.1993
     - 4.61
   * - slow_cold
     - 1.2075
     - +11.3
     - 7
     - 12
     - 1.1994
     - 3.31
   * - fast_hot
     - 1.1978
     - -11.8
     - 9
     - 17
     - 1.1997
     - 5.33

The steps measured by the search are 1.99 to 2.01 mV a level code and 8.3 to 8.4 ppm/C a slope code (0.578 to 0.582 mV between 27 and 85 C), at every corner. The ranges follow from the untrimmed spread:

.. list-table::
   :header-rows: 1

   * - Trim
     - Untrimmed spread to cover
     - Range of the trim
   * - Level, 5 bits, centre code 16
     - corners -2.2 to +7.5 mV from 1.200 V, mismatch 3 sigma of 13.0 mV, so -15.2 to +20.5 mV in all
     - -32 to +30 mV from the output at code 16
   * - Slope, 4 bits, centre code 8
     - corners -11.8 to +11.3 ppm/C, mismatch estimated at 3 sigma of 36 ppm/C, so -48 to +47 ppm/C in all
     - -67 to +58 ppm/C from the slope at code 8

The mismatch share of the slope is an estimate and was not simulated, because the mismatch bench runs at 27 C only. It assumes that the whole 4.32 mV sigma of VREF comes from a scaling of the PTAT current (the offset of A1), which moves the slope by VREF error / T, about 12 ppm/C for each sigma. The level range leaves about 10 mV of margin at each end, and the slope range about 10 ppm/C.

Curves
------

The curves are drawn by ``doc/plots.py`` from the sign-off run named above.

.. figure:: vref_temperature.png

   VREF after trim against temperature at each corner, with the codes of the trim table.

.. figure:: psrr.png

   Supply rejection from VDD to VREF at centre codes, at 2.3 and 3.6 V at each corner.

.. figure:: startup.png

   VREF after a 10 us supply ramp to 2.3 and 3.6 V at each corner. The dotted line is the 200 us point of the start-up row.

Not yet characterised
---------------------

The figures above are from the schematics of the first cut. The drawn and extracted core, its corner figures and those of the crossings are given in the README and in the crossings record, and this datasheet is brought up to date with the model. The following are not built or not run, and stand in the project's pending list:

- the Verilog-A model, its fit and the model agreement row
- the planted slope-bit fault, which the model must catch
- 100 mismatch samples on the extracted core, which take too long for CI

Noise was not simulated.
