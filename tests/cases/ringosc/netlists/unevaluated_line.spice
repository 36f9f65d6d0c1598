** a reference length that did not evaluate, on one line
.subckt starved_ring VDD VSS EN IREF RING
XMRP IREF IREF VDD VDD sg13_hv_pmos w=1.0u l=? ng=1 m=1
XC1 RING VSS cap_cmim w=4.420u l=4.420u m=1
.ends
