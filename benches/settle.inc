* settling time into the 1 % band, from vref_error and vref_final_v of the including deck
* settle_s keeps -1 where the measure finds no crossing, because a failed measure leaves its vector untouched
let band = 0.01 * vref_final_v
let settle_s = -1
meas tran settle_s when vref_error=band fall=last
if settle_s < 0
  echo "Error: VREF never crosses into the 1 % band"
else
  meas tran late_error max vref_error from=$&settle_s to=1m
  if late_error > 1.001 * band
    echo "Error: VREF leaves the 1 % band again after $&settle_s s"
  else
    let startup_time_us = 1e6 * settle_s
    echo "startup_time_us = $&startup_time_us"
  end
end
