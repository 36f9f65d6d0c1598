* N-well guard ring around one small PMOS
.subckt ntap_min D G VDD
XM1 D G VDD VDD sg13_hv_pmos w=0.5u l=0.45u ng=1
.ends
