Crossings
=========

The locked corners move process, passives and the npn13G2 together. Before the corners count as closed, every bench of the whole circuit and of each drawn leaf runs once at the crossings of the specification's ranges, where one part of the kit sits at one edge and the rest at the other. The npn13G2 is a transistor, so it moves with the MOS when the passives are set against the transistors.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - npn13G2
     - Resistors and capacitors
     - VDD
     - Temperature
   * - cold_high
     - ss
     - wcs
     - wcs
     - 3.6 V
     - -20 C
   * - hot_low
     - ff
     - bcs
     - bcs
     - 2.3 V
     - 85 C
   * - passives_cold
     - ss
     - wcs
     - bcs
     - 2.3 V
     - -20 C
   * - passives_hot
     - ff
     - bcs
     - wcs
     - 3.6 V
     - 85 C

ff with bcs npn13G2 and wcs resistors at 85 C gives the lowest V_BE at the least current, and ss with wcs npn13G2 and bcs resistors at 2.3 V is the tightest input headroom of A1. `make crossings` runs `crossings/circuit.toml` (main, startup, line, psrr, loops and trim, with the rows of the specification at each crossing's own supply and temperature) and `crossings/leaves.toml` (the row of each drawn leaf), both at tt and the four crossings and both of kind models. CI does not run them.

Results
-------

The figures come from `signoff run crossings/circuit.toml` of 2026-12-25 on commit dde41f6, which ended SIGNOFF PASS, with the four core leaves extracted (core_npn and core_curv with selft=0, as in the sign-off of the whole circuit) and the other blocks as schematics with estimated wire loads. Every row held at every crossing.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - cold_high
     - hot_low
     - passives_cold
     - passives_hot
   * - VREF at centre codes, V (1.180 to 1.220)
     - 1.2030
     - 1.2077
     - 1.1996
     - 1.2131
     - 1.1916
   * - VREF at 27 C after trim, V (1.198 to 1.202)
     - 1.2008
     - 1.2010
     - 1.1994
     - 1.1997
     - 1.2007
   * - Box-method TC after trim, ppm/C (at most 20)
     - 2.17
     - 1.61
     - 2.53
     - 4.95
     - 5.05
   * - Line regulation, mV (at most 0.5)
     - 0.0002
     - 0.0001
     - 0.0005
     - 0.0001
     - 0.0010
   * - PSRR at 1 kHz, dB (at least 55)
     - 94.9
     - 93.0
     - 96.1
     - 96.6
     - 90.8
   * - PSRR at 100 kHz, dB (at least 30)
     - 47.0
     - 47.2
     - 40.2
     - 44.6
     - 46.6
   * - VREF error 200 us after the ramp, % (at most 1)
     - 0.00003
     - 0.0054
     - 0.00004
     - 0.00003
     - 0.00003
   * - VREG error 50 us after the ramp, % (at most 1)
     - 0.0059
     - 0.0071
     - 0.0007
     - 0.0029
     - 0.0109
   * - Trim gate above VREG, V (at most 0.1)
     - 0.0018
     - 0.0027
     - 0.0008
     - 0.0035
     - 0.0004
   * - Phase margin, pre-regulator, deg (at least 45)
     - 90.9
     - 95.4
     - 85.0
     - 88.7
     - 91.7
   * - Phase margin, PTAT loop, deg (at least 45)
     - 65.7
     - 74.4
     - 49.3
     - 59.1
     - 67.6
   * - Phase margin, CTAT loop, deg (at least 45)
     - 79.2
     - 90.4
     - 63.3
     - 71.2
     - 81.7

With the crossings, VREF at centre codes spreads from 1.1916 V (passives_hot) to 1.2131 V (passives_cold), against 1.1996 to 1.2077 V over the locked corners in the sign-off run on the same commit, and every case lies inside the level trim's reach. The PTAT loop has its least margin at hot_low, where the locked corner fast_hot at 2.3 V gives the same 49.3 degrees.

The drawn leaves were run in `signoff run crossings/leaves.toml` of 2026-12-25 on commit dde41f6, on signoff's own extraction (self-heating on), which ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - cold_high
     - hot_low
     - passives_cold
     - passives_hot
   * - core_npn, V(X) - V(YQ) against NF V_T ln 8, % (-1 to +1)
     - +0.571
     - +0.499
     - +0.700
     - +0.499
     - +0.700
   * - core_curv, curvature current, nA (9.5 to 66)
     - 16.45
     - 10.23
     - 27.49
     - 10.23
     - 27.49
   * - core_res, ratio error, % (-0.1 to +0.1)
     - -0.0122
     - -0.0113
     - -0.0133
     - -0.0135
     - -0.0111
   * - core_trim, largest switch resistance, Ohm (at most 50)
     - 20.5
     - 20.2
     - 21.7
     - 20.2
     - 21.7

The leaves see no supply, so a crossing reaches them only through its models and temperature, and the crossings that share the npn13G2 or the passives with a locked corner give its figures again.

Failures at the crossings
-------------------------

On commit d886690, before this record, the main bench at cold_high stopped at 9.04 us of the supply ramp and the line bench at ff with wcs passives and npn13G2 at -20 C stopped at 6.94 us, both with 'timestep too small'. The cause and the fix are in the design failures, under "Supply ramp stopped at the crossings". Each case is now a row of a small configuration that CI runs (`signoff/crossing_cold_high.toml`, VREF at centre codes, and `signoff/crossing_fast_wcs_cold.toml`, line regulation), and both were met on commit 98df6c0. No block missed a row at a crossing.
