.subckt ripple8 VDD VSS CLK CLR Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7

* clock input
xclk_n clk_n CLK VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 $ 0.9u of gate as before, with a low threshold that widens the high phase of clk_i at ss
xclk_p clk_n CLK clk_up VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
xclk_hold clk_up CLR VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ wide, so the clock's rise barely slows
xclk_clear clk_n CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clear holds clk_i high, so the precharge of bit 0 never fights xclear0
xclk_bn clk_i clk_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ sharp edge on the clocked gates of bit 0
xclk_bp clk_i clk_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1

* bit 0, a tspc toggle whose state node is high for an even count
xfirst_p1 first_p state VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ series pair, charges first within the low phase
xfirst_p2 first clk_i first_p VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xfirst_n first state VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xsecond_p second clk_i VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharge
xsecond_n1 second first second_n VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, discharges second early in a 180 ps high phase at ss_cold
xsecond_n2 second_n clk_i VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xstate_p state second VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ state also drives the output inverter and the clock of bit 1
xstate_n1 state clk_i state_n VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xstate_n2 state_n second VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xkeep_state state first VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 $ holds state low while clk_i idles low, and first falls as soon as state rises, so it barely fights
xkeep_second second state VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 $ holds second high while clk_i idles high, weak against the discharge
xclear0 second CLR VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ overrides the precharge, so state goes high at either clock level
xout0_n Q0 state VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 $ drives one kit buffer, its wire and the clock of bit 1
xout0_p Q0 state VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1

* bit 1, a static master-slave toggle that switches when Q0 falls
xfront_pn1 qb1 Q0 front1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 $ pass gate, overwrites the weak keeper while the clock is low
xfront_pp1 qb1 state front1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xfront_in1 front_b1 front1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 $ drives the back pass gate
xfront_ip1 front_b1 front1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
xfront_kn1 front1 front_b1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 $ weak keeper, long so that the pass gate overwrites it
xfront_kp1 front1 front_b1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xback_pn1 front_b1 state back1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xback_pp1 front_b1 Q0 back1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xback_in1 Q1 back1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ drives one kit buffer, its wire and the next clock
xback_ip1 Q1 back1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xback_kn1 back1 Q1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 $ weak keeper, long so that the pass gate overwrites it
xback_kp1 back1 Q1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xqb_n1 qb1 Q1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the front pass gate and the next clock
xqb_p1 qb1 Q1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xclear1 front1 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the clock is high once the bit below is cleared, so forcing the front latch clears the bit

* bit 2, as bit 1
xfront_pn2 qb2 Q1 front2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xfront_pp2 qb2 qb1 front2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xfront_in2 front_b2 front2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xfront_ip2 front_b2 front2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
xfront_kn2 front2 front_b2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xfront_kp2 front2 front_b2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xback_pn2 front_b2 qb1 back2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xback_pp2 front_b2 Q1 back2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xback_in2 Q2 back2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xback_ip2 Q2 back2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xback_kn2 back2 Q2 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xback_kp2 back2 Q2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xqb_n2 qb2 Q2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xqb_p2 qb2 Q2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xclear2 front2 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* bit 3, as bit 1
xfront_pn3 qb3 Q2 front3 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xfront_pp3 qb3 qb2 front3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xfront_in3 front_b3 front3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xfront_ip3 front_b3 front3 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
xfront_kn3 front3 front_b3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xfront_kp3 front3 front_b3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xback_pn3 front_b3 qb2 back3 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xback_pp3 front_b3 Q2 back3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xback_in3 Q3 back3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xback_ip3 Q3 back3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xback_kn3 back3 Q3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xback_kp3 back3 Q3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xqb_n3 qb3 Q3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xqb_p3 qb3 Q3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xclear3 front3 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* bit 4, as bit 1
xfront_pn4 qb4 Q3 front4 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xfront_pp4 qb4 qb3 front4 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xfront_in4 front_b4 front4 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xfront_ip4 front_b4 front4 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
xfront_kn4 front4 front_b4 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xfront_kp4 front4 front_b4 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xback_pn4 front_b4 qb3 back4 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xback_pp4 front_b4 Q3 back4 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xback_in4 Q4 back4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xback_ip4 Q4 back4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xback_kn4 back4 Q4 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xback_kp4 back4 Q4 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xqb_n4 qb4 Q4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xqb_p4 qb4 Q4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xclear4 front4 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* bit 5, as bit 1
xfront_pn5 qb5 Q4 front5 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xfront_pp5 qb5 qb4 front5 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xfront_in5 front_b5 front5 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xfront_ip5 front_b5 front5 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
xfront_kn5 front5 front_b5 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xfront_kp5 front5 front_b5 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xback_pn5 front_b5 qb4 back5 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xback_pp5 front_b5 Q4 back5 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xback_in5 Q5 back5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xback_ip5 Q5 back5 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xback_kn5 back5 Q5 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xback_kp5 back5 Q5 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xqb_n5 qb5 Q5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xqb_p5 qb5 Q5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xclear5 front5 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* bit 6, as bit 1
xfront_pn6 qb6 Q5 front6 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xfront_pp6 qb6 qb5 front6 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xfront_in6 front_b6 front6 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xfront_ip6 front_b6 front6 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
xfront_kn6 front6 front_b6 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xfront_kp6 front6 front_b6 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xback_pn6 front_b6 qb5 back6 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xback_pp6 front_b6 Q5 back6 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xback_in6 Q6 back6 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xback_ip6 Q6 back6 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xback_kn6 back6 Q6 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xback_kp6 back6 Q6 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xqb_n6 qb6 Q6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xqb_p6 qb6 Q6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xclear6 front6 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* bit 7, as bit 1
xfront_pn7 qb7 Q6 front7 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xfront_pp7 qb7 qb6 front7 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xfront_in7 front_b7 front7 VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xfront_ip7 front_b7 front7 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
xfront_kn7 front7 front_b7 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xfront_kp7 front7 front_b7 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xback_pn7 front_b7 qb6 back7 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
xback_pp7 front_b7 Q6 back7 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xback_in7 Q7 back7 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xback_ip7 Q7 back7 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xback_kn7 back7 Q7 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
xback_kp7 back7 Q7 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
xqb_n7 qb7 Q7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xqb_p7 qb7 Q7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xclear7 front7 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* wire loads
xwire_clk clk_i VSS cparasitic c=2f
xwire_state state VSS cparasitic c=1f
xwire_clr CLR VSS cparasitic c=5f
xwire_q0 Q0 VSS cparasitic c=2f
xwire_q1 Q1 VSS cparasitic c=2f
xwire_q2 Q2 VSS cparasitic c=2f
xwire_q3 Q3 VSS cparasitic c=2f
xwire_q4 Q4 VSS cparasitic c=2f
xwire_q5 Q5 VSS cparasitic c=2f
xwire_q6 Q6 VSS cparasitic c=2f
xwire_q7 Q7 VSS cparasitic c=2f

.ends ripple8
