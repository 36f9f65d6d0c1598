* Four 1 x 2 um rppd segments in parallel
.subckt res_par A1 A2 VSS
XA1 A1 A2 VSS rppd w=1.0u l=2.0u
XA2 A1 A2 VSS rppd w=1.0u l=2.0u
XA3 A1 A2 VSS rppd w=1.0u l=2.0u
XA4 A1 A2 VSS rppd w=1.0u l=2.0u
.ends
