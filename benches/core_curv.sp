core_curv: curvature current into the output held at 1.2 V

* rail and output
vreg VREG 0 {vcore}
vref VREF 0 1.2

* copies of the core currents
biq3 VREG IQ3 i = 62.5n * (temper + 273.15) / 300.15
biq4 VREG IQ4 i = 287.5n * (0.555 - 1.7m * (temper - 27)) / 0.555

xdut VREG 0 IQ3 IQ4 VREF core_curv

.control
op
let iexp = 1e9 * i(vref)
echo "iexp_na = $&iexp"
.endc
.end
