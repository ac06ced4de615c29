* settling measure on an overshoot to 1.3 V that comes back into the band at 36 us
vsource vref 0 pwl(0 0 10u 0 20u 1.3 40u 1.19 60u 1.205 70u 1.2 1m 1.2)
rload vref 0 1k
.control
tran 0.5u 1m
meas tran vref_final_v avg v(vref) from=900u to=1m
let vref_error = abs(v(vref) - vref_final_v)
.include settle.inc
.endc
.end
