.subckt prereg_pass VDD VSS GATE VREG FB PD PDB

xp VREG GATE VDD VDD sg13_hv_pmos w=40u l=0.5u ng=8 $ wide for gm at 5 ua and saturation at 0.2 v drop

xrt VREG FB VSS rhigh w=1u l=1470u b=0 $ 2 mohm, 0.5 ua divider, 1 um wide for ratio matching
xrb FB VSS VSS rhigh w=1u l=1470u b=0 $ same as xrt
xct VREG FB cap_cmim w=18u l=18u $ 0.5 pf, keeps the divider flat past the loop bandwidth
xcb FB VSS cap_cmim w=18u l=18u $ same as xct

* the resistor sits on the gate side: in power-down m rests at the gate's VDD, and on wake the gate's first
* 0.7 V fall and VREG's rise each move m between the two, where with the capacitor on the gate side the fall
* carried m 0.39 V below VSS
xrz GATE m VSS rppd w=1u l=500u b=0 $ 130 kohm, zero in the left half plane
xcc m VREG cap_cmim w=20u l=20u $ 0.6 pf miller capacitor, loop crossing near 1.5 mhz

xco VREG VSS cap_cmim w=26u l=26u $ 1 pf local decoupling

* power-down, PD high and PDB low
* the gate's pull-up is weak, so that the gate rises over about a microsecond: with the Miller capacitor then on
* the gate side, a 1/0.45 um device lifted the gate 0.77 V at once at slow_cold and carried m 0.4 V above VDD.
* the pull-down lets VREG fall in about 1.5 us: a 2/1 um device took it down in 0.1 us, faster than
* core_mirror's holds could carry GP, which went 0.7 V below VSS
xpdg GATE PDB VDD VDD sg13_hv_pmos w=0.3u l=5u ng=1 $ gate on VDD, the pass device off
xpdv VREG PD VSS VSS sg13_hv_nmos w=0.5u l=5u ng=1 $ VREG to VSS, the core keeps no state

.ends prereg_pass
