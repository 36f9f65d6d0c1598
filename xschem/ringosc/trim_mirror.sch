v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -300 0 0 {name=MIP
l="tcleval([sz sw_p_l]u)"
w="tcleval([sz sw_p_w]u)"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -580 -270 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} -580 -300 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -100 0 0 {name=MIN
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -130 0 0 {name=l5 lab=ENB}
C {devices/lab_pin.sym} -580 -70 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} -580 -100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -440 -100 0 0 {name=MPD
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -420 -130 0 0 {name=l9 lab=IIN}
C {devices/lab_pin.sym} -420 -70 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -460 -100 0 0 {name=l11 lab=ENB}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 200 0 0 {name=MTP[4:0]
l="tcleval([sz sw_p_l]u)"
w="tcleval([sz sw_p_w]u)"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 170 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -580 230 0 0 {name=l14 lab=TB[4:0]}
C {devices/lab_pin.sym} -620 200 0 0 {name=l15 lab=TRIM[4:0]}
C {devices/lab_pin.sym} -580 200 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 400 0 0 {name=MTN[4:0]
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 370 0 0 {name=l17 lab=TB[4:0]}
C {devices/lab_pin.sym} -580 430 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -620 400 0 0 {name=l19 lab=TRIM[4:0]}
C {devices/lab_pin.sym} -580 400 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=MBI
l="tcleval([sz trim_l]u)"
w="tcleval([expr [sz trim_w]*[sz trim_base_fingers]]u)"
ng="tcleval([sz trim_base_fingers])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l21 lab=IIN}
C {devices/lab_pin.sym} -180 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -220 0 0 0 {name=l23 lab=IIN}
C {devices/lab_pin.sym} -180 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 400 0 0 {name=MBO
l="tcleval([sz trim_l]u)"
w="tcleval([expr [sz trim_w]*[sz trim_base_fingers]]u)"
ng="tcleval([sz trim_base_fingers])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 370 0 0 {name=l25 lab=OD}
C {devices/lab_pin.sym} -180 430 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -220 400 0 0 {name=l27 lab=IIN}
C {devices/lab_pin.sym} -180 400 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MSI0
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l29 lab=IIN}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l30 lab=di0}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l31 lab=TB[0]}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MUI0[1:0]
l="tcleval([sz trim_l]u)"
w="tcleval([expr [sz trim_w]*1]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l33 lab=di0,ui0_1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l34 lab=ui0_1,VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l35 lab=IIN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MSO0
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 0 {name=l37 lab=OD}
C {devices/lab_pin.sym} 20 230 0 0 {name=l38 lab=do0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l39 lab=TRIM[0]}
C {devices/lab_pin.sym} 20 200 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MUO0[1:0]
l="tcleval([sz trim_l]u)"
w="tcleval([expr [sz trim_w]*1]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 0 {name=l41 lab=do0,uo0_1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l42 lab=uo0_1,VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l43 lab=IIN}
C {devices/lab_pin.sym} 20 400 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MSI1
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l45 lab=IIN}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l46 lab=di1}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l47 lab=TB[1]}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MUI1[1:0]
l="tcleval([sz trim_l]u)"
w="tcleval([expr [sz trim_w]*2]u)"
ng="2"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l49 lab=di1,ui1_1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l50 lab=ui1_1,VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l51 lab=IIN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MSO1
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 0 {name=l53 lab=OD}
C {devices/lab_pin.sym} 220 230 0 0 {name=l54 lab=do1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l55 lab=TRIM[1]}
C {devices/lab_pin.sym} 220 200 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MUO1[1:0]
l="tcleval([sz trim_l]u)"
w="tcleval([expr [sz trim_w]*2]u)"
ng="2"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 0 {name=l57 lab=do1,uo1_1}
C {devices/lab_pin.sym} 220 430 0 0 {name=l58 lab=uo1_1,VSS}
C {devices/lab_pin.sym} 180 400 0 0 {name=l59 lab=IIN}
C {devices/lab_pin.sym} 220 400 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MSI2
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l61 lab=IIN}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l62 lab=di2}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l63 lab=TB[2]}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MUI2[1:0]
l="tcleval([sz trim_l]u)"
w="tcleval([expr [sz trim_w]*4]u)"
ng="4"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l65 lab=di2,ui2_1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l66 lab=ui2_1,VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l67 lab=IIN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MSO2
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 0 {name=l69 lab=OD}
C {devices/lab_pin.sym} 420 230 0 0 {name=l70 lab=do2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l71 lab=TRIM[2]}
C {devices/lab_pin.sym} 420 200 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MUO2[1:0]
l="tcleval([sz trim_l]u)"
w="tcleval([expr [sz trim_w]*4]u)"
ng="4"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 0 {name=l73 lab=do2,uo2_1}
C {devices/lab_pin.sym} 420 430 0 0 {name=l74 lab=uo2_1,VSS}
C {devices/lab_pin.sym} 380 400 0 0 {name=l75 lab=IIN}
C {devices/lab_pin.sym} 420 400 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MSI3
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l77 lab=IIN}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l78 lab=di3}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l79 lab=TB[3]}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MUI3[1:0]
l="tcleval([sz trim_l]u)"
w="tcleval([expr [sz trim_w]*8]u)"
ng="8"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l81 lab=di3,ui3_1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l82 lab=ui3_1,VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l83 lab=IIN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MSO3
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 0 {name=l85 lab=OD}
C {devices/lab_pin.sym} 620 230 0 0 {name=l86 lab=do3}
C {devices/lab_pin.sym} 580 200 0 0 {name=l87 lab=TRIM[3]}
C {devices/lab_pin.sym} 620 200 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MUO3[1:0]
l="tcleval([sz trim_l]u)"
w="tcleval([expr [sz trim_w]*8]u)"
ng="8"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 0 {name=l89 lab=do3,uo3_1}
C {devices/lab_pin.sym} 620 430 0 0 {name=l90 lab=uo3_1,VSS}
C {devices/lab_pin.sym} 580 400 0 0 {name=l91 lab=IIN}
C {devices/lab_pin.sym} 620 400 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MSI4
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l93 lab=IIN}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l94 lab=di4}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l95 lab=TB[4]}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MUI4[1:0]
l="tcleval([sz trim_l]u)"
w="tcleval([expr [sz trim_w]*16]u)"
ng="16"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l97 lab=di4,ui4_1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l98 lab=ui4_1,VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l99 lab=IIN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MSO4
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 0 {name=l101 lab=OD}
C {devices/lab_pin.sym} 820 230 0 0 {name=l102 lab=do4}
C {devices/lab_pin.sym} 780 200 0 0 {name=l103 lab=TRIM[4]}
C {devices/lab_pin.sym} 820 200 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MUO4[1:0]
l="tcleval([sz trim_l]u)"
w="tcleval([expr [sz trim_w]*16]u)"
ng="16"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 370 0 0 {name=l105 lab=do4,uo4_1}
C {devices/lab_pin.sym} 820 430 0 0 {name=l106 lab=uo4_1,VSS}
C {devices/lab_pin.sym} 780 400 0 0 {name=l107 lab=IIN}
C {devices/lab_pin.sym} 820 400 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=MLS
l="tcleval([sz shift_l]u)"
w="tcleval([sz shift_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l109 lab=IOUT}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l110 lab=OD}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l111 lab=IOUT}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 400 0 0 {name=MDUM[3:0]
l="tcleval([sz trim_l]u)"
w="tcleval([sz trim_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l116 lab=VSS}
C {devices/iopin.sym} -800 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -800 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -800 -220 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -800 -180 0 0 {name=p4 lab=TRIM[4:0]}
C {devices/iopin.sym} -800 -140 0 0 {name=p5 lab=IIN}
C {devices/iopin.sym} -800 -100 0 0 {name=p6 lab=IOUT}
