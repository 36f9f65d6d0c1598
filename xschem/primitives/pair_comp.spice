* PMOS comparator input pair of the relaxation oscillator, two fingers a unit, two rows
.subckt pair_comp DA DB GA GB S VDD
XA1_1 DA GA S VDD sg13_hv_pmos w=2u l=1u ng=1
XA1_2 DA GA S VDD sg13_hv_pmos w=2u l=1u ng=1
XA2_1 DA GA S VDD sg13_hv_pmos w=2u l=1u ng=1
XA2_2 DA GA S VDD sg13_hv_pmos w=2u l=1u ng=1
XB1_1 DB GB S VDD sg13_hv_pmos w=2u l=1u ng=1
XB1_2 DB GB S VDD sg13_hv_pmos w=2u l=1u ng=1
XB2_1 DB GB S VDD sg13_hv_pmos w=2u l=1u ng=1
XB2_2 DB GB S VDD sg13_hv_pmos w=2u l=1u ng=1
.ends
