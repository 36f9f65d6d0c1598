** a capacitor width that did not evaluate
.subckt starved_ring VDD VSS EN IREF RING
XMRP IREF IREF VDD VDD sg13_hv_pmos w=1.0u l=4u ng=1 m=1
XC1 RING VSS cap_cmim w=? l=4.420u m=1
.ends
