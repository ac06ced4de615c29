core_res: R2, R_out and R_PTAT against R1 under the core's currents

* r1 carries i_p onto the base-emitter voltage of q2
vyq YQ 0 0.55
iy 0 Y 1u

* r2 and r_out run down to the trim segments, near ground
vzt ZT 0 0
iz 0 Z 1.15u
vrt RT 0 0
ivref 0 VREF 2.3u

* r_ptat carries the ptat copy onto ground
iptat 0 VPTAT 1u

xdut 0 Y YQ Z ZT VREF VPTAT RT RTAP PTAP core_res

.control
op
let r1 = (v(Y) - v(YQ)) / 1u
let r2 = (v(Z) - v(ZT)) / 1.15u
let rout = (v(VREF) - v(RT)) / 2.3u
let err_r2 = 100 * (r2 / r1 / (93 / 11) - 1)
let rptat = v(VPTAT) / 1u
let err_rout = 100 * (rout / r1 / (107 / 11) - 1)
let err_rptat = 100 * (rptat / r1 / (120 / 11) - 1)
let err = err_r2
if abs(err_rout) > abs(err)
  let err = err_rout
end
if abs(err_rptat) > abs(err)
  let err = err_rptat
end
echo "ratio_err_pct = $&err"
.endc
.end
