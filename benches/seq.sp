seq: calibrate at enable, then send prbs7

.include ../spice/mimza_analog.spice
.include ../spice/core.spice

.param tbit={4n/3} tref=10n ten=20n edge=30p toff=400.42n tstop=404n

vdd vdd 0 {vdd}
iref iref 0 20u
rout out 0 50

* clocks and enable through 50 ohm; enable falls 0.1 ns after a bit clock edge, so that pulse still goes
* out and every later edge is gated, at least 33 bits after tx_en rises
vref_src ref_src 0 pulse(0 {vdd} 5n {edge} {edge} {tref/2-edge} {tref})
rref ref_src clk_ref 50
vbit_src bit_src 0 pulse(0 {vdd} 0.2n {edge} {edge} {tbit/2-edge} {tbit})
rbit bit_src clk_bit 50
ven_src en_src 0 pwl(0 0 {ten} 0 {ten+edge} {vdd} {toff} {vdd} {toff+edge} 0)
ren en_src en 50
vprbs prbs_en 0 {vdd}
vdin din 0 0

* target 71 half cycles
vt7 t7 0 0
vt6 t6 0 {vdd}
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 {vdd}
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}

* logic in icarus, bridged with 25 ps edges; one threshold, because a band of unknown input
* between two levels would clock every flop twice on each edge. Its outputs follow a clock edge by
* 0.3 ns, as the routed logic's clock-to-output delay does (d_cosim's default is 1 ns), which the
* analog data flop's hold time needs
ain [clk_ref clk_bit en prbs_en din t7 t6 t5 t4 t3 t2 t1 t0 q7 q6 q5 q4 q3 q2 q1 q0 h]
+ [d_ref d_bit d_en d_prbs d_din d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_h]
+ to_logic
alogic [d_ref d_bit d_en d_prbs d_din d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_h]
+ [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_ring d_clr d_tx d_data d_done d_err] logic
aout [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_ring d_clr d_tx d_data d_done d_err]
+ [b5 b4 b3 b2 b1 b0 ring_en cnt_clr tx_en data done cal_err] from_logic

.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=25p t_fall=25p)
.model logic d_cosim simulation="ivlng" delay=0.3n sim_args=["$ROOT/build/rtl/mimza_cosim.vvp"]

xdut vdd 0 iref clk_bit tx_en data ring_en cnt_clr b0 b1 b2 b3 b4 b5
+ q0 q1 q2 q3 q4 q5 q6 q7 h out mimza_analog

.save v(vdd) v(out) v(clk_bit) v(en) v(done) v(tx_en) v(xdut.data_r) v(xdut.d1) v(xdut.s0) v(xdut.s8) i(vdd)
+ v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(cal_err)
* the sparse solver: with KLU the operating point fails at ss_hot, even through the transient
* fallback; with Sparse 1.3 it fails at ss_cold instead, and ss_hot runs
.option sparse
.tran 5p {tstop} 0 20p
.csparam toff={toff} tstop={tstop} half_vdd={vdd/2}

* ngspice's statistics before and after done, which the post step reads from the log
.control
stop when v(done) > $&half_vdd
run
echo statistics before done
rusage tranpoints
rusage trantime
if time[length(time)-1] < tstop
  delete all
  resume
end
echo statistics at the end
rusage tranpoints
rusage trantime
let supply = -i(vdd)
let last = length(time) - 1
let half = v(vdd)[last] / 2
let code = (v(b0)[last] gt half) + 2*(v(b1)[last] gt half) + 4*(v(b2)[last] gt half) + 8*(v(b3)[last] gt half) + 16*(v(b4)[last] gt half) + 32*(v(b5)[last] gt half)
* the code is held while enable is low, but cal_err is cleared, so it is read before enable falls
let before = toff - 1n
meas tran cal_err_level find v(cal_err) at=$&before
let calibration_error = cal_err_level gt half
print code calibration_error
wrdata seq.txt v(out) v(clk_bit) v(en) v(done) v(tx_en) v(xdut.data_r) v(xdut.d1) v(xdut.s0) v(xdut.s8) supply
.endc
.end
