* settling measure on a ramp that passes through the band and leaves it
vsource vref 0 pwl(0 0 1m 1.2)
rload vref 0 1k
.control
tran 0.5u 1m
meas tran vref_final_v avg v(vref) from=900u to=1m
let vref_error = abs(v(vref) - vref_final_v)
.include settle.inc
.endc
.end
