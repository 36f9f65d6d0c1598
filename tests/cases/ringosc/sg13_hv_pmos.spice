* Stub reference PMOS: a resistor from source to drain
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1
R1 s d 500k
.ends
