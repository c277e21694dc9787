.subckt combstep VDD VSS TB S R
* one step of the combiner: a tap buffer's edge split into the S step and its complement R, for one driver stack
Xin_n in TB VSS VSS sg13_lv_nmos w=0.58u l=0.13u ; gate area of the kit inv_1 that loads every ring tap
Xin_p in TB VDD VDD sg13_lv_pmos w=1.28u l=0.13u ; 2.2 times the nmos, for equal rise and fall, here and in the split, sb and rb inverters; ties and last stages are sized apart
Xsplit_n sa in VSS VSS sg13_lv_nmos w=0.55u l=0.13u ; phase splitter: inverter, pass gate and tie sized together for skew under 2 ps at every corner
Xsplit_p sa in VDD VDD sg13_lv_pmos w=1.25u l=0.13u
Xpass_n in VDD ra VSS sg13_lv_nmos w=0.75u l=0.13u
Xpass_p in VSS ra VDD sg13_lv_pmos w=1.4u l=0.13u
Xtiea_n ra sa VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtiea_p ra sa VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xtieb_n sa ra VSS VSS sg13_lv_nmos w=0.4u l=0.13u
Xtieb_p sa ra VDD VDD sg13_lv_pmos w=0.57u l=0.13u
Xsb_n sb sa VSS VSS sg13_lv_nmos w=1.4u l=0.13u ; fanout 3
Xsb_p sb sa VDD VDD sg13_lv_pmos w=3.1u l=0.13u
Xrb_n rb ra VSS VSS sg13_lv_nmos w=2.1u l=0.13u ; half as wide again as in S, so R keeps time with S despite its larger last stage
Xrb_p rb ra VDD VDD sg13_lv_pmos w=4.65u l=0.13u
Xs_n S sb VSS VSS sg13_lv_nmos w=6.5u l=0.13u ng=2 ; S falls as fast as it rises, or even windows run 20 ps shorter than odd ones
Xs_p S sb VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 ; fanout 3 into two finger gates, a balance capacitor and wire
Xr_n R rb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
Xr_p R rb VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4 ; R rises as fast as it falls, for the same reason

* wire loads
Xwire_s S VSS cparasitic c=3f
Xwire_r R VSS cparasitic c=3f
.ends combstep
