.subckt core_mirror VREG VSS GATE_PTAT GATE_CTAT GP GC VCP X Y Z VREF IQ3 IQ4
* ptat driver, degenerated to hold the loop gain near 0.3 at the copies
xnp GP GATE_PTAT sp VSS sg13_hv_nmos w=2u l=4u
xrp sp VSS VSS rhigh w=0.5u l=70u ; about 190 kOhm
xnb VCP GATE_PTAT sb VSS sg13_hv_nmos w=2u l=4u
xrb sb VSS VSS rhigh w=0.5u l=280u ; four times xrp for a quarter of the current

* ptat master, two stacks of two w=10u l=10u
xmpa1 mpa GP VREG VREG sg13_hv_pmos w=10u l=10u
xmpa2 GP GP mpa VREG sg13_hv_pmos w=10u l=10u
xmpb1 mpb GP VREG VREG sg13_hv_pmos w=10u l=10u
xmpb2 GP GP mpb VREG sg13_hv_pmos w=10u l=10u

* cascode bias, long diode that leaves the copies 0.3 V at slow_cold
xcb VCP VCP VREG VREG sg13_hv_pmos w=0.9u l=10u

* ptat copy into q1
xxa1 xa GP VREG VREG sg13_hv_pmos w=10u l=10u
xxa2 xc GP xa VREG sg13_hv_pmos w=10u l=10u
xxb1 xb GP VREG VREG sg13_hv_pmos w=10u l=10u
xxb2 xc GP xb VREG sg13_hv_pmos w=10u l=10u
xxc X VCP xc VREG sg13_hv_pmos w=10u l=1u

* ptat copy into r1 and q2
xya1 ya GP VREG VREG sg13_hv_pmos w=10u l=10u
xya2 yc GP ya VREG sg13_hv_pmos w=10u l=10u
xyb1 yb GP VREG VREG sg13_hv_pmos w=10u l=10u
xyb2 yc GP yb VREG sg13_hv_pmos w=10u l=10u
xyc Y VCP yc VREG sg13_hv_pmos w=10u l=1u

* ptat copy into the output
xpa1 pa GP VREG VREG sg13_hv_pmos w=10u l=10u
xpa2 pc GP pa VREG sg13_hv_pmos w=10u l=10u
xpb1 pb GP VREG VREG sg13_hv_pmos w=10u l=10u
xpb2 pc GP pb VREG sg13_hv_pmos w=10u l=10u
xpc VREF VCP pc VREG sg13_hv_pmos w=10u l=1u

* ptat copy into the curvature pair, 0.14 of the master
* at one sixteenth the curvature current was 13 nA at tt, short of the 15 nA that the correction is sized for
xq3a q3a GP VREG VREG sg13_hv_pmos w=1.4u l=10u
xq3b q3c GP q3a VREG sg13_hv_pmos w=1.4u l=10u
xq3c IQ3 VCP q3c VREG sg13_hv_pmos w=2u l=1u

* ctat driver
xnc GC GATE_CTAT sc VSS sg13_hv_nmos w=2u l=4u
xrc sc VSS VSS rhigh w=0.5u l=70u

* ctat master
xmca1 mca GC VREG VREG sg13_hv_pmos w=10u l=10u
xmca2 GC GC mca VREG sg13_hv_pmos w=10u l=10u
xmcb1 mcb GC VREG VREG sg13_hv_pmos w=10u l=10u
xmcb2 GC GC mcb VREG sg13_hv_pmos w=10u l=10u

* ctat copy into r2
xza1 za GC VREG VREG sg13_hv_pmos w=10u l=10u
xza2 zc GC za VREG sg13_hv_pmos w=10u l=10u
xzb1 zb GC VREG VREG sg13_hv_pmos w=10u l=10u
xzb2 zc GC zb VREG sg13_hv_pmos w=10u l=10u
xzc Z VCP zc VREG sg13_hv_pmos w=10u l=1u

* ctat copy into the output
xca1 ca GC VREG VREG sg13_hv_pmos w=10u l=10u
xca2 cc GC ca VREG sg13_hv_pmos w=10u l=10u
xcb1 cb GC VREG VREG sg13_hv_pmos w=10u l=10u
xcb2 cc GC cb VREG sg13_hv_pmos w=10u l=10u
xcc VREF VCP cc VREG sg13_hv_pmos w=10u l=1u

* ctat copy into q4, one quarter
xq4a q4a GC VREG VREG sg13_hv_pmos w=5u l=10u
xq4b q4c GC q4a VREG sg13_hv_pmos w=5u l=10u
xq4c IQ4 VCP q4c VREG sg13_hv_pmos w=5u l=1u
.ends core_mirror
