* Node capacitor of the ring, one 5 x 5 um unit inside its dummy ring
.subckt cap_node TOP BOT
XC1 TOP BOT cap_cmim w=5u l=5u
.ends
