.subckt amp VDD VSS INP INN OUT bias=1u
xin1 n1 INP ts VDD sg13_hv_pmos w=10u l=10u ; pair
xin2 OUT INN ts VDD sg13_hv_pmos w=10u l=10u
xtail ts VSS VDD VDD sg13_hv_pmos w={bias} l=10u
xwire OUT VSS cparasitic c=5f
.ends amp
.subckt top VDD VSS A B C D
xa A B C D VSS amp
xb A B C D VSS amp bias=2u $ second instance
rload D VSS 1k
xr D VSS VSS rppd w=1u l=10u b=0
.ends top
