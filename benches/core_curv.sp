core_curv: curvature current into the output held at 1.2 V

* rail and output
vreg VREG 0 {vcore}
vref VREF 0 1.2

* copies of the core currents
biq3 VREG IQ3 i = 70n * (temper + 273.15) / 300.15
biq4 VREG IQ4 i = {287.5n * (0.555 - 1.7m * (temper - 27)) / 0.555 * step}
.param step = 1

* the hot-end sinks' taps held at ground with their emitters, so that they draw nothing and the figure is the
* exponential law alone
vtap TAP 0 0
vrt RT 0 0
vptap PTAP 0 0

xdut VREG 0 IQ3 IQ4 VREF TAP RT PTAP core_curv

.control
op
let iexp_na = 1e9 * i(vref)
echo "iexp_na = $&iexp_na"
set first = $&iexp_na

* exponent of the weak-inversion law, from a quarter more current into q4
alterparam step = 1.25
reset
op
let iexp_step = 1e9 * i(vref)
let iexp_exponent = -ln(iexp_step / $first) / ln(1.25)
echo "iexp_exponent = $&iexp_exponent"
.endc
.end
