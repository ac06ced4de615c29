.subckt prereg_ota VDD VSS VBN INP INN OUT

xn1 d1 INP tail VSS sg13_hv_nmos w=30u l=3u ng=3 $ weak inversion for gm, 90 um2 for offset
xn2 OUT INN tail VSS sg13_hv_nmos w=30u l=3u ng=3 $ same as xn1
xp1 d1 d1 VDD VDD sg13_hv_pmos w=4u l=4u ng=1 $ long for gain, vsg close to the pass device
xp2 OUT d1 VDD VDD sg13_hv_pmos w=4u l=4u ng=1 $ same as xp1
xnt tail VBN VSS VSS sg13_hv_nmos w=48u l=4u ng=6 $ two units of the bias nmos, 1 ua

* no switch of its own: in power-down prereg_bias holds VBN on VSS, so the tail is off

.ends prereg_ota
