LADREF ramp_dip: 1 ms supply ramp, then a dip to 1.5 V for 100 us, centre codes
.include circuits/ladref.spice
.include circuits/prereg.spice
.include circuits/core.spice

* supply and pins
* 1 ms ramp to vdd, settled until 1.6 ms, down to 1.5 V in 1 us, held 100 us, back up in 1 us at 1.702 ms
vsup sup 0 pwl(0 0 1m {vdd} 1.6m {vdd} 1.601m 1.5 1.701m 1.5 1.702m {vdd})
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

.option klu

.control
save v(vref) v(xdut.vreg)
tran 1u 2.302m

* final values after the dip, and the level before it
meas tran vref_final_v avg v(vref) from=2.202m to=2.302m
meas tran vreg_final_v avg v(xdut.vreg) from=2.202m to=2.302m
meas tran vref_before_v avg v(vref) from=1.5m to=1.6m
let vref_error = abs(v(vref) - vref_final_v)
let band = 0.01 * vref_final_v

* largest error from 200 us after each event, each window 400 us long
meas tran ramp_worst max vref_error from=1.2m to=1.6m
meas tran dip_worst max vref_error from=1.902m to=2.302m

* last time outside the 1 % band in each window, 0 where the output never left it
let outside = time * (vref_error gt band)
meas tran ramp_last max outside from=1m to=1.6m
meas tran dip_last max outside from=1.702m to=2.302m

if (vref_final_v < 1.1) | (vref_final_v > 1.3) | (vreg_final_v < 1.85) | (vreg_final_v > 2.15)
  echo "Error: no working state at the end of the run, vref $&vref_final_v vreg $&vreg_final_v"
else
  if abs(vref_before_v - vref_final_v) > 0.001 * vref_final_v
    echo "Error: the output before the dip, $&vref_before_v V, is not the final $&vref_final_v V"
  else
    let ramp_pct = 100 * ramp_worst / vref_final_v
    let dip_pct = 100 * dip_worst / vref_final_v
    let ramp_time_us = 1e6 * (ramp_last - 1e-3)
    let dip_time_us = 1e6 * (dip_last - 1.702e-3)
    if ramp_time_us < 0
      let ramp_time_us = 0
    end
    if dip_time_us < 0
      let dip_time_us = 0
    end
    echo "ramp_pct = $&ramp_pct"
    echo "dip_pct = $&dip_pct"
    echo "ramp_time_us = $&ramp_time_us"
    echo "dip_time_us = $&dip_time_us"
  end
end
.endc
.end
