* Substrate guard ring around one small NMOS
.subckt ptap_min D G VSS
XM1 D G VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends
