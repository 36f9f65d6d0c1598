** an instance with one pin fewer than its subcircuit
.subckt ringosc VDD VSS EN RING
XRING VDD VSS EN RING starved_ring
.ends

.subckt starved_ring VDD VSS EN IREF RING
XMRP IREF IREF VDD VDD sg13_hv_pmos w=1.0u l=4u ng=1 m=1
.ends
