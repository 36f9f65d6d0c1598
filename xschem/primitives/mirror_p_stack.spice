* 1:4 PMOS mirror with units of two stacked devices, two rows
.subckt mirror_p_stack IN OUT VDD
XA1s a1 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XA1d IN IN a1 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XA2s a2 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XA2d IN IN a2 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XA3s a3 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XA3d IN IN a3 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XA4s a4 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XA4d IN IN a4 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB1s b1 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB1d OUT IN b1 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB2s b2 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB2d OUT IN b2 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB3s b3 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB3d OUT IN b3 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB4s b4 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB4d OUT IN b4 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB5s b5 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB5d OUT IN b5 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB6s b6 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB6d OUT IN b6 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB7s b7 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB7d OUT IN b7 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB8s b8 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB8d OUT IN b8 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB9s b9 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB9d OUT IN b9 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB10s b10 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB10d OUT IN b10 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB11s b11 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB11d OUT IN b11 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB12s b12 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB12d OUT IN b12 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB13s b13 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB13d OUT IN b13 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB14s b14 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB14d OUT IN b14 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB15s b15 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB15d OUT IN b15 VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB16s b16 IN VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
XB16d OUT IN b16 VDD sg13_hv_pmos w=0.5u l=4u ng=1
.ends
