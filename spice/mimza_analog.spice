.subckt mimza_analog VDD VSS IREF CLK_BIT TX_EN DATA RING_EN CNT_CLR B0 B1 B2 B3 B4 B5
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 H OUT

* input buffers; ngspice node names ignore case, so inner nets never repeat a port's name
xbuf_clk clk CLK_BIT VDD VSS sg13g2_buf_2
xbuf_tx tx TX_EN VDD VSS sg13g2_buf_1
xbuf_data data_in DATA VDD VSS sg13g2_buf_1
xbuf_ring ring RING_EN VDD VSS sg13g2_buf_1
xbuf_clr clr CNT_CLR VDD VSS sg13g2_buf_1
xbuf_b0 code0 B0 VDD VSS sg13g2_buf_1
xbuf_b1 code1 B1 VDD VSS sg13g2_buf_1
xbuf_b2 code2 B2 VDD VSS sg13g2_buf_1
xbuf_b3 code3 B3 VDD VSS sg13g2_buf_1
xbuf_b4 code4 B4 VDD VSS sg13g2_buf_1
xbuf_b5 code5 B5 VDD VSS sg13g2_buf_1

* chain clock, gated while tx_en is low
xgate clkg clk tx VDD VSS sg13g2_lgcp_1

* data retimed to the rising edge that launches the next pulse: the logic moved it a whole bit earlier,
* and the data rails settle 0.28 ns (tt) to 0.43 ns (ss) after the edge, between the last window of one
* pulse (1.13 ns after its edge) and the first window of the next (0.62 ns)
xtie reset_off VDD VSS sg13g2_tiehi
xdata_retime data_r data_r_n clk data_in reset_off VDD VSS sg13g2_dfrbp_1

xdac VDD VSS IREF code0 code1 code2 code3 code4 code5 ibias dac6
xcore VDD VSS ibias clkg ring tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 rclk H core
xcombiner VDD VSS tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 s0 s1 s2 s3 s4 s5 s6 s7 s8
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 combiner
xdatarail VDD VSS data_r d1 d0 datarail
xdriver VDD VSS s0 s1 s2 s3 s4 s5 s6 s7 s8 r0 r1 r2 r3 r4 r5 r6 r7 r8 d1 d0 OUT driver
xcounter VDD VSS rclk clr Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 ripple8

.ends mimza_analog
