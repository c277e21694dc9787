precal: centre frequency at the reset code 32, before calibration

.include ../spice/mimza_analog.spice
.include ../spice/core.spice

.param tbit={4n/3} edge=30p ttx=4n tstop=24n

vdd vdd 0 {vdd}
iref iref 0 20u
rout out 0 50

* bit clock, tx_en and data 1 1 0 0 through 50 ohm, data moving 0.4 ns after a rising clock edge. Half
* the bits change, as in PRBS, and each change has a bit of the same previous data without one, so
* that kick_pct can take the data rails' bump apart from what every slot carries
vbit_src bit_src 0 pulse(0 {vdd} 0.2n {edge} {edge} {tbit/2-edge} {tbit})
rbit bit_src clk_bit 50
vtx_src tx_src 0 pwl(0 0 {ttx} 0 {ttx+edge} {vdd})
rtx tx_src tx_en 50
vdata_src data_src 0 pulse(0 {vdd} 0.6n {edge} {edge} {2*tbit-edge} {4*tbit})
rdata data_src data 50

* code 32, ring stopped, counter held clear
vb5 b5 0 {vdd}
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vring ring_en 0 0
vclr cnt_clr 0 {vdd}

xdut vdd 0 iref clk_bit tx_en data ring_en cnt_clr b0 b1 b2 b3 b4 b5
+ q0 q1 q2 q3 q4 q5 q6 q7 h out mimza_analog

.save v(out) v(clk_bit) v(tx_en) v(xdut.d1) v(xdut.d0) v(xdut.s0) i(vdd)
.tran 1p {tstop} 0 20p
.csparam tbit={tbit} supply={vdd}

.control
run
wrdata precal.txt v(out) v(clk_bit) v(tx_en) v(xdut.d1) v(xdut.d0) v(xdut.s0)

* energy a bit over the twelve bits from the first bit clock edge after tx_en
let t1 = 0.2n + 3*tbit
let t2 = t1 + 12*tbit
meas tran q_total integ i(vdd) from=$&t1 to=$&t2
let energy_pj = -q_total*supply/12*1e12
print energy_pj
.endc
.end
