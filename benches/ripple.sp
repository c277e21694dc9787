ripple: replica cycles against the ripple counter at code 63, the fastest ring

.include ../spice/mimza_analog.spice
.include ../spice/core.spice

.param edge=30p tclr=5n tring=10n tcount=30n tstop=48n

vdd vdd 0 {vdd}
iref iref 0 20u
rout out 0 50

* the logic's timing: clear released 5 ns before the ring starts, ring on for three reference cycles
vclr_src clr_src 0 pwl(0 {vdd} {tclr} {vdd} {tclr+edge} 0)
rclr clr_src cnt_clr 50
vring_src ring_src 0 pwl(0 0 {tring} 0 {tring+edge} {vdd} {tring+tcount} {vdd} {tring+tcount+edge} 0)
rring ring_src ring_en 50
vbit clk_bit 0 0
vtx tx_en 0 0
vdata data 0 0

* code 63
vb5 b5 0 {vdd}
vb4 b4 0 {vdd}
vb3 b3 0 {vdd}
vb2 b2 0 {vdd}
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}

xdut vdd 0 iref clk_bit tx_en data ring_en cnt_clr b0 b1 b2 b3 b4 b5
+ q0 q1 q2 q3 q4 q5 q6 q7 h out mimza_analog

.save v(xdut.rclk) v(cnt_clr) v(ring_en) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.tran 2p {tstop} 0 20p

.control
run
wrdata ripple.txt v(xdut.rclk) v(cnt_clr) v(ring_en) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
