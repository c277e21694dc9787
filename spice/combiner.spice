.subckt combiner VDD VSS TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 S0 S1 S2 S3 S4 S5 S6 S7 S8 R0 R1 R2 R3 R4 R5 R6 R7 R8

* one step for each tap; every step is the same cell, so the nine windows stay alike
Xstep0 VDD VSS TB0 S0 R0 combstep
Xstep1 VDD VSS TB1 S1 R1 combstep
Xstep2 VDD VSS TB2 S2 R2 combstep
Xstep3 VDD VSS TB3 S3 R3 combstep
Xstep4 VDD VSS TB4 S4 R4 combstep
Xstep5 VDD VSS TB5 S5 R5 combstep
Xstep6 VDD VSS TB6 S6 R6 combstep
Xstep7 VDD VSS TB7 S7 R7 combstep
Xstep8 VDD VSS TB8 S8 R8 combstep

.ends combiner
