* R1N of the bias cell: 48 rppd segments in series, 1.25 Mohm at tt
.subckt res_r1n A1 A2 VSS
XA1 A1 A_1 VSS rppd w=0.5u l=51.005u
XA2 A_1 A_2 VSS rppd w=0.5u l=51.005u
XA3 A_2 A_3 VSS rppd w=0.5u l=51.005u
XA4 A_3 A_4 VSS rppd w=0.5u l=51.005u
XA5 A_4 A_5 VSS rppd w=0.5u l=51.005u
XA6 A_5 A_6 VSS rppd w=0.5u l=51.005u
XA7 A_6 A_7 VSS rppd w=0.5u l=51.005u
XA8 A_7 A_8 VSS rppd w=0.5u l=51.005u
XA9 A_8 A_9 VSS rppd w=0.5u l=51.005u
XA10 A_9 A_10 VSS rppd w=0.5u l=51.005u
XA11 A_10 A_11 VSS rppd w=0.5u l=51.005u
XA12 A_11 A_12 VSS rppd w=0.5u l=51.005u
XA13 A_12 A_13 VSS rppd w=0.5u l=51.005u
XA14 A_13 A_14 VSS rppd w=0.5u l=51.005u
XA15 A_14 A_15 VSS rppd w=0.5u l=51.005u
XA16 A_15 A_16 VSS rppd w=0.5u l=51.005u
XA17 A_16 A_17 VSS rppd w=0.5u l=51.005u
XA18 A_17 A_18 VSS rppd w=0.5u l=51.005u
XA19 A_18 A_19 VSS rppd w=0.5u l=51.005u
XA20 A_19 A_20 VSS rppd w=0.5u l=51.005u
XA21 A_20 A_21 VSS rppd w=0.5u l=51.005u
XA22 A_21 A_22 VSS rppd w=0.5u l=51.005u
XA23 A_22 A_23 VSS rppd w=0.5u l=51.005u
XA24 A_23 A_24 VSS rppd w=0.5u l=51.005u
XA25 A_24 A_25 VSS rppd w=0.5u l=51.005u
XA26 A_25 A_26 VSS rppd w=0.5u l=51.005u
XA27 A_26 A_27 VSS rppd w=0.5u l=51.005u
XA28 A_27 A_28 VSS rppd w=0.5u l=51.005u
XA29 A_28 A_29 VSS rppd w=0.5u l=51.005u
XA30 A_29 A_30 VSS rppd w=0.5u l=51.005u
XA31 A_30 A_31 VSS rppd w=0.5u l=51.005u
XA32 A_31 A_32 VSS rppd w=0.5u l=51.005u
XA33 A_32 A_33 VSS rppd w=0.5u l=51.005u
XA34 A_33 A_34 VSS rppd w=0.5u l=51.005u
XA35 A_34 A_35 VSS rppd w=0.5u l=51.005u
XA36 A_35 A_36 VSS rppd w=0.5u l=51.005u
XA37 A_36 A_37 VSS rppd w=0.5u l=51.005u
XA38 A_37 A_38 VSS rppd w=0.5u l=51.005u
XA39 A_38 A_39 VSS rppd w=0.5u l=51.005u
XA40 A_39 A_40 VSS rppd w=0.5u l=51.005u
XA41 A_40 A_41 VSS rppd w=0.5u l=51.005u
XA42 A_41 A_42 VSS rppd w=0.5u l=51.005u
XA43 A_42 A_43 VSS rppd w=0.5u l=51.005u
XA44 A_43 A_44 VSS rppd w=0.5u l=51.005u
XA45 A_44 A_45 VSS rppd w=0.5u l=51.005u
XA46 A_45 A_46 VSS rppd w=0.5u l=51.005u
XA47 A_46 A_47 VSS rppd w=0.5u l=51.005u
XA48 A_47 A2 VSS rppd w=0.5u l=51.005u
.ends
