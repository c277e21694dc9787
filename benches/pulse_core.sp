pulse_core: pulses from the core's own taps through combiner and driver into 50 ohm

.include ../spice/stage.spice
.include ../spice/stage_en.spice
.include ../spice/tapbuf.spice
.include ../spice/bias.spice
.include ../spice/core.spice
.include ../spice/combiner.spice
.include ../spice/driver.spice

.param ibias=42.8u tbit={4n/3} edge=30p tclock=0.3n ttx={tclock+2.6n} tstop={tclock+14*tbit}
.csparam supply={vdd} tbit={tbit} tclock={tclock} tstop={tstop}

Vcore vcore 0 {vdd}
Vcomb vcomb 0 {vdd}
Vdrv vdrv 0 {vdd}
Vbench vbench 0 {vdd}

Ibias vbench ibias {ibias}

* bit clock, its gate and the data flop as in the analog top
Vclock clock_source 0 pulse(0 {vdd} {tclock} {edge} {edge} {tbit/2-edge} {tbit})
Rclock clock_source clk_bit 50
Xclock_buffer clk clk_bit vbench 0 sg13g2_buf_2
Vtx tx_source 0 pwl(0 0 {ttx} 0 {ttx+edge} {vdd})
Rtx tx_source tx_en 50
Xtx_buffer tx tx_en vbench 0 sg13g2_buf_1
Xgate CLKG clk tx vbench 0 sg13g2_lgcp_1
Xclock_invert clk_n clk vbench 0 sg13g2_inv_1
Xtie reset_off vbench 0 sg13g2_tiehi

* data moves just after each rising clock edge and is taken on the falling one, for the pulse of
* the next rising edge: pulses 3 and 4 (0 1) settle the driver, pulses 5 to 12 carry 1 1 0 1 0 0 1 0
Vdata data_source 0 pwl(0 0
+ {tclock+3*tbit+0.1n} 0 {tclock+3*tbit+0.1n+edge} {vdd}
+ {tclock+6*tbit+0.1n} {vdd} {tclock+6*tbit+0.1n+edge} 0
+ {tclock+7*tbit+0.1n} 0 {tclock+7*tbit+0.1n+edge} {vdd}
+ {tclock+8*tbit+0.1n} {vdd} {tclock+8*tbit+0.1n+edge} 0
+ {tclock+10*tbit+0.1n} 0 {tclock+10*tbit+0.1n+edge} {vdd}
+ {tclock+11*tbit+0.1n} {vdd} {tclock+11*tbit+0.1n+edge} 0)
Rdata data_source data 50
Xdata_buffer data_b data vbench 0 sg13g2_buf_1
Xdata_flop DATA_R data_r_n clk_n data_b reset_off vbench 0 sg13g2_dfrbp_1

* ring started and stopped once, so the stop flop holds a known state before the first pulse
Vring ring_source 0 pwl(0 0 0.2n 0 {0.2n+edge} {vdd} 1n {vdd} {1n+edge} 0)
Rring ring_source ring_en 50
Xring_buffer RING_EN ring_en vbench 0 sg13g2_buf_1

Xcore vcore 0 ibias CLKG RING_EN TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 RCLK core
Xcount count count_n RCLK count_n reset_off vbench 0 sg13g2_dfrbp_1
Xcomb vcomb 0 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 DATA_R
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 R0 R1 R2 R3 R4 R5 R6 R7 R8 D1 D0 combiner
Xdrv vdrv 0 S0 S1 S2 S3 S4 S5 S6 S7 S8 R0 R1 R2 R3 R4 R5 R6 R7 R8 D1 D0 OUT driver
Rload OUT 0 50

.control
set num_threads=1
save v(OUT) v(clk_bit) v(CLKG) v(DATA_R) i(Vcomb) i(Vdrv)
+ v(xcore.t0) v(xcore.t1) v(xcore.t2) v(xcore.t3) v(xcore.t4) v(xcore.t5) v(xcore.t6) v(xcore.t7) v(xcore.t8)
+ v(TB0) v(TB1) v(TB2) v(TB3) v(TB4) v(TB5) v(TB6) v(TB7) v(TB8)
+ v(S0) v(S1) v(S2) v(S3) v(S4) v(S5) v(S6) v(S7) v(S8) v(R0) v(R1) v(R2) v(R3) v(R4) v(R5) v(R6) v(R7) v(R8)
+ v(D1) v(D0) v(xdrv.node) v(xcore.vbp) v(xcore.vbn) v(xdrv.rail_up1) v(xdrv.rail_down1) v(xdrv.rail_up0) v(xdrv.rail_down0)
tran 1p $&tstop 0 2p
wrdata pulse.txt v(OUT) v(clk_bit)
write pulse.raw
.endc

.end
