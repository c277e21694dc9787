.subckt dac6 VDD VSS IREF B0 B1 B2 B3 B4 B5 IOUT

* reference and base
xref IREF IREF VDD VDD sg13_lv_pmos w=50u l=4u ng=50 $ 50 unit fingers of 1u/4u for 20 uA, long l for a low gds with 0.35 V of headroom
xbase cb IREF VDD VDD sg13_lv_pmos w=75u l=4u ng=75 $ 75 units, 30 uA at code 0
xbasesw IOUT VSS cb VDD sg13_lv_pmos w=30u l=0.13u ng=15 $ always on, same drop and cascode action as the unit switches

* binary sources, one device a weight
xs0 c0 IREF VDD VDD sg13_lv_pmos w=1u l=4u ng=1 $ unit, 0.4 uA
xs1 c1 IREF VDD VDD sg13_lv_pmos w=2u l=4u ng=2
xs2 c2 IREF VDD VDD sg13_lv_pmos w=4u l=4u ng=4
xs3 c3 IREF VDD VDD sg13_lv_pmos w=8u l=4u ng=8
xs4 c4 IREF VDD VDD sg13_lv_pmos w=16u l=4u ng=16
xs5 c5 IREF VDD VDD sg13_lv_pmos w=32u l=4u ng=32

* steering pairs
* switches scale with their weight (0.4u a unit), so every source sees the same drop. With its gate at VSS
* a switch stays saturated up to an output near its threshold and cascodes its source there.
xo0 IOUT n0 c0 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
xd0 VSS B0 c0 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
xo1 IOUT n1 c1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xd1 VSS B1 c1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
xo2 IOUT n2 c2 VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
xd2 VSS B2 c2 VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
xo3 IOUT n3 c3 VDD sg13_lv_pmos w=3.2u l=0.13u ng=2
xd3 VSS B3 c3 VDD sg13_lv_pmos w=3.2u l=0.13u ng=2
xo4 IOUT n4 c4 VDD sg13_lv_pmos w=6.4u l=0.13u ng=4
xd4 VSS B4 c4 VDD sg13_lv_pmos w=6.4u l=0.13u ng=4
xo5 IOUT n5 c5 VDD sg13_lv_pmos w=12.8u l=0.13u ng=8
xd5 VSS B5 c5 VDD sg13_lv_pmos w=12.8u l=0.13u ng=8

* inverted bits for the output switches
xi0 n0 B0 VDD VSS sg13g2_inv_1
xi1 n1 B1 VDD VSS sg13g2_inv_1
xi2 n2 B2 VDD VSS sg13g2_inv_1
xi3 n3 B3 VDD VSS sg13g2_inv_1
xi4 n4 B4 VDD VSS sg13g2_inv_1
xi5 n5 B5 VDD VSS sg13g2_inv_1

* wire loads
xwout IOUT VSS cparasitic c=10f
xwref IREF VSS cparasitic c=20f

.ends
