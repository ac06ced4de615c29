core_npn: equal currents into Q1 and Q2, V(X) - V(YQ) against NF V_T ln 8

* the loop's current at tt into each diode, from the mirror on the core rail
vreg vreg 0 {vcore}
ix vreg X 1u
iyq vreg YQ 1u
xdut 0 X YQ core_npn

* die temperature in kelvin, since temper is not visible to the control block
bkelvin kelvin 0 v = temper + 273.15

.control
op
* nf and tnf of the npn13G2 card: NF is 1.018 at 27 C and rises 0.015 % a kelvin
let nf = 1.018 * (1 + 0.00015 * (v(kelvin) - 300.15))
let vt = 1.380649e-23 * v(kelvin) / 1.602176634e-19
let dvbe_mv = 1000 * (v(X) - v(YQ))
let ideal_mv = 1000 * nf * vt * ln(8)
let dvbe_err_pct = 100 * (dvbe_mv / ideal_mv - 1)
print v(kelvin) dvbe_mv ideal_mv dvbe_err_pct
.endc
.end
