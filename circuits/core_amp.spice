.subckt core_amp VREG VSS INP INN OUT GP STB wtail=2.5u wpair=250u fingers=25 wmiller=70u lnull=500u wstage=2u
* tail and second-stage load, copies of the ptat master
xtail ts GP VREG VREG sg13_hv_pmos w={wtail} l=10u ; 0.25 uA at 2.5u, a quarter of the master's w/l
xload OUT GP VREG VREG sg13_hv_pmos w=2.5u l=10u ; 0.25 uA into the second stage

* input pair, wells on VREG through a low-pass: the body effect lifts ts and leaves the pair 0.37 V above
* the load stack at fast_hot, where V_BE is lowest
xin1 n1 INP ts well sg13_hv_pmos w={wpair} l=10u ng={fingers} ; 2500 um2 a side gives a 0.1 mV offset sigma, weak inversion
xin2 n2 INN ts well sg13_hv_pmos w={wpair} l=10u ng={fingers}

* well filter
* with the wells straight on VREG, the drain junctions of the pair coupled supply ripple into n1 above the
* mirror's pole, and the PTAT loop passed it to VREF (the rejection dip near 50 kHz)
xrwell VREG well VSS rhigh w=0.5u l=1100u ; about 3.3 MOhm, only junction leakage flows
xcwell well VSS cap_cmim w=36u l=36u ; 2 pF, and the pair's own gate-to-well capacitance adds several pF

* well precharge while core_start kicks
* the filter alone left A1's wells 1 V below VREG at the end of the ramp, and as they rose over about 100 us
* the pair's gate-to-well capacitance fed tens of nA into X and Y, which held I_P 5 to 8 % low at slow_cold.
* STB is low only while the kick is on, so the switch is off with no voltage across it once the core runs
xwsw well STB VREG VREG sg13_hv_pmos w=1u l=1u

* mirror load, two 8/10 um in series a side on 1.8 MOhm of rhigh
* the 0.25 V drop divides the stack's gm by three, so the load adds about 0.06 mV of offset referred to the
* pair. twelve devices in series matched as well but left ngspice with no operating point at 3.6 V.
* four 4/10 um a side, the same gate area, sat 0.13 V higher and left the pair of A1 on the edge of triode at
* sf, wcs and 85 C, where the trimmed output fell 0.8 mV in its last 10 C.
* output on the INP side so that OUT follows INP
xmir2_1 n2 n2 mir2__1 VSS sg13_hv_nmos w=8u l=10u
xmir2_2 mir2__1 n2 deg2 VSS sg13_hv_nmos w=8u l=10u
xdeg2_1 deg2 deg2__1 VSS rhigh w=1u l=330u ; four segments of about 450 kOhm
xdeg2_2 deg2__1 deg2__2 VSS rhigh w=1u l=330u
xdeg2_3 deg2__2 deg2__3 VSS rhigh w=1u l=330u
xdeg2_4 deg2__3 VSS VSS rhigh w=1u l=330u
xmir1_1 n1 n2 mir1__1 VSS sg13_hv_nmos w=8u l=10u
xmir1_2 mir1__1 n2 deg1 VSS sg13_hv_nmos w=8u l=10u
xdeg1_1 deg1 deg1__1 VSS rhigh w=1u l=330u
xdeg1_2 deg1__1 deg1__2 VSS rhigh w=1u l=330u
xdeg1_3 deg1__2 deg1__3 VSS rhigh w=1u l=330u
xdeg1_4 deg1__3 VSS VSS rhigh w=1u l=330u

* second stage, small gate area to keep its output pole high
* its offset, and its gate sitting 0.18 V below the load's, are divided by the first stage's gain
* n1 sits one V_GS of this stack below OUT's final value minus the Miller capacitor's final voltage, and at
* start-up the capacitor holds nearly nothing, so a narrower stack leaves less charge for the tail to slew
xcs_1 OUT n1 cs_1 VSS sg13_hv_nmos w={wstage} l=10u
xcs_2 cs_1 n1 cs_2 VSS sg13_hv_nmos w={wstage} l=10u
xcs_3 cs_2 n1 VSS VSS sg13_hv_nmos w={wstage} l=10u

* miller compensation, nulling resistor well above 1/gm of the second stage
* its left-half-plane zero sits near the ptat crossing and offsets the pole of the master on GP, which the
* larger copies of core_mirror moved down
xcc OUT nz cap_cmim w={wmiller} l={wmiller} ; 7.5 pF at 70u
xrz nz n1 VSS rhigh w=0.5u l={lnull} ; about 1.5 MOhm at 500u
.ends core_amp
