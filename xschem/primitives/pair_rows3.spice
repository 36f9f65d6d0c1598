* NMOS differential pair in three rows, three fingers a unit, one strip a unit
.subckt pair_rows3 DA DB GA GB S VSS
XA1_1 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA1_2 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA1_3 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA2_1 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA2_2 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA2_3 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA3_1 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA3_2 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA3_3 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA4_1 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA4_2 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA4_3 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA5_1 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA5_2 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA5_3 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA6_1 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA6_2 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XA6_3 DA GA S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB1_1 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB1_2 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB1_3 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB2_1 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB2_2 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB2_3 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB3_1 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB3_2 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB3_3 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB4_1 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB4_2 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB4_3 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB5_1 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB5_2 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB5_3 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB6_1 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB6_2 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XB6_3 DB GB S VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
.ends
