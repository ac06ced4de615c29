LADREF pd_cycle: start-up, 1 ms in power-down, wake, a 2 us power-down pulse and its wake, centre codes
.include circuits/ladref.spice
.include circuits/prereg.spice
.include circuits/core.spice

* supply and pins
* a 10 us ramp to vdd with PD low; PD rises at 200 us, falls at 1.2 ms, and pulses high from 1.45 ms for 2 us
* PD follows VDD through a behavioural source, with 100 ns edges
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1
vpdc pdc 0 pwl(0 0 200u 0 200.1u 1 1.2m 1 1.2001m 0 1.45m 0 1.4501m 1 1.452m 1 1.4521m 0)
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
* the nodes coupled to a rail by a capacitor or a large gate: y and the mirror gates of prereg_bias, the pass
* device's gate and Miller node, the masters' gates and the cascode bias, ie, the wells and Miller nodes of A1
* and A2, their outputs, and core_start's node st with the wells' precharge line
save v(vref) v(vptat) v(vdd) i(vsup) v(xdut.vreg) v(xdut.xprereg.xbias.y) v(xdut.xprereg.xbias.vbp) v(xdut.xprereg.xbias.vbpc) v(xdut.xprereg.gate) v(xdut.xprereg.xpass.m) v(xdut.xcore.GP) v(xdut.xcore.GC) v(xdut.xcore.VCP) v(xdut.xcore.xcurv.ie) v(xdut.xcore.xa1.well) v(xdut.xcore.xa2.well) v(xdut.xcore.xa1.nz) v(xdut.xcore.xa2.nz) v(xdut.xcore.gate_ptat) v(xdut.xcore.gate_ctat) v(xdut.xcore.stb) v(xdut.xcore.xstart.st)
tran 0.5u 1.7m
let isup = -i(vsup)

* working state before power-down, after the wake and after the pulse's wake
meas tran vref_on_v avg v(vref) from=150u to=200u
meas tran vreg_on_v avg v(xdut.vreg) from=150u to=200u
meas tran vref_wake_v avg v(vref) from=1.4m to=1.45m
meas tran vref_final_v avg v(vref) from=1.65m to=1.7m
meas tran vreg_final_v avg v(xdut.vreg) from=1.65m to=1.7m
if (vref_on_v < 1.1) | (vref_on_v > 1.3) | (vreg_on_v < 1.85) | (vreg_on_v > 2.15)
  echo "Error: no working state before power-down, vref $&vref_on_v vreg $&vreg_on_v"
end
if (vref_final_v < 1.1) | (vref_final_v > 1.3) | (vreg_final_v < 1.85) | (vreg_final_v > 2.15)
  echo "Error: no working state at the end of the run, vref $&vref_final_v vreg $&vreg_final_v"
end
if (abs(vref_wake_v - vref_on_v) > 0.001 * vref_on_v) | (abs(vref_final_v - vref_on_v) > 0.001 * vref_on_v)
  echo "Error: the output after a wake, $&vref_wake_v and $&vref_final_v V, is not the $&vref_on_v V before"
end

* supply current with PD low, at the corner's supply and temperature
meas tran idd_on_a avg isup from=150u to=200u
let idd_on_ua = 1e6 * idd_on_a
echo "idd_on_ua = $&idd_on_ua"

* power-down: the supply current 1 ms after PD rises, and the outputs from 100 us after it rises
meas tran idd_pd_a avg isup from=1.19m to=1.2m
let idd_pd_na = 1e9 * idd_pd_a
echo "idd_pd_na = $&idd_pd_na"
let vref_abs = abs(v(vref))
let vptat_abs = abs(v(vptat))
meas tran vref_pd_v max vref_abs from=0.3m to=1.2m
meas tran vptat_pd_v max vptat_abs from=0.3m to=1.2m
let vref_pd_mv = 1e3 * vref_pd_v
let vptat_pd_mv = 1e3 * vptat_pd_v
echo "vref_pd_mv = $&vref_pd_mv"
echo "vptat_pd_mv = $&vptat_pd_mv"

* wake: from the middle of PD's falling edge until VREF stays within 1 % of its value before the next event
* outside is the time wherever VREF is outside the band and 0 elsewhere, so its maximum is the last time outside
let vref_error = abs(v(vref) - vref_wake_v)
let outside = time * (vref_error gt 0.01 * vref_wake_v)
meas tran wake_last max outside from=1.2m to=1.45m
let pd_wake_us = 1e6 * (wake_last - 1.20005m)
echo "pd_wake_us = $&pd_wake_us"
let vref_error = abs(v(vref) - vref_final_v)
let outside = time * (vref_error gt 0.01 * vref_final_v)
meas tran pulse_last max outside from=1.45m to=1.7m
let pd_pulse_wake_us = 1e6 * (pulse_last - 1.45205m)
echo "pd_pulse_wake_us = $&pd_pulse_wake_us"

* largest excursion of the coupled nodes outside VSS and VDD over the whole run, 0 where none leaves them
let pd_excursion_v = 0
foreach node xprereg.xbias.y xprereg.xbias.vbp xprereg.xbias.vbpc xprereg.gate xprereg.xpass.m xcore.GP xcore.GC xcore.VCP xcore.xcurv.ie xcore.xa1.well xcore.xa2.well xcore.xa1.nz xcore.xa2.nz xcore.gate_ptat xcore.gate_ctat xcore.stb xcore.xstart.st
  let over = v(xdut.$node) - v(vdd)
  let under = - v(xdut.$node)
  meas tran node_over max over from=0 to=1.7m
  meas tran node_under max under from=0 to=1.7m
  echo "excursion of $node: $&node_over V above VDD, $&node_under V below VSS"
  if node_over > pd_excursion_v
    let pd_excursion_v = node_over
  end
  if node_under > pd_excursion_v
    let pd_excursion_v = node_under
  end
end
echo "pd_excursion_v = $&pd_excursion_v"
.endc
.end
