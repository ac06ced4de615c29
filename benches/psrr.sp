LADREF psrr: supply rejection from vdd to vref on the working operating point
.include circuits/ladref.spice
.include circuits/prereg.spice
.include circuits/core.spice

* supply and pins
vsup sup 0 dc {vdd} ac 1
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

* starting guess for the operating point, which is checked below
.include benches/guess.inc

* KLU in place of ngspice's default Sparse solver: 65 s became 39 s at tt for both supplies, with the rejection
* within 0.01 dB
.option klu

.control
op
let vref_op = v(vref)
let vreg_op = v(xdut.vreg)
if (vref_op < 1.1) | (vref_op > 1.3) | (vreg_op < 1.85) | (vreg_op > 2.15)
  echo "Error: operating point is not the working one, vref $&vref_op vreg $&vreg_op"
end
ac dec 20 100 1meg
let rejection = -vdb(vref) + vdb(vdd)
wrdata psrr_curve.txt rejection
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_100k_db find rejection at=100k
.endc
.end
