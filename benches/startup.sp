LADREF startup: 10 us supply ramp to vdd, centre codes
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

* KLU in place of ngspice's default Sparse solver: 115 s became 86 s at tt, with the final values the same
* to the printed digits and the errors within 0.2 uV
.option klu

.control
save v(vref) v(xdut.vreg) v(TRIM_LEVEL4) v(xdut.xcore.xtrim.level0_clamp) v(xdut.xcore.xtrim.level0_bar) v(xdut.xcore.xtrim.level0_bit) v(xdut.xcore.xtrim.level0_gate) v(xdut.xcore.xtrim.level1_clamp) v(xdut.xcore.xtrim.level1_bar) v(xdut.xcore.xtrim.level1_bit) v(xdut.xcore.xtrim.level1_gate) v(xdut.xcore.xtrim.level2_clamp) v(xdut.xcore.xtrim.level2_bar) v(xdut.xcore.xtrim.level2_bit) v(xdut.xcore.xtrim.level2_gate) v(xdut.xcore.xtrim.level3_clamp) v(xdut.xcore.xtrim.level3_bar) v(xdut.xcore.xtrim.level3_bit) v(xdut.xcore.xtrim.level3_gate) v(xdut.xcore.xtrim.level4_clamp) v(xdut.xcore.xtrim.level4_bar) v(xdut.xcore.xtrim.level4_bit) v(xdut.xcore.xtrim.level4_gate) v(xdut.xcore.xtrim.slope0_clamp) v(xdut.xcore.xtrim.slope0_bar) v(xdut.xcore.xtrim.slope0_bit) v(xdut.xcore.xtrim.slope0_gate) v(xdut.xcore.xtrim.slope1_clamp) v(xdut.xcore.xtrim.slope1_bar) v(xdut.xcore.xtrim.slope1_bit) v(xdut.xcore.xtrim.slope1_gate) v(xdut.xcore.xtrim.slope2_clamp) v(xdut.xcore.xtrim.slope2_bar) v(xdut.xcore.xtrim.slope2_bit) v(xdut.xcore.xtrim.slope2_gate) v(xdut.xcore.xtrim.slope3_clamp) v(xdut.xcore.xtrim.slope3_bar) v(xdut.xcore.xtrim.slope3_bit) v(xdut.xcore.xtrim.slope3_gate)
tran 0.5u 1m
wrdata startup_curve.txt v(vref) v(xdut.vreg)

* final values, which must be the working state
meas tran vref_final_v avg v(vref) from=900u to=1m
meas tran vreg_final_v avg v(xdut.vreg) from=900u to=1m
if (vref_final_v < 1.1) | (vref_final_v > 1.3) | (vreg_final_v < 1.85) | (vreg_final_v > 2.15)
  echo "Error: no working state at the end of the run, vref $&vref_final_v vreg $&vreg_final_v"
end

* largest error after the settling time
let vref_error = abs(v(vref) - vref_final_v)
let vreg_error = abs(v(xdut.vreg) - vreg_final_v)
meas tran vref_worst max vref_error from=200u to=1m
meas tran vreg_worst max vreg_error from=50u to=1m
let settle_pct = 100 * vref_worst / vref_final_v
let vreg_settle_pct = 100 * vreg_worst / vreg_final_v
echo "settle_pct = $&settle_pct"
echo "vreg_settle_pct = $&vreg_settle_pct"

* time from the start of the ramp until VREF stays within 1 %
.include benches/settle.inc

* trim gates against the rail
let trim_gate_over_v = -10
foreach node level0_clamp level0_bar level0_bit level0_gate level1_clamp level1_bar level1_bit level1_gate level2_clamp level2_bar level2_bit level2_gate level3_clamp level3_bar level3_bit level3_gate level4_clamp level4_bar level4_bit level4_gate slope0_clamp slope0_bar slope0_bit slope0_gate slope1_clamp slope1_bar slope1_bit slope1_gate slope2_clamp slope2_bar slope2_bit slope2_gate slope3_clamp slope3_bar slope3_bit slope3_gate
  let over = v(xdut.xcore.xtrim.$node) - v(xdut.vreg)
  meas tran peak max over from=0 to=1m
  if peak > trim_gate_over_v
    let trim_gate_over_v = peak
  end
end
echo "trim_gate_over_v = $&trim_gate_over_v"

* clamp drain above its gate, for the record
let clamp_stress = v(TRIM_LEVEL4) - v(xdut.vreg)
meas tran trim_clamp_stress_v max clamp_stress from=0 to=1m
.endc
.end
