.subckt core VDD VSS IBIAS CLKG RING_EN TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 RCLK HALF
Xbias VDD VSS IBIAS VBP VBN bias
Xwire_p VBP VDD cparasitic c=20f ; bias lines along the row
Xwire_n VBN VSS cparasitic c=20f

* chain: six lead stages give T0 a starved rising edge on a rising CLKG and open window 0 late
* enough that the data rails, switched by the same clock edge, have settled (0.25 ns more than two
* leads give). Two tail stages load T8 like every other tap.
Xlead1 VDD VSS VBP VBN CLKG lead1 stage
Xlead2 VDD VSS VBP VBN lead1 lead2 stage
Xlead3 VDD VSS VBP VBN lead2 lead3 stage
Xlead4 VDD VSS VBP VBN lead3 lead4 stage
Xlead5 VDD VSS VBP VBN lead4 lead5 stage
Xlead6 VDD VSS VBP VBN lead5 T0 stage
Xstage1 VDD VSS VBP VBN T0 T1 stage
Xstage2 VDD VSS VBP VBN T1 T2 stage
Xstage3 VDD VSS VBP VBN T2 T3 stage
Xstage4 VDD VSS VBP VBN T3 T4 stage
Xstage5 VDD VSS VBP VBN T4 T5 stage
Xstage6 VDD VSS VBP VBN T5 T6 stage
Xstage7 VDD VSS VBP VBN T6 T7 stage
Xstage8 VDD VSS VBP VBN T7 T8 stage
Xstage9 VDD VSS VBP VBN T8 tail stage
Xstage10 VDD VSS VBP VBN tail tail_end stage

* chain taps
Xtap_lead VDD VSS lead5 lead_buffer tapbuf
Xload_lead lead_load lead_buffer VDD VSS sg13g2_inv_1
Xtap0 VDD VSS T0 TB0 tapbuf
Xtap1 VDD VSS T1 TB1 tapbuf
Xtap2 VDD VSS T2 TB2 tapbuf
Xtap3 VDD VSS T3 TB3 tapbuf
Xtap4 VDD VSS T4 TB4 tapbuf
Xtap5 VDD VSS T5 TB5 tapbuf
Xtap6 VDD VSS T6 TB6 tapbuf
Xtap7 VDD VSS T7 TB7 tapbuf
Xtap8 VDD VSS T8 TB8 tapbuf
Xtap_tail VDD VSS tail tail_buffer tapbuf
Xload_tail tail_load tail_buffer VDD VSS sg13g2_inv_1

* replica ring
Xring0 VDD VSS VBP VBN R6 EN R0 stage_en
Xring1 VDD VSS VBP VBN R0 R1 stage
Xring2 VDD VSS VBP VBN R1 R2 stage
Xring3 VDD VSS VBP VBN R2 R3 stage
Xring4 VDD VSS VBP VBN R3 R4 stage
Xring5 VDD VSS VBP VBN R4 R5 stage
Xring6 VDD VSS VBP VBN R5 R6 stage

* ring trim: the pulse's spectral centre lies 2.5% below 1/(2 td), so each ring node carries a gate
* pair that slows the ring by the same amount; fc/f_ring is then 7.04 at tt with ripple8 on RCLK
Xtrim_n0 VSS R0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xtrim_p0 VDD R0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xtrim_n1 VSS R1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xtrim_p1 VDD R1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xtrim_n2 VSS R2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xtrim_p2 VDD R2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xtrim_n3 VSS R3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xtrim_p3 VDD R3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xtrim_n4 VSS R4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xtrim_p4 VDD R4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xtrim_n5 VSS R5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xtrim_p5 VDD R5 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
Xtrim_n6 VSS R6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Xtrim_p6 VDD R6 VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* ring taps; R0 gives RCLK, R4 clocks the stop retimer
Xring_tap0 VDD VSS R0 RCLK tapbuf
Xring_tap1 VDD VSS R1 ring_buffer1 tapbuf
Xring_tap2 VDD VSS R2 ring_buffer2 tapbuf
Xring_tap3 VDD VSS R3 ring_buffer3 tapbuf
Xring_tap4 VDD VSS R4 stop_clock tapbuf
Xring_tap5 VDD VSS R5 ring_buffer5 tapbuf
Xring_tap6 VDD VSS R6 ring_buffer6 tapbuf

* unused tap buffers each drive one inverter, like a combiner input or a flop clock, because a
* buffer's load reaches its tap through the gate-drain capacitance and moved the ring by 1%
Xload1 ring_load1 ring_buffer1 VDD VSS sg13g2_inv_1
Xload2 ring_load2 ring_buffer2 VDD VSS sg13g2_inv_1
Xload3 ring_load3 ring_buffer3 VDD VSS sg13g2_inv_1
Xload5 ring_load5 ring_buffer5 VDD VSS sg13g2_inv_1
Xload6 ring_load6 ring_buffer6 VDD VSS sg13g2_inv_1

* ring stop: RING_EN high resets the flop and EN rises at once; after RING_EN falls, the next
* fall of R4 sets the flop and EN falls. EN must fall after R6 falls (two stage delays later)
* and before R6 rises again (nine later), or RCLK gets a runt; the flop's delay fits at every corner.
Xinvert ring_enable_n RING_EN VDD VSS sg13g2_inv_1
Xhold stopped EN stop_clock ring_enable_n ring_enable_n VDD VSS sg13g2_dfrbp_1

* half-cycle flops, released with the stop flop, count the rises of R4; R4 rises once more after
* the stop, so the second is set only when the window ended in the half period before an R4 rise
Xr4_rise r4_rise stop_clock VDD VSS sg13g2_inv_1
Xhalf_first half_first half_first_n r4_rise VDD ring_enable_n VDD VSS sg13g2_dfrbp_1
Xhalf_second HALF half_second_n r4_rise half_first ring_enable_n VDD VSS sg13g2_dfrbp_1
.ends core
