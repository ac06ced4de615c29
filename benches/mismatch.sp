LADREF mismatch: output before trim at 27 C, one sample a run
.include circuits/ladref.spice
.include circuits/prereg.spice
.include circuits/core.spice

* supply and pins
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1
rl4 TRIM_LEVEL4 vdd 10k
rl3 TRIM_LEVEL3 0 10k
rl2 TRIM_LEVEL2 0 10k
rl1 TRIM_LEVEL1 0 10k
rl0 TRIM_LEVEL0 0 10k
rs3 TRIM_SLOPE3 vdd 10k
rs2 TRIM_SLOPE2 0 10k
rs1 TRIM_SLOPE1 0 10k
rs0 TRIM_SLOPE0 0 10k

* PD on VSS, the macro on
xdut vdd 0 vref vptat 0 TRIM_LEVEL4 TRIM_LEVEL3 TRIM_LEVEL2 TRIM_LEVEL1 TRIM_LEVEL0 TRIM_SLOPE3 TRIM_SLOPE2 TRIM_SLOPE1 TRIM_SLOPE0 ladref
xload vref 0 cap_cmim w=57.7u l=57.7u
xloadptat vptat 0 cap_cmim w=57.7u l=57.7u

* KLU in place of ngspice's default Sparse solver: two samples at tt took 53 s in place of 73 s, with the
* same figures to the printed digits
.option klu

.control
save v(vref) v(vptat) v(xdut.vreg)
tran 1u 500u
meas tran vref_v avg v(vref) from=450u to=500u
meas tran vreg_v avg v(xdut.vreg) from=450u to=500u
meas tran vptat_v avg v(vptat) from=450u to=500u
if (vref_v < 1.1) | (vref_v > 1.3) | (vreg_v < 1.85) | (vreg_v > 2.15)
  echo "Error: zero-current or runaway state, vref $&vref_v vreg $&vreg_v"
end
let vref_mv = 1000 * vref_v
echo "vref_mv = $&vref_mv"

* temperature output before calibration, read against VPTAT / VREF at 27 C, centre codes and tt without mismatch
* (0.6006 V over 1.1959 V, trim bench at tt on commit a7cbbe0)
let ptat_ratio = 0.5022
let vptat_mv = 1000 * vptat_v
let ptat_1pt_c = 300.15 * (vptat_v / vref_v) / ptat_ratio - 273.15
echo "vptat_mv = $&vptat_mv"
echo "ptat_1pt_c = $&ptat_1pt_c"
.endc
.end
