LADREF pd_threshold: the PD pin's switching threshold and pd_drive's current with the pin at either rail

* pd_drive alone on the corner's supply, its outputs loaded with about the switch gates that they drive
* the pin is swept as a share of VDD, from vfrac
vsup vdd 0 {vdd}
vfrac frac 0 0
bpin pin 0 v = v(vdd) * v(frac)
xpd vdd 0 pin pd pdb pd_drive
cpd pd 0 0.1p
cpdb pdb 0 0.1p

.control
save v(vdd) v(pin) v(pd) v(pdb) i(vsup)
* the pin rises from VSS to VDD: the threshold is where PD crosses half of VDD, and the static current is taken
* with the pin on either rail. the stage has no feedback, so the falling threshold is the same
dc vfrac 0 1 0.0005
let half = 0.5 * v(vdd)
let isup = abs(i(vsup))
meas dc rise_v find v(pin) when v(pd)=half rise=1
meas dc idd_low_a find isup at=0
meas dc idd_high_a find isup at=0.999
let supply = v(vdd)[0]
let pd_threshold_v = rise_v
let pd_threshold_pct = 100 * rise_v / supply
let pd_drive_idd_na = 1e9 * idd_low_a
if idd_high_a > idd_low_a
  let pd_drive_idd_na = 1e9 * idd_high_a
end
echo "pd_threshold_v = $&pd_threshold_v"
echo "pd_threshold_pct = $&pd_threshold_pct"
echo "pd_drive_idd_na = $&pd_drive_idd_na"
.endc
.end
