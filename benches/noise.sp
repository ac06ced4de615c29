LADREF noise: output noise at vref on the working operating point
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

.control
* set the sparse solver explicitly because ngspice aborts .noise under klu
option sparse

op
let vref_op = v(vref)
let vreg_op = v(xdut.vreg)
if (vref_op < 1.1) | (vref_op > 1.3) | (vreg_op < 1.85) | (vreg_op > 2.15)
  echo "Error: operating point is not the working one, vref $&vref_op vreg $&vreg_op"
end

* output density
noise v(vref) vsup dec 20 0.01 1meg
setplot previous
wrdata noise_curve.txt onoise_spectrum

* cumulative power, trapezoidal over ln f (exact for a 1/f density)
* the bands are taken from this spectrum because a decade sweep stops on its last grid point below
* fstop (141 Hz for 0.05 to 150 Hz at 20 a decade), which onoise_total would leave out
let psd_f = onoise_spectrum^2 * frequency
let power = 0 * frequency
let index = 1
while index < length(frequency)
  let power[index] = power[index - 1] + ln(frequency[index] / frequency[index - 1]) * (psd_f[index] + psd_f[index - 1]) / 2
  let index = index + 1
end

* density and power at the band edges and spot frequencies
compose spot values 0.05 0.1 10 150 1k
let density = 0 * spot
let below = 0 * spot
let count = 0
while count < length(spot)
  let index = 1
  while frequency[index] < spot[count]
    let index = index + 1
  end
  let step = ln(spot[count] / frequency[index - 1]) / ln(frequency[index] / frequency[index - 1])
  let density[count] = onoise_spectrum[index - 1] * (onoise_spectrum[index] / onoise_spectrum[index - 1])^step
  let below[count] = power[index - 1] + step * (power[index] - power[index - 1])
  let count = count + 1
end

let noise_10_nv = 1e9 * density[2]
let noise_1k_nv = 1e9 * density[4]
let noise_01_10_uv = 1e6 * sqrt(below[2] - below[1])
let noise_ecg_uv = 1e6 * sqrt(below[3] - below[0])
print noise_10_nv noise_1k_nv noise_01_10_uv noise_ecg_uv
.endc
.end
