Ring nodes with EN low: starving gates at their off rails, node 1 held low

.lib cornerMOShv.lib mos_tt
.include ../../xschem/primitives/inv_ring.spice
.param vdd=3.3
.temp 27
VDD vdd 0 {vdd}
Vbn vbn 0 0
Vbp vbp 0 {vdd}
X1 n5 n1 vbn vbp vdd 0 inv_ring
X2 n1 n2 vbn vbp vdd 0 inv_ring
X3 n2 n3 vbn vbp vdd 0 inv_ring
X4 n3 n4 vbn vbp vdd 0 inv_ring
X5 n4 n5 vbn vbp vdd 0 inv_ring
* EN low holds node 1 at VSS
XH n1 vdd 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1
* first squaring inverter on each candidate node
XS2n s2 n2 0 0 sg13_hv_nmos w=0.5u l=2u ng=1
XS2p s2 n2 vs2 vdd sg13_hv_pmos w=1u l=2u ng=1
Vs2 vdd vs2 0
XS3n s3 n3 0 0 sg13_hv_nmos w=0.5u l=2u ng=1
XS3p s3 n3 vs3 vdd sg13_hv_pmos w=1u l=2u ng=1
Vs3 vdd vs3 0
.control
op
print v(n1) v(n2) v(n3) v(n4) v(n5)
print i(vs2) i(vs3)
.endc
.end
