Design review
=============

The plan was reviewed before any circuit was written, by reading and by arithmetic from the kit's model cards, and a second review of the plan followed. The table keeps each case that held, with the fix that the design carries and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - PTAT and CTAT shares taken from textbook values put the untrimmed slope near +430 ppm/C, outside the slope trim range, and VREF at centre codes 26 mV high at fast_hot.
     - serious
     - The split comes from the simulated V_BE of npn13G2 (PTAT near 0.55 V, CTAT near 0.64 V at 27 C), and R2 is set so that slope code 8 sits on the simulated tt slope.
     - trim bench (tc_trim, vref_trim, slope_centre_ppm) and main bench (vref_centre) at every corner
   * - Copy gates driven from the NMOS output stage of a Miller amplifier stay still against VSS, so VREG ripple above the loop bandwidth reaches VREF with gain (PSRR near 5 to 9 dB at 100 kHz).
     - serious
     - Each amplifier drives an NMOS into a diode-connected PMOS master on VREG, and every copy takes its gate from a master.
     - psrr bench at 2.3 and 3.6 V at every corner; loops bench (pm_ptat, pm_ctat)
   * - At VDD 2.3 V with VREG at the top of its window the pass device runs out of drop, VREG follows VDD and line regulation and PSRR at 1 kHz fail.
     - serious
     - The pass device is sized for 0.10 V at 20 uA at every corner and temperature, and VREG is held to 1.90 to 2.10 V.
     - psrr and loops benches at 2.3 V; line bench at -20 and 85 C; crossings run outside CI
   * - Trim pins tied to VDD at 3.6 V put 3.6 V on the gates of VREG-domain inverters, above the 3.3 V rating, and no simulation reports it.
     - serious
     - Each pin enters core_trim through an NMOS with its gate on VREG and a PMOS keeper on VREG, so no gate sees more than VREG.
     - startup bench, row trim_gate (largest core_trim gate voltage above VREG, at most 0.1 V)
   * - A sigma from 30 samples is uncertain by about 13 %, so a design at 5.1 mV fails one draw in fourteen.
     - minor
     - The sigma budget is held at 4.9 mV or less.
     - mismatch bench, 30 fixed seeds at tt (4.32 mV in the sign-off run of 2026-12-25 on commit ee7f081)
   * - The CPU estimate counted 432 npn units where the drawn array has about 700 with dummies.
     - minor
     - Estimate corrected; the trim and loop commands keep their work in as few ngspice processes as possible.
     - CI wall time in the README
   * - A core that falls back to its zero-current state after a fast supply edge gives a settling error near 0 %, so the startup row passes while the reference never starts.
     - serious
     - The startup bench requires the final VREF and VREG to lie in their windows, fails otherwise, and reports the largest error from 200 us to the end of the run.
     - startup bench, rows startup, startup_vreg and startup_final at 2.3 and 3.6 V at every corner

Review of the core layout plan
------------------------------

The plan for the drawn core and the crossings was reviewed by reading it against the specification, the sign-off manual and the first cut, and the crossings were run before any leaf was drawn.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The supply ramp at ss with wcs passives and npn13G2, 3.6 V and -20 C (main bench), at ff with wcs passives and npn13G2 at -20 C (line bench) and in some mismatch samples at tt stopped with 'timestep too small' on an npn13G2 of the pre-regulator reference. The first cut's options hid it at the three locked corners only.
     - serious
     - The npn13G2 named was only the first in ngspice's traversal. The charge tolerance, far above what the nA branches move in a step, let the step grow across a start-up, and the cut-back steps never met the npn13G2 convergence test. The charge tolerance is now 1e-16 C.
     - configurations crossing_cold_high (vref_centre) and crossing_fast_wcs_cold (line_reg) in CI; the crossings run; 100 mismatch samples at tt, listed as too long for CI
   * - signoff writes each extracted npn13G2 with nx alone, so the kit's self-heating returns on the 692 units of core_npn and core_curv, and the first cut's start-up had stalled on that thermal node.
     - serious
     - The ramp benches were run at slow_cold with self-heating on in a copy of the schematic and ran through once the charge tolerance was set. The sign-off simulates the extraction with self-heating on.
     - every bench of the whole circuit on the extracted core at every corner
   * - The planned layout fault joined a dummy npn13G2 emitter to Q2's emitter. A dummy has every terminal on VSS and Q2's emitter is on VSS, so no net changes and LVS still matches, and a fault in a configuration of kind models can't name lvs.
     - serious
     - The fault wires a dummy's emitter to YQ, the collector and base of Q2, and its entry is in core_npn's analog configuration with a build that redraws the layout.
     - the dummy_emitter fault of core_npn, caught by lvs
   * - Crossings that moved the npn13G2 corner with the passives missed the widest V_BE spread. ff with bcs npn13G2 and wcs resistors at 85 C gives the lowest V_BE at the least current, and ss with wcs npn13G2 and bcs resistors at 2.3 V is the tightest headroom of A1's input.
     - serious
     - In the two crossings of passives against transistors the npn13G2 moves with the MOS.
     - the crossings run (passives_cold, passives_hot)
   * - The PTAT loop had 49.4 degrees of phase margin at fast_hot and 2.3 V, 4.4 above the limit, before the wiring capacitance of X, Y and YQ was extracted.
     - minor
     - The loop is judged on the extracted core, whose wiring of X and YQ is added to the estimated loads of the nets between leaves.
     - loops bench (pm_ptat) on the extracted core at every corner and supply

Review of the model and trim plan
---------------------------------

The plan for the model, its fault, the trim target and the noise bench was reviewed by reading it against the drawn core and the sign-off manual, and the cases below were found while building them.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A slope-bit fault planted in the schematic generator alone rewrites circuits/core_trim.spice, but every bench simulates core_trim's extraction from the drawn cell, so the fault never reaches the simulated netlist and no row can catch it.
     - serious
     - The fault's build reruns both the generator and the layout script, which takes its segments and their switch bits from the same table.
     - the slope_bit fault of ladref, caught by model_err at every corner (7.2 mV against 0.5)
   * - The codes of the fit (slope 0, 8 and 15) are the same whether or not a segment follows its own bit, so a model fitted and compared on them would pass a wrong segment weight.
     - serious
     - The comparison runs on level 21 with slope 5 and level 10 with slope 10, so that every level and slope bit is 1 in one of them and 0 in the other, and the model holds the weights binary.
     - model bench; pytest checks that every bit is exercised both ways on codes the fit does not use
   * - A slope target of zero rise from 27 to 85 C leaves the cold end of the sagging curve 0.35 mV above 27 C at tt, which set the box alone and made the trimmed TC worse than at the centre codes (4.61 against 4.27 ppm/C on commit ee7f081).
     - minor
     - The target is the rise that centres the model's curve in its box, +0.19 mV.
     - trim bench at every corner; make trim-map over the untrimmed spread
   * - With the pair's exponent free, the fit moved the curvature into eta and reported a curvature current near 1 nA, so the model met its row with parameters that misdescribe the circuit.
     - minor
     - The exponent is NF over the pair's subthreshold slope factor, held fixed.
     - model bench (the fitted curvature current is printed); core_curv's own row
   * - A fault aimed at a row that is still in the pending list ends open rather than failed, so it would not count as caught.
     - minor
     - model_err left the pending list once it was met at every corner, before the fault was judged.
     - faults check of the ladref configuration
   * - .noise is refused under KLU, and a run that fell back to it would give no figure.
     - minor
     - The noise decks select the sparse solver before the analysis.
     - noise and noise_resistors benches

Review of the margins plan
--------------------------

The plan beyond the specification was reviewed by reading and arithmetic against the specification, the plan, the built circuits and the sign-off manual, and a run outside the project at skewed MOS corners added one more case (22). Findings 16 to 18 of that review belong to the temperature output and to power-down, and are taken up in their own reviews below. The cases below are those of the margins, with the run that covers each, and one case met on a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Margin targets together: 20 uV rms of noise from 0.1 to 10 Hz would need copies about 3.8 times wider and longer, about 8.5 pF more on GP and Miller capacitors near 100 pF each to keep 55 degrees, about 0.27 mm2 before the rest of the macro.
     - serious
     - The noise target is 30 uV rms, sized together with the sigma and the phase margin: the masters and copies of core_mirror went from two stacks of two to three stacks of three 10/10 um devices (2.25 times the gate area at the same W/L), with A1's wells on a low-pass and a longer nulling resistor for the phase margin; the datasheet gives the RC filtering at VREF.
     - noise bench at tt (noise_01_10, 27.8 uV rms against 30); loops bench at every corner and supply (pm_ptat_design, worst 68.0 deg against 55), both in the release run of ladref on commit 471cbc3. The macro's area is judged once the whole macro is drawn; the four drawn leaves now take 131578 um2 (0.13 mm2).
   * - vref_sigma_design at 4.5 mV on 30 samples: the npn13G2 term and A1 alone give 4.2 mV by the plan's budget, so a 30-sample figure would exceed 4.5 mV about four times in ten, and 9 mV2 of the measured 5.42 mV sat on no block.
     - serious
     - The excess was located first with one group of devices varied at a time: the npn13G2 array alone held 4.51 mV, above the plan's estimate. Q1 and Q2 went from 64 and 512 to 121 and 968 units. 4.5 mV is judged over 100 samples on the make target, and CI holds 5.1 mV on 30.
     - make mismatch-groups on commits 5c3c8db and 90fcb8d (the datasheet's table); make mismatch-100 (4.02 mV, and 4.30 mV on commit 2e64ac2 after power-down); vref_sigma_design in the release run of ladref on commit 471cbc3 (3.70 mV against 5.1)
   * - CI time: a whole-circuit start-up transient costs about 52 CPU s, so nine more configurations run one after another would take CI near 34 minutes.
     - minor
     - The Makefile runs the configurations side by side (four configurations at a time, the whole circuit first and on up to eight cores), prints each report whole when its run ends, and a FAIL or ERROR stops make test. That alone still took 33 min 48 s on a fresh clone of commit 9ccfd69, with the whole circuit's model bench and its slope_bit fault at the end of the run, so the other configurations now run at a lower priority with the longest first, the whole circuit's transient decks and its trim and model sessions use ngspice's KLU solver, and the model bench fits the temperature shape at 15 C steps, with the same verdicts.
     - .ci/run in a fresh clone of commit 749cf25: 25 min 20 s of wall time on 8 cores, every configuration SIGNOFF PASS (README)
   * - A skewed MOS corner with the passives at one edge, at 2.3 V: the trimmed output rises to 75 C and falls about 0.8 mV by 85 C, so the two-point trim leaves about 12 ppm/C against 1.6 to 2.6 ppm/C elsewhere. The locked corners move NMOS and PMOS together and never reach it.
     - serious
     - sf and fs MOS joined the crossings. A1's input device on the diode side of its mirror load fell to about four V_T of source-drain voltage at 85 C; the load is now two 8/10 um devices a side in place of four 4/10 um, which leaves the pair 0.26 V there.
     - make crossings with the eight skewed cases (the crossings document); tc_trim_skew of the configuration crossing_sf_wcs_hot in CI (5.38 ppm/C against 8 in the release run of ladref on commit 471cbc3)
   * - The README's main job stopped on a fresh clone with "spice.osdi: there is no file build/model/ladref.osdi", because the configurations load the model and only make model built it.
     - minor
     - Every make target that runs signoff on a configuration that loads the model builds the model first.
     - make main in a fresh clone of commit 9ccfd69 with an empty HOME: it drew and extracted the core leaves, built the model and printed VREF 1.2024 V at tt in 1 min 50 s

Review of the retune
--------------------

The plan's section on the retune of the temperature curve and start-up was reviewed by reading and arithmetic against the built circuit, the trim map and the sign-off manual. The table keeps each case with the run that covers it. The simulated decomposition of the output showed that the hot-end hook of the first case came from the collector-substrate leakage of the unmatched Q2 units rather than from the curvature current, and the fix follows that cause.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Trimmed TC at every corner after the margins: 5.35 to 6.20 ppm/C, with the trimmed curve hooking up about 0.45 mV from 60 to 85 C at tt and a bow of 4.0 ppm/C. The slope target of +0.19 mV came from the model of an earlier circuit.
     - serious
     - The hook is the collector-substrate saturation current of the 847 Q2 units that the Q1 side does not match, which lifts I_P by about 0.6 nA at 85 C. A diode-connected npn13G2 across the 39 fixed units of R_out above RT draws a current that grows in the same way and takes it back out of VREF; R2 went to 93 units to re-centre the slope. The model carries the leakage and the sink, and the slope target (-0.05 mV) comes from the model of this circuit.
     - tc_bow_typ, tc_bow_design and tc_trim_design at every corner, in the release run of ladref on commit 1d7baa7 (the README gives the figures); make trim-map on commit b97c568; make trim-mismatch on commit 1d7baa7
   * - Start-up at slow_cold and 2.3 V took 154 us to 1 %, because A2 slewed gate_ctat at 5 to 8 mV/us into the same 7.5 pF as A1 on a quarter of its tail current.
     - serious
     - A2 has 2.6 pF on about 2.1 MOhm and a half-width second stage. The simulation also showed that the PTAT side was not settled at 25 us: A1 now has 1.8 pF on about 3.3 MOhm, and its wells, whose filter and gate-to-well capacitance lagged VREG by about 45 us, are held to VREG by a switch while core_start's kick is on. Both loops keep at least 55 degrees.
     - startup_time_design at every corner and supply, startup_ramp_1ms, startup_dip, pm_ptat_design and pm_ctat_design in the release run of ladref on commit 1d7baa7
   * - ``.ci/run`` installed with pip into whatever Python came first on the PATH, and a distribution's Python refuses that.
     - minor
     - The Makefile makes a virtual environment under ``build/`` and runs every Python step in it, with the environment first on the PATH for the command benches that signoff starts.
     - ``.ci/run`` in a fresh clone with only /usr/local/bin, /usr/bin and /bin on the PATH and an empty HOME (README)
   * - The README and the datasheet read as a history of the design, with figures of superseded circuits beside the present ones.
     - minor
     - One column of results from the release run, each figure with its run; the history is in the design failures.
     - reading the README and the datasheet
   * - With a slope step near 8.5 ppm/C the trim can leave up to half a step of slope, and a bow of 2.0 ppm/C then gives a box near 4.84 ppm/C, over the 4.5 ppm/C that the trimmed TC is held to. A 3 % change of the curvature current moves the untrimmed slope by about 4 ppm/C, so the retune moves every corner by up to half a step.
     - serious
     - The bow carries the target: at most 1.35 ppm/C at every corner and 1.0 ppm/C at tt, from the same trimmed sweep.
     - tc_bow_design, tc_bow_typ and tc_trim_design at every corner in the release run of ladref on commit 1d7baa7

Review of the temperature output
--------------------------------

The plan's section on the temperature output was reviewed by reading and arithmetic against the built circuit and the kit's npn13G2 card. The table keeps each case with the run that covers it. The second case was found by simulation of the first cut, not by the review.

The rest of the section held on the built circuit: VPTAT's range and headroom (0.6006 V at 27 C at every corner), ptat_line (at most 0.00014 C), the new copy's load on the master gate (pm_ptat 67.2 degrees at worst against 71.0 before) and the supply current (13.31 uA at tt against 12.31 before), all from the release run of ladref on commit d073c30.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The npn13G2 card's TNF of 1.5e-4 /K bends VPTAT = (N_PTAT / N_R1) NF(T) V_T ln 8 by 1.5e-4 (T - T1)(T - T2) against a straight line through the calibration points at 27 and 85 C, which is about 0.7 C at -20 C, over the 0.5 C of ptat_err. A one-point conversion is about 3 C out at 85 C.
     - serious
     - The datasheet's conversion carries the card's TNF as a fixed second-order term with the two calibration points, and ptat_err is judged with it. The straight line and the one-point conversion are stretch figures. ``model/ptat.py`` holds the conversion, with its own tests.
     - ptat_err and ptat_err_design, and the stretch rows ptat_err_linear and ptat_err_1pt, from the trim bench's sweep at every corner in the release run of ladref on commit d073c30, and again in that of commit 0b9f1cf (the README gives its figures)
   * - With the TNF term the error was still 0.29 to 0.30 C at every corner, over the 0.2 C design target. The PTAT copy carries the collector-substrate leakage of the unmatched Q2 units, which lifts VPTAT by about 0.07 % at 85 C, and I_P drifts about 1.5e-5 /K faster than NF(T) V_T ln 8.
     - serious
     - A diode-connected npn13G2 unit on a tap of R_PTAT 56 units below VPTAT takes a current that grows like the leakage past the 64 units below it. The model carries the drift (tc_vptat) and the sink.
     - ptat_err_design at every corner and model_ptat_err in the release run of ladref on commit d073c30
   * - R_PTAT built from another resistor than R1's unit would leave its temperature coefficient in VPTAT, and no row of VREF would notice.
     - serious
     - R_PTAT is a string of the main rppd unit in core_res's table, drawn interleaved with R1 inside the same dummies, and core_res's own row checks R_PTAT/R1 against 120/11. The planted fault ptat_rhigh builds it from rhigh in the table, rebuilt into netlist and layout, and ptat_err must catch it.
     - res_ratio in the release run of core_res on commit b0fe22f, and the fault ptat_rhigh in the release run of ladref on commit d073c30

Review of power-down
--------------------

The plan's section on power-down and the review's findings on it were taken up when PD was built. The table keeps each case with the row or run that covers it. Figures are from the release runs of commit 0b9f1cf (``signoff run --release`` of ``signoff/power_down.toml`` and of ``signoff/ladref.toml``). The second, fourth and fifth cases were found by simulation of the first cut, not by the review; the design failures give their attempts.

.. list-table::
   :header-rows: 1
   :widths: 34 9 33 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Finding 17, revisited: in power-down the pull-downs driven from the VDD domain, the pass device (gate on VDD, drain on VREG at 0 V) and the trim inputs' clamps (gate on VREG at 0 V, pin on VDD) put up to 3.6 V across sg13_hv oxide.
     - serious
     - No oxide sees more than VDD: every coupled node is held within 0.3 V of the rails, and the datasheet lists the devices that hold VDD across their oxide for the whole of power-down. The kit characterises its own IO cells, built from the same devices, at an IO supply of 3.6 V.
     - pd_excursion (at most 0.18 V) and pd_ramp_excursion (at most 0.12 V) at every corner, each at its supply
   * - Finding 18: a supply ramp with PD held high lifts prereg_bias's y through xcy, turns xsw on and starts the bias against the power-down pulls.
     - serious
     - y has its own pull-down, driven by PD. The planted fault pd_ydown leaves it out.
     - pd_ramp_idd (0.028 to 1.23 nA) at every corner; the fault pd_ydown, caught by pd_ramp_idd
   * - Finding 28: with xsn off in power-down, a pull-down on y alone would carry the pull-up chain's 20 to 270 nA.
     - serious
     - A series PMOS, off in power-down, opens the chain at its top, so y's pull-down only holds what xcy couples in. The leakage is judged at fast_hot and 3.6 V on the devices on VDD.
     - idd_pd (at most 1.23 nA, fast_hot) and pd_ramp_idd at every corner
   * - Finding 29: VREG collapses once the pass device is off, and GP, GC, VCP and ie, coupled to it, are carried below VSS onto n+ drains beside the npn13G2 array. A fast pull-down on VREG (2/1 um) took GP 0.71 to 0.77 V below VSS even with holds to VREG.
     - serious
     - PMOS holds in core_mirror keep GP, GC and VCP on VREG, and VREG's pull-down (0.5/5 um) lets it fall in about 1.5 us, slowly enough for them to follow.
     - pd_excursion at every corner
   * - The pass device's Miller capacitor holds VDD in power-down against about 0.3 V in operation, so the gate's first fall on wake carried its Miller node 0.39 V below VSS, and a fast gate pull-up on entry carried it 0.41 V above VDD.
     - serious
     - The nulling resistor sits on the gate side and the capacitor on VREG's side, and the gate's pull-up is weak. The loop sees the same series branch.
     - pd_excursion at every corner; pm_prereg (92.98 degrees at worst)
   * - Wake without a supply edge: the bias starts only from the chain, and with a 1/1 um xsw the kick held vbp near VSS until xsn turned on, so VPRE rose fast and VREG overshot by up to 0.8 V at fast_hot.
     - serious
     - xsw is 0.3/4 um, and VPRE's capacitor is emptied in power-down, so VPRE and VREG rise again from 0 V on each wake. core_start kicks the PTAT loop as VREG rises, as on a supply ramp.
     - pd_wake (at most 49.5 us), pd_pulse_wake (at most 43.4 us) and pd_ramp_wake (at most 74.4 us, slow_cold) at every corner; startup_time_design (at most 65.8 us) in ladref
   * - A short PD pulse could leave core_start disarmed or a loop in its zero-current state.
     - serious
     - A 2 us pulse takes VREG to VSS as a long power-down does, so the wake after it starts from the same state.
     - pd_pulse_wake at every corner, and the deck's check that VREF after each wake is within 0.1 % of VREF before power-down
   * - Finding 30: the power-down rows add whole-circuit transients to CI, which had 1 min 22 s to spare.
     - minor
     - The rows run in a configuration of their own with two decks a corner, each at its supply, and it starts with the longest runs. The loop bench's eight operating points and six ac sweeps now use KLU, which took 129 s in place of 199 s at tt. A clean-clone run then took 30 min 8 s, and the mismatch row moved to the operating point deck, which gives the transient's 30 samples to the printed digits in about a quarter of the time, and the psrr deck to KLU.
     - CI wall time in the README
   * - Finding 31: a row written as "at most 0.3 uA more than today" for the current with PD low would move with VPTAT's current.
     - minor
     - idd_pd_off is a fixed number: 13.31 uA, the release figure with VPTAT (ladref on commit d073c30), plus 0.3 uA.
     - idd_pd_off (13.31 uA at tt)
