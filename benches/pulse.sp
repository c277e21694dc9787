pulse: combiner, data rails and driver from the core's tap buffers to 50 ohm

.include ../spice/tapbuf.spice
.include ../spice/combiner.spice
.include ../spice/combstep.spice
.include ../spice/datarail.spice
.include ../spice/driver.spice

.param tbit={4n/3} tstage=62.5p ramp=60p edge=30p tfirst=0.3n tdata=0 tstop={tfirst+9*tbit+0.9n}
.csparam supply={vdd} tbit={tbit} tstage={tstage} tfirst={tfirst} tdata={tdata} tstop={tstop}

Vcomb vcomb 0 {vdd}
Vrail vrail 0 {vdd}
Vdrv vdrv 0 {vdd}
Vbench vbench 0 {vdd}

* bit clock, for the record only
Vclk clk 0 pulse(0 {vdd} {tfirst} {edge} {edge} {tbit/2-edge} {tbit})

* chain taps two lead stages after each rising clock edge, back in the same order half a bit later
Vt0 src0 0 pulse(0 {vdd} {tfirst+2*tstage-ramp/2} {ramp} {ramp} {tbit/2-ramp} {tbit})
Vt1 src1 0 pulse({vdd} 0 {tfirst+3*tstage-ramp/2} {ramp} {ramp} {tbit/2-ramp} {tbit})
Vt2 src2 0 pulse(0 {vdd} {tfirst+4*tstage-ramp/2} {ramp} {ramp} {tbit/2-ramp} {tbit})
Vt3 src3 0 pulse({vdd} 0 {tfirst+5*tstage-ramp/2} {ramp} {ramp} {tbit/2-ramp} {tbit})
Vt4 src4 0 pulse(0 {vdd} {tfirst+6*tstage-ramp/2} {ramp} {ramp} {tbit/2-ramp} {tbit})
Vt5 src5 0 pulse({vdd} 0 {tfirst+7*tstage-ramp/2} {ramp} {ramp} {tbit/2-ramp} {tbit})
Vt6 src6 0 pulse(0 {vdd} {tfirst+8*tstage-ramp/2} {ramp} {ramp} {tbit/2-ramp} {tbit})
Vt7 src7 0 pulse({vdd} 0 {tfirst+9*tstage-ramp/2} {ramp} {ramp} {tbit/2-ramp} {tbit})
Vt8 src8 0 pulse(0 {vdd} {tfirst+10*tstage-ramp/2} {ramp} {ramp} {tbit/2-ramp} {tbit})

* starved stage outputs are weak
Rt0 src0 t0 1k
Rt1 src1 t1 1k
Rt2 src2 t2 1k
Rt3 src3 t3 1k
Rt4 src4 t4 1k
Rt5 src5 t5 1k
Rt6 src6 t6 1k
Rt7 src7 t7 1k
Rt8 src8 t8 1k

Xtap0 vbench 0 t0 TB0 tapbuf
Xtap1 vbench 0 t1 TB1 tapbuf
Xtap2 vbench 0 t2 TB2 tapbuf
Xtap3 vbench 0 t3 TB3 tapbuf
Xtap4 vbench 0 t4 TB4 tapbuf
Xtap5 vbench 0 t5 TB5 tapbuf
Xtap6 vbench 0 t6 TB6 tapbuf
Xtap7 vbench 0 t7 TB7 tapbuf
Xtap8 vbench 0 t8 TB8 tapbuf

* data 0 (warm-up), then 1 1 0 1 0 0 1 0; each bit moves on its own rising edge, so that D1 and D0
* cross half the supply about 0.32 ns before S0 starts to fall at tt, as they do in precal
Vdata data_src 0 pwl(0 0
+ {tfirst+1*tbit+tdata} 0 {tfirst+1*tbit+tdata+edge} {vdd}
+ {tfirst+3*tbit+tdata} {vdd} {tfirst+3*tbit+tdata+edge} 0
+ {tfirst+4*tbit+tdata} 0 {tfirst+4*tbit+tdata+edge} {vdd}
+ {tfirst+5*tbit+tdata} {vdd} {tfirst+5*tbit+tdata+edge} 0
+ {tfirst+7*tbit+tdata} 0 {tfirst+7*tbit+tdata+edge} {vdd}
+ {tfirst+8*tbit+tdata} {vdd} {tfirst+8*tbit+tdata+edge} 0)
Rdata data_src data 50
Xdata DATA_R data vbench 0 sg13g2_buf_1

Xcomb vcomb 0 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 R0 R1 R2 R3 R4 R5 R6 R7 R8 combiner
Xrail vrail 0 DATA_R D1 D0 datarail
Xdrv vdrv 0 S0 S1 S2 S3 S4 S5 S6 S7 S8 R0 R1 R2 R3 R4 R5 R6 R7 R8 D1 D0 OUT driver
Rload OUT 0 50

.control
set num_threads=1
save v(OUT) v(clk) v(TB0) v(DATA_R) v(D1) v(D0) i(Vcomb) i(Vrail) i(Vdrv)
+ v(S0) v(S1) v(S2) v(S3) v(S4) v(S5) v(S6) v(S7) v(S8) v(R0) v(R1) v(R2) v(R3) v(R4) v(R5) v(R6) v(R7) v(R8)
+ @n.xdrv.xup0_1a.nsg13_lv_pmos[ids] @n.xdrv.xup1_1a.nsg13_lv_pmos[ids] @n.xdrv.xup2_1a.nsg13_lv_pmos[ids]
+ @n.xdrv.xup3_1a.nsg13_lv_pmos[ids] @n.xdrv.xup0_0a.nsg13_lv_pmos[ids] @n.xdrv.xup1_0a.nsg13_lv_pmos[ids]
+ @n.xdrv.xup2_0a.nsg13_lv_pmos[ids] @n.xdrv.xup3_0a.nsg13_lv_pmos[ids] @n.xdrv.xdown0_1a.nsg13_lv_nmos[ids]
+ @n.xdrv.xdown1_1a.nsg13_lv_nmos[ids] @n.xdrv.xdown2_1a.nsg13_lv_nmos[ids] @n.xdrv.xdown3_1a.nsg13_lv_nmos[ids]
+ @n.xdrv.xdown0_0a.nsg13_lv_nmos[ids] @n.xdrv.xdown1_0a.nsg13_lv_nmos[ids] @n.xdrv.xdown2_0a.nsg13_lv_nmos[ids]
+ @n.xdrv.xdown3_0a.nsg13_lv_nmos[ids]
tran 1p $&tstop 0 2p
wrdata pulse.txt v(OUT) v(clk)
let half = supply/2

* every node-side device carries its stack's current into the node
let stack = abs(@n.xdrv.xup0_1a.nsg13_lv_pmos[ids])
let stack = stack + abs(@n.xdrv.xup1_1a.nsg13_lv_pmos[ids])
let stack = stack + abs(@n.xdrv.xup2_1a.nsg13_lv_pmos[ids])
let stack = stack + abs(@n.xdrv.xup3_1a.nsg13_lv_pmos[ids])
let stack = stack + abs(@n.xdrv.xup0_0a.nsg13_lv_pmos[ids])
let stack = stack + abs(@n.xdrv.xup1_0a.nsg13_lv_pmos[ids])
let stack = stack + abs(@n.xdrv.xup2_0a.nsg13_lv_pmos[ids])
let stack = stack + abs(@n.xdrv.xup3_0a.nsg13_lv_pmos[ids])
let stack = stack + abs(@n.xdrv.xdown0_1a.nsg13_lv_nmos[ids])
let stack = stack + abs(@n.xdrv.xdown1_1a.nsg13_lv_nmos[ids])
let stack = stack + abs(@n.xdrv.xdown2_1a.nsg13_lv_nmos[ids])
let stack = stack + abs(@n.xdrv.xdown3_1a.nsg13_lv_nmos[ids])
let stack = stack + abs(@n.xdrv.xdown0_0a.nsg13_lv_nmos[ids])
let stack = stack + abs(@n.xdrv.xdown1_0a.nsg13_lv_nmos[ids])
let stack = stack + abs(@n.xdrv.xdown2_0a.nsg13_lv_nmos[ids])
let stack = stack + abs(@n.xdrv.xdown3_0a.nsg13_lv_nmos[ids])

* bits 1 to 8: swing, zero-crossing frequency, and the stack current from the return
* of step 0 until the next tap 0 switches
let vpp = vector(8)
let fzc = vector(8)
let idle = vector(8)
let top = vector(8)
let aout = abs(v(OUT))
let n = 1
while n <= 8
  let ts = tfirst + n*tbit
  let te = ts + tbit
  meas tran hi max v(OUT) from=$&ts to=$&te
  meas tran lo min v(OUT) from=$&ts to=$&te
  let vpp[n-1] = hi - lo
  let top[n-1] = hi
  if -lo > hi
    let top[n-1] = -lo
  end
  let thr = 0.3*(hi - lo)/2
  meas tran start when aout=$&thr cross=1 td=$&ts
  meas tran z1 when v(OUT)=0 cross=1 td=$&start
  meas tran z7 when v(OUT)=0 cross=7 td=$&start
  let fzc[n-1] = 3/(z7 - z1)
  let tback = ts + tbit/2
  meas tran back when v(S0)=$&half rise=1 td=$&tback
  let next = tfirst + (n + 1)*tbit + 2*tstage
  meas tran peak max stack from=$&back to=$&next
  let idle[n-1] = peak
  let n = n + 1
end

* step timing against its own tap: S where it forms windows (data 1), R where it does (data 0),
* and the return edges of S and R within one bit, whose couplings to the node must cancel
compose ones values 1 1 0 1 0 0 1 0
let s_late = vector(9)*0 - 1
let r_late = vector(9)*0 - 1
let s_early = vector(9)*0 + 1
let r_early = vector(9)*0 + 1
let back_skew = vector(72)
let i = 0
let n = 1
while n <= 8
  foreach k 0 1 2 3 4 5 6 7 8
    let tk = tfirst + n*tbit + ($k + 2)*tstage
    let tkb = tk + tbit/2
    if ones[n-1] > 0.5
      meas tran ta when v(S$k)=$&half cross=1 td=$&tk
      let d = ta - tk
      if d > s_late[$k]
        let s_late[$k] = d
      end
      if d < s_early[$k]
        let s_early[$k] = d
      end
    else
      meas tran ta when v(R$k)=$&half cross=1 td=$&tk
      let d = ta - tk
      if d > r_late[$k]
        let r_late[$k] = d
      end
      if d < r_early[$k]
        let r_early[$k] = d
      end
    end
    meas tran sb when v(S$k)=$&half cross=1 td=$&tkb
    meas tran rb when v(R$k)=$&half cross=1 td=$&tkb
    let back_skew[i] = abs(sb - rb)
    let i = i + 1
  end
  let n = n + 1
end
let skew = vector(9)
foreach k 0 1 2 3 4 5 6 7 8
  let skew[$k] = s_late[$k] - r_early[$k]
  if r_late[$k] - s_early[$k] > skew[$k]
    let skew[$k] = r_late[$k] - s_early[$k]
  end
end

* forward edges at the finger gates, bit 1
let edge = vector(18)
let i = 0
let high = 0.9*supply
let low = 0.1*supply
foreach k 0 1 2 3 4 5 6 7 8
  let tk = tfirst + tbit + ($k + 2)*tstage
  meas tran s_up trig v(S$k) val=$&low cross=1 td=$&tk targ v(S$k) val=$&high cross=1 td=$&tk
  meas tran r_up trig v(R$k) val=$&low cross=1 td=$&tk targ v(R$k) val=$&high cross=1 td=$&tk
  let edge[i] = abs(s_up)
  let edge[i+1] = abs(r_up)
  let i = i + 2
end

* D1 and D0 within 10% of their new level after DATA_R moves, and their skew at half the supply
let settle = vector(6)
let rail_skew = vector(6)
let i = 0
foreach b 1 4 7 3 5 8
  let tmove = tfirst + $b*tbit + tdata - 0.1e-9
  meas tran move when v(DATA_R)=$&half cross=1 td=$&tmove
  if i < 3
    meas tran d1_done when v(D1)=$&high rise=1 td=$&tmove
    meas tran d0_done when v(D0)=$&low fall=1 td=$&tmove
  else
    meas tran d1_done when v(D1)=$&low fall=1 td=$&tmove
    meas tran d0_done when v(D0)=$&high rise=1 td=$&tmove
  end
  meas tran d1_mid when v(D1)=$&half cross=1 td=$&tmove
  meas tran d0_mid when v(D0)=$&half cross=1 td=$&tmove
  let rail_skew[i] = abs(d1_mid - d0_mid)
  let settle[i] = d1_done - move
  if d0_done > d1_done
    let settle[i] = d0_done - move
  end
  let i = i + 1
end

* supply energy of steps, data rails and driver over bits 1 to 8
let t1 = tfirst + tbit
let t9 = tfirst + 9*tbit
meas tran qcomb integ i(Vcomb) from=$&t1 to=$&t9
meas tran qrail integ i(Vrail) from=$&t1 to=$&t9
meas tran qdrv integ i(Vdrv) from=$&t1 to=$&t9

* S0 leaving the supply opens window 0 in every bit, which ends the quiet part where the data rails move
let open = vector(9)
let n = 1
while n <= 8
  let ts = tfirst + n*tbit
  meas tran w0 when v(S0)=$&high fall=1 td=$&ts
  let open[n] = w0
  let n = n + 1
end

* tap buffer edge with the combiner as its load
let tb_from = tfirst + 0.05e-9
meas tran tb_edge trig v(TB0) val=$&high fall=1 td=$&tb_from targ v(TB0) val=$&low fall=1 td=$&tb_from

let vpp_mv = vecmin(vpp)*1e3
let fzc_ghz = mean(fzc)*1e-9
let skew_ps = vecmax(skew)*1e12
let back_skew_ps = vecmax(back_skew)*1e12
let edge_ps = vecmax(edge)*1e12
let idle_stack_ua = vecmax(idle)*1e6
let energy_comb_pj = -qcomb*supply/8*1e12
let energy_rail_pj = -qrail*supply/8*1e12
let energy_drv_pj = -qdrv*supply/8*1e12
let energy_pj = energy_comb_pj + energy_rail_pj + energy_drv_pj
let data_settle_ns = vecmax(settle)*1e9
let rail_skew_ps = vecmax(rail_skew)*1e12
let tb_edge_ps = tb_edge*1e12
let peak_mv = mean(top)*1e3

* OUT on a 1 ps grid
set base = $curplot
linearize v(OUT)
set grid = $curplot
let grid_out = v(OUT)
setplot $base
let vout = {$grid}.grid_out

* kick: a slot whose data changed against one of the same previous bit whose data did not (bits 3, 5
* and 8 against 2; 1, 4 and 7 against 6), over the quiet part from 50 ps before D1 moves to window 0
compose changed values 3 5 8 1 4 7
compose unchanged values 2 2 2 6 6 6
let bump = vector(6)
let i = 0
while i < 6
  let n = changed[i]
  let m = unchanged[i]
  let tmove = tfirst + n*tbit + tdata
  meas tran dmove when v(D1)=$&half cross=1 td=$&tmove
  let lead = dmove - 50e-12 - tfirst - n*tbit
  let quiet = floor((open[n] - dmove + 50e-12)*1e12) - 10
  let k1 = floor((tfirst + n*tbit + lead)*1e12 + 0.5)
  let k2 = k1 + quiet
  let j1 = floor((tfirst + m*tbit + lead)*1e12 + 0.5)
  let j2 = j1 + quiet
  let here = vout[k1,k2]
  let there = vout[j1,j2]
  let bump[i] = vecmax(abs(here - there))
  let i = i + 1
end
let kick_pct = 100*vecmax(bump)/mean(top)

* worst zero-lag normalised correlation of a data-1 slot (bits 1, 2, 4, 7) with a data-0 slot (3, 5, 6, 8)
compose data_ones values 1 2 4 7
compose data_zeros values 3 5 6 8
let slot = floor(tbit*1e12) - 1
let corr = -1
foreach a 0 1 2 3
  let k1 = floor((tfirst + data_ones[$a]*tbit)*1e12 + 0.5)
  let k2 = k1 + slot
  let one = vout[k1,k2]
  let one = one - mean(one)
  foreach b 0 1 2 3
    let j1 = floor((tfirst + data_zeros[$b]*tbit)*1e12 + 0.5)
    let j2 = j1 + slot
    let zero = vout[j1,j2]
    let zero = zero - mean(zero)
    let c = mean(one*zero)/sqrt(mean(one*one)*mean(zero*zero))
    if c > corr
      let corr = c
    end
  end
end

print vpp_mv peak_mv fzc_ghz corr kick_pct rail_skew_ps skew_ps back_skew_ps edge_ps idle_stack_ua
print energy_pj energy_comb_pj energy_rail_pj energy_drv_pj data_settle_ns tb_edge_ps
.endc

.end
