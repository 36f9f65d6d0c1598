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
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=MRP
l="tcleval([sz starve_l]u)"
w="tcleval([sz ref_p_w]u)"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l11 lab=IREF}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MRC
l="tcleval([sz starve_l]u)"
w="tcleval([sz ref_p_w]u)"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l15 lab=IREF}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MRN
l="tcleval([sz starve_l]u)"
w="tcleval([sz ref_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l19 lab=VBN}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -500 0 0 {name=MPUB
l="tcleval([sz sw_p_l]u)"
w="tcleval([sz sw_p_w]u)"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -530 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -180 -470 0 0 {name=l22 lab=IREF}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l23 lab=EN}
C {devices/lab_pin.sym} -180 -500 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MPDB
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l25 lab=VBN}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l27 lab=ENB}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=MSP1
l="tcleval([sz starve_l]u)"
w="tcleval([expr [sz ref_scale]*[sz ref_p_w]]u)"
ng="tcleval([sz ref_scale])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l30 lab=SP1}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l31 lab=IREF}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -250 0 0 {name=MP1
l="tcleval([sz sw_p_l]u)"
w="tcleval([sz sw_p_w]u)"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l33 lab=SP1}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l34 lab=N1}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l35 lab=RING}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MN1
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l37 lab=N1}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l38 lab=SN1}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l39 lab=RING}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 50 0 0 {name=MSN1
l="tcleval([sz starve_l]u)"
w="tcleval([expr [sz ref_scale]*[sz ref_n_w]]u)"
ng="tcleval([sz ref_scale])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 20 0 0 {name=l41 lab=SN1}
C {devices/lab_pin.sym} 520 80 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 480 50 0 0 {name=l43 lab=VBN}
C {devices/lab_pin.sym} 520 50 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 620 -100 0 0 {name=C1
model=cap_cmim
w="tcleval([sz cn_w]u)"
l="tcleval([sz cn_l]u)"
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l45 lab=N1}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MSP2
l="tcleval([sz starve_l]u)"
w="tcleval([expr [sz ref_scale]*[sz ref_p_w]]u)"
ng="tcleval([sz ref_scale])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l48 lab=SP2}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l49 lab=IREF}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -250 0 0 {name=MP2
l="tcleval([sz sw_p_l]u)"
w="tcleval([sz sw_p_w]u)"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l51 lab=SP2}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l52 lab=N2}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l53 lab=N1}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MN2
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l55 lab=N2}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l56 lab=SN2}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l57 lab=N1}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 50 0 0 {name=MSN2
l="tcleval([sz starve_l]u)"
w="tcleval([expr [sz ref_scale]*[sz ref_n_w]]u)"
ng="tcleval([sz ref_scale])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 20 0 0 {name=l59 lab=SN2}
C {devices/lab_pin.sym} 820 80 0 0 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 780 50 0 0 {name=l61 lab=VBN}
C {devices/lab_pin.sym} 820 50 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 920 -100 0 0 {name=C2
model=cap_cmim
w="tcleval([sz cn_w]u)"
l="tcleval([sz cn_l]u)"
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l63 lab=N2}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -400 0 0 {name=MSP3
l="tcleval([sz starve_l]u)"
w="tcleval([expr [sz ref_scale]*[sz ref_p_w]]u)"
ng="tcleval([sz ref_scale])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l66 lab=SP3}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l67 lab=IREF}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -250 0 0 {name=MP3
l="tcleval([sz sw_p_l]u)"
w="tcleval([sz sw_p_w]u)"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -280 0 0 {name=l69 lab=SP3}
C {devices/lab_pin.sym} 1120 -220 0 0 {name=l70 lab=N3}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l71 lab=N2}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MN3
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l73 lab=N3}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l74 lab=SN3}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l75 lab=N2}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 50 0 0 {name=MSN3
l="tcleval([sz starve_l]u)"
w="tcleval([expr [sz ref_scale]*[sz ref_n_w]]u)"
ng="tcleval([sz ref_scale])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l77 lab=SN3}
C {devices/lab_pin.sym} 1120 80 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l79 lab=VBN}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1220 -100 0 0 {name=C3
model=cap_cmim
w="tcleval([sz cn_w]u)"
l="tcleval([sz cn_l]u)"
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l81 lab=N3}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MSP4
l="tcleval([sz starve_l]u)"
w="tcleval([expr [sz ref_scale]*[sz ref_p_w]]u)"
ng="tcleval([sz ref_scale])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l84 lab=SP4}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l85 lab=IREF}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -250 0 0 {name=MP4
l="tcleval([sz sw_p_l]u)"
w="tcleval([sz sw_p_w]u)"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l87 lab=SP4}
C {devices/lab_pin.sym} 1420 -220 0 0 {name=l88 lab=N4}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l89 lab=N3}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=MN4
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l91 lab=N4}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l92 lab=SN4}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l93 lab=N3}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 50 0 0 {name=MSN4
l="tcleval([sz starve_l]u)"
w="tcleval([expr [sz ref_scale]*[sz ref_n_w]]u)"
ng="tcleval([sz ref_scale])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l95 lab=SN4}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l96 lab=VSS}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l97 lab=VBN}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1520 -100 0 0 {name=C4
model=cap_cmim
w="tcleval([sz cn_w]u)"
l="tcleval([sz cn_l]u)"
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -130 0 0 {name=l99 lab=N4}
C {devices/lab_pin.sym} 1520 -70 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -400 0 0 {name=MSP5
l="tcleval([sz starve_l]u)"
w="tcleval([expr [sz ref_scale]*[sz ref_p_w]]u)"
ng="tcleval([sz ref_scale])"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -430 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1720 -370 0 0 {name=l102 lab=SP5}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l103 lab=IREF}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -250 0 0 {name=MP5
l="tcleval([sz sw_p_l]u)"
w="tcleval([sz sw_p_w]u)"
ng="1"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -280 0 0 {name=l105 lab=SP5}
C {devices/lab_pin.sym} 1720 -220 0 0 {name=l106 lab=RING}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l107 lab=N4}
C {devices/lab_pin.sym} 1720 -250 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -100 0 0 {name=MN5
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l109 lab=RING}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l110 lab=SN5}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l111 lab=N4}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 50 0 0 {name=MSN5
l="tcleval([sz starve_l]u)"
w="tcleval([expr [sz ref_scale]*[sz ref_n_w]]u)"
ng="tcleval([sz ref_scale])"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 20 0 0 {name=l113 lab=SN5}
C {devices/lab_pin.sym} 1720 80 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1680 50 0 0 {name=l115 lab=VBN}
C {devices/lab_pin.sym} 1720 50 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1820 -100 0 0 {name=C5
model=cap_cmim
w="tcleval([sz cn_w]u)"
l="tcleval([sz cn_l]u)"
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l117 lab=RING}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -100 0 0 {name=MHOLD
l="tcleval([sz sw_n_l]u)"
w="tcleval([sz sw_n_w]u)"
ng="1"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l119 lab=RING}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l121 lab=ENB}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l122 lab=VSS}
C {devices/iopin.sym} -800 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -800 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -800 -220 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -800 -180 0 0 {name=p4 lab=IREF}
C {devices/opin.sym} -800 -140 0 0 {name=p5 lab=RING}
