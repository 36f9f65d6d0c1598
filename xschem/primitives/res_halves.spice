* Two interleaved 625 kohm halves of an rppd array, 24 segments each
.subckt res_halves A1 A2 B1 B2 VSS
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
XA24 A_23 A2 VSS rppd w=0.5u l=51.005u
XB1 B1 B_1 VSS rppd w=0.5u l=51.005u
XB2 B_1 B_2 VSS rppd w=0.5u l=51.005u
XB3 B_2 B_3 VSS rppd w=0.5u l=51.005u
XB4 B_3 B_4 VSS rppd w=0.5u l=51.005u
XB5 B_4 B_5 VSS rppd w=0.5u l=51.005u
XB6 B_5 B_6 VSS rppd w=0.5u l=51.005u
XB7 B_6 B_7 VSS rppd w=0.5u l=51.005u
XB8 B_7 B_8 VSS rppd w=0.5u l=51.005u
XB9 B_8 B_9 VSS rppd w=0.5u l=51.005u
XB10 B_9 B_10 VSS rppd w=0.5u l=51.005u
XB11 B_10 B_11 VSS rppd w=0.5u l=51.005u
XB12 B_11 B_12 VSS rppd w=0.5u l=51.005u
XB13 B_12 B_13 VSS rppd w=0.5u l=51.005u
XB14 B_13 B_14 VSS rppd w=0.5u l=51.005u
XB15 B_14 B_15 VSS rppd w=0.5u l=51.005u
XB16 B_15 B_16 VSS rppd w=0.5u l=51.005u
XB17 B_16 B_17 VSS rppd w=0.5u l=51.005u
XB18 B_17 B_18 VSS rppd w=0.5u l=51.005u
XB19 B_18 B_19 VSS rppd w=0.5u l=51.005u
XB20 B_19 B_20 VSS rppd w=0.5u l=51.005u
XB21 B_20 B_21 VSS rppd w=0.5u l=51.005u
XB22 B_21 B_22 VSS rppd w=0.5u l=51.005u
XB23 B_22 B_23 VSS rppd w=0.5u l=51.005u
XB24 B_23 B2 VSS rppd w=0.5u l=51.005u
.ends
