* settling measure on a source that sits in the band from the start, so there is no crossing
vsource vref 0 dc 1.2
rload vref 0 1k
.control
tran 0.5u 1m
meas tran vref_final_v avg v(vref) from=900u to=1m
let vref_error = abs(v(vref) - vref_final_v)
.include settle.inc
.endc
.end
