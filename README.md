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

Figures from the schematic (no layout is drawn yet), from `signoff run signoff/mimza.toml` as CI runs it, on this
revision. Only SIGNOFF PASS is a sign-off; this revision ends SIGNOFF OPEN, and every row not met stands in
signoff/pending with its figure and reason.

| row | limit | tt | ss_cold | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|
| fc_cal, calibrated centre frequency | 7.6 to 8.4 GHz | 7.914 | CAL_ERR | CAL_ERR | 7.845 | open |
| fc_err_cal, error after calibration | reported | -1.08% | CAL_ERR | CAL_ERR | -1.94% | reported |
| fc_err_precal, error at code 32 | reported | -3.05% | refused | refused | +18.0% | reported |
| bw, -10 dB bandwidth | at least 2.5 GHz | 3.00 | CAL_ERR | CAL_ERR | 3.00 | open |
| f_low, lower -10 dB point | at least 6 GHz | 6.41 | CAL_ERR | CAL_ERR | 6.34 | open |
| f_high, upper -10 dB point | at most 10 GHz | 9.41 | CAL_ERR | CAL_ERR | 9.35 | open |
| cal_time, DONE after EN | at most 600 ns | 505 | CAL_ERR | CAL_ERR | 505 | open |
| corr, worst data-1 against data-0 | at most -0.9 | -0.986 | CAL_ERR | CAL_ERR | -0.916 | open |
| vpp, smallest pulse into 50 ohm | at least 100 mV (ss) | 133 | CAL_ERR | CAL_ERR | 248 | open |
| energy | at most 6 pJ/b (tt) | 5.55 | | | 7.11 | met |
| main_tt, wrong, missing or extra pulses | 0 (tt) | 0 | | | | met |
| main, the same at every corner | 0 | 0 | 1000 | 1000 | 0 | open |
| ratio, fc/f_ring, worst of 20 samples | 6.72 to 7.28 | 7.037 nominal; see below | | | | open |
| ripple, cycles missed at code 63 | 0 | 0 | 0 | 0 | 0 | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | | met |

CAL_ERR: the search ended at code 63 with the ring still below TARGET, so no pulse was sent and the row has no
figure. Refused: the post step refused the record, because a pulse had not decayed inside its slot. The ratio
row's 20 mismatch samples give 13 values from 6.80 to 7.23 and one of 7.281, one pulse broken by mismatch, and
five records refused as not decayed; the details are in signoff/pending. The energy at ff_cold is printed only;
the row is set at tt. The model, the flow and the drawn core are not built yet.

At ss_cold and ss_hot the search reaches code 63 with the replica ring still short of TARGET, so the logic raises
CAL_ERR, as it must. At ff_cold it lands at code 3. The DAC's span is too narrow for the process spread.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the root of a clone:

| command | what it does |
|---|---|
| `make sim` | installs the Python packages, builds the logic, and runs the whole sequence at the typical corner (calibration after EN, then PRBS pulses), printing its figures |
| `make test` | installs the Python packages, builds everything from source, runs the Python tests and `signoff run` on each configuration in signoff/ |

CI runs `.ci/run`, which calls `make test`.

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

Each ngspice run takes one thread. Times are wall-clock minutes of one run inside a whole `signoff run` on an
8-core machine, where eight runs share the cores.

| bench | runs | minutes a run | core-minutes |
|---|---|---|---|
| seq | 4 corners | 46 (tt), 26 (ss_hot), 32 (ss_cold), 56 (ff_cold) | 160 |
| ratio | 20 mismatch samples at tt | 2 to 3.5 | 58 |
| ripple | 4 corners | 2.7 | 11 |
| precal | 4 corners | 1.5 to 2.2 | 7 |
| logic | 1 | under 0.1 | 0 |
| Python tests and build | 1 | 0.3 | 0 |
| total | | | 236 |

The sequence bench takes far longer than the 12 to 15 minutes aimed at: about 46 minutes at tt, 31 more than the
aim. It simulates 600 ns of the whole circuit on transistors with the logic in Icarus, and its time step is held at
5 ps or less, because the spectrum of the pulses is taken from the record. Calibration is 510 ns of the 600, and in
it the ring, counter, DAC, bias and logic all run, though only the ring switches fast. At the slow corners the run
is shorter because no pulse is sent after CAL_ERR. On 8 cores the whole check took 56 minutes, set by the longest
seq run. On 2 cores it would take about 120 minutes, the limit of a CI run, so the seq bench has to become faster
before the project can move to a 2-core machine.

## Ports

The analog top, mimza_analog, has these ports. The logic (mimza_logic) drives B, RING_EN, CNT_CLR, TX_EN and
DATA and reads Q and H.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 20 uA reference current into the DAC, from the bench |
| CLK_BIT | input | 750 MHz bit clock; each rising edge while TX_EN is high launches one pulse |
| TX_EN | input | gates CLK_BIT into the chain through the kit clock gate |
| DATA | input | the bit, launched by the logic on a rising CLK_BIT edge and taken by a kit flop on the next one |
| RING_EN | input | runs the replica ring; the ring stops on a whole cycle after it falls |
| CNT_CLR | input | clears ripple8 while high |
| B0..B5 | input | DAC code, B5 the most significant bit |
| Q0..Q7 | output | ripple8 count of the replica cycles |
| H | output | half-cycle flop: high when the counting window ended in the half period before a rise of the ring's stop tap |
| OUT | output | pulses through the coupling MIM into 50 ohm |

Two blocks have ports that differ from the first plan, because the windows are formed in the driver:

| block | ports | reason |
|---|---|---|
| combiner | VDD VSS TB0..TB8 DATA_R S0..S8 R0..R8 D1 D0 | it no longer forms windows (a 62.5 ps pulse does not survive a gate at ss_hot). Each tap is split into two complementary steps S and R, and DATA_R into the data rails D1 and D0 |
| driver | VDD VSS S0..S8 R0..R8 D1 D0 OUT | each finger is a stack of two transistors gated by the steps of adjacent taps, so it conducts in exactly one window. D1 and D0 choose which set of stacks is fed |


## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a file: stage, stage_en, tapbuf, bias, core, dac6, combiner, combstep (one step of the combiner), driver, ripple8, mimza_analog |
| benches/ | ngspice decks of the locked rows (seq, precal, ratio, ripple), the block benches (core, dac, counter, pulse) with their own configuration blocks.toml, and the logic bench |
| rtl/ | mimza_cal, mimza_txen, mimza_prbs, mimza_logic and the d_cosim wrapper mimza_cosim |
| mimza/ | the Python measurement of the decks' records |
| tests/ | Python tests; cases/ holds the inputs written here |
| signoff/ | mimza.toml, the locked limits, and pending |
| doc/ | design review and design notes |

Build products go to build/ and are never committed.
