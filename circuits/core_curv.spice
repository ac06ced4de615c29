.subckt core_curv VREG VSS IQ3 IQ4 VREF TAP RT PTAP
* q3 on the ptat copy, q4 on the ctat copy, eight units each
* self-heating off, as in core_npn
xq3_0 e3 e3 VSS VSS npn13G2 Nx=1 selft=0
xq3_1 e3 e3 VSS VSS npn13G2 Nx=1 selft=0
xq3_2 e3 e3 VSS VSS npn13G2 Nx=1 selft=0
xq3_3 e3 e3 VSS VSS npn13G2 Nx=1 selft=0
xq3_4 e3 e3 VSS VSS npn13G2 Nx=1 selft=0
xq3_5 e3 e3 VSS VSS npn13G2 Nx=1 selft=0
xq3_6 e3 e3 VSS VSS npn13G2 Nx=1 selft=0
xq3_7 e3 e3 VSS VSS npn13G2 Nx=1 selft=0
xq4_0 IQ4 IQ4 VSS VSS npn13G2 Nx=1 selft=0
xq4_1 IQ4 IQ4 VSS VSS npn13G2 Nx=1 selft=0
xq4_2 IQ4 IQ4 VSS VSS npn13G2 Nx=1 selft=0
xq4_3 IQ4 IQ4 VSS VSS npn13G2 Nx=1 selft=0
xq4_4 IQ4 IQ4 VSS VSS npn13G2 Nx=1 selft=0
xq4_5 IQ4 IQ4 VSS VSS npn13G2 Nx=1 selft=0
xq4_6 IQ4 IQ4 VSS VSS npn13G2 Nx=1 selft=0
xq4_7 IQ4 IQ4 VSS VSS npn13G2 Nx=1 selft=0

* weak-inversion pair: vgs(mb) - vgs(ma) = vbe3 - vbe4, so i(mb) follows (i3/i4) to the power nf/n
* each of the pair is two gates, drawn abba about a common centre
xma IQ3 IQ3 e3 VSS sg13_hv_nmos w=10u l=2u ng=2 ; diode on top of q3, about 60 nA, deep weak inversion
xmb ie IQ3 IQ4 VSS sg13_hv_nmos w=10u l=2u ng=2 ; matched to xma, source on q4

* hot-end sink across the 39 units of r_out above RT, near 0.42 V
* the collector-substrate leakage of the 968 q2 units is not matched on the q1 side, and lifts i_p by about
* 0.6 nA at 85 C. this diode draws its saturation current times a fixed exp(V/V_T), which grows like that
* leakage, past those units and takes the hook back out of VREF. with its emitter on RT rather than VSS, a
* higher level code lowers its voltage, which offsets the HBT corners' spread of the saturation current.
xsink TAP TAP RT VSS npn13G2 Nx=1 selft=0 ; one unit, a few pA at 27 C and a few nA at 85 C

* the same leakage lifts vptat, and this unit takes it back out across the 64 units of r_ptat below its tap
xsinkp PTAP PTAP VSS VSS npn13G2 Nx=1 selft=0 ; one unit, near 0.38 V and a few nA at 85 C

* i_exp mirror into the output
xme ie ie VREG VREG sg13_hv_pmos w=2u l=10u
xmo VREF ie VREG VREG sg13_hv_pmos w=2u l=10u
.ends core_curv
