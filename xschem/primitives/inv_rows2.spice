* Starved inverter of the ring in two rows that share the VDD rail
.subckt inv_rows2 IN OUT VBN VBP VDD VSS
XN11s n11 VBN VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XN11w OUT IN n11 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XP11s p11 VBP VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XP11w OUT IN p11 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XN12s n12 VBN VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XN12w OUT IN n12 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XP12s p12 VBP VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XP12w OUT IN p12 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XN21s n21 VBN VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XN21w OUT IN n21 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XP21s p21 VBP VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XP21w OUT IN p21 VDD sg13_hv_pmos w=1u l=0.5u ng=1
XN22s n22 VBN VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
XN22w OUT IN n22 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XP22s p22 VBP VDD VDD sg13_hv_pmos w=1u l=2u ng=1
XP22w OUT IN p22 VDD sg13_hv_pmos w=1u l=0.5u ng=1
.ends
