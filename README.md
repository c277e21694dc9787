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

No figure is signed off yet. The open rows, each with its latest figure, are listed in signoff/pending.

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

## Ports

The analog top, mimza_analog, has these ports. The logic (mimza_logic) drives B, RING_EN, CNT_CLR, TX_EN and
DATA and reads Q.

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
| OUT | output | pulses through the coupling MIM into 50 ohm |

Two blocks have ports that differ from the first plan, because the windows are formed in the driver:

| block | ports | reason |
|---|---|---|
| combiner | VDD VSS TB0..TB8 DATA_R S0..S8 R0..R8 D1 D0 | it no longer forms windows (a 62.5 ps pulse does not survive a gate at ss_hot). Each tap is split into two complementary steps S and R, and DATA_R into the data rails D1 and D0 |
| driver | VDD VSS S0..S8 R0..R8 D1 D0 OUT | each finger is a stack of two transistors gated by the steps of adjacent taps, so it conducts in exactly one window. D1 and D0 choose which set of stacks is fed |


## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a file: stage, stage_en, tapbuf, bias, core, dac6, combiner, driver, ripple8, mimza_analog |
| benches/ | ngspice decks of the locked rows (seq, precal, ratio, ripple), the block benches (core, dac, counter, pulse) with their own configuration blocks.toml, and the logic bench |
| rtl/ | mimza_cal, mimza_txen, mimza_prbs, mimza_logic and the d_cosim wrapper mimza_cosim |
| mimza/ | the Python measurement of the decks' records |
| tests/ | Python tests; cases/ holds the inputs written here |
| signoff/ | mimza.toml, the locked limits, and pending |
| doc/ | design review and design notes |

Build products go to build/ and are never committed.
