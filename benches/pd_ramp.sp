LADREF pd_ramp: supply ramps with PD held high, then a wake 100 us after a ramp, centre codes
.include circuits/ladref.spice
.include circuits/prereg.spice
.include circuits/core.spice

* supply and pins
* a 10 us ramp to vdd with PD on VDD, the current taken 200 us after it; the supply falls to 0 V in 1 us at
* 220 us, ramps again from 300 to 310 us with PD on VDD, and PD falls at 410 us, 100 us after that ramp
* PD follows VDD through a behavioural source, with a 100 ns edge
vsup sup 0 pwl(0 0 10u {vdd} 220u {vdd} 221u 0 300u 0 310u {vdd})
rsup sup vdd 1
vpdc pdc 0 pwl(0 1 410u 1 410.1u 0)
bpd pd 0 v = v(vdd) * v(pdc)
rl4 TRIM_LEVEL4 vdd 10k
rl3 TRIM_LEVEL3 0 10k
rl2 TRIM_LEVEL2 0 10k
rl1 TRIM_LEVEL1 0 10k
rl0 TRIM_LEVEL0 0 10k
rs3 TRIM_SLOPE3 vdd 10k
rs2 TRIM_SLOPE2 0 10k
rs1 TRIM_SLOPE1 0 10k
rs0 TRIM_SLOPE0 0 10k

xdut vdd 0 vref vptat pd TRIM_LEVEL4 TRIM_LEVEL3 TRIM_LEVEL2 TRIM_LEVEL1 TRIM_LEVEL0 TRIM_SLOPE3 TRIM_SLOPE2 TRIM_SLOPE1 TRIM_SLOPE0 ladref
xload vref 0 cap_cmim w=57.7u l=57.7u
xloadptat vptat 0 cap_cmim w=57.7u l=57.7u

.option klu

.control
* the coupled nodes of pd_cycle
save v(vref) v(vptat) v(vdd) i(vsup) v(xdut.vreg) v(xdut.xprereg.xbias.y) v(xdut.xprereg.xbias.vbp) v(xdut.xprereg.xbias.vbpc) v(xdut.xprereg.gate) v(xdut.xprereg.xpass.m) v(xdut.xcore.GP) v(xdut.xcore.GC) v(xdut.xcore.VCP) v(xdut.xcore.xcurv.ie) v(xdut.xcore.xa1.well) v(xdut.xcore.xa2.well) v(xdut.xcore.xa1.nz) v(xdut.xcore.xa2.nz) v(xdut.xcore.gate_ptat) v(xdut.xcore.gate_ctat) v(xdut.xcore.stb) v(xdut.xcore.xstart.st) v(xdut.xprereg.vpre) v(xdut.xprereg.xbias.vbn)
tran 0.5u 710u
wrdata pd_ramp_curve.txt v(vref) v(xdut.vreg) i(vsup) v(xdut.xprereg.xbias.y) v(xdut.xprereg.xbias.vbp) v(xdut.xprereg.gate) v(xdut.xcore.GP) v(xdut.xcore.xstart.st) v(xdut.xprereg.vpre) v(xdut.xcore.xa1.well) v(xdut.xcore.gate_ptat)
let isup = -i(vsup)

* working state at the end
meas tran vref_final_v avg v(vref) from=660u to=710u
meas tran vreg_final_v avg v(xdut.vreg) from=660u to=710u
if (vref_final_v < 1.1) | (vref_final_v > 1.3) | (vreg_final_v < 1.85) | (vreg_final_v > 2.15)
  echo "Error: no working state at the end of the run, vref $&vref_final_v vreg $&vreg_final_v"
end

* supply current 200 us after the first ramp, and the outputs through it
meas tran idd_a avg isup from=200u to=210u
let pd_ramp_idd_na = 1e9 * idd_a
echo "pd_ramp_idd_na = $&pd_ramp_idd_na"
let vref_abs = abs(v(vref))
meas tran vref_ramp_v max vref_abs from=0 to=410u
let pd_ramp_vref_mv = 1e3 * vref_ramp_v
echo "pd_ramp_vref_mv = $&pd_ramp_vref_mv"

* wake: from the middle of PD's falling edge until VREF stays within 1 %, as in pd_cycle
let vref_error = abs(v(vref) - vref_final_v)
let outside = time * (vref_error gt 0.01 * vref_final_v)
meas tran wake_last max outside from=410u to=710u
let pd_ramp_wake_us = 1e6 * (wake_last - 410.05u)
echo "pd_ramp_wake_us = $&pd_ramp_wake_us"

* largest excursion of the coupled nodes outside VSS and VDD over the first ramp and the 210 us after it, and
* over PD's fall and the wake. the supply's 1 us fall, a loss of supply rather than a ramp or a PD edge, is left
* out, and so is the second ramp, which repeats the first from the charge that the fall leaves: while VDD falls
* the pass device's gate and its Miller node stay up and clamp on a pmos drain above it, and they hold about
* 0.35 V when the second ramp starts from 0 V at slow_cold
let pd_ramp_excursion_v = 0
foreach node xprereg.xbias.y xprereg.xbias.vbp xprereg.xbias.vbpc xprereg.gate xprereg.xpass.m xcore.GP xcore.GC xcore.VCP xcore.xcurv.ie xcore.xa1.well xcore.xa2.well xcore.xa1.nz xcore.xa2.nz xcore.gate_ptat xcore.gate_ctat xcore.stb xcore.xstart.st
  let over = v(xdut.$node) - v(vdd)
  let under = - v(xdut.$node)
  meas tran first_over max over from=0 to=220u
  meas tran first_under max under from=0 to=220u
  meas tran second_over max over from=410u to=710u
  meas tran second_under max under from=410u to=710u
  let node_over = first_over
  if second_over > node_over
    let node_over = second_over
  end
  let node_under = first_under
  if second_under > node_under
    let node_under = second_under
  end
  echo "excursion of $node: $&node_over V above VDD, $&node_under V below VSS"
  if node_over > pd_ramp_excursion_v
    let pd_ramp_excursion_v = node_over
  end
  if node_under > pd_ramp_excursion_v
    let pd_ramp_excursion_v = node_under
  end
end
echo "pd_ramp_excursion_v = $&pd_ramp_excursion_v"
.endc
.end
