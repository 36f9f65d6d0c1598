* Timing capacitors of the relaxation oscillator, two groups of eight 6.4 x 6.4 um units
.subckt cap_1p A B BOT
XA1 A BOT cap_cmim w=6.4u l=6.4u
XA2 A BOT cap_cmim w=6.4u l=6.4u
XA3 A BOT cap_cmim w=6.4u l=6.4u
XA4 A BOT cap_cmim w=6.4u l=6.4u
XA5 A BOT cap_cmim w=6.4u l=6.4u
XA6 A BOT cap_cmim w=6.4u l=6.4u
XA7 A BOT cap_cmim w=6.4u l=6.4u
XA8 A BOT cap_cmim w=6.4u l=6.4u
XB1 B BOT cap_cmim w=6.4u l=6.4u
XB2 B BOT cap_cmim w=6.4u l=6.4u
XB3 B BOT cap_cmim w=6.4u l=6.4u
XB4 B BOT cap_cmim w=6.4u l=6.4u
XB5 B BOT cap_cmim w=6.4u l=6.4u
XB6 B BOT cap_cmim w=6.4u l=6.4u
XB7 B BOT cap_cmim w=6.4u l=6.4u
XB8 B BOT cap_cmim w=6.4u l=6.4u
.ends
