.subckt driver VDD VSS S0 S1 S2 S3 S4 S5 S6 S7 S8 R0 R1 R2 R3 R4 R5 R6 R7 R8 D1 D0 OUT

* rails; each idle rail is held at the opposite supply, so its stacks help the other data value's
* windows instead of sharing charge with the node from a floating rail. Every rail inverter pulls
* its rail both ways about equally fast, so that at a data change the rail going idle mirrors its
* same-type partner going active and most of their kicks cancel at the node
Xrail_up1_on rail_up1 D0 VDD VDD sg13_lv_pmos w=64u l=0.13u ng=16 ; a sixth of a stack's resistance
Xrail_up1_off rail_up1 D0 VSS VSS sg13_lv_nmos w=29u l=0.13u ng=8 ; 2.2 to 1; also carries the idle stacks' help current
Xrail_up0_on rail_up0 D1 VDD VDD sg13_lv_pmos w=64u l=0.13u ng=16
Xrail_up0_off rail_up0 D1 VSS VSS sg13_lv_nmos w=29u l=0.13u ng=8
Xrail_down1_on rail_down1 D1 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6
Xrail_down1_off rail_down1 D1 VDD VDD sg13_lv_pmos w=53u l=0.13u ng=14
Xrail_down0_on rail_down0 D0 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6
Xrail_down0_off rail_down0 D0 VDD VDD sg13_lv_pmos w=53u l=0.13u ng=14

* pull-up 0: window 0 for data 1, window 1 for data 0
Xup0_1a node S0 up0_1 VDD sg13_lv_pmos w=24u l=0.13u ng=8 ; opening device next to the node, so the inner node waits precharged to the rail
Xup0_1b up0_1 S1 rail_up1 VDD sg13_lv_pmos w=24u l=0.13u ng=8 ; twice the nmos width, for equal window charge at tt with the precharge
Xup0_0a node R1 up0_0 VDD sg13_lv_pmos w=24u l=0.13u ng=8
Xup0_0b up0_0 R2 rail_up0 VDD sg13_lv_pmos w=24u l=0.13u ng=8

* pull-down 0: window 1 for data 1, window 0 for data 0
Xdown0_1a node S1 down0_1 VSS sg13_lv_nmos w=12u l=0.13u ng=4
Xdown0_1b down0_1 S2 rail_down1 VSS sg13_lv_nmos w=12u l=0.13u ng=4
Xdown0_0a node R0 down0_0 VSS sg13_lv_nmos w=12u l=0.13u ng=4
Xdown0_0b down0_0 R1 rail_down0 VSS sg13_lv_nmos w=12u l=0.13u ng=4

* pull-up 1: window 2 for data 1, window 3 for data 0
Xup1_1a node S2 up1_1 VDD sg13_lv_pmos w=24u l=0.13u ng=8
Xup1_1b up1_1 S3 rail_up1 VDD sg13_lv_pmos w=24u l=0.13u ng=8
Xup1_0a node R3 up1_0 VDD sg13_lv_pmos w=24u l=0.13u ng=8
Xup1_0b up1_0 R4 rail_up0 VDD sg13_lv_pmos w=24u l=0.13u ng=8

* pull-down 1: window 3 for data 1, window 2 for data 0
Xdown1_1a node S3 down1_1 VSS sg13_lv_nmos w=12u l=0.13u ng=4
Xdown1_1b down1_1 S4 rail_down1 VSS sg13_lv_nmos w=12u l=0.13u ng=4
Xdown1_0a node R2 down1_0 VSS sg13_lv_nmos w=12u l=0.13u ng=4
Xdown1_0b down1_0 R3 rail_down0 VSS sg13_lv_nmos w=12u l=0.13u ng=4

* pull-up 2: window 4 for data 1, window 5 for data 0
Xup2_1a node S4 up2_1 VDD sg13_lv_pmos w=24u l=0.13u ng=8
Xup2_1b up2_1 S5 rail_up1 VDD sg13_lv_pmos w=24u l=0.13u ng=8
Xup2_0a node R5 up2_0 VDD sg13_lv_pmos w=24u l=0.13u ng=8
Xup2_0b up2_0 R6 rail_up0 VDD sg13_lv_pmos w=24u l=0.13u ng=8

* pull-down 2: window 5 for data 1, window 4 for data 0
Xdown2_1a node S5 down2_1 VSS sg13_lv_nmos w=12u l=0.13u ng=4
Xdown2_1b down2_1 S6 rail_down1 VSS sg13_lv_nmos w=12u l=0.13u ng=4
Xdown2_0a node R4 down2_0 VSS sg13_lv_nmos w=12u l=0.13u ng=4
Xdown2_0b down2_0 R5 rail_down0 VSS sg13_lv_nmos w=12u l=0.13u ng=4

* pull-up 3: window 6 for data 1, window 7 for data 0
Xup3_1a node S6 up3_1 VDD sg13_lv_pmos w=24u l=0.13u ng=8
Xup3_1b up3_1 S7 rail_up1 VDD sg13_lv_pmos w=24u l=0.13u ng=8
Xup3_0a node R7 up3_0 VDD sg13_lv_pmos w=24u l=0.13u ng=8
Xup3_0b up3_0 R8 rail_up0 VDD sg13_lv_pmos w=24u l=0.13u ng=8

* pull-down 3: window 7 for data 1, window 6 for data 0
Xdown3_1a node S7 down3_1 VSS sg13_lv_nmos w=12u l=0.13u ng=4
Xdown3_1b down3_1 S8 rail_down1 VSS sg13_lv_nmos w=12u l=0.13u ng=4
Xdown3_0a node R6 down3_0 VSS sg13_lv_nmos w=12u l=0.13u ng=4
Xdown3_0b down3_0 R7 rail_down0 VSS sg13_lv_nmos w=12u l=0.13u ng=4

* end steps drive one finger gate; these give them the other one, as on every other step
Xend_s0 VSS S0 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4
Xend_r0 VDD R0 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8
Xend_s8 VDD S8 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8
Xend_r8 VSS R8 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4

* the node-side nmos on one step of each tap has half the overlap of the node-side pmos on the
* other step; each balance capacitor makes up the difference, so the two steps cancel at the node,
* and its match keeps both steps equally loaded
Xbalance0 R0 node cap_cmim w=1.6u l=1.6u
Xmatch0 S0 VSS cap_cmim w=1.6u l=1.6u
Xbalance1 S1 node cap_cmim w=1.6u l=1.6u
Xmatch1 R1 VSS cap_cmim w=1.6u l=1.6u
Xbalance2 R2 node cap_cmim w=1.6u l=1.6u
Xmatch2 S2 VSS cap_cmim w=1.6u l=1.6u
Xbalance3 S3 node cap_cmim w=1.6u l=1.6u
Xmatch3 R3 VSS cap_cmim w=1.6u l=1.6u
Xbalance4 R4 node cap_cmim w=1.6u l=1.6u
Xmatch4 S4 VSS cap_cmim w=1.6u l=1.6u
Xbalance5 S5 node cap_cmim w=1.6u l=1.6u
Xmatch5 R5 VSS cap_cmim w=1.6u l=1.6u
Xbalance6 R6 node cap_cmim w=1.6u l=1.6u
Xmatch6 S6 VSS cap_cmim w=1.6u l=1.6u
Xbalance7 S7 node cap_cmim w=1.6u l=1.6u
Xmatch7 R7 VSS cap_cmim w=1.6u l=1.6u

* idle point and coupling
Xidle_up VDD node VSS rhigh w=0.5u l=3.5u ; near 10 kohm a leg, 60 uA
Xidle_down node VSS VSS rhigh w=0.5u l=3.5u
Xcouple node OUT cap_cmim w=39u l=39u ; 2.3 pF, above 2 pF at the low cap corner; bottom plate on the 50 ohm side

Xwire_node node VSS cparasitic c=20f ; finger array and the top plate
Xwire_out OUT VSS cparasitic c=15f ; bottom plate to substrate
.ends driver
