.subckt tapbuf VDD VSS A Y
Xn Y A VSS VSS sg13_lv_nmos w=0.45u l=0.13u ; 0.45u against the 0.6u pmos gives equal rise and fall on a starved ramp
Xp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; small, so a tap sees little besides the next stage
Xwire Y VSS cparasitic c=0.5f ; output stub
.ends tapbuf
