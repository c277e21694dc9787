# MIMZA

MIMZA is an impulse-radio UWB pulse generator for IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 105 C),
made for a contactless link of a few centimetres that replaces slip rings in robot joints. It sends BPSK pulses of
four cycles at 8 GHz, one every bit at 750 Mb/s, into 50 ohm. Each pulse is built from the edges of a chain of
current-starved inverters: the eight stage delays of 62.5 ps are the eight half-cycles of the pulse. At start-up a
replica ring of the same stages is counted against a 100 MHz reference, and a binary search on a 6-bit current DAC
sets the stage delay, so the centre frequency is calibrated between packets without a running loop.

```
 IREF 20 uA   B[5:0]
     |          |
 +---v----------v---+ IBIAS +------------------- core ------------------------+
 | dac6             |------>| bias: VBP, VBN                                  |
 +------------------+       | chain: lead, 8 stages, TB0..TB8 ----------------+--> combiner --> driver --> OUT
 CLK_BIT -> buffer -> gate ->| ring: 6 stages + stage_en, RCLK ---------------+--> ripple8   S, R  ^  (MIM, 50 ohm)
                     ^ TX_EN +------^-----------------------------------------+        |       D1, D0 |
 DATA -> flop on the rising edge of CLK_BIT ------------------------------------------------------------+
                            RING_EN    CNT_CLR ---------------------------------------+
 CLK_REF, EN, TARGET[7:0], PRBS_EN, DIN, Q[7:0] --> logic --> B[5:0], RING_EN, CNT_CLR, TX_EN, DATA, DONE, CAL_ERR
```

## Results

Figures from the schematic (the core is not drawn yet), from `signoff run` on each configuration as CI runs it, on
this revision (seq, precal, ripple, iref_open and logic through signoff/mimza.toml at each corner, ratio over 20
mismatch samples at tt, the core bench through signoff/core.toml). Only SIGNOFF PASS is a sign-off; this revision
ends SIGNOFF OPEN, and every row not met stands in signoff/pending with its figure and reason.

| row | limit | tt | ss_cold | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|
| fc_cal, calibrated centre frequency, main lobe | 7.6 to 8.4 GHz | 8.091 | no op | CAL_ERR | 8.046 | open |
| fc_err_cal, error after calibration, main lobe | reported | +1.14% | no op | CAL_ERR | +0.57% | reported |
| fc_err_precal, error at code 32, main lobe | reported | -2.92% | refused | refused | +18.2% | reported |
| bw, -10 dB bandwidth, main lobe | at least 2.5 GHz | 3.06 | no op | CAL_ERR | 3.08 | open |
| f_low, lower -10 dB point, main lobe | at least 6 GHz | 6.56 | no op | CAL_ERR | 6.51 | open |
| f_high, upper -10 dB point, main lobe | at most 10 GHz | 9.62 | no op | CAL_ERR | 9.59 | open |
| cal_time, DONE after EN | at most 600 ns | 325 | no op | CAL_ERR | 325 | open |
| corr, worst data-1 against data-0 | at most -0.9 | -0.990 | no op | CAL_ERR | -0.927 | open |
| vpp, smallest pulse into 50 ohm | at least 100 mV (ss) | 127 | no op | CAL_ERR | 236 | open |
| energy | at most 6 pJ/b (tt) | 5.62 | | | 7.15 | met |
| main_tt, wrong, missing or extra pulses | 0 (tt) | 0 | | | | met |
| main, the same at every corner | 0 | 0 | no op | 1000 | 0 | open |
| ratio, fc/f_ring, worst of 20 samples | 6.72 to 7.28 | see below | | | | open |
| ripple, cycles missed at code 63 | 0 | 0 | 0 | 0 | 0 | met |
| iref_open_error, iref_open_quiet | CAL_ERR, no pulse (tt) | 1, 0.000 mV | | | | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | | met |
| ratio_core (core bench) | 6.72 to 7.28, extracted | 7.155 | 7.154 | 7.157 | 7.155 | open |

The band figures (fc_cal, fc_err_cal, fc_err_precal, bw, f_low, f_high) are those of the main lobe.
mimza.pulse.band() takes the first points 10 dB below the peak found outwards from it, so it stops at the edges of
the main lobe. The specification's -10 dB points bound every part of the spectrum that comes within 10 dB of the
peak, and the centre is their midpoint. At tt and ff_cold a sidelobe below 6 GHz comes within 10 dB of the peak,
so f_low and fc_cal fail there, although the main-lobe figures in the table lie inside their limits.

CAL_ERR: the search ended at code 63 with the ring still below TARGET, so no pulse was sent and the row has no
figure. No op: the sequence found no operating point, even through ngspice's transient fallback. seq runs on the
sparse solver, which finds one at ss_hot but not at ss_cold; with KLU it was the other way round, and ss_cold
ended in CAL_ERR at code 63 as ss_hot does now. Refused: the post step refused the record, because a pulse had not decayed inside its slot.
The energy at ff_cold is printed only; the row is set at tt. The model, the flow and the drawn core are not built
yet.

At ss_hot the search reaches code 63 with the replica ring still short of TARGET, so the logic raises CAL_ERR,
as it must: the DAC's span is too narrow for the process spread, and the stage saturates at ss. At tt the search
lands at code 42 and DONE rises 325 ns after EN. seq at tt also prints each slot's correlation with the typical
pulse of its polarity: the first slot after TX_EN reads 0.998 and the least typical 0.995.

The span bench (`make span`, `make crossed`; DAC, core, combiner, data rails and driver on the schematic) gives
the centre frequency at codes 0 and 63, taken as 0.983 / (2 td) of the chain, and the step from the highest code
under 8 GHz to the next. The DAC must cover 7.6 to 8.4 GHz at every case, with room for extraction. The cases
other than tt ran with a 6.2 ns record, before the bench's record grew to 7.5 ns so that a slow chain still
shows its third pulse; at tt the two records give the same delays within 0.02%.

| case | fc at code 0 (GHz) | fc at code 63 (GHz) | landing code | step |
|---|---|---|---|---|
| tt | 6.71 | 8.64 | 36 | 0.35% |
| ss_cold | 5.08 | 6.40 | railed | |
| ss_hot | 5.23 | 6.24 | railed | |
| ff_cold | 7.74 | 10.89 | 4 | 0.74% |
| ff_hot_low (ff, 1.08 V, 105 C, wcs) | 6.83 | 8.46 | 39 | 0.28% |
| ss_cold_high (ss, 1.32 V, -40 C, bcs) | 6.53 | 8.84 | 35 | 0.40% |
| ss_cold_bcs (ss, 1.08 V, -40 C, bcs) | 5.13 | 6.46 | railed | |
| ff_cold_wcs (ff, 1.32 V, -40 C, wcs) | 7.68 | 10.79 | 5 | 0.61% |

The ratio row's 20 mismatch samples (ratio.ratio, the main lobe's spectral centre over f_ring, and the chain's
1/(2 td) over f_ring, code 32):

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| ratio | 6.951 | 7.151 | 6.995 | 7.092 | 6.778 | 7.005 | 7.053 | no op | 5.034 | 7.202 |
| 1/(2 td) over f_ring | 7.210 | 7.196 | 7.190 | 7.236 | 7.221 | 7.202 | 7.184 | | 7.242 | 7.248 |

| sample | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| ratio | 6.832 | 7.141 | 6.860 | 7.014 | no op | 7.303 | 7.096 | 6.911 | 7.012 | 6.050 |
| 1/(2 td) over f_ring | 7.121 | 7.248 | 7.165 | 7.209 | | 7.266 | 7.217 | 7.178 | 7.219 | 7.148 |

The chain's 1/(2 td) over f_ring stays within 7.12 to 7.27 (sigma 0.52%) in every sample that ran, while the
spectral centre spreads far wider, and samples 9 and 20 send broken pulses: the spread comes from the path between
the taps and OUT (tap buffers, combsteps and driver), not from the chain against the ring. Samples 8 and 15 find
no operating point.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the root of a clone:

| command | what it does |
|---|---|
| `make sim` | installs the Python packages, builds the logic, and runs the whole sequence at the typical corner (calibration after EN, then PRBS pulses), printing its figures |
| `make test` | installs the Python packages, builds everything from source, runs the Python tests and `signoff run` on each configuration in signoff/ |

CI runs `.ci/run`, which calls `make test`. `make span` runs the span bench at the four locked corners and
`make crossed` at the four crossed cases; neither is part of CI.

The project needs these tools on the machine: ngspice 45 with the XSPICE d_cosim model and its Icarus bridge
(ivlng), Icarus Verilog, Python 3 with numpy (scipy, pytest and matplotlib are installed by the Makefile from
PyPI), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` holds every figure
to the specification's locked limits in signoff/mimza.limits.toml. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI
prints.

## Operation

EN rising starts a calibration. For each of the six DAC bits, from bit 5 down, the logic runs the replica ring
for three reference cycles (30 ns) and reads its count in half ring cycles: ripple8 counts whole cycles (Q), and
two flops on the ring's stop tap tell whether the window ended in the half period before a rise of that tap (H),
so the count is 2Q - H. A bit is kept while the count stays below TARGET; TARGET = 71 puts the centre frequency
near 8 GHz, and DONE rises about 325 ns after EN. TX_EN follows DONE through two CLK_BIT flops, and from then on
every rising CLK_BIT edge launches one pulse, whose polarity is the bit that the logic launched on the edge before
(the PRBS7 stream with PRBS_EN high, else DIN, which is taken on the rising edge of CLK_BIT). EN falling clears
DONE and TX_EN at once; the pulse of the current bit still leaves, and the code is held until the next
calibration starts. If a window counts nothing (no reference current, a dead ring), the search stops there with
CAL_ERR; if it ends railed with its count on the wrong side of TARGET, CAL_ERR rises too, and no pulse is sent.

The DAC's reference node carries about 7.5 pF of source gates fed by IREF alone, so it settles within about
150 ns of power-up. EN should rise after that.

## Run times

Each ngspice run takes one thread. The whole `.ci/run` on a clean clone, with this revision's benches, took 30
minutes on an 8-core machine and 104.0 core-minutes of CPU (user and system time of the whole run, from `time`),
and two later runs on the same machine 31 to 32 minutes and 118.8 to 122.5 core-minutes. The table is from the
first run. seq's minutes are ngspice's own analysis time, which the bench prints; the other benches' minutes are
wall-clock minutes of one run inside that CI run, where up to eight runs shared the cores.

| bench | runs | minutes a run | points before and after DONE |
|---|---|---|---|
| seq | 4 corners | 20.6 (tt), 0.6 (ss_cold, no operating point), 10.9 (ss_hot, CAL_ERR), 26.3 (ff_cold) | tt 36,240 and 13,750; ff_cold 43,077 and 18,251; ss_hot 28,779 and none |
| ratio | 20 mismatch samples at tt | 0.4 to 1.7 | |
| core (signoff/core.toml) | 4 corners | 2.9 to 3.2 | |
| iref_open | tt | 2.3 | |
| precal | 4 corners | 0.6 to 1.3 | |
| ripple | 4 corners | 0.8 to 1.3 | |
| logic, Python tests and build | 1 | under 1 | |
| whole run | | 30 (wall) | 104.0 core-minutes |

The four seq runs take about 58 of the 104.0 core-minutes. Calibration ends 325 ns after EN (the half-cycle count
halves the window), so a seq run simulates 404 ns, of which the 33 bits after DONE take 13,750 points at tt. seq
at ss_hot runs its 404 ns (11 minutes), and seq at ss_cold stops at its operating point. Machines differ in speed:
the same benches have also been measured at 183.1 core-minutes on a slower 8-core machine, with seq at ff_cold
taking 42 minutes. On a 2-core machine of that speed the run would take about 92 minutes of CPU on each core,
within the 110 minutes allowed for, with the longest single run (seq at ff_cold) started first. When ss_cold runs
again it adds about as much as ss_hot, about 102 minutes on each of 2 cores at that speed. The measured total
includes no layout, model or flow, which are not built yet.

## Ports

The analog top, mimza_analog, has these ports. The logic (mimza_logic) drives B, RING_EN, CNT_CLR, TX_EN and
DATA and reads Q and H.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 20 uA reference current into the DAC, from the bench. It must be held close to 20 uA. An IREF 10% high makes the search rail at code 0 with CAL_ERR at ff_cold, and one 10% low makes it rail at code 63 with CAL_ERR on a typical die at 105 C |
| CLK_BIT | input | 750 MHz bit clock; each rising edge while TX_EN is high launches one pulse |
| TX_EN | input | gates CLK_BIT into the chain through the kit clock gate |
| DATA | input | the bit, launched by the logic on a rising CLK_BIT edge and taken by a kit flop on the next one |
| RING_EN | input | runs the replica ring; the ring stops on a whole cycle after it falls |
| CNT_CLR | input | clears ripple8 while high |
| B0..B5 | input | DAC code, B5 the most significant bit |
| Q0..Q7 | output | ripple8 count of the replica cycles |
| H | output | half-cycle flop: high when the counting window ended in the half period before a rise of the ring's stop tap |
| OUT | output | pulses through the coupling MIM into 50 ohm |

Three blocks have ports that differ from the first plan, because the windows are formed in the driver:

| block | ports | reason |
|---|---|---|
| combiner | VDD VSS TB0..TB8 S0..S8 R0..R8 | it no longer forms windows (a 62.5 ps pulse does not survive a gate at ss_hot). Each tap is split into two complementary steps S and R |
| datarail | VDD VSS DATA_R D1 D0 | DATA_R is split into the data rails D1 and D0 by one phase splitter, so that the two rails switch together |
| driver | VDD VSS S0..S8 R0..R8 D1 D0 OUT | each finger is a stack of two transistors gated by the steps of adjacent taps, so it conducts in exactly one window. D1 and D0 choose which set of stacks is fed |


## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a file: stage, stage_en, tapbuf, bias, core, dac6, combiner, combstep (one step of the combiner), datarail, driver, ripple8, mimza_analog |
| benches/ | ngspice decks of the locked rows (seq, precal, ratio, ripple, iref_open), the block benches (core, dac, counter, pulse, span) with their own configuration blocks.toml, the crossed cases (crossed.toml), and the logic bench |
| rtl/ | mimza_cal, mimza_txen, mimza_prbs, mimza_logic and the d_cosim wrapper mimza_cosim |
| mimza/ | the Python measurement of the decks' records |
| tests/ | Python tests; cases/ holds the inputs written here |
| signoff/ | mimza.toml (the whole circuit), core.toml (the core, to be drawn), the locked limits, and pending |
| doc/ | design review and design notes |

Build products go to build/ and are never committed.
