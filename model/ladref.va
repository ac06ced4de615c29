// LADREF behavioural model: VREF and VPTAT against temperature, supply, power-down and both trim codes

`include "constants.vams"
`include "disciplines.vams"

module ladref(VDD, VSS, VREF, VPTAT, PD, TRIM_LEVEL4, TRIM_LEVEL3, TRIM_LEVEL2, TRIM_LEVEL1, TRIM_LEVEL0,
              TRIM_SLOPE3, TRIM_SLOPE2, TRIM_SLOPE1, TRIM_SLOPE0);
    inout VDD, VSS, VREF, VPTAT;
    input PD;
    input TRIM_LEVEL4, TRIM_LEVEL3, TRIM_LEVEL2, TRIM_LEVEL1, TRIM_LEVEL0;
    input TRIM_SLOPE3, TRIM_SLOPE2, TRIM_SLOPE1, TRIM_SLOPE0;
    electrical VDD, VSS, VREF, VPTAT, PD, TRIM_LEVEL4, TRIM_LEVEL3, TRIM_LEVEL2, TRIM_LEVEL1, TRIM_LEVEL0;
    electrical TRIM_SLOPE3, TRIM_SLOPE2, TRIM_SLOPE1, TRIM_SLOPE0;

    // unit counts of core_res, and the units of R_out above the hot-end sink's tap, which spans the rest down to RT
    parameter real n_r1 = 11;
    parameter real n_r2 = 93;
    parameter real n_out = 107;
    parameter real n_tap = 68;
    parameter real n_ptat = 120;
    parameter real n_ptap = 56;

    // npn13G2 emission coefficient and its temperature coefficient, slope factor of the weak-inversion pair
    parameter real nf = 1.018;
    parameter real tnf = 1.5e-4;
    parameter real n_pair = 1.31;
    // npn13G2 temperature laws of the saturation current and of the collector-substrate saturation current
    parameter real xis = 2.3;
    parameter real ea = 1.056;
    parameter real xii = 3.3;
    parameter real eais = 1.12;

    // fitted at each corner by model/fit.py, defaults from its fit at tt (release run on commit 1d7baa7)
    parameter real k_ptat = 1.02898;
    parameter real vg0 = 0.993839;
    parameter real vbe0 = 0.530167;
    parameter real eta = 3.61864;
    parameter real i_exp0 = 1.15506e-08;
    parameter real r_level = 0.181317;
    parameter real r_companion = 0.277067;
    parameter real r_slope = 0.455308;
    parameter real r_switch = 0.00425364;
    parameter real tc_switch = 0.00505423;
    parameter real tc_trim = -1.65528e-05;
    parameter real k_supply = 5.13175e-06;
    parameter real i_leak0 = 3.51356e-13;
    parameter real i_sink0 = 1.11819e-17;
    parameter real vdd_nominal = 3;

    // gain of VPTAT over NF(T) V_T ln 8 and its drift, fitted with the rest with the VREF fit's leakage and sink
    // held; defaults from the model bench at tt (signoff sim signoff/ladref.toml model on commit cb3427c)
    parameter real k_vptat = 1.00554;
    parameter real tc_vptat = 1.50398e-05;

    // main rppd unit at 27 C, from the output resistance; supply current
    parameter real r_unit = 4988.69 from (0:inf);
    parameter real tc1_unit = 170e-6;
    parameter real tc2_unit = 0.4e-6;
    parameter real idd0 = 1.2322e-05;
    parameter real tc_idd = 0.00109493;
    parameter real g_idd = 1.12305e-07;

    // pin threshold of the trim input stage, and the width of its smooth step
    parameter real vth_trim = 0.85;
    parameter real width_trim = 0.01 from (0:inf);

    // power-down: the PD pin's threshold as a share of VDD (pd_threshold bench at tt, about 0.47) and the supply
    // current in power-down. a static input with no wake dynamics: OpenVAF handles no events, and the wake time
    // is the transistors' (pd_cycle bench)
    parameter real pd_threshold = 0.47 from (0:1);
    parameter real idd_pd = 40e-12 from [0:inf);

    real kelvin, room, delta, ratio, vt, vt_room;
    real trim, switch, r_out, r2, r2_centre;
    real ptat, ptat_centre, vbe, ctat, ctat_centre, pair, curvature;
    real level[0:4], slope[0:3];
    real v_open, r_output, leak, below, v_tap, sink;
    real v_ptat, r_ptat, below_ptat, sink_ptat;
    real on;
    integer bit;

    analog begin
        kelvin = $temperature;
        room = 27 + `P_CELSIUS0;
        delta = kelvin - room;
        ratio = kelvin / room;
        vt = `P_K * kelvin / `P_Q;
        vt_room = `P_K * room / `P_Q;

        // on is 1 with PD low, and 0 in power-down, where both outputs fall to VSS through their resistors
        on = 0.5 * (1 - tanh((V(PD, VSS) - pd_threshold * V(VDD, VSS)) / width_trim));

        // a pin reads as 1 above the input stage's threshold
        level[4] = 0.5 * (1 + tanh((V(TRIM_LEVEL4, VSS) - vth_trim) / width_trim));
        level[3] = 0.5 * (1 + tanh((V(TRIM_LEVEL3, VSS) - vth_trim) / width_trim));
        level[2] = 0.5 * (1 + tanh((V(TRIM_LEVEL2, VSS) - vth_trim) / width_trim));
        level[1] = 0.5 * (1 + tanh((V(TRIM_LEVEL1, VSS) - vth_trim) / width_trim));
        level[0] = 0.5 * (1 + tanh((V(TRIM_LEVEL0, VSS) - vth_trim) / width_trim));
        slope[3] = 0.5 * (1 + tanh((V(TRIM_SLOPE3, VSS) - vth_trim) / width_trim));
        slope[2] = 0.5 * (1 + tanh((V(TRIM_SLOPE2, VSS) - vth_trim) / width_trim));
        slope[1] = 0.5 * (1 + tanh((V(TRIM_SLOPE1, VSS) - vth_trim) / width_trim));
        slope[0] = 0.5 * (1 + tanh((V(TRIM_SLOPE0, VSS) - vth_trim) / width_trim));

        // R_out and R2 in main units, binary segments, a closed switch across every bit at 0
        trim = 1 + tc_trim * delta;
        switch = r_switch * (1 + tc_switch * delta);
        r_out = n_out;
        r2 = n_r2;
        r2_centre = n_r2 + 8 * r_slope + 3 * r_switch;
        for (bit = 0; bit < 5; bit = bit + 1)
            r_out = r_out + level[bit] * pow(2, bit) * r_level * trim + (1 - level[bit]) * switch;
        for (bit = 0; bit < 4; bit = bit + 1) begin
            r_out = r_out + slope[bit] * pow(2, bit) * r_companion * trim + (1 - slope[bit]) * switch;
            r2 = r2 + slope[bit] * pow(2, bit) * r_slope * trim + (1 - slope[bit]) * switch;
        end

        // core currents; the main unit's temperature coefficient cancels in VREF, so it only sets r_output
        // the Q2 units draw collector-substrate leakage that the Q1 side does not match, which adds to I_P
        leak = i_leak0 * pow(ratio, xii) * exp(-eais / vt * (1 - ratio));
        ptat = k_ptat * nf * (1 + tnf * delta) * vt * ln(8) / (n_r1 * r_unit) + leak;
        vbe = vg0 - (vg0 - vbe0) * ratio - (eta - 1) * vt * ln(ratio);
        ctat = vbe / (r2 * r_unit);
        ptat_centre = k_ptat * nf * vt_room * ln(8) / (n_r1 * r_unit);
        ctat_centre = vbe0 / (r2_centre * r_unit);

        // the pair's gate-source difference is V_BE3 - V_BE4, so I_EXP follows (I3 / I4) to the power nf / n_pair
        pair = (ptat / ctat) / (ptat_centre / ctat_centre);
        curvature = i_exp0 * ptat / ptat_centre * pow(abs(pair), nf / n_pair);

        // output through the core's output resistance
        v_open = on * r_out * r_unit * (ptat + ctat + curvature) * (1 + k_supply * (V(VDD, VSS) - vdd_nominal));
        r_output = r_out * r_unit * (1 + tc1_unit * delta + tc2_unit * delta * delta);
        // hot-end sink: a diode across the fixed units of R_out from its tap down to RT, which takes its current
        below = n_out - n_tap;
        v_tap = V(VREF, VSS) * below / r_out;
        sink = i_sink0 * pow(ratio, xis / nf) * exp(-ea / (nf * vt) * (1 - ratio))
            * exp(v_tap / (nf * (1 + tnf * delta) * vt));
        I(VREF, VSS) <+ (V(VREF, VSS) - v_open) / r_output + sink * below / r_out;

        // temperature output: the PTAT copy into R_PTAT carries I_P, leakage included. Its gain drifts because
        // the drop across R1 grows faster than NF(T) V_T ln 8 (about 1.5e-5 /K at tt), not because the copy does
        v_ptat = on * n_ptat * r_unit * (k_vptat * (1 + tc_vptat * delta) * nf * (1 + tnf * delta) * vt * ln(8)
            / (n_r1 * r_unit) + leak);
        r_ptat = n_ptat * r_unit * (1 + tc1_unit * delta + tc2_unit * delta * delta);
        // its own hot-end sink, a unit like the output's, across the units of R_PTAT below its tap
        below_ptat = n_ptat - n_ptap;
        sink_ptat = i_sink0 * pow(ratio, xis / nf) * exp(-ea / (nf * vt) * (1 - ratio))
            * exp(V(VPTAT, VSS) * below_ptat / n_ptat / (nf * (1 + tnf * delta) * vt));
        I(VPTAT, VSS) <+ (V(VPTAT, VSS) - v_ptat) / r_ptat + sink_ptat * below_ptat / n_ptat;

        // supply current
        I(VDD, VSS) <+ on * (idd0 * (1 + tc_idd * delta) + g_idd * (V(VDD, VSS) - vdd_nominal)) + (1 - on) * idd_pd;
    end
endmodule
