* Smallest rppd array: one 0.5 x 0.5 um segment between its dummies
.subckt res_min A1 A2 VSS
XA1 A1 A2 VSS rppd w=0.5u l=0.5u
.ends
