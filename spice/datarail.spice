.subckt datarail VDD VSS DATA_R D1 D0

* phase splitter, as in combstep at twice the width, so that D1 and D0 switch together
Xin_n in DATA_R VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=2 ; 3.7u of gate on the kit flop
Xin_p in DATA_R VDD VDD sg13_lv_pmos w=2.56u l=0.13u ng=2
Xsplit_n sa in VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=2 ; both outputs carry the same load, so only the splitter sets the skew
Xsplit_p sa in VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=2
Xpass_n in VDD ra VSS sg13_lv_nmos w=1.5u l=0.13u ng=2
Xpass_p in VSS ra VDD sg13_lv_pmos w=2.8u l=0.13u ng=2
Xtiea_n ra sa VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=2 ; the tie holds the skew under 3 ps: 18 ps at tt with half this tie, 5 ps at ss_cold with twice this splitter
Xtiea_p ra sa VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=2
Xtieb_n sa ra VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=2
Xtieb_p sa ra VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=2

* D1 from the inverting side, D0 from the pass side, each through two stages of fanout 4
Xsb_n sb sa VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2
Xsb_p sb sa VDD VDD sg13_lv_pmos w=7.7u l=0.13u ng=4
Xd1_n D1 sb VSS VSS sg13_lv_nmos w=14u l=0.13u ng=4 ; four rail inverters in the driver (170u of gate) and their wire, near 250 fF
Xd1_p D1 sb VDD VDD sg13_lv_pmos w=31u l=0.13u ng=8
Xrb_n rb ra VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2
Xrb_p rb ra VDD VDD sg13_lv_pmos w=7.7u l=0.13u ng=4
Xd0_n D0 rb VSS VSS sg13_lv_nmos w=14u l=0.13u ng=4
Xd0_p D0 rb VDD VDD sg13_lv_pmos w=31u l=0.13u ng=8

* wire loads
Xwire_d1 D1 VSS cparasitic c=5f
Xwire_d0 D0 VSS cparasitic c=5f
.ends datarail
