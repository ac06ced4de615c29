LADREF filter_noise: output noise with an external capacitor on vref, working operating point
.include circuits/ladref.spice
.include circuits/prereg.spice
.include circuits/core.spice

.param cfilt=100n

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

* the filter capacitor is a board part, so it is an ideal capacitor here
cfilt vref 0 {cfilt}
xloadptat vptat 0 cap_cmim w=57.7u l=57.7u

.include benches/guess.inc

.control
option sparse

op
let vref_op = v(vref)
let vreg_op = v(xdut.vreg)
if (vref_op < 1.1) | (vref_op > 1.3) | (vreg_op < 1.85) | (vreg_op > 2.15)
  echo "Error: operating point is not the working one, vref $&vref_op vreg $&vreg_op"
end

noise v(vref) vsup dec 20 0.01 1meg
setplot previous

* cumulative power over ln f, as in the noise deck
let psd_f = onoise_spectrum^2 * frequency
let power = 0 * frequency
let index = 1
while index < length(frequency)
  let power[index] = power[index - 1] + ln(frequency[index] / frequency[index - 1]) * (psd_f[index] + psd_f[index - 1]) / 2
  let index = index + 1
end

compose spot values 0.05 0.1 10 150
let below = 0 * spot
let count = 0
while count < length(spot)
  let index = 1
  while frequency[index] < spot[count]
    let index = index + 1
  end
  let step = ln(spot[count] / frequency[index - 1]) / ln(frequency[index] / frequency[index - 1])
  let below[count] = power[index - 1] + step * (power[index] - power[index - 1])
  let count = count + 1
end

let filter_01_10_uv = 1e6 * sqrt(below[2] - below[1])
let filter_ecg_uv = 1e6 * sqrt(below[3] - below[0])
print filter_01_10_uv filter_ecg_uv
.endc
.end
