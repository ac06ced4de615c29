core_trim switch resistance: every switch on at the all-zero code, every segment in series at the all-one code

* VREG from the core rail; the pins through 10 kOhm to ground or to the supply
vreg vreg 0 {vcore}
vsup sup 0 {vdd}

* all-zero code: every switch conducts
xon vreg 0 zt_on rt_on l4_on l3_on l2_on l1_on l0_on s3_on s2_on s1_on s0_on core_trim
rl4_on l4_on 0 10k
rl3_on l3_on 0 10k
rl2_on l2_on 0 10k
rl1_on l1_on 0 10k
rl0_on l0_on 0 10k
rs3_on s3_on 0 10k
rs2_on s2_on 0 10k
rs1_on s1_on 0 10k
rs0_on s0_on 0 10k

* all-one code: every segment in series, which gives the segment resistances
xoff vreg 0 zt_off rt_off l4_off l3_off l2_off l1_off l0_off s3_off s2_off s1_off s0_off core_trim
rl4_off l4_off sup 10k
rl3_off l3_off sup 10k
rl2_off l2_off sup 10k
rl1_off l1_off sup 10k
rl0_off l0_off sup 10k
rs3_off s3_off sup 10k
rs2_off s2_off sup 10k
rs1_off s1_off sup 10k
rs0_off s0_off sup 10k

* 10 uA down each string, a few times the operating current, for a drop well above the solver tolerance
irt_on 0 rt_on 10u
izt_on 0 zt_on 10u
irt_off 0 rt_off 10u
izt_off 0 zt_off 10u

.control
op

* the switch current is the string current less what its segment carries
define ron(on, off) on*off/(10u*(off - on))
let r = vector(13)
let r[0] = ron(v(xon.rt_tap1), v(xoff.rt_tap1))
let r[1] = ron(v(xon.rt_tap2) - v(xon.rt_tap1), v(xoff.rt_tap2) - v(xoff.rt_tap1))
let r[2] = ron(v(xon.rt_tap3) - v(xon.rt_tap2), v(xoff.rt_tap3) - v(xoff.rt_tap2))
let r[3] = ron(v(xon.rt_tap4) - v(xon.rt_tap3), v(xoff.rt_tap4) - v(xoff.rt_tap3))
let r[4] = ron(v(xon.rt_tap5) - v(xon.rt_tap4), v(xoff.rt_tap5) - v(xoff.rt_tap4))
let r[5] = ron(v(xon.rt_tap6) - v(xon.rt_tap5), v(xoff.rt_tap6) - v(xoff.rt_tap5))
let r[6] = ron(v(xon.rt_tap7) - v(xon.rt_tap6), v(xoff.rt_tap7) - v(xoff.rt_tap6))
let r[7] = ron(v(xon.rt_tap8) - v(xon.rt_tap7), v(xoff.rt_tap8) - v(xoff.rt_tap7))
let r[8] = ron(v(rt_on) - v(xon.rt_tap8), v(rt_off) - v(xoff.rt_tap8))
let r[9] = ron(v(xon.zt_tap1), v(xoff.zt_tap1))
let r[10] = ron(v(xon.zt_tap2) - v(xon.zt_tap1), v(xoff.zt_tap2) - v(xoff.zt_tap1))
let r[11] = ron(v(xon.zt_tap3) - v(xon.zt_tap2), v(xoff.zt_tap3) - v(xoff.zt_tap2))
let r[12] = ron(v(zt_on) - v(xon.zt_tap3), v(zt_off) - v(xoff.zt_tap3))
let ron_max_ohm = vecmax(r)
let level_step_ohm = v(xoff.rt_tap1)/10u

* every gate must sit at the rail that its code asks for
let on = vector(9)
let off = vector(9)
let on[0] = v(xon.level0_gate)
let on[1] = v(xon.level1_gate)
let on[2] = v(xon.level2_gate)
let on[3] = v(xon.level3_gate)
let on[4] = v(xon.level4_gate)
let on[5] = v(xon.slope0_gate)
let on[6] = v(xon.slope1_gate)
let on[7] = v(xon.slope2_gate)
let on[8] = v(xon.slope3_gate)
let off[0] = v(xoff.level0_gate)
let off[1] = v(xoff.level1_gate)
let off[2] = v(xoff.level2_gate)
let off[3] = v(xoff.level3_gate)
let off[4] = v(xoff.level4_gate)
let off[5] = v(xoff.slope0_gate)
let off[6] = v(xoff.slope1_gate)
let off[7] = v(xoff.slope2_gate)
let off[8] = v(xoff.slope3_gate)
if (vecmin(on) < v(vreg) - 0.05) | (vecmax(off) > 0.05)
  echo "Error: input stages not in the state of their codes"
else
  print ron_max_ohm
  print level_step_ohm
end
.endc
.end
