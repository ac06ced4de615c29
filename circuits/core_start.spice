.subckt core_start VREG VSS GP STB
* pull-up, about 70 nA from a long stack
xup1 u1 VSS VREG VREG sg13_hv_pmos w=0.3u l=10u
xup2 u2 VSS u1 VREG sg13_hv_pmos w=0.3u l=10u
xup3 u3 VSS u2 VREG sg13_hv_pmos w=0.3u l=10u
xup4 u4 VSS u3 VREG sg13_hv_pmos w=0.3u l=10u
xup5 u5 VSS u4 VREG sg13_hv_pmos w=0.3u l=10u
xup6 u6 VSS u5 VREG sg13_hv_pmos w=0.3u l=10u
xup7 u7 VSS u6 VREG sg13_hv_pmos w=0.3u l=10u
xup8 st VSS u7 VREG sg13_hv_pmos w=0.3u l=10u

* detector, a copy of the ptat master
xsense sense GP VREG VREG sg13_hv_pmos w=0.6u l=10u ; about 30 nA once the loop runs
xdiode sense sense VSS VSS sg13_hv_nmos w=1u l=10u
xrelease st sense VSS VSS sg13_hv_nmos w=3u l=10u ; three times the detector, so the kick holds until i_p is about half way and a1 can take over

* kick, pulls the master gate down while st is high
* about 1 uA: a stronger kick made every copy surge and dipped VREG by 40 mV at slow_cold
xkick1 GP st kick VSS sg13_hv_nmos w=0.3u l=10u
xkick2 kick st VSS VSS sg13_hv_nmos w=0.3u l=10u

* well precharge of the amplifiers, low while st is high
* with st released near 50 mV the nmos is off and the pmos holds STB on VREG, so no current flows
xinvp STB st VREG VREG sg13_hv_pmos w=0.3u l=10u
xinvn STB st VSS VSS sg13_hv_nmos w=0.3u l=10u
.ends core_start
