ratio: chain centre frequency against the replica ring, code 32 held

.include ../spice/mimza_analog.spice
.include ../spice/core.spice

.param tbit={4n/3} edge=30p tring=3n tstop_ring=16n ttx=17n tstop=29n

vdd vdd 0 {vdd}
iref iref 0 20u
rout out 0 50

* ring first with the chain gated, then pulses with the ring stopped; the counter counts as in
* calibration. 13 ns of ring give ten timed cycles after three to settle, and 12 ns of pulses eight slots
vring_src ring_src 0 pwl(0 0 {tring} 0 {tring+edge} {vdd} {tstop_ring} {vdd} {tstop_ring+edge} 0)
rring ring_src ring_en 50
vclr_src clr_src 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0)
rclr clr_src cnt_clr 50
vbit_src bit_src 0 pulse(0 {vdd} 0.2n {edge} {edge} {tbit/2-edge} {tbit})
rbit bit_src clk_bit 50
vtx_src tx_src 0 pwl(0 0 {ttx} 0 {ttx+edge} {vdd})
rtx tx_src tx_en 50
vdata_src data_src 0 pulse(0 {vdd} 0.6n {edge} {edge} {tbit-edge} {2*tbit})
rdata data_src data 50

* code 32
vb5 b5 0 {vdd}
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

xdut vdd 0 iref clk_bit tx_en data ring_en cnt_clr b0 b1 b2 b3 b4 b5
+ q0 q1 q2 q3 q4 q5 q6 q7 h out mimza_analog

.save v(out) v(clk_bit) v(tx_en) v(xdut.rclk) v(ring_en) v(xdut.xcore.t0) v(xdut.xcore.t8)
.tran 1p {tstop} 0 20p

.control
run
wrdata ratio.txt v(out) v(clk_bit) v(tx_en) v(xdut.rclk) v(ring_en) v(xdut.xcore.t0) v(xdut.xcore.t8)
.endc
.end
