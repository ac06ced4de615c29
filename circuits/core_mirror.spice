.subckt core_mirror VREG VSS GATE_PTAT GATE_CTAT GP GC VCP X Y Z VREF VPTAT IQ3 IQ4 PDB
* power-down, PDB low: the masters' gates and the cascode bias held to VREG while it falls
* GP carries about 15 pF of gate to VREG, and with the drivers off it would follow VREG down to 0.9 V below
* VSS and clamp on the drivers' n+ drains beside the npn13G2 array. held to VREG, every copy is off at once and
* GP ends with VREG near 0 V. with PDB on VDD in operation each switch is off, its gate above its well
xhgp GP PDB VREG VREG sg13_hv_pmos w=2u l=0.45u ; short, to carry GP's charge as fast as VREG falls, in about 1.5 us
xhgc GC PDB VREG VREG sg13_hv_pmos w=2u l=0.45u ; the same for the ctat master
xhcp VCP PDB VREG VREG sg13_hv_pmos w=1u l=0.45u ; the cascode gates carry about a tenth of the masters' gate

* ptat driver, degenerated to hold the loop gain near 0.3 at the copies
xnp GP GATE_PTAT sp VSS sg13_hv_nmos w=2u l=4u
xrp sp VSS VSS rhigh w=0.5u l=70u ; about 190 kOhm
xnb VCP GATE_PTAT sb VSS sg13_hv_nmos w=2u l=4u
xrb sb VSS VSS rhigh w=0.5u l=280u ; four times xrp for a quarter of the current

* ptat master, three stacks of three w=10u l=10u
xmpa1 mpa1 GP VREG VREG sg13_hv_pmos w=10u l=10u
xmpa2 mpa2 GP mpa1 VREG sg13_hv_pmos w=10u l=10u
xmpa3 GP GP mpa2 VREG sg13_hv_pmos w=10u l=10u
xmpb1 mpb1 GP VREG VREG sg13_hv_pmos w=10u l=10u
xmpb2 mpb2 GP mpb1 VREG sg13_hv_pmos w=10u l=10u
xmpb3 GP GP mpb2 VREG sg13_hv_pmos w=10u l=10u
xmpc1 mpc1 GP VREG VREG sg13_hv_pmos w=10u l=10u
xmpc2 mpc2 GP mpc1 VREG sg13_hv_pmos w=10u l=10u
xmpc3 GP GP mpc2 VREG sg13_hv_pmos w=10u l=10u

* cascode bias, long diode that leaves the copies 0.3 V at slow_cold
xcb VCP VCP VREG VREG sg13_hv_pmos w=0.9u l=10u

* ptat copy into q1
xxa1 xa1 GP VREG VREG sg13_hv_pmos w=10u l=10u
xxa2 xa2 GP xa1 VREG sg13_hv_pmos w=10u l=10u
xxa3 xc GP xa2 VREG sg13_hv_pmos w=10u l=10u
xxb1 xb1 GP VREG VREG sg13_hv_pmos w=10u l=10u
xxb2 xb2 GP xb1 VREG sg13_hv_pmos w=10u l=10u
xxb3 xc GP xb2 VREG sg13_hv_pmos w=10u l=10u
xxc1 xc1 GP VREG VREG sg13_hv_pmos w=10u l=10u
xxc2 xc2 GP xc1 VREG sg13_hv_pmos w=10u l=10u
xxc3 xc GP xc2 VREG sg13_hv_pmos w=10u l=10u
xxc X VCP xc VREG sg13_hv_pmos w=10u l=1u

* ptat copy into r1 and q2
xya1 ya1 GP VREG VREG sg13_hv_pmos w=10u l=10u
xya2 ya2 GP ya1 VREG sg13_hv_pmos w=10u l=10u
xya3 yc GP ya2 VREG sg13_hv_pmos w=10u l=10u
xyb1 yb1 GP VREG VREG sg13_hv_pmos w=10u l=10u
xyb2 yb2 GP yb1 VREG sg13_hv_pmos w=10u l=10u
xyb3 yc GP yb2 VREG sg13_hv_pmos w=10u l=10u
xyc1 yc1 GP VREG VREG sg13_hv_pmos w=10u l=10u
xyc2 yc2 GP yc1 VREG sg13_hv_pmos w=10u l=10u
xyc3 yc GP yc2 VREG sg13_hv_pmos w=10u l=10u
xyc Y VCP yc VREG sg13_hv_pmos w=10u l=1u

* ptat copy into the output
xpa1 pa1 GP VREG VREG sg13_hv_pmos w=10u l=10u
xpa2 pa2 GP pa1 VREG sg13_hv_pmos w=10u l=10u
xpa3 pc GP pa2 VREG sg13_hv_pmos w=10u l=10u
xpb1 pb1 GP VREG VREG sg13_hv_pmos w=10u l=10u
xpb2 pb2 GP pb1 VREG sg13_hv_pmos w=10u l=10u
xpb3 pc GP pb2 VREG sg13_hv_pmos w=10u l=10u
xpc1 pc1 GP VREG VREG sg13_hv_pmos w=10u l=10u
xpc2 pc2 GP pc1 VREG sg13_hv_pmos w=10u l=10u
xpc3 pc GP pc2 VREG sg13_hv_pmos w=10u l=10u
xpc VREF VCP pc VREG sg13_hv_pmos w=10u l=1u

* ptat copy into r_ptat, the same stacks as the copy into r1 so that vptat tracks delta v_be
xta1 ta1 GP VREG VREG sg13_hv_pmos w=10u l=10u
xta2 ta2 GP ta1 VREG sg13_hv_pmos w=10u l=10u
xta3 tc GP ta2 VREG sg13_hv_pmos w=10u l=10u
xtb1 tb1 GP VREG VREG sg13_hv_pmos w=10u l=10u
xtb2 tb2 GP tb1 VREG sg13_hv_pmos w=10u l=10u
xtb3 tc GP tb2 VREG sg13_hv_pmos w=10u l=10u
xtc1 tc1 GP VREG VREG sg13_hv_pmos w=10u l=10u
xtc2 tc2 GP tc1 VREG sg13_hv_pmos w=10u l=10u
xtc3 tc GP tc2 VREG sg13_hv_pmos w=10u l=10u
xtc VPTAT VCP tc VREG sg13_hv_pmos w=10u l=1u

* ptat copy into the curvature pair, 70 nA at tt, the feed of core_curv's own bench
* at one sixteenth the curvature current was 13 nA at tt, short of the 15 nA that the correction is sized for.
* at 1.4 um it gave 74 nA, and once the larger Q1 and Q2 lowered I_C by 5 % the curvature current rose by a tenth
xq3a q3a GP VREG VREG sg13_hv_pmos w=1.33u l=10u
xq3b q3c GP q3a VREG sg13_hv_pmos w=1.33u l=10u
xq3c IQ3 VCP q3c VREG sg13_hv_pmos w=2u l=1u

* ctat driver
xnc GC GATE_CTAT sc VSS sg13_hv_nmos w=2u l=4u
xrc sc VSS VSS rhigh w=0.5u l=70u

* ctat master
xmca1 mca1 GC VREG VREG sg13_hv_pmos w=10u l=10u
xmca2 mca2 GC mca1 VREG sg13_hv_pmos w=10u l=10u
xmca3 GC GC mca2 VREG sg13_hv_pmos w=10u l=10u
xmcb1 mcb1 GC VREG VREG sg13_hv_pmos w=10u l=10u
xmcb2 mcb2 GC mcb1 VREG sg13_hv_pmos w=10u l=10u
xmcb3 GC GC mcb2 VREG sg13_hv_pmos w=10u l=10u
xmcc1 mcc1 GC VREG VREG sg13_hv_pmos w=10u l=10u
xmcc2 mcc2 GC mcc1 VREG sg13_hv_pmos w=10u l=10u
xmcc3 GC GC mcc2 VREG sg13_hv_pmos w=10u l=10u

* ctat copy into r2
xza1 za1 GC VREG VREG sg13_hv_pmos w=10u l=10u
xza2 za2 GC za1 VREG sg13_hv_pmos w=10u l=10u
xza3 zc GC za2 VREG sg13_hv_pmos w=10u l=10u
xzb1 zb1 GC VREG VREG sg13_hv_pmos w=10u l=10u
xzb2 zb2 GC zb1 VREG sg13_hv_pmos w=10u l=10u
xzb3 zc GC zb2 VREG sg13_hv_pmos w=10u l=10u
xzc1 zc1 GC VREG VREG sg13_hv_pmos w=10u l=10u
xzc2 zc2 GC zc1 VREG sg13_hv_pmos w=10u l=10u
xzc3 zc GC zc2 VREG sg13_hv_pmos w=10u l=10u
xzc Z VCP zc VREG sg13_hv_pmos w=10u l=1u

* ctat copy into the output
xca1 ca1 GC VREG VREG sg13_hv_pmos w=10u l=10u
xca2 ca2 GC ca1 VREG sg13_hv_pmos w=10u l=10u
xca3 cc GC ca2 VREG sg13_hv_pmos w=10u l=10u
xcb1 cb1 GC VREG VREG sg13_hv_pmos w=10u l=10u
xcb2 cb2 GC cb1 VREG sg13_hv_pmos w=10u l=10u
xcb3 cc GC cb2 VREG sg13_hv_pmos w=10u l=10u
xcc1 cc1 GC VREG VREG sg13_hv_pmos w=10u l=10u
xcc2 cc2 GC cc1 VREG sg13_hv_pmos w=10u l=10u
xcc3 cc GC cc2 VREG sg13_hv_pmos w=10u l=10u
xcc VREF VCP cc VREG sg13_hv_pmos w=10u l=1u

* ctat copy into q4, one quarter
xq4a q4a GC VREG VREG sg13_hv_pmos w=5u l=10u
xq4b q4c GC q4a VREG sg13_hv_pmos w=5u l=10u
xq4c IQ4 VCP q4c VREG sg13_hv_pmos w=5u l=1u
.ends core_mirror
