v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -200 0 0 {name=MIP
l="tcleval([sz sw_p_l]u)"
w="tcleval([sz sw_p_w]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 0 0 0 {name=MIN
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} -380 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -420 0 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} -380 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MSWN
l="tcleval([sz sw_p_l]u)"
w="tcleval([sz sw_p_w]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l10 lab=RNT}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l11 lab=ENB}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/rppd.sym} 20 -170 0 0 {name=R1N
w="tcleval([sz r1_w]u)"
l="tcleval([sz r1_l]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l13 lab=RNT}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l14 lab=CN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2N
l="tcleval([sz m2n_l]u)"
w="tcleval([sz m2n_w]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l15 lab=CN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l16 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l17 lab=CN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 0 0 0 {name=MPDN
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -140 -30 0 0 {name=l19 lab=CN}
C {devices/lab_pin.sym} -140 30 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -180 0 0 0 {name=l21 lab=ENB}
C {devices/lab_pin.sym} -140 0 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 0 0 0 {name=MCN
l="tcleval([sz m2n_l]u)"
w="tcleval([sz copy_n_w]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l23 lab=FD}
C {devices/lab_pin.sym} 180 30 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 140 0 0 0 {name=l25 lab=CN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -300 0 0 {name=MFD
l="tcleval([sz fold_l]u)"
w="tcleval([sz fold_w]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -330 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 180 -270 0 0 {name=l28 lab=FD}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l29 lab=FD}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MPUF
l="tcleval([sz sw_p_l]u)"
w="tcleval([sz sw_p_w]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l32 lab=FD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l33 lab=EN}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -300 0 0 {name=MFO
l="tcleval([sz fold_l]u)"
w="tcleval([sz fold_w]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 460 -270 0 0 {name=l36 lab=IOUT}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l37 lab=FD}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M2P
l="tcleval([sz m2p_l]u)"
w="tcleval([sz m2p_w]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l40 lab=CP}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l41 lab=CP}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/rppd.sym} 620 -170 0 0 {name=R1P
w="tcleval([sz r1_w]u)"
l="tcleval([sz r1_l]u)"
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l43 lab=CP}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l44 lab=RPB}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MSWP
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l45 lab=RPB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l47 lab=EN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -300 0 0 {name=MPUP
l="tcleval([sz sw_p_l]u)"
w="tcleval([sz sw_p_w]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -330 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 760 -270 0 0 {name=l50 lab=CP}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l51 lab=EN}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -300 0 0 {name=MCP
l="tcleval([sz m2p_l]u)"
w="tcleval([sz copy_p_w]u)"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l54 lab=IOUT}
C {devices/lab_pin.sym} 860 -300 0 0 {name=l55 lab=CP}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l56 lab=VDD}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -220 0 0 {name=p3 lab=EN}
C {devices/opin.sym} -600 -180 0 0 {name=p4 lab=IOUT}
