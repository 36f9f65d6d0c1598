* Current-starved inverter of the ring, two fingers sharing OUT
.subckt inv_ring IN OUT VBN VBP VDD VSS
XN1 n1 VBN VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XN2 OUT IN n1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XN3 OUT IN n2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XN4 n2 VBN VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XP1 p1 VBP VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XP2 OUT IN p1 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XP3 OUT IN p2 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XP4 p2 VBP VDD VDD sg13_hv_pmos w=1u l=2u ng=1
.ends
