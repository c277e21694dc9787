MIMZA span: dac6 into the core, chain delay at codes 0 and 63 and the step where 8 GHz lands
.include ../spice/core.spice
.include sg13g2_stdcell.spice

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
.param clock_on=2n period=1.33333n stop=7.5n
.csparam supply={vdd} clock_on={clock_on} stop={stop}

Vdd vdd 0 {vdd}
Iref iref 0 20u

* code bits through kit buffers, as in mimza_analog
Vb0 code_source0 0 {b0*vdd}
Vb1 code_source1 0 {b1*vdd}
Vb2 code_source2 0 {b2*vdd}
Vb3 code_source3 0 {b3*vdd}
Vb4 code_source4 0 {b4*vdd}
Vb5 code_source5 0 {b5*vdd}
Xcode0 code0 code_source0 vdd 0 sg13g2_buf_1
Xcode1 code1 code_source1 vdd 0 sg13g2_buf_1
Xcode2 code2 code_source2 vdd 0 sg13g2_buf_1
Xcode3 code3 code_source3 vdd 0 sg13g2_buf_1
Xcode4 code4 code_source4 vdd 0 sg13g2_buf_1
Xcode5 code5 code_source5 vdd 0 sg13g2_buf_1
Xdac vdd 0 iref code0 code1 code2 code3 code4 code5 ibias dac6

* three pulses of the 750 MHz bit clock through the kit clock buffer; the ring is held stopped
Vclock clock_source 0 PULSE(0 {vdd} {clock_on} 30p 30p {period/2-30p} {period} 3)
Rclock clock_source clock_in 50
Xclock CLKG clock_in vdd 0 sg13g2_buf_2
Vring ring_en 0 0

Xdut vdd 0 ibias CLKG ring_en TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 RCLK HALF core

* the taps' own loads: the combiner's steps and the driver, data held at 1
Vdata data_r 0 {vdd}
Xcombiner vdd 0 TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 S0 S1 S2 S3 S4 S5 S6 S7 S8
+ R0 R1 R2 R3 R4 R5 R6 R7 R8 combiner
Xrails vdd 0 data_r D1 D0 datarail
Xdriver vdd 0 S0 S1 S2 S3 S4 S5 S6 S7 S8 R0 R1 R2 R3 R4 R5 R6 R7 R8 D1 D0 OUT driver
Rout OUT 0 50
Vclear clear 0 0
Xcount count count_n RCLK count_n clear vdd 0 sg13g2_dfrbp_1

* KLU finds no operating point at ss_cold for code 63
.option sparse

.control
set num_threads=1
let half = supply/2
* seq and ratio at tt put the pulse's spectral centre 1.7% below the chain's 1/(2 td)
let centre = 0.983
let target_ghz = 8

* runs: code 0, code 63, a binary search for the highest code below 8 GHz, then that code and the next.
* A run whose operating point or measure fails gives no delay, and ends the search.
let job = 0
let landing = 0
let failed = 0
let fc = vector(10)
let td = vector(10)
let codes = vector(10)
while job lt 10
  let trial = 0
  if job eq 1
    let trial = 63
  end
  if job ge 2
    if job le 7
      let trial = landing + 2^(7 - job)
    end
  end
  if job eq 8
    let trial = landing
  end
  if job eq 9
    let trial = landing + 1 - (landing eq 63)
  end
  let codes[job] = trial
  let v0 = floor(trial/1) - 2*floor(trial/2)
  let v1 = floor(trial/2) - 2*floor(trial/4)
  let v2 = floor(trial/4) - 2*floor(trial/8)
  let v3 = floor(trial/8) - 2*floor(trial/16)
  let v4 = floor(trial/16) - 2*floor(trial/32)
  let v5 = floor(trial/32) - 2*floor(trial/64)
  alterparam b0 = $&v0
  alterparam b1 = $&v1
  alterparam b2 = $&v2
  alterparam b3 = $&v3
  alterparam b4 = $&v4
  alterparam b5 = $&v5
  reset
  save xdut.t0 xdut.t8
  tran 5p $&stop
  let ta = -1
  let tb = -1
  meas tran ta when v(xdut.t0)=$&half rise=3 td=$&clock_on
  meas tran tb when v(xdut.t8)=$&half rise=3 td=$&clock_on
  let delay = (tb - ta)/8*1e12
  if ta le 0 or tb le ta
    let delay = -1
  end
  set delay_value = $&delay
  setplot const
  let td[job] = $delay_value
  if td[job] le 0
    echo "run $&job code $&trial gave no delay"
    let failed = failed + 1
    let job = 10
  else
    let fc[job] = centre*1e3/(2*td[job])
    if job ge 2
      if job le 7
        if fc[job] lt target_ghz
          let landing = trial
        end
      end
    end
    let this_td = td[job]
    echo "run $&job code $&trial td_ps $&this_td"
    let job = job + 1
  end
end
echo "failed_runs = $&failed"
if failed gt 0
  quit
end
let td0_ps = td[0]
let td63_ps = td[1]
let fc0_ghz = fc[0]
let fc63_ghz = fc[1]
echo "td0_ps = $&td0_ps"
echo "td63_ps = $&td63_ps"
echo "fc0_ghz = $&fc0_ghz"
echo "fc63_ghz = $&fc63_ghz"

* a search that rails (code 63 still under 8 GHz, or code 0 already over) has no landing code and no step
if landing eq 63 or fc[8] ge target_ghz
  echo "the search rails at code $&landing: no landing code, no step"
else
  let landing_code = codes[8]
  let fc_landing_ghz = fc[8]
  let step_pct = 100*(fc[9] - fc[8])/fc[8]
  echo "landing_code = $&landing_code"
  echo "fc_landing_ghz = $&fc_landing_ghz"
  echo "step_pct = $&step_pct"
end
quit
.endc
.end
