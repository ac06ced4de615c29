.subckt pd_drive VDD VSS PDIN PD PDB
* the PD pin is a static input from the VDD domain, 0 or VDD; every stage is a complementary inverter, so
* with the pin at either rail no stage draws more than its leakage

* input inverter, long so that a slow edge on the pin draws little through-current
* the pmos is about three times as wide as the nmos, which puts the threshold near half of VDD
xin_n pdn PDIN VSS VSS sg13_hv_nmos w=1u l=1u
xin_p pdn PDIN VDD VDD sg13_hv_pmos w=3u l=1u

* PD for the nmos pull-downs and the chain's series pmos, a few tens of fF of gate
xpd_n PD pdn VSS VSS sg13_hv_nmos w=2u l=0.45u
xpd_p PD pdn VDD VDD sg13_hv_pmos w=4u l=0.45u

* PDB for the pmos holds, driven from PD so that PDB never leads it
xpdb_n PDB PD VSS VSS sg13_hv_nmos w=2u l=0.45u
xpdb_p PDB PD VDD VDD sg13_hv_pmos w=4u l=0.45u
.ends pd_drive
