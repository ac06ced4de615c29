.subckt core VREG VSS VREF VPTAT PDB TRIM_LEVEL4 TRIM_LEVEL3 TRIM_LEVEL2 TRIM_LEVEL1 TRIM_LEVEL0 TRIM_SLOPE3 TRIM_SLOPE2 TRIM_SLOPE1 TRIM_SLOPE0
* PDB, low in power-down, comes from pd_drive on VDD; only core_mirror's holds take it. with VREG at VSS in
* power-down the core has no voltage across it, and VREF and VPTAT fall to VSS through R_out and R_PTAT
xnpn VSS X YQ core_npn
xres VSS Y YQ Z ZT VREF VPTAT RT RTAP PTAP core_res
xtrim VREG VSS ZT RT TRIM_LEVEL4 TRIM_LEVEL3 TRIM_LEVEL2 TRIM_LEVEL1 TRIM_LEVEL0 TRIM_SLOPE3 TRIM_SLOPE2 TRIM_SLOPE1 TRIM_SLOPE0 core_trim
* 1.8 pF takes over from core_start's kick about four times faster than 7.5 pF, and the longer nulling
* resistor (about 3.3 MOhm) keeps its zero below the crossing, which moved up to about 70 kHz at fast_hot
xa1 VREG VSS X Y gate_ptat GP stb core_amp wmiller=35u lnull=1100u
* r2 is 8.6 times r1, so the ctat loop runs on a quarter of the tail and a small pair to stay below the gc pole
* its own compensation for that tail: 2.6 pF on about 2.1 MOhm, since 7.5 pF slewed gate_ctat at 5 to 8 mV/us.
* more nulling resistance lifted the mid-band gain into the gc pole at slow_cold, where rhigh is highest.
* the half-width second stage raises n1 by about 0.1 V towards gate_ctat; a quarter width left A2's input
* pair in triode at fast_hot, where gate_ctat is lowest
xa2 VREG VSS X Z gate_ctat GP stb core_amp wtail=0.6u wpair=20u fingers=2 wmiller=42u lnull=700u wstage=1u
xmirror VREG VSS gate_ptat gate_ctat GP GC VCP X Y Z VREF VPTAT IQ3 IQ4 PDB core_mirror
xcurv VREG VSS IQ3 IQ4 VREF RTAP RT PTAP core_curv
xstart VREG VSS GP stb core_start

* wire loads
xwx X VSS cparasitic c=40f
xwy Y VSS cparasitic c=20f
xwyq YQ VSS cparasitic c=40f
xwz Z VSS cparasitic c=20f
xwzt ZT VSS cparasitic c=10f
xwrt RT VSS cparasitic c=10f
xwrtap RTAP VSS cparasitic c=20f
xwptap PTAP VSS cparasitic c=20f
xwvref VREF VSS cparasitic c=30f
xwvptat VPTAT VSS cparasitic c=30f
xwgp GP VSS cparasitic c=30f
xwgc GC VSS cparasitic c=30f
xwvcp VCP VSS cparasitic c=20f
xwgptat gate_ptat VSS cparasitic c=10f
xwgctat gate_ctat VSS cparasitic c=10f
xwstb stb VSS cparasitic c=10f
xwiq3 IQ3 VSS cparasitic c=10f
xwiq4 IQ4 VSS cparasitic c=10f
.ends core
