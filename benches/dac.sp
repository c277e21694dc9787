dac6 bench: code ramp, step settling and output compliance
.include ../spice/dac6.spice
.include sg13g2_stdcell.spice

.param vdd=1.2
.param t0=5n slot=5n edge=30p
.csparam t0={t0} slot={slot}

vdd vdd 0 {vdd}

* ramp: code k is held from t0+k*slot, each bit a square wave of its own period
vr0 r0 0 pulse(0 {vdd} {t0+1*slot-edge/2} {edge} {edge} {1*slot-edge} {2*slot})
vr1 r1 0 pulse(0 {vdd} {t0+2*slot-edge/2} {edge} {edge} {2*slot-edge} {4*slot})
vr2 r2 0 pulse(0 {vdd} {t0+4*slot-edge/2} {edge} {edge} {4*slot-edge} {8*slot})
vr3 r3 0 pulse(0 {vdd} {t0+8*slot-edge/2} {edge} {edge} {8*slot-edge} {16*slot})
vr4 r4 0 pulse(0 {vdd} {t0+16*slot-edge/2} {edge} {edge} {16*slot-edge} {32*slot})
vr5 r5 0 pulse(0 {vdd} {t0+32*slot-edge/2} {edge} {edge} {32*slot-edge} {64*slot})
xbr0 br0 r0 vdd 0 sg13g2_buf_1
xbr1 br1 r1 vdd 0 sg13g2_buf_1
xbr2 br2 r2 vdd 0 sg13g2_buf_1
xbr3 br3 r3 vdd 0 sg13g2_buf_1
xbr4 br4 r4 vdd 0 sg13g2_buf_1
xbr5 br5 r5 vdd 0 sg13g2_buf_1
iref_r iref_r 0 20u
xramp vdd 0 iref_r br0 br1 br2 br3 br4 br5 out_r dac6
vmeas_r out_r diode_r 0
xdiode_r diode_r diode_r 0 0 sg13_lv_nmos w=8u l=1u ng=1

* steps: code 31, then 32 at 20 ns, then 48 at 50 ns
vs0 s0 0 pwl(0 {vdd} {20n-edge/2} {vdd} {20n+edge/2} 0)
vs4 s4 0 pwl(0 {vdd} {20n-edge/2} {vdd} {20n+edge/2} 0 {50n-edge/2} 0 {50n+edge/2} {vdd})
vs5 s5 0 pwl(0 0 {20n-edge/2} 0 {20n+edge/2} {vdd})
xbs0 bs0 s0 vdd 0 sg13g2_buf_1
xbs1 bs1 s0 vdd 0 sg13g2_buf_1
xbs2 bs2 s0 vdd 0 sg13g2_buf_1
xbs3 bs3 s0 vdd 0 sg13g2_buf_1
xbs4 bs4 s4 vdd 0 sg13g2_buf_1
xbs5 bs5 s5 vdd 0 sg13g2_buf_1
iref_s iref_s 0 20u
xstep vdd 0 iref_s bs0 bs1 bs2 bs3 bs4 bs5 out_s dac6
vmeas_s out_s diode_s 0
xdiode_s diode_s diode_s 0 0 sg13_lv_nmos w=8u l=1u ng=1

* compliance: code 32 into a forced output of 0.5, 0.3 and 0.7 V
xbc0 bc0 0 vdd 0 sg13g2_buf_1
xbc1 bc1 0 vdd 0 sg13g2_buf_1
xbc2 bc2 0 vdd 0 sg13g2_buf_1
xbc3 bc3 0 vdd 0 sg13g2_buf_1
xbc4 bc4 0 vdd 0 sg13g2_buf_1
xbc5 bc5 vdd vdd 0 sg13g2_buf_1
iref_c iref_c 0 20u
xforced vdd 0 iref_c bc0 bc1 bc2 bc3 bc4 bc5 out_c dac6
vout_c out_c 0 pwl(0 0.5 100n 0.5 101n 0.3 200n 0.3 201n 0.7)

.save i(vmeas_r) i(vmeas_s) i(vout_c)

.meas tran ic_mid avg i(vout_c) from=95n to=100n
.meas tran ic_low avg i(vout_c) from=195n to=200n
.meas tran ic_high avg i(vout_c) from=295n to=300n
.meas tran comp_03_pct param='100*(ic_low-ic_mid)/ic_mid'
.meas tran comp_07_pct param='100*(ic_high-ic_mid)/ic_mid'

.control
tran 20p 326n
linearize i(vmeas_r) i(vmeas_s)
let dt = 20p

* code currents, each the mean of the last 1.5 ns of its slot
let iout = vector(64)
let k = 0
while k < 64
  let ia = floor((t0 + (k+1)*slot - 1.5n)/dt)
  let ib = floor((t0 + (k+1)*slot - 0.1n)/dt)
  let iout[k] = mean(vmeas_r#branch[$&ia,$&ib])
  let k = k + 1
end
let iout_ua = iout*1e6
let iout0_ua = iout_ua[0]
let iout1_ua = iout_ua[1]
let iout31_ua = iout_ua[31]
let iout32_ua = iout_ua[32]
let iout33_ua = iout_ua[33]
let iout62_ua = iout_ua[62]
let iout63_ua = iout_ua[63]
let lsb = (iout[63] - iout[0])/63
let lsb_ua = lsb*1e6
let step_pct = 100*(iout[32] - iout[31])/iout[32]
let steps = iout[1,63] - iout[0,62]
let dnl = steps/lsb - 1
let dnl_lsb = vecmax(abs(dnl))
let min_step_lsb = vecmin(steps)/lsb
print iout0_ua iout1_ua iout31_ua iout32_ua iout33_ua iout62_ua iout63_ua
print lsb_ua step_pct dnl_lsb min_step_lsb

* settling to half an lsb of the value at the end of the slot
let ia = floor(20n/dt)
let ib = floor(50n/dt)
let ic = ib - 250
let final = mean(vmeas_s#branch[$&ic,$&ib])
let away = abs(vmeas_s#branch[$&ia,$&ib] - final) gt 0.5*lsb
let index = vector(length(away))
let settle_31_32_ns = (vecmax(away*index) + 1)*dt*1e9
let ia = floor(50n/dt)
let ib = floor(80n/dt)
let ic = ib - 250
let final = mean(vmeas_s#branch[$&ic,$&ib])
let away = abs(vmeas_s#branch[$&ia,$&ib] - final) gt 0.5*lsb
let index = vector(length(away))
let settle_32_48_ns = (vecmax(away*index) + 1)*dt*1e9
print settle_31_32_ns settle_32_48_ns
quit
.endc

.end
