* 1:4 NMOS mirror of the ring's starving references, two rows
.subckt mirror_n_ref IN OUT VSS
XA1 IN IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XA2 IN IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XA3 IN IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XA4 IN IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XB1 OUT IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XB2 OUT IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XB3 OUT IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XB4 OUT IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XB5 OUT IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XB6 OUT IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XB7 OUT IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XB8 OUT IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XB9 OUT IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XB10 OUT IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XB11 OUT IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XB12 OUT IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XB13 OUT IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XB14 OUT IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XB15 OUT IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XB16 OUT IN VSS VSS sg13_hv_nmos w=1u l=2u ng=1
.ends
