.subckt prereg VDD VSS VREG PD PDB

xbias VDD VSS vbn vpre PD PDB prereg_bias
xota VDD VSS vbn fb vpre gate prereg_ota
xpass VDD VSS gate VREG fb PD PDB prereg_pass

* wire loads
xwvbn vbn VSS cparasitic c=5f
xwvpre vpre VSS cparasitic c=5f
xwgate gate VSS cparasitic c=3f
xwfb fb VSS cparasitic c=5f

.ends prereg
