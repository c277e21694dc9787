.subckt stage VDD VSS VBP VBN A Y
Xsource rail_p VBP VDD VDD sg13_lv_pmos w=20u l=0.3u ng=8 ; wide for low overdrive, as only about 0.15 V is left across it at ss_cold; 6 um2 for 0.7% current match
Xswitch_p Y A rail_p VDD sg13_lv_pmos w=5u l=0.13u ng=4 ; minimum length gives the most current per unit of load with its gate near mid-rail
Xenable_p Y VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; held off, copies the pull-up of stage_en on Y
Xswitch_n Y A rail_n VSS sg13_lv_nmos w=3u l=0.18u ng=4 ; 0.18u has a lower threshold than 0.13u and sets equal rise and fall
Xprecharge rail_n VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; held off, copies the precharge of stage_en
Xsink rail_n VBN foot VSS sg13_lv_nmos w=10u l=0.5u ng=4 ; wide for low overdrive; 5 um2 for 1.1% current match
Xenable_n foot VDD VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 ; held on, copies the footer of stage_en; under 20 mV across it
Xwire Y VSS cparasitic c=1f ; tap wire to the next stage and its tapbuf
.ends stage
