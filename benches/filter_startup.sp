LADREF filter_startup: 10 us supply ramp with an external capacitor on vref
.include circuits/ladref.spice
.include circuits/prereg.spice
.include circuits/core.spice

.param cfilt=100n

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
cfilt vref 0 {cfilt}
xloadptat vptat 0 cap_cmim w=57.7u l=57.7u

.control
save v(vref) v(xdut.vreg)

* twelve time constants of r_out (about 0.55 MOhm) with the capacitor, and at least 2 ms
let tau = 0.55e6 * @cfilt[capacitance]
let tstop = 12 * tau
if tstop < 2e-3
  let tstop = 2e-3
end
let tmax = tstop / 2000
tran $&tmax $&tstop 0 $&tmax

let tail = tstop * 0.95
meas tran vref_final_v avg v(vref) from=$&tail to=$&tstop
meas tran vreg_final_v avg v(xdut.vreg) from=$&tail to=$&tstop
if (vref_final_v < 1.1) | (vref_final_v > 1.3) | (vreg_final_v < 1.85) | (vreg_final_v > 2.15)
  echo "Error: no working state at the end of the run, vref $&vref_final_v vreg $&vreg_final_v"
end

* last time the output leaves the 1 % band; a run that never enters it fails the measure
let error_pct = 100 * abs(v(vref) - vref_final_v) / vref_final_v
meas tran settle_s when error_pct=1 cross=last
let filter_startup_ms = 1000 * settle_s
print filter_startup_ms
.endc
.end
