.subckt core VREG VSS VREF TRIM_LEVEL4 TRIM_LEVEL3 TRIM_LEVEL2 TRIM_LEVEL1 TRIM_LEVEL0 TRIM_SLOPE3 TRIM_SLOPE2 TRIM_SLOPE1 TRIM_SLOPE0
xnpn VSS X YQ core_npn
xres VSS Y YQ Z ZT VREF RT RTAP core_res
xtrim VREG VSS ZT RT TRIM_LEVEL4 TRIM_LEVEL3 TRIM_LEVEL2 TRIM_LEVEL1 TRIM_LEVEL0 TRIM_SLOPE3 TRIM_SLOPE2 TRIM_SLOPE1 TRIM_SLOPE0 core_trim
xa1 VREG VSS X Y gate_ptat GP core_amp
* r2 is 8.6 times r1, so the ctat loop runs on a quarter of the tail and a small pair to stay below the gc pole
xa2 VREG VSS X Z gate_ctat GP core_amp wtail=0.6u wpair=20u fingers=2
xmirror VREG VSS gate_ptat gate_ctat GP GC VCP X Y Z VREF IQ3 IQ4 core_mirror
xcurv VREG VSS IQ3 IQ4 VREF RTAP core_curv
xstart VREG VSS GP core_start

* wire loads
xwx X VSS cparasitic c=40f
xwy Y VSS cparasitic c=20f
xwyq YQ VSS cparasitic c=40f
xwz Z VSS cparasitic c=20f
xwzt ZT VSS cparasitic c=10f
xwrt RT VSS cparasitic c=10f
xwrtap RTAP VSS cparasitic c=20f
xwvref VREF VSS cparasitic c=30f
xwgp GP VSS cparasitic c=30f
xwgc GC VSS cparasitic c=30f
xwvcp VCP VSS cparasitic c=20f
xwgptat gate_ptat VSS cparasitic c=10f
xwgctat gate_ctat VSS cparasitic c=10f
xwiq3 IQ3 VSS cparasitic c=10f
xwiq4 IQ4 VSS cparasitic c=10f
.ends core
