MIMZA core: replica ring, delay chain, ring stop and bias settling
.include ../spice/stage.spice
.include ../spice/stage_en.spice
.include ../spice/tapbuf.spice
.include ../spice/bias.spice
.include ../spice/core.spice
.include sg13g2_stdcell.spice

.param ibias=42.8u lsb=0.4u
.param ring_on=8n ring_off=38n clock_on=41n period=1.33333n
.param step1=49n step2=71n step3=93n stop=115n
.csparam supply={vdd} nominal={ibias} lsb={lsb} ring_on={ring_on} ring_off={ring_off} clock_on={clock_on}
.csparam step1={step1} step2={step2} step3={step3} stop={stop}

* power-up ramp; the kit's mos models find no operating point for this circuit at some corners
Vdd vdd 0 PWL(0 0 0.5n {vdd})

* dac stand-in: one lsb up, back to code 32, then code 32 to 48
Iref vdd ibias PWL(0 {ibias} {step1} {ibias} {step1+30p} {ibias+lsb} {step2} {ibias+lsb} {step2+30p} {ibias}
+ {step3} {ibias} {step3+30p} {ibias+16*lsb})

* 750 MHz bit clock, four pulses, through the kit clock buffer
Vclock clock_source 0 PULSE(0 {vdd} {clock_on} 30p 30p {period/2-30p} {period} 4)
Rclock clock_source clock_in 50
Xclock CLKG clock_in vdd 0 sg13g2_buf_2

Vring ring_source 0 PWL(0 0 {ring_on} 0 {ring_on+30p} {vdd} {ring_off} {vdd} {ring_off+30p} 0)
Rring ring_source ring_in 50
Xring RING_EN ring_in vdd 0 sg13g2_buf_2

Xdut vdd 0 ibias CLKG RING_EN TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 RCLK HALF core

* next stages: combiner inputs and the counter's first flop
Xload0 load0 TB0 vdd 0 sg13g2_inv_1
Xload1 load1 TB1 vdd 0 sg13g2_inv_1
Xload2 load2 TB2 vdd 0 sg13g2_inv_1
Xload3 load3 TB3 vdd 0 sg13g2_inv_1
Xload4 load4 TB4 vdd 0 sg13g2_inv_1
Xload5 load5 TB5 vdd 0 sg13g2_inv_1
Xload6 load6 TB6 vdd 0 sg13g2_inv_1
Xload7 load7 TB7 vdd 0 sg13g2_inv_1
Xload8 load8 TB8 vdd 0 sg13g2_inv_1
Vclear clear 0 PWL(0 0 2n 0 2.03n {vdd})
Xcount count count_n RCLK count_n clear vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
save RCLK RING_EN CLKG TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8
+ xdut.t0 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.t8 xdut.vbn xdut.vbp ibias
tran 5p $&stop uic
let half = supply/2

* ring frequency over 15 whole cycles, after the start
meas tran ring_a when v(RCLK)=half rise=4 td=$&ring_on
meas tran ring_b when v(RCLK)=half rise=19 td=$&ring_on
let fring_ghz = 15/(ring_b - ring_a)/1e9

* ring stop: rising edges of RCLK after RING_EN fell, RCLK level after the stop,
* and the last high pulse against half a period
let high = v(RCLK) gt half
let points = length(high)
let after = time gt ring_off
let rises = (high[1,points-1] - high[0,points-2]) gt 0.5
let falls = (high[0,points-2] - high[1,points-1]) gt 0.5
let stop_edges = mean(rises * after[1,points-1]) * (points - 1)
let last_rise = vecmax(time[1,points-1] * rises * (time[1,points-1] lt clock_on))
let last_fall = vecmax(time[1,points-1] * falls * (time[1,points-1] lt clock_on))
let last_pulse = (last_fall - last_rise) * 2e9 * fring_ghz
let rclk_end_v = vecmax(v(RCLK) * (time gt ring_off+2n) * (time lt clock_on))

* chain taps on the third clock pulse
meas tran t0 when v(xdut.t0)=half rise=3 td=$&clock_on
meas tran t1 when v(xdut.t1)=half fall=3 td=$&clock_on
meas tran t2 when v(xdut.t2)=half rise=3 td=$&clock_on
meas tran t3 when v(xdut.t3)=half fall=3 td=$&clock_on
meas tran t4 when v(xdut.t4)=half rise=3 td=$&clock_on
meas tran t5 when v(xdut.t5)=half fall=3 td=$&clock_on
meas tran t6 when v(xdut.t6)=half rise=3 td=$&clock_on
meas tran t7 when v(xdut.t7)=half fall=3 td=$&clock_on
meas tran t8 when v(xdut.t8)=half rise=3 td=$&clock_on
let td_ps = (t8 - t0)/8*1e12
let td_fall_ps = ((t1 - t0) + (t3 - t2) + (t5 - t4) + (t7 - t6))/4*1e12
let td_rise_ps = ((t2 - t1) + (t4 - t3) + (t6 - t5) + (t8 - t7))/4*1e12
let fc_ghz = 1e3/(2*td_ps)
let ratio = fc_ghz/fring_ghz

* windows as the combiner sees them, between tap buffer crossings
meas tran b0 when v(TB0)=half fall=3 td=$&clock_on
meas tran b1 when v(TB1)=half rise=3 td=$&clock_on
meas tran b2 when v(TB2)=half fall=3 td=$&clock_on
meas tran b3 when v(TB3)=half rise=3 td=$&clock_on
meas tran b4 when v(TB4)=half fall=3 td=$&clock_on
meas tran b5 when v(TB5)=half rise=3 td=$&clock_on
meas tran b6 when v(TB6)=half fall=3 td=$&clock_on
meas tran b7 when v(TB7)=half rise=3 td=$&clock_on
meas tran b8 when v(TB8)=half fall=3 td=$&clock_on
let w0 = (b1 - b0)*1e12
let w1 = (b2 - b1)*1e12
let w2 = (b3 - b2)*1e12
let w3 = (b4 - b3)*1e12
let w4 = (b5 - b4)*1e12
let w5 = (b6 - b5)*1e12
let w6 = (b7 - b6)*1e12
let w7 = (b8 - b7)*1e12
compose windows values $&w0 $&w1 $&w2 $&w3 $&w4 $&w5 $&w6 $&w7
let window_min_ps = vecmin(windows)
let window_max_ps = vecmax(windows)

* bias settling: final levels from the last nanosecond of each step, and a band worth
* 0.1% of stage current, scaled from the code 32 to 48 step
let vn = v(xdut.vbn)
let vp = v(xdut.vbp)
let end1 = (time gt step2-1n) * (time lt step2)
let end2 = (time gt step3-1n) * (time lt step3)
let end3 = (time gt stop-1n)
let vn1 = mean(vn * end1)/mean(end1)
let vn2 = mean(vn * end2)/mean(end2)
let vn3 = mean(vn * end3)/mean(end3)
let vp1 = mean(vp * end1)/mean(end1)
let vp2 = mean(vp * end2)/mean(end2)
let vp3 = mean(vp * end3)/mean(end3)
let band_n = 0.001 * abs(vn3 - vn2)/ln(1 + 16*lsb/nominal)
let band_p = 0.001 * abs(vp3 - vp2)/ln(1 + 16*lsb/nominal)
let after_step1 = (time gt step1) * (time lt step2)
let after_step3 = (time gt step3)
let late_n1 = vecmax((time - step1) * after_step1 * (abs(vn - vn1) gt band_n))
let late_p1 = vecmax((time - step1) * after_step1 * (abs(vp - vp1) gt band_p))
let late_n3 = vecmax((time - step3) * after_step3 * (abs(vn - vn3) gt band_n))
let late_p3 = vecmax((time - step3) * after_step3 * (abs(vp - vp3) gt band_p))
let settle_lsb_ns = 1e9 * (late_n1 * (late_n1 gt late_p1) + late_p1 * (late_p1 ge late_n1))
let settle_step_ns = 1e9 * (late_n3 * (late_n3 gt late_p3) + late_p3 * (late_p3 ge late_n3))
let tau_n = vecmax((time - step3) * after_step3 * (abs(vn - vn2) lt 0.632 * abs(vn3 - vn2)))
let tau_p = vecmax((time - step3) * after_step3 * (abs(vp - vp2) lt 0.632 * abs(vp3 - vp2)))
let tau_ns = 1e9 * (tau_n * (tau_n gt tau_p) + tau_p * (tau_p ge tau_n))
let ibias_v = mean(v(ibias) * end2)/mean(end2)

print td_ps td_rise_ps td_fall_ps fc_ghz fring_ghz ratio window_min_ps window_max_ps
print stop_edges rclk_end_v last_pulse settle_lsb_ns settle_step_ns tau_ns ibias_v
.endc
.end
