ripple8 bench: exact bursts at both clock idle levels, counts read 10 ns and 40 ns after the stop, then cleared and held
.include ../spice/ripple8.spice
.include ../spice/tapbuf.spice
.include sg13g2_stdcell.spice

.param edge=50p start=8n
.param period_fast=500p cycles_fast=120
.param period_cal=875p cycles_cal=69
.param stop={start+max(cycles_fast*period_fast, cycles_cal*period_cal)}
.param read={stop+10n} hold={stop+40n} clear={hold+1n} quiet={clear+4n}

vdd vdd 0 {vdd}

* counters on supplies of their own, by the idle level of their clocks
vcnt_hi vcnt_hi 0 {vdd}
vcnt_lo vcnt_lo 0 {vdd}

* clear released 5 ns before the clocks start, raised again after the hold read
vclr clr_src 0 pwl(0 {vdd} 3n {vdd} {3n+edge} 0 {clear} 0 {clear+edge} {vdd})
rclr clr_src clr_in 50
xbclr clr clr_in vdd 0 sg13g2_buf_1

* ring tapbuf drivers, whose hi sources idle low so that those counter clocks idle high
vfast_hi fast_hi_src 0 pulse(0 {vdd} {start} {edge} {edge} {period_fast/2-edge} {period_fast} {cycles_fast})
vfast_lo fast_lo_src 0 pulse({vdd} 0 {start} {edge} {edge} {period_fast/2-edge} {period_fast} {cycles_fast})
vcal_hi cal_hi_src 0 pulse(0 {vdd} {start} {edge} {edge} {period_cal/2-edge} {period_cal} {cycles_cal})
vcal_lo cal_lo_src 0 pulse({vdd} 0 {start} {edge} {edge} {period_cal/2-edge} {period_cal} {cycles_cal})
rfast_hi fast_hi_src fast_hi_in 50
rfast_lo fast_lo_src fast_lo_in 50
rcal_hi cal_hi_src cal_hi_in 50
rcal_lo cal_lo_src cal_lo_in 50
xtap_fh vdd 0 fast_hi_in clk_fh tapbuf
xtap_fl vdd 0 fast_lo_in clk_fl tapbuf
xtap_ch vdd 0 cal_hi_in clk_ch tapbuf
xtap_cl vdd 0 cal_lo_in clk_cl tapbuf
xwire_fh clk_fh 0 cparasitic c=5f
xwire_fl clk_fl 0 cparasitic c=5f
xwire_ch clk_ch 0 cparasitic c=5f
xwire_cl clk_cl 0 cparasitic c=5f

* counters, each bit loaded by one kit buffer
xfh vcnt_hi 0 clk_fh clr fh0 fh1 fh2 fh3 fh4 fh5 fh6 fh7 ripple8
xfl vcnt_lo 0 clk_fl clr fl0 fl1 fl2 fl3 fl4 fl5 fl6 fl7 ripple8
xch vcnt_hi 0 clk_ch clr ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 ripple8
xcl vcnt_lo 0 clk_cl clr cl0 cl1 cl2 cl3 cl4 cl5 cl6 cl7 ripple8
xbfh0 bfh0 fh0 vdd 0 sg13g2_buf_1
xbfh1 bfh1 fh1 vdd 0 sg13g2_buf_1
xbfh2 bfh2 fh2 vdd 0 sg13g2_buf_1
xbfh3 bfh3 fh3 vdd 0 sg13g2_buf_1
xbfh4 bfh4 fh4 vdd 0 sg13g2_buf_1
xbfh5 bfh5 fh5 vdd 0 sg13g2_buf_1
xbfh6 bfh6 fh6 vdd 0 sg13g2_buf_1
xbfh7 bfh7 fh7 vdd 0 sg13g2_buf_1
xbfl0 bfl0 fl0 vdd 0 sg13g2_buf_1
xbfl1 bfl1 fl1 vdd 0 sg13g2_buf_1
xbfl2 bfl2 fl2 vdd 0 sg13g2_buf_1
xbfl3 bfl3 fl3 vdd 0 sg13g2_buf_1
xbfl4 bfl4 fl4 vdd 0 sg13g2_buf_1
xbfl5 bfl5 fl5 vdd 0 sg13g2_buf_1
xbfl6 bfl6 fl6 vdd 0 sg13g2_buf_1
xbfl7 bfl7 fl7 vdd 0 sg13g2_buf_1
xbch0 bch0 ch0 vdd 0 sg13g2_buf_1
xbch1 bch1 ch1 vdd 0 sg13g2_buf_1
xbch2 bch2 ch2 vdd 0 sg13g2_buf_1
xbch3 bch3 ch3 vdd 0 sg13g2_buf_1
xbch4 bch4 ch4 vdd 0 sg13g2_buf_1
xbch5 bch5 ch5 vdd 0 sg13g2_buf_1
xbch6 bch6 ch6 vdd 0 sg13g2_buf_1
xbch7 bch7 ch7 vdd 0 sg13g2_buf_1
xbcl0 bcl0 cl0 vdd 0 sg13g2_buf_1
xbcl1 bcl1 cl1 vdd 0 sg13g2_buf_1
xbcl2 bcl2 cl2 vdd 0 sg13g2_buf_1
xbcl3 bcl3 cl3 vdd 0 sg13g2_buf_1
xbcl4 bcl4 cl4 vdd 0 sg13g2_buf_1
xbcl5 bcl5 cl5 vdd 0 sg13g2_buf_1
xbcl6 bcl6 cl6 vdd 0 sg13g2_buf_1
xbcl7 bcl7 cl7 vdd 0 sg13g2_buf_1

.csparam sent_fast={cycles_fast} sent_cal={cycles_cal}
.csparam t_read={read} t_hold={hold} t_quiet={quiet} t_end={quiet+4n}

.control
save fh0 fh1 fh2 fh3 fh4 fh5 fh6 fh7 fl0 fl1 fl2 fl3 fl4 fl5 fl6 fl7
save ch0 ch1 ch2 ch3 ch4 ch5 ch6 ch7 cl0 cl1 cl2 cl3 cl4 cl5 cl6 cl7 vdd
save xfh.state xfl.state xch.state xcl.state i(vcnt_hi) i(vcnt_lo)
tran 20p $&t_end 0 100p
linearize
let half = vdd[0]/2

* counts on a 20 ps grid, at the read, after the hold and after the second clear
let kr = floor(t_read/20p)
let kh = floor(t_hold/20p)
let ke = length(time) - 1
let w = vector(8)
let w = 2^w
let fh = (fh0 gt half)*w[0] + (fh1 gt half)*w[1] + (fh2 gt half)*w[2] + (fh3 gt half)*w[3] + (fh4 gt half)*w[4] + (fh5 gt half)*w[5] + (fh6 gt half)*w[6] + (fh7 gt half)*w[7]
let fl = (fl0 gt half)*w[0] + (fl1 gt half)*w[1] + (fl2 gt half)*w[2] + (fl3 gt half)*w[3] + (fl4 gt half)*w[4] + (fl5 gt half)*w[5] + (fl6 gt half)*w[6] + (fl7 gt half)*w[7]
let ch = (ch0 gt half)*w[0] + (ch1 gt half)*w[1] + (ch2 gt half)*w[2] + (ch3 gt half)*w[3] + (ch4 gt half)*w[4] + (ch5 gt half)*w[5] + (ch6 gt half)*w[6] + (ch7 gt half)*w[7]
let cl = (cl0 gt half)*w[0] + (cl1 gt half)*w[1] + (cl2 gt half)*w[2] + (cl3 gt half)*w[3] + (cl4 gt half)*w[4] + (cl5 gt half)*w[5] + (cl6 gt half)*w[6] + (cl7 gt half)*w[7]
let count_fast_hi = fh[kr]
let count_fast_lo = fl[kr]
let count_cal_hi = ch[kr]
let count_cal_lo = cl[kr]
let miss_read = abs(fh[kr] - sent_fast) + abs(fl[kr] - sent_fast) + abs(ch[kr] - sent_cal) + abs(cl[kr] - sent_cal)
let miss_hold = abs(fh[kh] - sent_fast) + abs(fl[kh] - sent_fast) + abs(ch[kh] - sent_cal) + abs(cl[kh] - sent_cal)
let cleared = fh[ke] + fl[ke] + ch[ke] + cl[ke]
let miss = miss_read + miss_hold + cleared

* largest change of a bit or of the bit 0 state node between the two reads, mV
compose at_read values fh0[kr] fh1[kr] fh2[kr] fh3[kr] fh4[kr] fh5[kr] fh6[kr] fh7[kr] fl0[kr] fl1[kr] fl2[kr] fl3[kr] fl4[kr] fl5[kr] fl6[kr] fl7[kr] ch0[kr] ch1[kr] ch2[kr] ch3[kr] ch4[kr] ch5[kr] ch6[kr] ch7[kr] cl0[kr] cl1[kr] cl2[kr] cl3[kr] cl4[kr] cl5[kr] cl6[kr] cl7[kr] xfh.state[kr] xfl.state[kr] xch.state[kr] xcl.state[kr]
compose at_hold values fh0[kh] fh1[kh] fh2[kh] fh3[kh] fh4[kh] fh5[kh] fh6[kh] fh7[kh] fl0[kh] fl1[kh] fl2[kh] fl3[kh] fl4[kh] fl5[kh] fl6[kh] fl7[kh] ch0[kh] ch1[kh] ch2[kh] ch3[kh] ch4[kh] ch5[kh] ch6[kh] ch7[kh] cl0[kh] cl1[kh] cl2[kh] cl3[kh] cl4[kh] cl5[kh] cl6[kh] cl7[kh] xfh.state[kh] xfl.state[kh] xch.state[kh] xcl.state[kh]
let droop_mv = 1000*vecmax(abs(at_hold - at_read))

* static current of one counter held clear with its clock idle, the last 4 ns
meas tran charge_hi integ i(vcnt_hi) from=$&t_quiet to=$&t_end
meas tran charge_lo integ i(vcnt_lo) from=$&t_quiet to=$&t_end
let static_clk_hi_ua = -charge_hi/(t_end - t_quiet)/2*1e6
let static_clk_lo_ua = -charge_lo/(t_end - t_quiet)/2*1e6
let static_ua = static_clk_hi_ua
if static_clk_lo_ua > static_ua
  let static_ua = static_clk_lo_ua
end

print count_fast_hi count_fast_lo count_cal_hi count_cal_lo miss_read miss_hold cleared droop_mv miss
print static_clk_hi_ua static_clk_lo_ua static_ua
quit
.endc

.end
