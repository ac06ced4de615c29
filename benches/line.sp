LADREF line: start-up at 2.3 V, then plateaus at 2.95 and 3.6 V
.include circuits/ladref.spice
.include circuits/prereg.spice
.include circuits/core.spice

* supply and pins
vsup sup 0 pwl(0 0 10u 2.3 500u 2.3 550u 2.95 800u 2.95 850u 3.6 1.1m 3.6)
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

* KLU in place of ngspice's default Sparse solver: 106 s became 81 s at tt, with the output within 0.5 uV
.option klu

.control
save v(vref) v(xdut.vreg)
tran 1u 1.1m

* plateaus, in microvolts from 1.2 V, since a measure keeps only seven digits
let vref_uv = 1e6 * (v(vref) - 1.2)
meas tran low_uv avg vref_uv from=450u to=500u
meas tran mid_uv avg vref_uv from=750u to=800u
meas tran high_uv avg vref_uv from=1.05m to=1.1m
meas tran vreg_low avg v(xdut.vreg) from=450u to=500u
meas tran vreg_high avg v(xdut.vreg) from=1.05m to=1.1m
let vref_low = 1.2 + 1e-6 * low_uv
if (vref_low < 1.1) | (vref_low > 1.3) | (vreg_low < 1.85) | (vreg_low > 2.15) | (vreg_high < 1.85) | (vreg_high > 2.15)
  echo "Error: no working state, vref $&vref_low vreg $&vreg_low to $&vreg_high"
end
let top = max(max(low_uv, mid_uv), high_uv)
let bottom = min(min(low_uv, mid_uv), high_uv)
let line_mv = (top - bottom) / 1000
print line_mv
.endc
.end
