.subckt prereg_bias VDD VSS VBN VPRE PD PDB

* pmos mirror
xp1 p1 vbp VDD VDD sg13_hv_pmos w=4u l=10u ng=1 $ long, kept out of weak inversion for copy matching
xp1c vbp vbpc p1 VDD sg13_hv_pmos w=4u l=2u ng=1 $ cascode, 2 um for output resistance
xrp vbp vbpc VSS rhigh w=0.5u l=200u b=0 $ about 0.27 v of cascode bias at 0.5 ua
xp2 p2 vbp VDD VDD sg13_hv_pmos w=4u l=10u ng=1 $ copy of xp1
xp2c vbnc vbpc p2 VDD sg13_hv_pmos w=4u l=2u ng=1 $ copy of xp1c
xcp vbp VDD cap_cmim w=26u l=26u $ 1 pf, mirror gate follows vdd at 100 khz
xcpc vbpc VDD cap_cmim w=26u l=26u $ 1 pf, cascode gate follows vdd at 100 khz

* nmos pair, 1 to 8
xrn vbnc VBN VSS rhigh w=0.5u l=200u b=0 $ holds the drain of xn1 near 0.2 v
xn1c VBN vbnc n1 VSS sg13_hv_nmos w=12u l=2u ng=2 $ cascode
xn1 n1 VBN VSS VSS sg13_hv_nmos w=24u l=4u ng=3 $ weak inversion, 96 um2 for matching
xn2c vbpc vbnc n2 VSS sg13_hv_nmos w=96u l=2u ng=16 $ 8 times xn1c, keeps xn2 saturated above xr1
xn2 n2 VBN rs VSS sg13_hv_nmos w=192u l=4u ng=24 $ 8 units of xn1
xr1 rs VSS VSS rppd w=1u l=460u b=0 $ 61 mv of ptat drop gives 0.5 ua, rppd for a flat tail gm

* reference branch
xp3 p3 vbp VDD VDD sg13_hv_pmos w=4u l=10u ng=1 $ copy of xp1
xp3c VPRE vbpc p3 VDD sg13_hv_pmos w=4u l=2u ng=1 $ copy of xp1c
xr2 VPRE qb VSS rppd w=1u l=2900u b=0 $ ptat drop near 0.4 v, same material as xr1
xq1 qb qb VSS VSS npn13G2 Nx=1 selft=0 $ four units average the area mismatch, self-heating off as in core_npn
xq2 qb qb VSS VSS npn13G2 Nx=1 selft=0
xq3 qb qb VSS VSS npn13G2 Nx=1 selft=0
xq4 qb qb VSS VSS npn13G2 Nx=1 selft=0
xcr VPRE VSS cap_cmim w=58u l=58u $ 5 pf, shunts ripple that the copies couple in

* start-up
xpdc d0 PD VDD VDD sg13_hv_pmos w=1u l=1u ng=1 $ opens the chain in power-down, where xsn no longer sinks its 20 to 270 na
xd1 d1 d1 d0 VDD sg13_hv_pmos w=0.3u l=10u ng=1 $ diode, keeps the pull-up small at 3.6 v
xpu1 d2 VSS d1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 $ pull-up chain, 20 to 270 na
xpu2 d3 VSS d2 VDD sg13_hv_pmos w=0.3u l=10u ng=1
xpu3 y VSS d3 VDD sg13_hv_pmos w=0.3u l=10u ng=1
xcy y VDD cap_cmim w=10u l=10u $ y follows a supply ramp
xsn y VBN VSS VSS sg13_hv_nmos w=24u l=4u ng=3 $ copy of xn1, outsinks the pull-up once running
* on a wake from power-down y rises only through the chain, so xsw stays on until VBN turns xsn on. at 1/1 um it
* held vbp near VSS meanwhile, VPRE rose at 1.3 V/us and VREG overshot by up to 0.8 V at fast_hot
xsw vbp y VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 $ switch, a few ua into the mirror gate

* power-down, PD high and PDB low
* vbp on VDD turns off every pmos of the mirror, and VBN on VSS the nmos pair, the OTA's tail and xsn
xpdp vbp PDB VDD VDD sg13_hv_pmos w=1u l=1u ng=1 $ many times the mirror's 0.5 ua at entry
xpdn VBN PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ the same for the nmos side
xpdr VPRE PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ empties xcr, so that VPRE and VREG rise again at 0.1 v/us on wake
xpdy y PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ holds y against what xcy couples in on a ramp, about 50 na at 0.36 v/us

.ends prereg_bias
