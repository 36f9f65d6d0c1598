v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -300 0 0 {name=MIP
l="tcleval([sz sw_p_l]u)"
w="tcleval([sz sw_p_w]u)"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -100 0 0 {name=MIN
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -130 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} -380 -70 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} -380 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=MAP
l="1u"
w="0.5u"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l11 lab=IN}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -50 -300 0 0 {name=MAEP
l="tcleval([sz sw_p_l]u)"
w="tcleval([sz sw_p_w]u)"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -30 -330 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -30 -270 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} -70 -300 0 0 {name=l15 lab=EN}
C {devices/lab_pin.sym} -30 -300 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=MAN
l="1u"
w="0.5u"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l17 lab=A}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l18 lab=AX}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l19 lab=IN}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 50 0 0 {name=MAEN
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 20 0 0 {name=l21 lab=AX}
C {devices/lab_pin.sym} -180 80 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -220 50 0 0 {name=l23 lab=EN}
C {devices/lab_pin.sym} -180 50 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -300 0 0 {name=MBP
l="1u"
w="1u"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -330 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 170 -270 0 0 {name=l26 lab=B}
C {devices/lab_pin.sym} 130 -300 0 0 {name=l27 lab=A}
C {devices/lab_pin.sym} 170 -300 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -100 0 0 {name=MBN
l="1u"
w="0.5u"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -130 0 0 {name=l29 lab=B}
C {devices/lab_pin.sym} 170 -70 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 130 -100 0 0 {name=l31 lab=A}
C {devices/lab_pin.sym} 170 -100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -300 0 0 {name=MKP
l="16u"
w="0.5u"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -330 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 370 -270 0 0 {name=l34 lab=A}
C {devices/lab_pin.sym} 330 -300 0 0 {name=l35 lab=B}
C {devices/lab_pin.sym} 370 -300 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 -100 0 0 {name=MKN
l="16u"
w="0.5u"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 370 -130 0 0 {name=l37 lab=A}
C {devices/lab_pin.sym} 370 -70 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 330 -100 0 0 {name=l39 lab=B}
C {devices/lab_pin.sym} 370 -100 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -400 0 0 {name=MOP1
l="0.45u"
w="4u"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -430 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 570 -370 0 0 {name=l42 lab=OX}
C {devices/lab_pin.sym} 530 -400 0 0 {name=l43 lab=ENB}
C {devices/lab_pin.sym} 570 -400 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -250 0 0 {name=MOP2
l="0.45u"
w="4u"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -280 0 0 {name=l45 lab=OX}
C {devices/lab_pin.sym} 570 -220 0 0 {name=l46 lab=OUT}
C {devices/lab_pin.sym} 530 -250 0 0 {name=l47 lab=B}
C {devices/lab_pin.sym} 570 -250 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 -100 0 0 {name=MON1
l="0.45u"
w="1u"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -130 0 0 {name=l49 lab=OUT}
C {devices/lab_pin.sym} 570 -70 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 530 -100 0 0 {name=l51 lab=B}
C {devices/lab_pin.sym} 570 -100 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -100 0 0 {name=MON2
l="0.45u"
w="1u"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l53 lab=OUT}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l55 lab=ENB}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MLP1
l="0.45u"
w="4u"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l57 lab=VDDC}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l58 lab=C}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l59 lab=OUT}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l60 lab=VDDC}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=MLN1
l="0.45u"
w="1u"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l61 lab=C}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l63 lab=OUT}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MLP2
l="0.45u"
w="4u"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l65 lab=VDDC}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l66 lab=OUT_CORE}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l67 lab=C}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l68 lab=VDDC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MLN2
l="0.45u"
w="1u"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l69 lab=OUT_CORE}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l71 lab=C}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l72 lab=VSS}
C {devices/iopin.sym} -800 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -800 -260 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -800 -220 0 0 {name=p3 lab=VDDC}
C {devices/ipin.sym} -800 -180 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -800 -140 0 0 {name=p5 lab=IN}
C {devices/opin.sym} -800 -100 0 0 {name=p6 lab=OUT}
C {devices/opin.sym} -800 -60 0 0 {name=p7 lab=OUT_CORE}
