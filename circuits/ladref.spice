.subckt ladref VDD VSS VREF VPTAT TRIM_LEVEL4 TRIM_LEVEL3 TRIM_LEVEL2 TRIM_LEVEL1 TRIM_LEVEL0 TRIM_SLOPE3 TRIM_SLOPE2 TRIM_SLOPE1 TRIM_SLOPE0
xprereg VDD VSS vreg prereg
xcore vreg VSS VREF VPTAT TRIM_LEVEL4 TRIM_LEVEL3 TRIM_LEVEL2 TRIM_LEVEL1 TRIM_LEVEL0 TRIM_SLOPE3 TRIM_SLOPE2 TRIM_SLOPE1 TRIM_SLOPE0 core

* wire loads
xwvreg vreg VSS cparasitic c=50f
.ends ladref
