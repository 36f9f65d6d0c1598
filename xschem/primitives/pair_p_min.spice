* PMOS differential pair at the kit's minimum length, narrow fingers, two fingers a unit
.subckt pair_p_min DA DB GA GB S VDD
XA1_1 DA GA S VDD sg13_hv_pmos w=0.15u l=0.4u ng=1
XA1_2 DA GA S VDD sg13_hv_pmos w=0.15u l=0.4u ng=1
XA2_1 DA GA S VDD sg13_hv_pmos w=0.15u l=0.4u ng=1
XA2_2 DA GA S VDD sg13_hv_pmos w=0.15u l=0.4u ng=1
XB1_1 DB GB S VDD sg13_hv_pmos w=0.15u l=0.4u ng=1
XB1_2 DB GB S VDD sg13_hv_pmos w=0.15u l=0.4u ng=1
XB2_1 DB GB S VDD sg13_hv_pmos w=0.15u l=0.4u ng=1
XB2_2 DB GB S VDD sg13_hv_pmos w=0.15u l=0.4u ng=1
.ends
