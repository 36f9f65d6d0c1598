* 1:4 NMOS mirror of trim units, each a stack of six 0.5/9 um devices, four rows
.subckt mirror_n_trim IN OUT VSS
XA1_1 a1_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA1_2 a1_2 IN a1_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA1_3 a1_3 IN a1_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA1_4 a1_4 IN a1_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA1_5 a1_5 IN a1_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA1_6 IN IN a1_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA2_1 a2_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA2_2 a2_2 IN a2_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA2_3 a2_3 IN a2_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA2_4 a2_4 IN a2_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA2_5 a2_5 IN a2_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA2_6 IN IN a2_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA3_1 a3_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA3_2 a3_2 IN a3_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA3_3 a3_3 IN a3_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA3_4 a3_4 IN a3_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA3_5 a3_5 IN a3_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA3_6 IN IN a3_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA4_1 a4_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA4_2 a4_2 IN a4_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA4_3 a4_3 IN a4_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA4_4 a4_4 IN a4_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA4_5 a4_5 IN a4_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XA4_6 IN IN a4_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB1_1 b1_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB1_2 b1_2 IN b1_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB1_3 b1_3 IN b1_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB1_4 b1_4 IN b1_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB1_5 b1_5 IN b1_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB1_6 OUT IN b1_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB2_1 b2_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB2_2 b2_2 IN b2_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB2_3 b2_3 IN b2_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB2_4 b2_4 IN b2_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB2_5 b2_5 IN b2_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB2_6 OUT IN b2_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB3_1 b3_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB3_2 b3_2 IN b3_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB3_3 b3_3 IN b3_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB3_4 b3_4 IN b3_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB3_5 b3_5 IN b3_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB3_6 OUT IN b3_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB4_1 b4_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB4_2 b4_2 IN b4_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB4_3 b4_3 IN b4_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB4_4 b4_4 IN b4_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB4_5 b4_5 IN b4_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB4_6 OUT IN b4_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB5_1 b5_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB5_2 b5_2 IN b5_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB5_3 b5_3 IN b5_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB5_4 b5_4 IN b5_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB5_5 b5_5 IN b5_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB5_6 OUT IN b5_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB6_1 b6_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB6_2 b6_2 IN b6_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB6_3 b6_3 IN b6_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB6_4 b6_4 IN b6_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB6_5 b6_5 IN b6_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB6_6 OUT IN b6_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB7_1 b7_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB7_2 b7_2 IN b7_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB7_3 b7_3 IN b7_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB7_4 b7_4 IN b7_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB7_5 b7_5 IN b7_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB7_6 OUT IN b7_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB8_1 b8_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB8_2 b8_2 IN b8_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB8_3 b8_3 IN b8_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB8_4 b8_4 IN b8_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB8_5 b8_5 IN b8_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB8_6 OUT IN b8_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB9_1 b9_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB9_2 b9_2 IN b9_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB9_3 b9_3 IN b9_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB9_4 b9_4 IN b9_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB9_5 b9_5 IN b9_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB9_6 OUT IN b9_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB10_1 b10_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB10_2 b10_2 IN b10_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB10_3 b10_3 IN b10_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB10_4 b10_4 IN b10_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB10_5 b10_5 IN b10_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB10_6 OUT IN b10_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB11_1 b11_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB11_2 b11_2 IN b11_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB11_3 b11_3 IN b11_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB11_4 b11_4 IN b11_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB11_5 b11_5 IN b11_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB11_6 OUT IN b11_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB12_1 b12_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB12_2 b12_2 IN b12_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB12_3 b12_3 IN b12_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB12_4 b12_4 IN b12_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB12_5 b12_5 IN b12_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB12_6 OUT IN b12_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB13_1 b13_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB13_2 b13_2 IN b13_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB13_3 b13_3 IN b13_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB13_4 b13_4 IN b13_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB13_5 b13_5 IN b13_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB13_6 OUT IN b13_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB14_1 b14_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB14_2 b14_2 IN b14_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB14_3 b14_3 IN b14_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB14_4 b14_4 IN b14_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB14_5 b14_5 IN b14_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB14_6 OUT IN b14_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB15_1 b15_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB15_2 b15_2 IN b15_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB15_3 b15_3 IN b15_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB15_4 b15_4 IN b15_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB15_5 b15_5 IN b15_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB15_6 OUT IN b15_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB16_1 b16_1 IN VSS VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB16_2 b16_2 IN b16_1 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB16_3 b16_3 IN b16_2 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB16_4 b16_4 IN b16_3 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB16_5 b16_5 IN b16_4 VSS sg13_hv_nmos w=0.5u l=9u ng=1
XB16_6 OUT IN b16_5 VSS sg13_hv_nmos w=0.5u l=9u ng=1
.ends
