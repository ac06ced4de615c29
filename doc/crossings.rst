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

ff with bcs npn13G2 and wcs resistors at 85 C gives the lowest V_BE at the least current, and ss with wcs npn13G2 and bcs resistors at 2.3 V is the tightest input headroom of A1.

The locked corners and the four crossings above move NMOS and PMOS together. Eight skewed cases take sf and fs MOS (slow NMOS with fast PMOS, and the reverse), each with the passives and the npn13G2 together at wcs and at bcs, at -20 C with 3.6 V and at 85 C with 2.3 V:

.. list-table::
   :header-rows: 1

   * - Skewed case
     - MOS
     - npn13G2, resistors and capacitors
     - VDD
     - Temperature
   * - sf_wcs_cold_high, sf_bcs_cold_high
     - sf
     - wcs, bcs
     - 3.6 V
     - -20 C
   * - sf_wcs_hot_low, sf_bcs_hot_low
     - sf
     - wcs, bcs
     - 2.3 V
     - 85 C
   * - fs_wcs_cold_high, fs_bcs_cold_high
     - fs
     - wcs, bcs
     - 3.6 V
     - -20 C
   * - fs_wcs_hot_low, fs_bcs_hot_low
     - fs
     - wcs, bcs
     - 2.3 V
     - 85 C

The core runs on VREG, which moves by under 1 uV over the supply range (line regulation), so the supply reaches the core only through the pre-regulator, and each temperature end is taken at the supply of the crossing that sits there: 2.3 V at 85 C, where the pass device has the least drop (as hot_low), and 3.6 V at -20 C (as cold_high). The case that bent the trimmed output (sf_wcs_hot_low) was found at 2.3 V and 85 C, and its cause was A1's headroom on VREG, which the supply does not move.

`make crossings` runs `crossings/circuit.toml` (main, startup, line, psrr, loops and trim, with the rows of the specification at each crossing's own supply and temperature) and `crossings/leaves.toml` (the row of each drawn leaf), both at tt, the four crossings and the eight skewed cases, and both of kind models. CI does not run them; it runs the bent skewed case as the row tc_trim_skew of `signoff/crossing_sf_wcs_hot.toml`.

Results
-------

The figures come from `signoff run -j 3 crossings/circuit.toml` of 2026-12-25 on commit 90fcb8d, which ended SIGNOFF PASS after 78 minutes, with the four core leaves extracted (core_npn and core_curv with selft=0, as in the sign-off of the whole circuit) and the other blocks as schematics with estimated wire loads. Every row held at every crossing and every skewed case. The circuit is that of the margins issue: Q1 and Q2 at 121 and 968 units, R2 and R_out at 92 and 107 units, A1's new mirror load and well filter, and the larger copies of core_mirror.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - cold_high
     - hot_low
     - passives_cold
     - passives_hot
   * - VREF at centre codes, V (1.180 to 1.220)
     - 1.2024
     - 1.2085
     - 1.1978
     - 1.2139
     - 1.1899
   * - VREF at 27 C after trim, V (1.198 to 1.202)
     - 1.2004
     - 1.2006
     - 1.2007
     - 1.1992
     - 1.2002
   * - Box-method TC after trim, ppm/C (at most 20)
     - 5.47
     - 5.35
     - 6.20
     - 3.79
     - 8.84
   * - Line regulation, mV (at most 0.5)
     - 0.0004
     - 0.0051
     - 0.0003
     - 0.0001
     - 0.0010
   * - PSRR at 1 kHz, dB (at least 55)
     - 94.9
     - 93.2
     - 96.1
     - 96.6
     - 91.1
   * - PSRR at 100 kHz, dB (at least 30)
     - 58.6
     - 58.0
     - 57.1
     - 58.8
     - 57.0
   * - VREF error 200 us after the ramp, % (at most 1)
     - 0.0261
     - 0.2079
     - 0.0009
     - 0.0060
     - 0.0576
   * - VREG error 50 us after the ramp, % (at most 1)
     - 0.0029
     - 0.0023
     - 0.0001
     - 0.0019
     - 0.0054
   * - Trim gate above VREG, V (at most 0.1)
     - 0.0021
     - 0.0029
     - 0.0005
     - 0.0040
     - 0.0012
   * - Phase margin, pre-regulator, deg (at least 45)
     - 99.3
     - 103.9
     - 93.3
     - 97.0
     - 100.3
   * - Phase margin, PTAT loop, deg (at least 45)
     - 86.0
     - 96.3
     - 68.0
     - 78.0
     - 88.9
   * - Phase margin, CTAT loop, deg (at least 45)
     - 115.2
     - 115.5
     - 92.9
     - 109.7
     - 116.3


The skewed cases, from the same run:

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - sf_wcs_cold_high
     - sf_bcs_cold_high
     - sf_wcs_hot_low
     - sf_bcs_hot_low
     - fs_wcs_cold_high
     - fs_bcs_cold_high
     - fs_wcs_hot_low
     - fs_bcs_hot_low
   * - VREF at centre codes, V (1.180 to 1.220)
     - 1.2086
     - 1.2002
     - 1.2094
     - 1.1978
     - 1.2085
     - 1.2002
     - 1.2094
     - 1.1977
   * - VREF at 27 C after trim, V (1.198 to 1.202)
     - 1.2007
     - 1.2007
     - 1.2007
     - 1.2007
     - 1.2007
     - 1.2007
     - 1.2007
     - 1.2007
   * - Box-method TC after trim, ppm/C (at most 20)
     - 5.38
     - 6.00
     - 5.38
     - 6.00
     - 5.25
     - 6.28
     - 5.25
     - 6.29
   * - Line regulation, mV (at most 0.5)
     - 0.0051
     - 0.0002
     - 0.0010
     - 0.0003
     - 0.0050
     - 0.0002
     - 0.0009
     - 0.0002
   * - PSRR at 1 kHz, dB (at least 55)
     - 92.5
     - 92.6
     - 92.5
     - 96.0
     - 93.2
     - 94.0
     - 92.7
     - 96.1
   * - PSRR at 100 kHz, dB (at least 30)
     - 58.0
     - 58.8
     - 57.1
     - 57.1
     - 58.2
     - 59.0
     - 57.2
     - 57.2
   * - VREF error 200 us after the ramp, % (at most 1)
     - 0.2056
     - 0.0056
     - 0.0598
     - 0.0009
     - 0.2053
     - 0.0057
     - 0.0614
     - 0.0009
   * - VREG error 50 us after the ramp, % (at most 1)
     - 0.0041
     - 0.0012
     - 0.0135
     - 0.0001
     - 0.0012
     - 0.0012
     - 0.0165
     - 0.0001
   * - Trim gate above VREG, V (at most 0.1)
     - 0.0020
     - 0.0026
     - 0.0015
     - 0.0008
     - 0.0031
     - 0.0035
     - 0.0006
     - 0.0012
   * - Phase margin, pre-regulator, deg (at least 45)
     - 104.2
     - 97.7
     - 100.4
     - 93.8
     - 103.7
     - 97.1
     - 99.9
     - 93.2
   * - Phase margin, PTAT loop, deg (at least 45)
     - 97.2
     - 78.6
     - 87.4
     - 66.5
     - 97.8
     - 79.5
     - 88.2
     - 67.6
   * - Phase margin, CTAT loop, deg (at least 45)
     - 112.7
     - 109.2
     - 116.4
     - 92.0
     - 112.8
     - 109.7
     - 116.8
     - 92.9


With the crossings and the skewed cases, VREF at centre codes spreads from 1.1899 V (passives_hot) to 1.2139 V (passives_cold), and every case lies inside the level trim's reach. The trim bench sweeps -20 to 85 C at each case's own supply, so the two temperature ends of a skewed case give the same trim figures. The trimmed TC of the skewed cases is 5.25 to 6.29 ppm/C, in line with the locked corners (5.35 to 6.20 ppm/C in the release run of the whole circuit); the least is that of passives_cold and the most that of passives_hot, at 3.79 and 8.84 ppm/C. The PTAT loop has its least margin at sf_bcs_hot_low, 66.5 degrees, and the rejection at 100 kHz is 57.0 dB or more in every case.

Before the mend, on the circuit of commit 9def794, the case sf_wcs_hot_low gave 11.94 ppm/C after trim (`signoff sim signoff/crossing_sf_wcs_hot.toml trim --corner sf_wcs_hot_low`); the cause and the fix are in the design failures, under "Trimmed output bent at the hot end of a skewed corner". The configuration `signoff/crossing_sf_wcs_hot.toml` keeps that case as the row tc_trim_skew (at most 8 ppm/C, the stretch figure of the typical corner), which CI runs.

The drawn leaves were run in `signoff run -j 2 crossings/leaves.toml` of 2026-12-25 on commit 90fcb8d, on signoff's own extraction (self-heating on), which ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - cold_high
     - hot_low
     - passives_cold
     - passives_hot
   * - core_npn, V(X) - V(YQ) against NF V_T ln 8, % (-1 to +1)
     - +0.610
     - +0.543
     - +0.765
     - +0.543
     - +0.765
   * - core_curv, curvature current, nA (9.5 to 66)
     - 16.45
     - 10.23
     - 27.49
     - 10.23
     - 27.49
   * - core_res, ratio error, % (-0.1 to +0.1)
     - -0.0140
     - -0.0130
     - -0.0153
     - -0.0155
     - -0.0128
   * - core_trim, largest switch resistance, Ohm (at most 50)
     - 20.5
     - 20.2
     - 21.7
     - 20.2
     - 21.7


.. list-table::
   :header-rows: 1

   * - Row (limit)
     - sf_wcs_cold_high
     - sf_bcs_cold_high
     - sf_wcs_hot_low
     - sf_bcs_hot_low
     - fs_wcs_cold_high
     - fs_bcs_cold_high
     - fs_wcs_hot_low
     - fs_bcs_hot_low
   * - core_npn, V(X) - V(YQ) against NF V_T ln 8, % (-1 to +1)
     - +0.543
     - +0.526
     - +0.791
     - +0.765
     - +0.543
     - +0.526
     - +0.791
     - +0.765
   * - core_curv, curvature current, nA (9.5 to 66)
     - 10.32
     - 10.34
     - 27.34
     - 27.38
     - 10.30
     - 10.32
     - 27.31
     - 27.34
   * - core_res, ratio error, % (-0.1 to +0.1)
     - -0.0130
     - -0.0155
     - -0.0128
     - -0.0153
     - -0.0130
     - -0.0155
     - -0.0128
     - -0.0153
   * - core_trim, largest switch resistance, Ohm (at most 50)
     - 19.3
     - 19.3
     - 24.4
     - 24.4
     - 17.7
     - 17.7
     - 22.6
     - 22.6


The leaves see no supply, so a crossing reaches them only through its models and temperature, and the crossings that share the npn13G2 or the passives with a locked corner give its figures again. The skewed MOS corners move only the MOS devices of the leaves: the switches of core_trim and the weak-inversion pair of core_curv.

Failures at the crossings
-------------------------

On commit d886690, before this record, the main bench at cold_high stopped at 9.04 us of the supply ramp and the line bench at ff with wcs passives and npn13G2 at -20 C stopped at 6.94 us, both with 'timestep too small'. The cause and the fix are in the design failures, under "Supply ramp stopped at the crossings". Each case is now a row of a small configuration that CI runs (`signoff/crossing_cold_high.toml`, VREF at centre codes, and `signoff/crossing_fast_wcs_cold.toml`, line regulation), and both were met on commit 98df6c0. No block missed a row at a crossing.
