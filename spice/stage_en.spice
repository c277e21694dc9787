.subckt stage_en VDD VSS VBP VBN A EN Y
Xsource rail_p VBP VDD VDD sg13_lv_pmos w=20u l=0.3u ng=8 ; as in stage
Xswitch_p Y A rail_p VDD sg13_lv_pmos w=5u l=0.13u ng=4 ; as in stage
Xenable_p Y EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; holds Y high while EN is low; small, as it never fights the pull-down
Xswitch_n Y A rail_n VSS sg13_lv_nmos w=3u l=0.18u ng=4 ; as in stage
Xprecharge rail_n EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; keeps rail_n high while EN is low, or A rising would draw charge out of Y
Xsink rail_n VBN foot VSS sg13_lv_nmos w=10u l=0.5u ng=4 ; as in stage
Xenable_n foot EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 ; footer, cuts the pull-down while EN is low; under 20 mV across it
Xwire Y VSS cparasitic c=1f ; as in stage
.ends stage_en
