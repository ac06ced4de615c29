LADREF main: 10 us supply ramp, centre codes, settled at 1 ms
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

* KLU in place of ngspice's default Sparse solver: 82 s became 66 s at tt, with the same figures to the
* printed digits
.option klu

.control
save v(vref) v(vptat) v(xdut.vreg) i(vsup)
tran 1u 1m
let isup = -1e6*i(vsup)
meas tran vref_v avg v(vref) from=900u to=1m
meas tran vreg_v avg v(xdut.vreg) from=900u to=1m
meas tran vptat_v avg v(vptat) from=900u to=1m
meas tran idd_ua avg isup from=900u to=1m

* working state
if (vref_v < 1.1) | (vref_v > 1.3) | (vreg_v < 1.85) | (vreg_v > 2.15)
  echo "Error: zero-current or runaway state, vref $&vref_v vreg $&vreg_v"
end
.endc
.end
