** a plain resistor among the kit devices
.subckt starved_ring VDD VSS EN IREF RING
XMRP IREF IREF VDD VDD sg13_hv_pmos w=1.0u l=4u ng=1 m=1
R1 RING VSS 1k
.ends
