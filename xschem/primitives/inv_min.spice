* Current-starved inverter, smallest legal devices
.subckt inv_min IN OUT VBN VBP VDD VSS
XN1 n1 VBN VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1
XN2 OUT IN n1 VSS sg13_hv_nmos w=0.15u l=0.45u ng=1
XP1 p1 VBP VDD VDD sg13_hv_pmos w=0.15u l=0.45u ng=1
XP2 OUT IN p1 VDD sg13_hv_pmos w=0.15u l=0.45u ng=1
.ends
