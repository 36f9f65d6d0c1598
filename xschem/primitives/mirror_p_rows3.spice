* 1:2 PMOS mirror in three rows, three fingers a unit, one strip a unit
.subckt mirror_p_rows3 IN OUT VDD
XA1 IN IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XA2 IN IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XA3 IN IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB1 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB2 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB3 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB4 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB5 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB6 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
.ends
