* NMOS differential pair, smallest legal devices, two units a side in one row
.subckt pair_min DA DB GA GB S VSS
XA1 DA GA S VSS sg13_hv_nmos w=0.15u l=0.45u ng=1
XA2 DA GA S VSS sg13_hv_nmos w=0.15u l=0.45u ng=1
XB1 DB GB S VSS sg13_hv_nmos w=0.15u l=0.45u ng=1
XB2 DB GB S VSS sg13_hv_nmos w=0.15u l=0.45u ng=1
.ends
