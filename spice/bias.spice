.subckt bias VDD VSS IBIAS VBP VBN
Xinput IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 ; low overdrive keeps IBIAS near 0.5 V, leaving the dac its headroom
Xleg_p VBP IBIAS VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8 ; four times the input current, so the heavy VBP line settles in time
Xleg_n mirror_gate IBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2 ; own leg, so VBN does not wait for VBP
Xdiode_p VBP VBP VDD VDD sg13_lv_pmos w=13.8u l=0.3u ng=6 ; stage sources run at 20/13.8 of its current, trimmed for 62.5 ps at tt
Xdiode_m mirror_gate mirror_gate VDD VDD sg13_lv_pmos w=3.4u l=0.3u ng=2 ; small, so the mirror gate settles quickly
Xmirror VBN mirror_gate VDD VDD sg13_lv_pmos w=13.6u l=0.3u ng=8 ; four times, into the nmos diode
Xdiode_n VBN VBN foot VSS sg13_lv_nmos w=4.86u l=0.5u ng=2 ; stage sinks run at 10/4.86 of its current, trimmed likewise
Xfoot foot VDD VSS VSS sg13_lv_nmos w=4.86u l=0.13u ng=2 ; copy of the stage footer at the same current density
Xdecap_p VDD VBP VDD VDD sg13_lv_pmos w=2u l=2u ; about 50 fF, holds VBP to VDD against stage kicks
Xdecap_n VSS VBN VSS VSS sg13_lv_nmos w=2u l=2u ; about 50 fF, holds VBN to VSS likewise
.ends bias
