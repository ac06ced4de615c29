* Starting guess for the operating point of the whole circuit, shared by the psrr deck and the
* trim and loops commands. It only helps ngspice find the working state; every bench still
* checks VREF and VREG against their windows before it prints a figure.
.nodeset v(xdut.vreg)=2.0 v(vref)=1.2 v(vptat)=0.6 v(xdut.xcore.x)=0.55 v(xdut.xcore.y)=0.55 v(xdut.xcore.z)=0.55 v(xdut.xcore.yq)=0.5 v(xdut.xcore.gp)=1.07 v(xdut.xcore.gc)=1.05
