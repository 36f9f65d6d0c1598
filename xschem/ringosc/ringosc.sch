v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bias_res.sym} -400 0 0 0 {name=XBIAS}
C {devices/lab_pin.sym} -500 0 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -500 20 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -500 40 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} -300 0 0 0 {name=l4 lab=ISUM}
C {trim_mirror.sym} 0 0 0 0 {name=XTRIM}
C {devices/lab_pin.sym} -100 0 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -100 20 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -100 40 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} -100 60 0 0 {name=l8 lab=TRIM[4:0]}
C {devices/lab_pin.sym} -100 80 0 0 {name=l9 lab=ISUM}
C {devices/lab_pin.sym} 100 0 0 0 {name=l10 lab=IREF}
C {starved_ring.sym} 400 0 0 0 {name=XRING}
C {devices/lab_pin.sym} 300 0 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 300 20 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 300 40 0 0 {name=l13 lab=EN}
C {devices/lab_pin.sym} 300 60 0 0 {name=l14 lab=IREF}
C {devices/lab_pin.sym} 500 0 0 0 {name=l15 lab=RING}
C {out_stage.sym} 800 0 0 0 {name=XOUT}
C {devices/lab_pin.sym} 700 0 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 700 20 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 700 40 0 0 {name=l18 lab=VDDC}
C {devices/lab_pin.sym} 700 60 0 0 {name=l19 lab=EN}
C {devices/lab_pin.sym} 700 80 0 0 {name=l20 lab=RING}
C {devices/lab_pin.sym} 900 0 0 0 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 900 20 0 0 {name=l22 lab=OUT_CORE}
C {devices/iopin.sym} -800 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -800 -260 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -800 -220 0 0 {name=p3 lab=VDDC}
C {devices/ipin.sym} -800 -180 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -800 -140 0 0 {name=p5 lab=TRIM[4:0]}
C {devices/opin.sym} -800 -100 0 0 {name=p6 lab=OUT}
C {devices/opin.sym} -800 -60 0 0 {name=p7 lab=OUT_CORE}
