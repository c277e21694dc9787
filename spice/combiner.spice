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

* one step for each tap; every step is the same cell, so the nine windows stay alike
Xstep0 VDD VSS TB0 S0 R0 combstep
Xstep1 VDD VSS TB1 S1 R1 combstep
Xstep2 VDD VSS TB2 S2 R2 combstep
Xstep3 VDD VSS TB3 S3 R3 combstep
Xstep4 VDD VSS TB4 S4 R4 combstep
Xstep5 VDD VSS TB5 S5 R5 combstep
Xstep6 VDD VSS TB6 S6 R6 combstep
Xstep7 VDD VSS TB7 S7 R7 combstep
Xstep8 VDD VSS TB8 S8 R8 combstep

* wire loads
Xwire_d1 D1 VSS cparasitic c=5f
Xwire_d0 D0 VSS cparasitic c=5f
.ends combiner
