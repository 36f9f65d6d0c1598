** two sizes at the symbol's default that the schematic does not set
.subckt default_size VDD VSS A B
XMA B A VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMB B A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMC B A VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMD[1] B A VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMD[0] B A VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends
