* 1:2 PMOS mirror in three rows of B A B, three units a share, three fingers a unit, one strip a unit
.subckt mirror_p_rows3 IN OUT VDD
XA1 IN IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XA2 IN IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XA3 IN IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XA4 IN IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XA5 IN IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XA6 IN IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XA7 IN IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XA8 IN IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XA9 IN IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB1 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB2 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB3 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB4 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB5 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB6 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB7 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB8 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB9 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB10 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB11 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB12 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB13 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB14 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB15 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB16 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB17 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
XB18 OUT IN VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1
.ends
