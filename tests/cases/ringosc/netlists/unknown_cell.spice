** the top without the ring's subcircuit
.subckt ringosc VDD VSS EN RING
XRING VDD VSS EN IREF RING starved_ring
.ends
