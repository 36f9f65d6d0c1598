* Smallest legal MIM unit, 1.14 x 1.145 um, inside its dummy ring
.subckt cap_min TOP BOT
XC1 TOP BOT cap_cmim w=1.14u l=1.145u
.ends
