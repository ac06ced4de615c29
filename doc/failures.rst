Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that the design now carries. The figures come from the single-bench runs (`signoff sim signoff/ladref.toml BENCH --corner NAME`, schematic) made at the time, on the circuit as it then stood, unless an entry names another run.

CTAT loop unstable with two equal amplifiers
--------------------------------------------

With A2 sized like A1 the CTAT loop crossed unity at 161 kHz with a phase margin of -33 degrees at tt, and the start-up transient oscillated. R2 is 8.6 times R1, so the CTAT loop has that much more gain, and the pole of R2 with the 2500 um2 input pair at Z sat near 70 kHz. A2 now runs on a quarter of the tail current with a 200 um2 pair, which is allowed because its offset reaches VREF only 1.15 times, and both Miller capacitors went from 2.4 to 3.75 pF. The margins are now 64 to 71 degrees at tt and slow_cold and 57 degrees at fast_hot (core alone, VREG from a source).

Start-up transient stopped on the npn13G2 thermal node
------------------------------------------------------

The 10 us ramp stopped with 'timestep too small' at 2.8 us on a Q3 unit, with every npn13G2 still near zero current. The kit's VBIC card carries a self-heating network whose node stalls there. Every npn13G2 now has selft=0, which removes a temperature rise below 1 mK at 2 to 60 nA a unit, and the transient runs through in 14 s instead of 37 s.

Slow hand-over from the core start-up
-------------------------------------

The first start-up released its kick as soon as the master gate was pulled down, because its detector is a copy of that same gate. A1, whose tail and second-stage load are copies of the PTAT master, was then left starved at a fraction of I_P and needed about 70 us to drive gate_ptat up, so VREF reached 1 % only after 123 us at tt and 195 us at slow_cold (core alone, VREG ramped from a source). The release device now sinks three times the detector current instead of eight, so the kick stays partly on until I_P is about half way and A1 takes over, which gave 78 us at tt and 113 us at slow_cold.

VREG dip from the start-up kick
-------------------------------

With the whole circuit at slow_cold and 2.3 V, VREG fell 39 mV below its final value at 54 us, outside the 1 % window at 50 us. The kick, a 1/1 um NMOS, pulled the master gate nearly to ground when it re-engaged, every copy surged, and the pre-regulator holds only about 1 pF on VREG. The kick is now two series 0.3/10 um devices (about 1 uA), which keeps the VREG error after 50 us at 0.006 % and VREF within 1 % at 128 us.

Cold supply ramp stopped in the simulator
-----------------------------------------

The line bench at tt and -20 C stopped with 'timestep too small' at 7 us on an npn13G2 of the pre-regulator reference, with self-heating already off. A base node that floats during the ramp is the likely cause. The simulator options now carry rshunt=1e13, which leaks about 0.05 pA a node against 2 nA in the smallest branch, and the run completes in 32 s.

Operating point at 2.3 V took minutes
--------------------------------------

The PSRR bench at 2.3 V spent more than four minutes in gmin stepping before its operating point converged. The PSRR, trim and loop decks now give a starting guess (.nodeset) on VREG, VREF and the core's loop nodes, and still hold every operating point to the VREF and VREG windows. The 2.3 V point then takes 18 s.

Pre-regulator reference on an NMOS gate voltage
-----------------------------------------------

A VPRE built on a diode-connected NMOS moved 47 mV between ss and ff, which would have moved VREG by 95 mV and used the whole 1.90 to 2.10 V window. VPRE now rests on the V_BE of four npn13G2 units (about 7 mV across corners) plus a PTAT drop on rppd.

Pre-regulator bias sensitive to the supply
------------------------------------------

Composite self-cascodes in the PTAT source shielded their drains too weakly, so VPRE moved 12 to 21 mV between 2.3 and 3.6 V. Separate 2 um cascodes, biased by a 0.27 V drop on rhigh in each diode branch, brought the line sensitivity of VPRE below 0.1 mV. A cascode that left the 8-unit NMOS only 78 mV above its resistor was widened eight times for the same reason.

Pre-regulator rejection at 100 kHz
----------------------------------

The mirror and cascode gate lines of the bias source did not follow VDD at 100 kHz, so the copies injected ripple into the high-impedance VPRE node and VDD to VREG rejection was 15.6 dB. 1 pF from each gate line to VDD and 5 pF on VPRE raised the worst case to 23.7 dB.

Pre-regulator start-up
----------------------

With the start-up switch gate set only by leakage, a dead bias state lasted more than 1 ms at -20 C, and a later version that sensed the NMOS side released the switch before the gate-line capacitors had discharged, so the bias took 26 to 59 us to start. A diode and a chain of long PMOS now pull the switch gate up by DC current, and the switch pulls the PMOS mirror gate to VSS directly, so the bias starts in 3 to 6 us.

VREG decoupling against the pre-regulator loop
----------------------------------------------

With Miller compensation in the pre-regulator, capacitance on VREG lowers the phase margin instead of adding rejection (20 pF gave 35 degrees, 50 pF gave 22 degrees). VREG carries only 1 pF of its own, the 100 kHz rejection comes from a loop bandwidth of 1.2 to 2 MHz, and the total capacitance on VREG must stay below about 9 pF.

Offset of A1 from its mirror load
---------------------------------

The first mismatch run gave a VREF sigma of 16.6 mV against the 6 mV limit. A1 had a single 2/10 um NMOS on each side of its mirror load, and 20 um2 gives a threshold sigma near 1.6 mV which, referred to the weak-inversion input pair, was several times the pair's own 0.1 mV. Because the model stops at 10 um of length, the first fix was twelve 4/10 um NMOS in series a side (480 um2 at about 0.3 V overdrive), which gave 5.24 mV but could not be simulated at 3.6 V (see below). The load is now four 4/10 um NMOS in series a side on 1.8 MOhm of rhigh, whose 0.25 V drop divides the stack's transconductance by about three, and the mismatch bench gives 4.32 mV at tt (30 samples).

A1 input pair out of saturation at fast_hot
-------------------------------------------

With the stacked load the pair's drains sit about 0.3 V higher, and at fast_hot, where V_BE is lowest, the PMOS pair with its wells on its common source was left in triode. The wells are now on VREG, so the body effect lifts the common source and leaves the pair 0.37 V above the load.

CTAT loop margin with the stacked load
--------------------------------------

The twelve-device load added a pole near 40 kHz at the first stage output, and with the second stage as one 4/10 um NMOS the CTAT loop had a phase margin of -1.6 degrees at fast_hot. The second stage is now three 2/10 um NMOS in series (a small gate area for a high output pole), the Miller capacitor went from 3.75 to 7.5 pF and the nulling resistor from about 55 to 650 kOhm.

No operating point with twelve devices in series
------------------------------------------------

With the twelve-device load, the loop deck at tt and 3.6 V spent more than ten minutes in ngspice's operating point and then failed. Newton, gmin stepping, source stepping and the short transient each stopped on a singular matrix at a node inside a stack, at the nulling resistor or at an npn dummy. A .nodeset on every node from a settled start-up did not help, and neither did KLU, itl1, gminsteps, srcsteps, rshunt down to 1e11, pivtol, reltol=1e-3 or a 1 ms transient operating point (optran), which converged at 2.3 and 3.6 V and failed at 3.0 V. In the whole circuit at 3.6 V, stacks of four devices (same w/l) converged in seconds, while stacks of six and eight did not. The degenerated four-device load above replaced the stack, and its operating point converges by dynamic gmin stepping in about 8 s at 3.6 V.

Cold supply ramp stopped again with the degenerated load
--------------------------------------------------------

After the mirror load of core_amp changed, the main, line and startup benches at slow_cold stopped with 'timestep too small' at 8.1 us of the ramp on an npn13G2 of the pre-regulator reference, at the same instant whatever the largest step or itl4. The current tolerance was the default 1 pA, against 2 nA in the smallest branches. With abstol=1e-14 the ramp runs through at every corner, and the whole sign-off run takes about 4 minutes either way. The two options are both needed: with rshunt=1e13 taken out of a copy of commit 03496c7, the startup bench at slow_cold stopped again, at 9.0 us of the 10 us ramp to 3.6 V on the same npn13G2, while main and line at slow_cold ran through.

Line figure below the bench's resolution
----------------------------------------

The line bench printed 0 mV at most corners and 0.001 mV at one, because a measure in ngspice keeps seven digits, which is 1 uV at 1.2 V. The plateaus are now measured as microvolts from 1.2 V, and the bench resolves 0.1 uV. The output moves by 0.1 to 0.4 uV over 2.3 to 3.6 V at tt.

Supply ramp stopped at the crossings
------------------------------------

With the first cut's simulator options the main bench at ss, wcs, 3.6 V and -20 C stopped with 'timestep too small' at 9.04 us of the 10 us ramp, and the line bench at ff with wcs passives and npn13G2 at -20 C stopped at 6.94 us, each on xq1 of prereg_bias. At the stop that npn13G2 was in its working state (62 nA, base and collector at 0.676 V, every node with a DC path), and the device that ngspice names is only the first npn13G2 in its traversal: with xq4 listed first the stop named xq4, and with the core listed before the pre-regulator it named xq1_2_2 of core_npn and moved to 8.87 us. The core's nodes at the stop showed the cause. The ramp is quiet before the core start-up kick engages (VREG near 1.86 V at ss and -20 C), and the smallest branches move only about 2e-15 C in a microsecond, which is below ngspice's default charge tolerance of 1e-14 C, so the truncation error never limited the step and it grew to 0.46 us. The step that landed on the start-up failed its Newton iteration, and the cut-back steps never again met the npn13G2 convergence test, whose internal branch currents are held to abstol. Changing only abstol, rshunt or the pivot threshold moved the stop between cases and did not remove it, and the same happened with the default options once self-heating was turned back on. The earlier notes on the cold supply ramp put the stop down to a base node that floats during the ramp, but at the stop no node floats. The charge tolerance is now 1e-16 C. The four cases ran through with and without self-heating (schematic, main at ss, wcs, 3.6 V, -20 C; line at ff, wcs, -20 C; startup at slow_cold at 2.3 and 3.6 V), and so did 100 mismatch samples at tt, where the former options stopped in samples 15 and 36 near 5.5 us, at the pre-regulator bias start-up. On the extracted core (commit b84d0e2) the 100 samples ran through as well, with a sigma of 5.42 mV.

Metal2 area at the npn taps
---------------------------

The first drawing of core_npn failed DRC 576 times on M2.d (0.14 um2 of Metal2 against 0.144 um2), at the via stacks that take each unit's collector and base from Metal1 to its Metal3 column line. The Metal2 of each tap is now padded to 0.3 by 0.8 um.

Implant spacing between PMOS
----------------------------

The pmosHV PCells of core_trim and core_curv each carry their own pSD, and neighbouring devices left gaps below the pSD.b spacing (18 errors in core_trim, one in core_curv). One pSD shape now covers each PMOS row.

R1 link resistance
------------------

R1's eleven units are spread through the three rows of core_res so that all three ratios track gradients, which makes its links about 50 um long. With 0.36 um Metal2 tracks the extraction with wire resistance gave a ratio error of -0.36 % against the 0.1 % bound of the leaf's row. R1's tracks and risers are now 2 um wide, and the error is -0.012 to -0.013 % at every corner.

Operating points with the extracted self-heating
------------------------------------------------

signoff writes each extracted npn13G2 with nx alone, so the kit's self-heating came back on the 692 units of core_npn and core_curv. In the sign-off run on commit 5ab5826 every transient and ac row was met at every corner with it on, but two commands that start from an operating point did not finish. The loop measurement at fast_hot reported that the temperature limiting function had received NaN, and then spent more than 15 minutes in gmin stepping, source stepping and the transient fallback. Its starting guess held the nodes of core_npn at their 27 C value, 0.1 V above V_BE at 85 C, which drives the 576 units of Q2 about thirty times too hard in the first Newton steps. The loop measurement now moves those guesses by -1.7 mV/K to the corner's temperature, and the same operating point then converges by dynamic gmin stepping. The trim search at slow_cold still stalled in its sixth sweep for more than 9 minutes with self-heating on. The whole circuit therefore simulates core_npn and core_curv from signoff's extraction with selft=0 added by `layout/selft.py`, which their analog configurations sign off against the schematic and Magic's capacitance, and `signoff/selfheat.toml` keeps the supply ramps on the extraction with self-heating at every corner.

Curvature current short of its sizing
-------------------------------------

The first row of core_curv held the curvature current to the 15 to 40 nA at 27 C that the correction was sized for, scaled to each corner's temperature (9.5 to 66 nA). With the Q3 copy at one sixteenth of the PTAT master the leaf gave 13.2 nA at tt and 8.17 nA at slow_cold, on the schematic and the extraction alike, so the row missed at slow_cold. I_EXP grows as the Q3 current to the power 1.94, so the Q3 copy was widened from 1.25 to 1.4 um (0.14 of the master), which gives 16.5 nA at tt, 10.2 nA at slow_cold and 27.5 nA at fast_hot.

Curvature moved into the V_BE exponent
--------------------------------------

The first fit of the model left the exponent of the weak-inversion pair free beside eta. It matched the transistors within 0.04 mV, but it put the exponent near 3 and the curvature current at 27 C near 1 nA, against 10 to 27 nA in core_curv's own row. The temperature shape alone cannot tell the pair's exponent from eta, so the fit had moved the curvature into eta. The exponent is now NF over the pair's subthreshold slope factor, 1.31 from a sweep of the sg13_hv_nmos pair at 20 to 60 nA, and the fit returns a curvature current of 12.8 to 19.3 nA at 27 C with the same error.

Model and fit on different constants
------------------------------------

The compiled model and the fit's own equations first differed by 0.7 uV on the same parameters, because the fit used the 2019 values of k and q and OpenVAF's constants.vams the NIST 1998 ones. The fit now uses the values of constants.vams, and pytest holds the two within 0.1 uV on the comparison codes.

Slope target of zero rise
-------------------------

The trim search first aimed the rise from 27 to 85 C at zero. The curve that the curvature correction leaves sags between its ends, so a zero rise left the -20 C end highest, and at tt the trimmed TC was worse than at the centre codes (4.61 against 4.27 ppm/C on commit ee7f081). The target is now +0.19 mV, the rise that centres the fitted model's curve in its box. On the extracted core it picks the same codes as before at the three corners, and over the untrimmed spread in the trim map it lowers the worst trimmed TC by 1.0 to 1.5 ppm/C at each corner.

Trimmed output bent at the hot end of a skewed corner
-----------------------------------------------------

A run outside the project at sf MOS with wcs passives and npn13G2, at 2.3 V, found the trimmed output rising to 75 C and falling about 0.8 mV by 85 C. On the circuit of commit 9def794 the trim bench at that case (``signoff sim signoff/crossing_sf_wcs_hot.toml trim --corner sf_wcs_hot_low``) gave 11.94 ppm/C after trim, against 1.6 to 5.1 ppm/C at every other corner and crossing. An operating-point sweep of the same netlist at centre codes showed the cause: A1's mirror load, four 4/10 um devices in series a side, held the diode side of the load at 1.10 V, so the source-drain voltage of A1's input device on that side fell from 0.26 V at 27 C to 0.13 V at 85 C, about four V_T, and the pair left saturation. VREF at centre codes rose to 1.2103 V at 75 C and fell to 1.2096 V at 85 C. VREG falls from 2.040 to 1.977 V over -20 to 85 C at that case, but it does the same after the fix, so it is the pre-regulator's own drift and not the cause. The load is now two 8/10 um devices in series a side, the same gate area at four times the W/L, which lowers the diode side to 0.97 V and leaves the pair 0.26 V at 85 C; VREF at centre codes then rises steadily to 85 C. The case is now the row tc_trim_skew of ``signoff/crossing_sf_wcs_hot.toml``, and with the rest of the margins it trims to 5.38 ppm/C (release run of that configuration on commit 471cbc3).

The new load moved A1's systematic offset and its drift: at tt the untrimmed slope went from +11.7 to +16.1 ppm/C and the trimmed TC from 2.17 to 5.79 ppm/C (trim bench at tt on commits 9def794 and ca2247f), since the slope then fell between two slope codes.

Rejection dip near 50 kHz
-------------------------

At fast_hot and 2.3 V the supply rejection fell to 34.7 dB at 50 kHz and was 39.7 dB at 100 kHz (psrr bench on commit ca2247f), below the 45 dB that the design aims for. A1's input pair had its wells on VREG, so VREG ripple reached the pair of 2500 um2 devices a side through their body and junctions, and above the PTAT loop's crossing near 15 kHz the loop no longer held it off VREF. The pair's wells now sit on a low-pass from VREG (about 3.3 MOhm of rhigh and 2 pF, a pole near 25 kHz). That change alone lifted the dip to 46.9 dB at 45 kHz and the figure at 100 kHz to 53.9 dB, which locates the dip in the wells' path. With the longer nulling resistor and the larger mirror copies as well, the figure at 100 kHz is 57.1 dB and the curve stays above 50 dB from 1 kHz to 1 MHz (commit 7f2ee8d).

Output level and slope after the larger npn13G2 array
-----------------------------------------------------

The npn13G2 array carried 4.51 mV of the VREF sigma alone (make mismatch-groups on commit 5c3c8db), so Q1 and Q2 went from 64 and 512 units to 121 and 968. With R2 and R_out unchanged, VREF at centre codes fell from 1.2033 to 1.1841 V at tt, below the 1.190 V of its row, and the untrimmed slope from +15.8 to -36.0 ppm/C (trim bench at tt). At the same current Q1's V_BE is V_T ln(121/64) = 16.5 mV lower and falls 55 uV/K faster, and R_out / R2 is 1.16, which gives both shifts. R2 went from 90 to 92 units and R_out from 104 to 107, from the same two equations, which put VREF at centre codes on 1.2033 V and the slope on +2.2 ppm/C.

The lower I_C also raised the curvature current by a tenth, since I_EXP grows as the ratio of the Q3 and Q4 currents to the power 1.94, and the trimmed output bowed up at the hot end: the trimmed TC at tt was 6.72 ppm/C. The Q3 copy went from 1.4 to 1.33 um, which brings its current to the 70 nA that core_curv's own bench feeds and the curvature current at 27 C back to its former value, and the trimmed TC at tt to 5.47 ppm/C. The bow that is left comes from the faster fall of I_C at the hot end, which grows the curvature current by 3 % more from 27 to 85 C than before. The former 2.2 ppm/C at tt is not recovered: a slope step of about 0.6 mV of rise is coarse against this curve, and the smallest box of that curve at tt with a free slope is 4.0 ppm/C.

Start-up held by the CTAT loop's slew
-------------------------------------

At slow_cold and 2.3 V the output took 154.4 us from the start of the 10 us ramp to stay within 1 % (startup bench on commit acd92d3), against the project's 80 us. The intermediate figures of this entry and the next two come from the generated startup deck at slow_cold and 2.3 V, copied with the sizes changed and run with ngspice, and from the loops bench on copies of the circuit. A2 runs on a quarter of A1's tail, about 60 nA, and had the same 7.5 pF Miller capacitor, so gate_ctat rose 0.5 V at 5 to 8 mV/us. The capacitor holds almost no charge when the second stage first turns on, and it must reach OUT minus n1, 0.47 V at slow_cold, before Z reaches X. A2's capacitor alone was first cut to 1.9 pF with the former 1.5 MOhm nulling resistor, which gave a CTAT phase margin of 42 degrees at fast_hot, and to 1.9 pF with 3 MOhm, which gave 55 degrees. With 2.6 pF and 3 MOhm the margin was 65 degrees at fast_hot but 50 degrees at slow_cold, where rhigh is 40 % higher and the mid-band gain of the nulling resistor pushed the crossing to 215 kHz. A2 now has 2.6 pF on about 2.1 MOhm and a second stage of half the width, which raises n1 by about 0.1 V and leaves less charge to slew. A quarter width left A2's input pair in triode at fast_hot, with Z 28 mV above X and the output at 1.231 V. The loop bench gives a CTAT margin of 64.1 degrees at fast_hot and 81.5 to 83.6 degrees at tt and slow_cold.

Slow hand-over of the PTAT loop
-------------------------------

With A2 alone resized the start-up still took 141 us at slow_cold, because the PTAT side was not settled at 25 us as it appeared. X and Y were within 15 mV, but X - Y is the V_T ln 8 of the pair less the drop on R1, so 15 mV left I_P at about 67 % of its final value at 40 us. After core_start releases its kick, A1 must move gate_ptat by 0.2 to 0.3 V through its Miller capacitor on a linear error of a few mV, and the kick re-engaged from 25 to 45 us while it did. A1 now has 1.8 pF on about 3.3 MOhm, and the longer nulling resistor keeps its zero below the crossing, which moved from 15 to 69 kHz at fast_hot with a PTAT margin of 71.0 degrees (68.0 before). The faster loop costs supply rejection at 100 kHz, 50.1 dB at fast_hot and 2.3 V against 57.1 dB before, still above the 45 dB of the project's row. A weaker release device in core_start (2/10 um in place of 3/10 um), which should have held the kick until I_P was nearer its final value, held it at slow_cold for the whole run (st still 1.17 V at 150 us) and gave 287 us, so the release is unchanged.

A1's wells late after the ramp
------------------------------

With both amplifiers resized the start-up still took 104 to 108 us at slow_cold, with gate_ptat creeping up by 45 mV from 40 to 150 us. A1's wells sit on a 3.3 MOhm low-pass from VREG, and the gate-to-well capacitance of the 2500 um2 input devices adds several pF to its 2 pF, so the wells were still 1 V below VREG at 20 us and rose with a time constant near 45 us. That capacitance fed tens of nA into X and Y while they rose, and since Y sees R1 in series, the loop held I_P 5 to 8 % low until the wells arrived. A quarter of the resistor gave 75.5 us but would move the filter's pole, and with it the rejection near 50 kHz that the filter was added for. A PMOS switch now ties the wells to VREG while core_start's st is high, through an inverter in core_start, and the switch has no voltage across it once the core runs, so the filter is unchanged in operation. The startup bench gives 63.5 us at slow_cold and 2.3 V, 59.2 us at 3.6 V, and 29.0 to 42.0 us at tt and fast_hot.

Trimmed curve hooked up at the hot end after the larger array
--------------------------------------------------------------

With Q1 and Q2 at 121 and 968 units the trimmed curve at tt fell by about 0.7 mV from -20 to 60 C and rose 0.44 mV from 60 to 85 C, and its box after the best straight line (the bow) was 3.95 ppm/C (trim bench at tt on commit acd92d3, and a temperature sweep at centre codes of the same netlist outside the project). That sweep also read the current of each output copy. The curvature current grew smoothly, about 2.5 times from -20 to 85 C, but the PTAT copy's second difference turned from -17 to +87 ppm a 5 C step between 60 and 85 C. The npn13G2 card gives every unit a collector-substrate saturation current (ibcip, 0.76 fA at 27 C) that grows about 2000 times to 85 C. The 968 Q2 units draw it from YQ past their emitters and the 121 Q1 units draw an eighth of that from X, so the 847 unmatched units widen the V_BE difference and lift I_P by about 0.6 nA at 85 C. A behavioural current of the card's law for 847 units, placed on X in a copy outside the project, removed the hook and left a bow of 1.73 ppm/C, which fell to 0.51 ppm/C with the curvature current scaled by 0.8.

The retune tried four things, each at tt at centre codes unless stated (temperature sweeps of copies of the netlist outside the project):

1. The curvature level alone, with the Q3 copy at 0.8, 0.9, 1.0 and 1.1 um in place of 1.33 um, gave 1.83, 1.79, 2.15 and 2.59 ppm/C.
2. A flatter correction, with a PTAT copy of 1 to 4 um added to the Q4 current and the Q3 copy at 1.33 or 1.6 um, gave 1.71 ppm/C at best.
3. A leakage replica, the 136 ring dummies of core_npn on a node whose PMOS diode was copied 6.25 times into YQ, left ngspice with no operating point (gmin stepping, source stepping and the transient fallback all failed), since the mirror node carries femtoamps at 27 C. A behavioural replica on the same mirror failed the same way.
4. A hot-end sink: one diode-connected npn13G2 on a tap of R_out. Its current is the unit's saturation current times exp(V_tap/V_T), a few pA at 27 C and about 2 to 4 nA at 85 C, taken from the part of R_out below the tap. With the tap 74 units below VREF (near 0.38 V) the bow was 0.29 ppm/C at tt, 0.66 at slow_cold and 0.28 at fast_hot; with the tap at 73 and 75 units it was 1.47 and 1.23 ppm/C at tt, since one unit moves the sink's current 1.4 times.

The sink is now in core_curv and the tap in core_res. It tilted the untrimmed slope by about -11 ppm/C (from -5.6 to -17.3 ppm/C at tt), and R2 went from 92 to 93 units, which brought it back to +2.0 ppm/C at tt. The sink follows the npn13G2 saturation current, which the HBT corners move by 0.74 and 1.26 times while the card's collector-substrate current stays, and with its emitter on VSS the level code moved it too: the tap sits above the level segments, so a higher code raised the diode's voltage. The corners that trim to the lower code (slow_cold, 15) also have the lower saturation current, so both effects weakened the sink there and both strengthened it at fast_hot (code 20). The bow was 1.34 ppm/C at slow_cold (an under-corrected hook), 1.25 at fast_hot (an over-corrected one) and 0.19 at tt (trim bench at each corner on commit 41fdf97), and after the start-up retune, whose amplifiers moved the codes' outputs slightly, 1.39 at slow_cold against the 1.35 of its row (commit 09f8fc8).

The sink's emitter now goes to RT, the foot of R_out's fixed units above the level segments, and the tap moved up to 68 units below VREF so that the diode sees about the same voltage (the 39 units between the tap and RT). The diode's voltage is then VREF times those units over the whole string, which a higher level code lowers, so the code now offsets the HBT corners' spread. The bow is 0.70 ppm/C at tt, 0.66 at slow_cold and 0.91 at fast_hot, and the trimmed TC 0.96, 0.82 and 1.41 ppm/C (trim bench at each corner on the schematic of that change, with the extracted netlists of the leaves edited to match).

Model error with the hot-end sink
---------------------------------

The first model bench on the circuit with the sink gave a model error of 1.03 to 1.21 mV against the limit of 0.5 mV (model bench at the three corners on the working tree between commits acd92d3 and 41fdf97, before the model change), with a fit residual of 0.11 mV rms. The model had neither the leakage of the unmatched Q2 units nor the sink, and the sink's current depends on the level code through the tap, which the comparison codes 0 and 31 reach. The model and the fit now carry both, with the card's temperature laws: the leakage as a PTAT current that grows as the collector-substrate saturation current, and the sink as a diode on the tap whose current leaves through the part of R_out below it. The model error is then 0.041 to 0.066 mV and the fit residual 0.004 to 0.005 mV. The sink makes the output an implicit equation. The fit solved it by fixed-point passes, and four passes left 0.11 uV between the compiled model and the fit at level 31 and 85 C, where each pass removes only 94 % of the error, so the fit now makes ten. ngspice's default tolerances left 0.58 uV in the compiled model's own solution, so the decks that compare the two hold Newton tighter.

Temperature reading bent by the Q2 leakage
------------------------------------------

With R_PTAT alone, the largest error of the two-point conversion with the card's TNF was 0.286 C at tt (trim bench on the schematic, working tree after commit 84ecbdc), 0.296 C at slow_cold and 0.298 C at fast_hot (trim bench on the extracted core, commit 6cc1871). The limit is 0.5 C and the design target 0.2 C. The error was +0.28 C at -20 C and -0.14 C at 65 C. The PTAT copy into R_PTAT carries I_P, and with it the collector-substrate leakage of the 847 unmatched Q2 units, which lifts VPTAT by about 0.07 % at 85 C. The calibration at 85 C takes that lift into its gain, which tilts the reading everywhere below it. The rest, about 0.08 C at -20 C, is a drift of I_P about 1.5e-5 /K faster than NF(T) V_T ln 8, which the model's VPTAT fit also shows.

A diode-connected npn13G2 unit now hangs on a tap of R_PTAT, as the hot-end sink does on R_out. The tap's voltage is a fixed share of VPTAT, so exp(V/V_T) is nearly constant and the diode's current follows its saturation current, about as steeply as the leakage. With the tap 50, 55, 56, 57, 58, 60 and 70 units below VPTAT, the largest error at tt was 0.576, 0.076, 0.038, 0.070, 0.109, 0.167 and 0.269 C (temperature sweeps at centre codes of a copy of the schematic netlist outside the project, the 27 C point interpolated). At 56 units it was 0.025 C at slow_cold and 0.050 C at fast_hot in the same sweeps. The sink is in core_curv beside the first one, and the trim bench gives 0.038, 0.082 and 0.058 C at tt, slow_cold and fast_hot on the extracted core (the circuit of commit a7cbbe0).

Two planted faults' layout builds raced
---------------------------------------

With the fault ptat_rhigh added, the release run of ladref on commit b0fe22f ran its three planted faults side by side, and the build of slope_bit failed in the kit's PCell library with 'No such file or directory: /tmp/via_stack_code_pre.py'. The library writes a preprocessed module under that fixed name in the temporary folder, loads it and removes it, and the layout build of ptat_rhigh, in its own copy of the project, had removed it first. A failed build is no catch, so the run ended SIGNOFF FAIL. ``make layout`` now gives the layout script a temporary folder of its own under ``build/``. The same run took 720 s for the faults against 313 s for two before, because signoff splits the cores between the faults and each had two for its three corners. The whole circuit now runs on nine.

The PD pin shorted to its own buffer
------------------------------------

The first power-down netlist named the internal full-swing signal pd in ladref, whose port is PD. SPICE reads names without case, so the pin and pd_drive's output were one node, and the first pd_cycle runs drove every switch straight from the pin while pd_drive's output stage fought it. The internal signals are now pd_on and pd_onb.

Master gates below VSS on entry into power-down
-----------------------------------------------

With VREG pulled to VSS by a 2/1 um NMOS, VREG fell from 2.0 to 0.7 V in about 15 ns once PD rose, while GP and GC carry about 15 pF of PMOS gate to it. With the drivers off they followed VREG down and went 0.71, 0.77 and 0.61 V below VSS at tt, slow_cold and fast_hot (pd_cycle on the schematic, power-down branch before its first commit), on the drivers' n+ drains beside the npn13G2 array, although 2/0.45 um PMOS switches held them to VREG: no switch of that size carries 15 pF through 1.3 V in 15 ns. VREG's pull-down is now a 0.5/5 um NMOS, which takes VREG down in about 1.5 us, and the holds keep GP, GC and VCP on VREG all the way, so that they end near 0 V with it. GP then went 0.12, 0.14 and 0.08 V below VSS at the three corners.

Pass device's Miller node outside the rails
-------------------------------------------

With the Miller capacitor between the pass device's gate and its node m, and the 130 kOhm nulling resistor from m to VREG, power-down left the capacitor charged to VDD (gate on VDD, VREG at 0 V), while it holds about 0.3 V in operation. On wake the gate first falls about 0.7 V before the pass device conducts, and carried m 0.39 V below VSS at tt and 0.38 V at fast_hot. On entry the gate's 1/0.45 um pull-up lifted the gate 0.77 V at once at slow_cold, and m went 0.41 V above VDD (pd_cycle on the schematic, power-down branch before its first commit). A 0.3/5 um pull-up, which lifts the gate over about a microsecond, removed the excursion on entry but not the one on wake. The resistor now sits on the gate side and the capacitor on VREG's side, which is the same series branch for the loop: m rests at the gate's VDD in power-down and lies between the gate and VREG on each edge. The pre-regulator's phase margin at tt was 98.6 and 99.0 degrees at 2.3 and 3.6 V with it (loop bench on the schematic, power-down branch).

VREG overshoot on wake
----------------------

With that change m stayed within 0.12 V of the rails at tt and slow_cold, but rose 0.38 V above VDD at fast_hot on wake, where VREG overshot to 2.75 V against its final 1.98 V. On wake the bias start-up has no supply edge: y rises only through the pull-up chain, and xsw, a 1/1 um NMOS, stays on until VBN turns xsn on. Meanwhile it held the mirror gate vbp at 0.12 V, every copy ran far above its current, VPRE rose at up to 1.3 V/us (at tt) and the OTA drove the pass device hard. xsw is now 0.3/4 um. VREG then overshoots by at most 0.17 V, m stays within 0.13 V of the rails, and the largest excursion is 0.18, 0.19 and 0.15 V at tt, slow_cold and fast_hot, on ie in core_curv (pd_cycle on the schematic, power-down branch). The start-up after a 10 us ramp at slow_cold and 2.3 V took 65.7 us in place of 63.8 us on the schematic (startup bench, the same branch).

CI over its 30 minutes
----------------------

With power-down in, ``.ci/run`` in a fresh clone took 28 min 35 s on commit 2e64ac2 and 30 min 8 s on commit 5d859e3, which changed only documents and comments: the machine's own spread is about 1.5 minutes, and the power-down configuration added about 20 minutes of single-core simulation. The mismatch row now takes the operating point (``benches/mismatch_op.sp``), held to the working state, in place of a transient start-up a sample. On the 30 samples of the release run of commit 0b9f1cf it gives every VREF and VPTAT of the transient deck to the printed digits, in 66 s on seven cores in place of about 55 s a sample. The psrr deck uses KLU, and every configuration starts at once so that the short ones no longer run last. A fresh clone of commit b2f9c79 then took 24 min 51 s.

CI over its 30 minutes again, and time-outs near the runs
---------------------------------------------------------

On one 8-core machine ``.ci/run`` in a fresh clone of commit ef2d3a8, whose circuits and benches are those of b2f9c79 (24 min 51 s in an earlier session), took 42 min 9 s and 313 CPU minutes, and passed only because the trim command of crossing_passives_hot and crossing_sf_wcs_hot ended after 2314 and 2316 s, inside its 40 minutes. The configurations ask for more cores than the machine has, so the crossings' trims at nice 10 wait behind the whole circuit's nine cores, and machines of this kind differ by up to two in speed. Every bench whose longest run there was over ten minutes now has a time-out of three times that run. The next clean clone, of commit cd287dc on the same machine, took 33 min 58 s and 252 CPU minutes and passed, still over the 30 minutes; shortening the runs is the plan's CI step, not yet done.
