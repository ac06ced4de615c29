LADREF mismatch on the operating point: output before trim at 27 C, one sample a run
.include circuits/ladref.spice
.include circuits/prereg.spice
.include circuits/core.spice

* supply and pins
vsup sup 0 dc {vdd}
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

* klu takes this operating point in 10 s rather than 17 s, and the transient comparison holds it to the reference
.option klu

.control
op
let vref_v = v(vref)
let vreg_v = v(xdut.vreg)
if (vref_v < 1.1) | (vref_v > 1.3) | (vreg_v < 1.85) | (vreg_v > 2.15)
  echo "Error: operating point is not the working one, vref $&vref_v vreg $&vreg_v"
end
let vref_mv = 1000 * vref_v
let vref_uv = 1e6 * (vref_v - 1.2)
echo "vref_mv = $&vref_mv"
echo "vref_uv = $&vref_uv"

* temperature output before calibration, read against VPTAT / VREF at 27 C as in the transient deck
let vptat_v = v(vptat)
let ptat_ratio = 0.5022
let vptat_mv = 1000 * vptat_v
let ptat_1pt_c = 300.15 * (vptat_v / vref_v) / ptat_ratio - 273.15
echo "vptat_mv = $&vptat_mv"
echo "ptat_1pt_c = $&ptat_1pt_c"
.endc
.end
