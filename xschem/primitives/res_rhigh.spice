* Smallest rhigh array: one 0.5 x 0.5 um segment between its dummies
.subckt res_rhigh A1 A2 VSS
XA1 A1 A2 VSS rhigh w=0.5u l=0.5u
.ends
