.subckt ladref VDD VSS VREF VPTAT PD TRIM_LEVEL4 TRIM_LEVEL3 TRIM_LEVEL2 TRIM_LEVEL1 TRIM_LEVEL0 TRIM_SLOPE3 TRIM_SLOPE2 TRIM_SLOPE1 TRIM_SLOPE0
* the pin buffered to full swing, pd_on high and pd_onb low in power-down
xpd VDD VSS PD pd_on pd_onb pd_drive
xprereg VDD VSS vreg pd_on pd_onb prereg
xcore vreg VSS VREF VPTAT pd_onb TRIM_LEVEL4 TRIM_LEVEL3 TRIM_LEVEL2 TRIM_LEVEL1 TRIM_LEVEL0 TRIM_SLOPE3 TRIM_SLOPE2 TRIM_SLOPE1 TRIM_SLOPE0 core

* wire loads
xwvreg vreg VSS cparasitic c=50f
xwpdon pd_on VSS cparasitic c=20f
xwpdonb pd_onb VSS cparasitic c=40f
.ends ladref
