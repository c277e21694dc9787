iref_open: calibration with the dac's reference current missing

.include ../spice/mimza_analog.spice
.include ../spice/core.spice

.param tbit={4n/3} tref=10n ten=10n edge=30p tstop=120n

vdd vdd 0 {vdd}
rout out 0 50

* iref left open: the dac's reference diode floats near vdd less a threshold, so no current reaches the core
vref_src ref_src 0 pulse(0 {vdd} 5n {edge} {edge} {tref/2-edge} {tref})
rref ref_src clk_ref 50
vbit_src bit_src 0 pulse(0 {vdd} 0.2n {edge} {edge} {tbit/2-edge} {tbit})
rbit bit_src clk_bit 50
ven_src en_src 0 pwl(0 0 {ten} 0 {ten+edge} {vdd})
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

* logic in icarus, bridged as in seq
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

* the first window counts nothing, which ends the search at once; the record then runs 30 ns on
.save v(out) v(cal_err) v(done) v(tx_en) v(xdut.rclk)
.tran 10p {tstop} 0 100p
.csparam tstop={tstop} half_vdd={vdd/2}

.control
run
let last = length(time) - 1
let cal_err = v(cal_err)[last] gt half_vdd
let done = vecmax(v(done)) gt half_vdd
let tx_en = vecmax(v(tx_en)) gt half_vdd
let out_pp_mv = 1e3 * (vecmax(v(out)) - vecmin(v(out)))
let rclk_swing = vecmax(v(xdut.rclk)) - vecmin(v(xdut.rclk))
let ring_ran = rclk_swing gt half_vdd
print cal_err done tx_en out_pp_mv ring_ran
.endc
.end
