** a low-voltage device in a 3.3 V cell
.subckt starved_ring VDD VSS EN IREF RING
XMRP IREF IREF VDD VDD sg13_hv_pmos w=1.0u l=4u ng=1 m=1
XMHOLD RING EN VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
.ends
