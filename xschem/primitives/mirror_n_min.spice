* 1:1 NMOS mirror, smallest legal unit, two units a side in common centroid
.subckt mirror_n_min IN OUT VSS
XA1 IN IN VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1
XA2 IN IN VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1
XB1 OUT IN VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1
XB2 OUT IN VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1
.ends
