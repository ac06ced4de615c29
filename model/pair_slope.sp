LADREF curvature pair: subthreshold slope factor of one side at its working currents
* run from this folder with the kit's .spiceinit beside it: ngspice -b pair_slope.sp
.lib cornerMOShv.lib mos_tt
.temp 27

* source on Q4's V_BE, drain near VREF, as the pair sits in core_curv
vg g 0 0.5
vs s 0 0.55
vd d 0 1.2
xm d g s 0 sg13_hv_nmos w=10u l=2u ng=2

.control
dc vg 0.6 1.4 0.002
let id = -i(vd)
let n = 1 / (deriv(ln(id)) * 0.025865)
meas dc n_20n find n when id=20n
meas dc n_60n find n when id=60n
.endc
.end
