.subckt combiner VDD VSS TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 DATA_R S0 S1 S2 S3 S4 S5 S6 S7 S8 R0 R1 R2 R3 R4 R5 R6 R7 R8 D1 D0

* data rails
Xdata_a_n data_a DATA_R VSS VSS sg13_lv_nmos w=1.2u l=0.13u ; light on the kit flop
Xdata_a_p data_a DATA_R VDD VDD sg13_lv_pmos w=2.6u l=0.13u
Xdata_b_n data_b data_a VSS VSS sg13_lv_nmos w=3.2u l=0.13u
Xdata_b_p data_b data_a VDD VDD sg13_lv_pmos w=7u l=0.13u
Xdata_c_n data_c data_b VSS VSS sg13_lv_nmos w=2.5u l=0.13u
Xdata_c_p data_c data_b VDD VDD sg13_lv_pmos w=5.5u l=0.13u
Xd0_n D0 data_b VSS VSS sg13_lv_nmos w=9u l=0.13u ng=3 ; two rail inverters in the driver and their wire, near 175 fF
Xd0_p D0 data_b VDD VDD sg13_lv_pmos w=20u l=0.13u ng=6
Xd1_n D1 data_c VSS VSS sg13_lv_nmos w=9u l=0.13u ng=3
Xd1_p D1 data_c VDD VDD sg13_lv_pmos w=20u l=0.13u ng=6

* step 0
Xin0_n in0 TB0 VSS VSS sg13_lv_nmos w=0.58u l=0.13u ; gate area of the kit inv_1 that loads every ring tap
Xin0_p in0 TB0 VDD VDD sg13_lv_pmos w=1.28u l=0.13u ; 2.2 times the nmos in every inverter here, for equal rise and fall
Xsplit0_n s0a in0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ; phase splitter: inverter, pass gate and tie sized together for skew under 2 ps at every corner
Xsplit0_p s0a in0 VDD VDD sg13_lv_pmos w=1.25u l=0.13u
Xpass0_n in0 VDD r0a VSS sg13_lv_nmos w=0.75u l=0.13u
Xpass0_p in0 VSS r0a VDD sg13_lv_pmos w=1.4u l=0.13u
Xtie0a_n r0a s0a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie0a_p r0a s0a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xtie0b_n s0a r0a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie0b_p s0a r0a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xs0b_n s0b s0a VSS VSS sg13_lv_nmos w=1.4u l=0.13u ; fanout 3
Xs0b_p s0b s0a VDD VDD sg13_lv_pmos w=3.1u l=0.13u
Xr0b_n r0b r0a VSS VSS sg13_lv_nmos w=2.1u l=0.13u ; half as wide again as in S, so R keeps time with S despite its larger last stage
Xr0b_p r0b r0a VDD VDD sg13_lv_pmos w=4.65u l=0.13u
Xs0_n S0 s0b VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=2 ; S falls as fast as it rises, or even windows run 20 ps shorter than odd ones
Xs0_p S0 s0b VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 ; fanout 3 into two finger gates, a balance capacitor and wire
Xr0_n R0 r0b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xr0_p R0 r0b VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4 ; R rises as fast as it falls, for the same reason

* step 1
Xin1_n in1 TB1 VSS VSS sg13_lv_nmos w=0.58u l=0.13u
Xin1_p in1 TB1 VDD VDD sg13_lv_pmos w=1.28u l=0.13u
Xsplit1_n s1a in1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
Xsplit1_p s1a in1 VDD VDD sg13_lv_pmos w=1.25u l=0.13u
Xpass1_n in1 VDD r1a VSS sg13_lv_nmos w=0.75u l=0.13u
Xpass1_p in1 VSS r1a VDD sg13_lv_pmos w=1.4u l=0.13u
Xtie1a_n r1a s1a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie1a_p r1a s1a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xtie1b_n s1a r1a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie1b_p s1a r1a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xs1b_n s1b s1a VSS VSS sg13_lv_nmos w=1.4u l=0.13u
Xs1b_p s1b s1a VDD VDD sg13_lv_pmos w=3.1u l=0.13u
Xr1b_n r1b r1a VSS VSS sg13_lv_nmos w=2.1u l=0.13u
Xr1b_p r1b r1a VDD VDD sg13_lv_pmos w=4.65u l=0.13u
Xs1_n S1 s1b VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=2
Xs1_p S1 s1b VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
Xr1_n R1 r1b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xr1_p R1 r1b VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4

* step 2
Xin2_n in2 TB2 VSS VSS sg13_lv_nmos w=0.58u l=0.13u
Xin2_p in2 TB2 VDD VDD sg13_lv_pmos w=1.28u l=0.13u
Xsplit2_n s2a in2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
Xsplit2_p s2a in2 VDD VDD sg13_lv_pmos w=1.25u l=0.13u
Xpass2_n in2 VDD r2a VSS sg13_lv_nmos w=0.75u l=0.13u
Xpass2_p in2 VSS r2a VDD sg13_lv_pmos w=1.4u l=0.13u
Xtie2a_n r2a s2a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie2a_p r2a s2a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xtie2b_n s2a r2a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie2b_p s2a r2a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xs2b_n s2b s2a VSS VSS sg13_lv_nmos w=1.4u l=0.13u
Xs2b_p s2b s2a VDD VDD sg13_lv_pmos w=3.1u l=0.13u
Xr2b_n r2b r2a VSS VSS sg13_lv_nmos w=2.1u l=0.13u
Xr2b_p r2b r2a VDD VDD sg13_lv_pmos w=4.65u l=0.13u
Xs2_n S2 s2b VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=2
Xs2_p S2 s2b VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
Xr2_n R2 r2b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xr2_p R2 r2b VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4

* step 3
Xin3_n in3 TB3 VSS VSS sg13_lv_nmos w=0.58u l=0.13u
Xin3_p in3 TB3 VDD VDD sg13_lv_pmos w=1.28u l=0.13u
Xsplit3_n s3a in3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
Xsplit3_p s3a in3 VDD VDD sg13_lv_pmos w=1.25u l=0.13u
Xpass3_n in3 VDD r3a VSS sg13_lv_nmos w=0.75u l=0.13u
Xpass3_p in3 VSS r3a VDD sg13_lv_pmos w=1.4u l=0.13u
Xtie3a_n r3a s3a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie3a_p r3a s3a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xtie3b_n s3a r3a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie3b_p s3a r3a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xs3b_n s3b s3a VSS VSS sg13_lv_nmos w=1.4u l=0.13u
Xs3b_p s3b s3a VDD VDD sg13_lv_pmos w=3.1u l=0.13u
Xr3b_n r3b r3a VSS VSS sg13_lv_nmos w=2.1u l=0.13u
Xr3b_p r3b r3a VDD VDD sg13_lv_pmos w=4.65u l=0.13u
Xs3_n S3 s3b VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=2
Xs3_p S3 s3b VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
Xr3_n R3 r3b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xr3_p R3 r3b VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4

* step 4
Xin4_n in4 TB4 VSS VSS sg13_lv_nmos w=0.58u l=0.13u
Xin4_p in4 TB4 VDD VDD sg13_lv_pmos w=1.28u l=0.13u
Xsplit4_n s4a in4 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
Xsplit4_p s4a in4 VDD VDD sg13_lv_pmos w=1.25u l=0.13u
Xpass4_n in4 VDD r4a VSS sg13_lv_nmos w=0.75u l=0.13u
Xpass4_p in4 VSS r4a VDD sg13_lv_pmos w=1.4u l=0.13u
Xtie4a_n r4a s4a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie4a_p r4a s4a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xtie4b_n s4a r4a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie4b_p s4a r4a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xs4b_n s4b s4a VSS VSS sg13_lv_nmos w=1.4u l=0.13u
Xs4b_p s4b s4a VDD VDD sg13_lv_pmos w=3.1u l=0.13u
Xr4b_n r4b r4a VSS VSS sg13_lv_nmos w=2.1u l=0.13u
Xr4b_p r4b r4a VDD VDD sg13_lv_pmos w=4.65u l=0.13u
Xs4_n S4 s4b VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=2
Xs4_p S4 s4b VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
Xr4_n R4 r4b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xr4_p R4 r4b VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4

* step 5
Xin5_n in5 TB5 VSS VSS sg13_lv_nmos w=0.58u l=0.13u
Xin5_p in5 TB5 VDD VDD sg13_lv_pmos w=1.28u l=0.13u
Xsplit5_n s5a in5 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
Xsplit5_p s5a in5 VDD VDD sg13_lv_pmos w=1.25u l=0.13u
Xpass5_n in5 VDD r5a VSS sg13_lv_nmos w=0.75u l=0.13u
Xpass5_p in5 VSS r5a VDD sg13_lv_pmos w=1.4u l=0.13u
Xtie5a_n r5a s5a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie5a_p r5a s5a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xtie5b_n s5a r5a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie5b_p s5a r5a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xs5b_n s5b s5a VSS VSS sg13_lv_nmos w=1.4u l=0.13u
Xs5b_p s5b s5a VDD VDD sg13_lv_pmos w=3.1u l=0.13u
Xr5b_n r5b r5a VSS VSS sg13_lv_nmos w=2.1u l=0.13u
Xr5b_p r5b r5a VDD VDD sg13_lv_pmos w=4.65u l=0.13u
Xs5_n S5 s5b VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=2
Xs5_p S5 s5b VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
Xr5_n R5 r5b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xr5_p R5 r5b VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4

* step 6
Xin6_n in6 TB6 VSS VSS sg13_lv_nmos w=0.58u l=0.13u
Xin6_p in6 TB6 VDD VDD sg13_lv_pmos w=1.28u l=0.13u
Xsplit6_n s6a in6 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
Xsplit6_p s6a in6 VDD VDD sg13_lv_pmos w=1.25u l=0.13u
Xpass6_n in6 VDD r6a VSS sg13_lv_nmos w=0.75u l=0.13u
Xpass6_p in6 VSS r6a VDD sg13_lv_pmos w=1.4u l=0.13u
Xtie6a_n r6a s6a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie6a_p r6a s6a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xtie6b_n s6a r6a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie6b_p s6a r6a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xs6b_n s6b s6a VSS VSS sg13_lv_nmos w=1.4u l=0.13u
Xs6b_p s6b s6a VDD VDD sg13_lv_pmos w=3.1u l=0.13u
Xr6b_n r6b r6a VSS VSS sg13_lv_nmos w=2.1u l=0.13u
Xr6b_p r6b r6a VDD VDD sg13_lv_pmos w=4.65u l=0.13u
Xs6_n S6 s6b VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=2
Xs6_p S6 s6b VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
Xr6_n R6 r6b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xr6_p R6 r6b VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4

* step 7
Xin7_n in7 TB7 VSS VSS sg13_lv_nmos w=0.58u l=0.13u
Xin7_p in7 TB7 VDD VDD sg13_lv_pmos w=1.28u l=0.13u
Xsplit7_n s7a in7 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
Xsplit7_p s7a in7 VDD VDD sg13_lv_pmos w=1.25u l=0.13u
Xpass7_n in7 VDD r7a VSS sg13_lv_nmos w=0.75u l=0.13u
Xpass7_p in7 VSS r7a VDD sg13_lv_pmos w=1.4u l=0.13u
Xtie7a_n r7a s7a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie7a_p r7a s7a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xtie7b_n s7a r7a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie7b_p s7a r7a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xs7b_n s7b s7a VSS VSS sg13_lv_nmos w=1.4u l=0.13u
Xs7b_p s7b s7a VDD VDD sg13_lv_pmos w=3.1u l=0.13u
Xr7b_n r7b r7a VSS VSS sg13_lv_nmos w=2.1u l=0.13u
Xr7b_p r7b r7a VDD VDD sg13_lv_pmos w=4.65u l=0.13u
Xs7_n S7 s7b VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=2
Xs7_p S7 s7b VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
Xr7_n R7 r7b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xr7_p R7 r7b VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4

* step 8
Xin8_n in8 TB8 VSS VSS sg13_lv_nmos w=0.58u l=0.13u
Xin8_p in8 TB8 VDD VDD sg13_lv_pmos w=1.28u l=0.13u
Xsplit8_n s8a in8 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
Xsplit8_p s8a in8 VDD VDD sg13_lv_pmos w=1.25u l=0.13u
Xpass8_n in8 VDD r8a VSS sg13_lv_nmos w=0.75u l=0.13u
Xpass8_p in8 VSS r8a VDD sg13_lv_pmos w=1.4u l=0.13u
Xtie8a_n r8a s8a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie8a_p r8a s8a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xtie8b_n s8a r8a VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtie8b_p s8a r8a VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xs8b_n s8b s8a VSS VSS sg13_lv_nmos w=1.4u l=0.13u
Xs8b_p s8b s8a VDD VDD sg13_lv_pmos w=3.1u l=0.13u
Xr8b_n r8b r8a VSS VSS sg13_lv_nmos w=2.1u l=0.13u
Xr8b_p r8b r8a VDD VDD sg13_lv_pmos w=4.65u l=0.13u
Xs8_n S8 s8b VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=2
Xs8_p S8 s8b VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
Xr8_n R8 r8b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xr8_p R8 r8b VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4

* wire loads
Xwire_s0 S0 VSS cparasitic c=3f
Xwire_r0 R0 VSS cparasitic c=3f
Xwire_s1 S1 VSS cparasitic c=3f
Xwire_r1 R1 VSS cparasitic c=3f
Xwire_s2 S2 VSS cparasitic c=3f
Xwire_r2 R2 VSS cparasitic c=3f
Xwire_s3 S3 VSS cparasitic c=3f
Xwire_r3 R3 VSS cparasitic c=3f
Xwire_s4 S4 VSS cparasitic c=3f
Xwire_r4 R4 VSS cparasitic c=3f
Xwire_s5 S5 VSS cparasitic c=3f
Xwire_r5 R5 VSS cparasitic c=3f
Xwire_s6 S6 VSS cparasitic c=3f
Xwire_r6 R6 VSS cparasitic c=3f
Xwire_s7 S7 VSS cparasitic c=3f
Xwire_r7 R7 VSS cparasitic c=3f
Xwire_s8 S8 VSS cparasitic c=3f
Xwire_r8 R8 VSS cparasitic c=3f
Xwire_d1 D1 VSS cparasitic c=5f
Xwire_d0 D0 VSS cparasitic c=5f
.ends combiner
