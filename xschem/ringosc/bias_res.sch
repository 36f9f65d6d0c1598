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
C {sg13g2_pr/rppd.sym} -400 300 0 0 {name=RD
w=0.5u
l=2400u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -400 270 0 0 {name=l57 lab=EN}
C {devices/lab_pin.sym} -400 330 0 0 {name=l58 lab=D}
C {sg13g2_pr/cap_cmim.sym} -260 300 0 0 {name=CD
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -260 270 0 0 {name=l59 lab=D}
C {devices/lab_pin.sym} -260 330 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 300 0 0 {name=MRD
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -120 270 0 0 {name=l61 lab=D}
C {devices/lab_pin.sym} -120 330 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} -160 300 0 0 {name=l63 lab=ENB}
C {devices/lab_pin.sym} -120 300 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MD1P
l=2.0u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l66 lab=DB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l67 lab=D}
C {devices/lab_pin.sym} 20 300 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MD1N
l=2.0u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 0 {name=l69 lab=DB}
C {devices/lab_pin.sym} 20 530 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} -20 500 0 0 {name=l71 lab=D}
C {devices/lab_pin.sym} 20 500 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 300 0 0 {name=MNAP1
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 160 270 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 160 330 0 0 {name=l74 lab=PB}
C {devices/lab_pin.sym} 120 300 0 0 {name=l75 lab=EN}
C {devices/lab_pin.sym} 160 300 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 300 0 0 {name=MNAP2
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 270 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 300 330 0 0 {name=l78 lab=PB}
C {devices/lab_pin.sym} 260 300 0 0 {name=l79 lab=DB}
C {devices/lab_pin.sym} 300 300 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 500 0 0 {name=MNAN1
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 160 470 0 0 {name=l81 lab=PB}
C {devices/lab_pin.sym} 160 530 0 0 {name=l82 lab=NAX}
C {devices/lab_pin.sym} 120 500 0 0 {name=l83 lab=EN}
C {devices/lab_pin.sym} 160 500 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 500 0 0 {name=MNAN2
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 470 0 0 {name=l85 lab=NAX}
C {devices/lab_pin.sym} 300 530 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 260 500 0 0 {name=l87 lab=DB}
C {devices/lab_pin.sym} 300 500 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=MONP
l=0.5u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 270 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 440 330 0 0 {name=l90 lab=BON}
C {devices/lab_pin.sym} 400 300 0 0 {name=l91 lab=PB}
C {devices/lab_pin.sym} 440 300 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 500 0 0 {name=MONN
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 470 0 0 {name=l93 lab=BON}
C {devices/lab_pin.sym} 440 530 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 400 500 0 0 {name=l95 lab=PB}
C {devices/lab_pin.sym} 440 500 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 300 0 0 {name=MGP
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 270 0 0 {name=l200 lab=CP}
C {devices/lab_pin.sym} 580 330 0 0 {name=l201 lab=BGP}
C {devices/lab_pin.sym} 540 300 0 0 {name=l202 lab=PB}
C {devices/lab_pin.sym} 580 300 0 0 {name=l203 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 700 0 0 {name=MUGP
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 670 0 0 {name=l204 lab=VDD}
C {devices/lab_pin.sym} 580 730 0 0 {name=l205 lab=BGP}
C {devices/lab_pin.sym} 540 700 0 0 {name=l206 lab=BON}
C {devices/lab_pin.sym} 580 700 0 0 {name=l207 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 500 0 0 {name=MBP
l=0.679u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 470 0 0 {name=l208 lab=VDD}
C {devices/lab_pin.sym} 580 530 0 0 {name=l209 lab=IOUT}
C {devices/lab_pin.sym} 540 500 0 0 {name=l210 lab=BGP}
C {devices/lab_pin.sym} 580 500 0 0 {name=l211 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=MGN
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 270 0 0 {name=l212 lab=FD}
C {devices/lab_pin.sym} 720 330 0 0 {name=l213 lab=BGN}
C {devices/lab_pin.sym} 680 300 0 0 {name=l214 lab=PB}
C {devices/lab_pin.sym} 720 300 0 0 {name=l215 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 700 0 0 {name=MUGN
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 670 0 0 {name=l216 lab=VDD}
C {devices/lab_pin.sym} 720 730 0 0 {name=l217 lab=BGN}
C {devices/lab_pin.sym} 680 700 0 0 {name=l218 lab=BON}
C {devices/lab_pin.sym} 720 700 0 0 {name=l219 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 500 0 0 {name=MBN
l=4.0u
w=8.0u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 470 0 0 {name=l220 lab=VDD}
C {devices/lab_pin.sym} 720 530 0 0 {name=l221 lab=IOUT}
C {devices/lab_pin.sym} 680 500 0 0 {name=l222 lab=BGN}
C {devices/lab_pin.sym} 720 500 0 0 {name=l223 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 300 0 0 {name=MXS
l=0.5u
w=4.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 270 0 0 {name=l300 lab=XG}
C {devices/lab_pin.sym} 860 330 0 0 {name=l301 lab=IOUT}
C {devices/lab_pin.sym} 820 300 0 0 {name=l302 lab=BON}
C {devices/lab_pin.sym} 860 300 0 0 {name=l303 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 300 0 0 {name=MXP
l=0.5u
w=1.0u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l304 lab=XG}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l305 lab=VSS}
C {devices/lab_pin.sym} 960 300 0 0 {name=l306 lab=PB}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l307 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 500 0 0 {name=MX
l=4.0u
w=26.0u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 470 0 0 {name=l308 lab=IOUT}
C {devices/lab_pin.sym} 860 530 0 0 {name=l309 lab=VSS}
C {devices/lab_pin.sym} 820 500 0 0 {name=l310 lab=XG}
C {devices/lab_pin.sym} 860 500 0 0 {name=l311 lab=VSS}
T {Start-up aid: for about 0.9 us after EN rises, MBP and MBN add four times the
copies of IP and IN to IOUT while MX, whose short channel carries about four
times the trim input's current at the same gate voltage, shares it. The gate
then runs about five times faster toward a voltage near its final one, so the
window's length is not critical.
The window switches the boost devices' gates and MX's gate, never a series
path, so that no node is left to leakage.} -420 800 0 0 0.3 0.3 {}
