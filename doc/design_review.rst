Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification, the locked limits and the
plan, and each fault found was fixed in the plan. Later reviews followed: a second reading of the plan, a
review of the changed plan, a review of the plan as built, in which the windows are formed in the driver, a
review of the first cut's results, and a review of the changes tried for those results.
Every finding is listed here with the run or test that covers it. Figures come from schematic simulation in
the whole ``signoff run signoff/mimza.toml`` of this revision, at the corner named, unless another run is named.
A finding whose covering run has not been made says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - A DATA latch held open only while a tap is high leaves about 167 ps a bit for a new value to reach the
       steering, so at ss a changed bit arrives after window 0 with stale polarity.
     - No latch. A kit flop in the analog top takes DATA on a clock edge outside the pulse, and the data rails
       switch between the last window of one pulse and the first window of the next (now on the rising edge,
       see R19).
     - seq at tt: DATA_R moves 0.23 ns after window 7 closes and 0.59 ns before the next window 0 opens; the data
       rails (D1) 0.44 ns after and 0.36 ns before.
   * - R2
     - high
     - Pulses go out at trial codes during calibration, and DONE crosses into the bit clock domain without a
       synchroniser.
     - TX_EN is DONE through two CLK_BIT flops and gates CLK_BIT in a kit clock gate. The PRBS starts from all
       ones and escapes from all zeros.
     - seq at tt judges every bit slot from t = 0: no pulse before TX_EN, and all 47 bits sent while TX_EN was
       high are right (errors 0). Logic bench: DONE at six phases of CLK_BIT.
   * - R3
     - high
     - The ripple counter's clock pin and outside wires load one ring node more than any chain tap, so the ring
       runs slow and the calibrated chain fast.
     - One tapbuf on every chain tap and every ring node. The counter hangs on a ring tapbuf, and each other
       ring tapbuf drives one kit inverter, like a combiner input.
     - ratio at tt with RCLK loaded by ripple8, nominal devices (``signoff sim ... ratio --corner tt --samples 0``):
       7.037, an offset of +0.52% from 7.00, after the ring trim of R22. Without the trim it read 6.882 (-1.7%).
   * - R4
     - medium
     - The counter clear released on the edge that starts the ring loses the first count at ss, and a ring
       stopped mid-cycle makes a runt.
     - CNT_CLR is released on the falling CLK_REF edge 5 ns before RING_EN rises. A flop in the core stops
       the ring only after a whole cycle.
     - ripple, code 63: 73 ring cycles after the clear and 73 counted at tt, 55 at ss_cold, 54 at ss_hot, 92 at
       ff_cold, miss 0 at each, so the first cycle after the clear and the last before the stop are counted.
   * - R5
     - medium
     - With IREF absent every count is 0, the code walks to 63 and DONE still rises. A DAC span short of a
       corner rails and still reports DONE.
     - DONE only when the last window counted and the code is not railed on the wrong side of TARGET, else
       CAL_ERR, and TX_EN stays low.
     - Logic bench cases at both rails. The seq run at ss_cold railed at code 63 and raised no DONE and no
       pulse, which is the intended response to a short DAC span. The run with IREF open is not made yet.
   * - R6
     - medium
     - A per-stage mismatch of 2.5% gives 1.3 to 1.6% sigma on the ratio, so the worst of 20 samples misses 4%
       in 8 to 30% of seeds.
     - Stage current sources sized for about 1% per edge, and a bias time constant of 1.7 ns at tt.
     - ratio over 20 samples at tt: not met. Of 20 samples, 13 lie between 6.80 and 7.23, one reads 7.281, one
       pulse is broken (two windows merged, fc read as 1.07 GHz) and five are refused because a kick from the next
       bit's data rails stays in the slot's tail. The tap-to-driver path has five small gates, not two, and the
       finding stands open in signoff/pending.
   * - R7
     - medium
     - The benches and faults add up to more CI time than the budget.
     - A CI table in core-minutes, faults aimed at short benches, a ring-only search for drift, the chain gated
       during calibration, each bench's time limit from its measured run.
     - Measured run times and the core-minutes table in the README: seq takes 20.6 minutes at tt and 26.3 at
       ff_cold, against the 15 aimed at, and the whole check 104.0 core-minutes (183.1 on a slower machine),
       within 200. The faults and drift are not built yet.
   * - R8
     - medium
     - The counter was timed only at ff_cold, while code 63 runs 1.3 to 1.6 GHz at every corner and kit flops
       fall short near 1.6 GHz at ss.
     - ripple8 has its own TSPC first bit and static toggles, and is timed at every corner.
     - ripple at all four corners (R4): miss 0.
   * - R9
     - low
     - The centre frequency budget counted half a DAC step where the search lands up to a whole step low.
     - Budget rewritten: -1.9% to +0.6% from counting and step, 1.5% tracking, 1% definition.
     - seq at tt: fc_err_cal +1.14% on the main lobe (8.091 GHz at code 42). precal at tt (code 32, before
       calibration): -2.92% on the main lobe. On the specification's -10 dB points fc_cal fails (R40).

Second reading
--------------

Four cases found by reading the plan and the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R10
     - high
     - DATA leaves the routed logic on a rising CLK_BIT edge and the analog flop sampled it half a cycle later.
       With the logic's clock tree, multiplexer and output buffer, DATA can arrive near 0.8 ns. DIN was
       unclocked.
     - DATA is registered after the PRBS/DIN multiplexer on the rising edge of CLK_BIT, and the analog flop
       takes it on the next rising edge, a whole bit later (R19). DIN has its setup and hold to the rising edge.
     - seq at tt with the logic's outputs 0.3 ns after the clock edge: no pulse before TX_EN, and all 47 bits
       sent while TX_EN was high are right (errors 0). The flow, which is to constrain DATA to the analog
       flop's rising edge with both clock delays and the derate, is not built yet.
   * - R11
     - medium
     - EN falling while sending reset the code to 32 together with DONE, so the last pulses of a packet went
       out at the reset code, above 10 GHz at ff_cold.
     - A finished calibration keeps its code while EN is low, and 32 is loaded only when the next calibration
       starts (or at power-up with EN low). TX_EN is cleared at once when EN falls.
     - Logic bench case with EN falling while sending. seq ends with EN falling 0.1 ns after a bit clock edge:
       the pulse of the last edge before TX_EN fell is judged with the others, and no pulse follows it (errors 0).
   * - R12
     - medium
     - ripple.miss, model.fc_err_pct and drift.fc_drift_pct have only a maximum, so a signed negative error
       passes.
     - ripple.miss is the magnitude of the difference between the ring's cycles and the count. The model and
       drift benches are not built yet; their figures are to be magnitudes.
     - tests/test_benches.py: a count of 4 over and 4 under both give miss = 4.
   * - R13
     - medium
     - A folded ring beside an unfolded chain has longer ring wires, so the replica runs slow and the calibrated
       chain fast.
     - The layout is to fold the chain as the ring is folded and to give chain and ring nodes equal extracted
       wire capacitance.
     - Not built yet: the core's layout is listed in signoff/pending.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R14
     - high
     - Launching DATA on the rising edge for a falling-edge analog flop leaves half a bit for the routed clock
       tree, flop, output buffer and setup, about 0.1 ns short at ss.
     - The path from the logic to the analog flop is a whole bit: rising edge to rising edge (R19).
     - As R10.
   * - R15
     - medium
     - With B loaded only when a search starts, B is unknown after power-up with EN low.
     - B is 32 from the first CLK_REF edge while EN is low. EN low clears TX_EN at once, and the clock gate
       lets the current bit finish.
     - Logic reset test: no unknown output. seq ends with EN falling (R11).
   * - R16
     - medium
     - A magnitude rule applied to corr would turn -1.00 into 1.00 and pass a broken steering at +0.98.
     - corr stays signed. Only ripple.miss, model.fc_err_pct and drift.fc_drift_pct are magnitudes.
     - tests/test_pulse.py: a -0.95 pair passes and a +0.95 pair fails.
   * - R17
     - medium
     - The last chain node has no next stage as load, so window 7 is short.
     - Two tail stages follow T8.
     - core bench at tt: windows 62.2 to 63.1 ps (benches/blocks.toml).
   * - R18
     - medium
     - The CI budget was understated.
     - Budget restated. The four seq runs start first. The EN-fall case ends the same seq run.
     - The README's table of measured run times.

Review of the plan as built
---------------------------

A reviewer who had no part in the design read the specification and the plan with the changes made while
building it (windows formed in the driver, the data retimed in the analog top, lead and tail stages, the
counter's own toggles). Nothing was simulated for the review.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R19
     - high
     - A falling-edge flop followed by a rising-edge retimer brings back the half-bit path of R10 and R14:
       0.667 ns for the logic's clock tree, flop, buffer and the flop's setup.
     - One kit flop on the buffered, ungated CLK_BIT rising edge takes DATA, launched by the logic on the
       previous rising edge. The latency and the data rails' timing are unchanged.
     - seq at tt: no pulse before TX_EN, and all 47 bits sent while TX_EN was high are right (errors 0). The
       flow's hold check at the fast corner is not built yet.
   * - R20
     - high
     - With EN falling at any phase of the bit, the last pulse may leave after TX_EN falls, so "no pulse after
       TX_EN falls" cannot hold at ss, where a pulse ends after the next clock edge.
     - Pulses are judged by their launching clock edge: one is expected for every CLK_BIT rising edge from the
       first after DONE and TX_EN rose to the last before TX_EN fell, and none for any other edge. Each slot is
       centred on its pulse.
     - tests/test_seq.py: pulses up to the fall of TX_EN are judged, and one after it is an error. seq at tt:
       the pulse of the last edge before TX_EN fell is judged with the others, and no pulse follows it (errors 0).
   * - R21
     - medium
     - The energy budget was not redone for the driver's stacks and the S and R steps. Recomputed it reaches
       5.4 to 6.2 pJ/b.
     - None yet in the circuit. The figure is measured on the whole circuit.
     - seq at tt: energy 5.55 pJ/b, limit 6.
   * - R22
     - medium
     - The count includes the ring's first edge and its stopping cycle, so it reads 0.4 to 1.6 above 60 f_ring,
       and with TARGET 69 the search lands low.
     - The ring is trimmed so that fc/f_ring is 7.04 at tt (a gate pair of 0.15u/0.13u on each ring node).
       This also takes up the 2.5% by which the pulse's spectral centre lies below 1/(2 td).
     - seq at tt: -1.08% (7.914 GHz at code 35)
   * - R23
     - medium
     - At ss_cold the starved stage has little headroom, so codes 0 and 63 may not bracket 8 GHz.
     - Not fixed yet.
     - seq at ss_cold railed at code 63 with CAL_ERR: the DAC span is short there. Listed in signoff/pending.
   * - R24
     - medium
     - The idle data rails move in the gap between two pulses, so a rail not yet settled changes the first
       half-cycle after a data change.
     - Four more lead stages open window 0 0.25 ns later, so the rails settle before it.
     - seq at tt: DATA_R moves 0.23 ns after window 7 closes and 0.59 ns before the next window 0 opens; the data
       rails (D1) 0.44 ns after and 0.36 ns before.

Review of the first cut's results
---------------------------------

A reviewer read the first cut's netlists, benches, results and notes, with runs of the first cut (core bench at
three corners, precal at tt with the data rails saved, ngspice's run statistics), and found R25 to R35. R36 to R39
were read from the first cut's records. R36 belongs to the real-number model and is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R25
     - high
     - The DAC span is short at both slow corners, and the stage saturates there (core bench at ss_cold: 83.6,
       70.8 and 66.7 ps at IBIAS 42.8, 75 and 100 uA), so no DAC reaches 8.4 GHz at ss.
     - Not fixed in this revision. A stage with 80u/0.2u sources, 40u/0.25u sinks, a PMOS switch in its own well
       and bias legs at 8 x IBIAS, with a DAC of 16 uA base and 1 uA steps, reached 9.05 GHz at code 63 at ss_hot
       and 12.77 GHz at tt (span deck, schematic), but the whole circuit then found no operating point at
       ss_cold and ss_hot (seq and precal), its ff_cold step was 3.29%, and seq at tt with it gave corr -0.882,
       6.19 pJ/b against 5.62 without it, and 60,003 points before DONE, so it is not in the design.
     - span bench (schematic), fc at codes 0 and 63: tt 6.71 and 8.64 GHz, ss_cold 5.08 and 6.40, ss_hot 5.23
       and 6.24, ff_cold 7.74 and 10.89; the crossed cases in the section below. seq at ss_cold and ss_hot:
       CAL_ERR at code 63, errors 1000. The redesigned stage in this revision's core calibrated at both slow
       corners (codes 34 and 29) but broke corr and energy at tt and sent no valid pulse at ss (design notes).
       Listed in signoff/pending (span).
   * - R26
     - high
     - D1 moved 57 ps after D0, so the two rail pairs' kicks did not cancel: 6 to 7 mV on OUT in the checked tail
       of the slot, and five of twenty ratio samples refused.
     - D1 and D0 come from one phase splitter (datarail), 1.2 to 2.2 ps apart at every corner (pulse bench).
     - precal kick_pct, the bump after a data change against the pulse peak: 6.92% at tt and 5.28% at ff_cold; refused at ss_cold and ss_hot, where the first pulse has not decayed in its slot. Not under 3% at tt and
       ff_cold; listed in signoff/pending.
   * - R27
     - high
     - The ring trim spent the ratio's high side (nominal 7.037), and the spread of 20 samples was twice the
       device budget.
     - ratio prints f_ring, the chain's 1/(2 td) and the spectral centre of every sample. The trim is unchanged.
     - ratio over 20 samples at tt: the chain's 1/(2 td) over f_ring lies from 7.121 to 7.266 (sigma 0.52%) in the 18 samples that ran, while the spectral ratio spreads from 5.034 to 7.303 with two broken pulses (samples 9 and 20); the excess sigma lies in the path from the taps to OUT, not in the chain against the ring. Samples 8 and 15 find no operating point. The 20 values are in the README.
   * - R28
     - high
     - A tapbuf cannot drive a line to the combiner, and folded taps have unequal runs.
     - Not built: the combsteps stay in the combiner, and the core is not drawn.
     - Listed in signoff/pending (core_layout).
   * - R29
     - high
     - The swing at the slow corners is below 100 mV, and widening the driver breaks the energy row.
     - Three attempts on the pulse bench (design notes): the rails driven from D1 and D0 directly, step drivers
       1.5 times as wide, and stacks and step drivers three times as wide. The best within the energy budget is
       the present design; three times the drive gave 96 and 92 mV at about 11 pJ/b.
     - pulse bench, schematic, taps at 62.5 ps: 54.1 mV at ss_cold and 48.3 mV at ss_hot. seq has no pulse at ss
       (R25). Listed in signoff/pending with the attempts.
   * - R30
     - medium
     - seq could not fit a 2-core CI, and ss will send pulses once R25 is fixed.
     - The count resolves half a ring cycle (two flops on R4), so the window is three CLK_REF cycles (30 ns) and
       DONE rises about 325 ns after EN. seq sends 33 bits and prints its points and ngspice's analysis time
       before and after DONE.
     - seq at tt: cal_ns 325 ns at tt and ff_cold, 36,240 points before DONE and 13,750 after it at tt (45,079 and 12,019 in the first cut), 20.6 minutes. CI's core-minutes in the README.
   * - R31
     - high
     - A phase flop clocked by RING_EN's fall samples the ring 0.11 to 0.40 ns before the stop flop decides, so
       the count can step back.
     - Two kit flops of the stop flop's cell count R4's rises after the same reset; the count is 2Q - H.
     - Logic bench: targets 64 to 77 land on both values of H, and the search finds the expected code. The
       halfcycle deck that sweeps RING_EN's fall across one ring period is not built yet (pending).
   * - R32
     - high
     - TARGET cannot centre the ratio row, and 69 or 70 lands low.
     - TARGET = 71 for the half-cycle count. With the first cut's trimmed ring it lands at code 42.
     - seq at tt: main-lobe centre 8.091 GHz (+1.14%), code 42.
   * - R33
     - high
     - Matching the S and R lines by padding breaks the energy row.
     - Not built (no layout).
     - seq energy at tt: 5.62 pJ/b (limit 6, budget 5.7). Listed in signoff/pending (core_layout).
   * - R34
     - high
     - 200 core-minutes does not follow from scaling the record.
     - Budget from measured cost before and after DONE; 33 PRBS bits; ratio's record cut to 29 ns.
     - The README's table from this revision's CI run: 104.0 core-minutes, 30 minutes on 8 cores.
   * - R35
     - medium
     - Aligning D1 and D0 does not cancel the rail kick, because the newly idle rails move through 2u and 4u
       devices.
     - The driver's rail inverters are equally strong both ways (64u/29u on the pull-up rails, 24u/53u on the
       pull-down rails).
     - precal kick_pct as R26.
   * - R36
     - medium
     - BPSK lines sit at the continuum.
     - For the real-number model, not built yet.
     - Listed in signoff/pending (model).
   * - R37
     - medium
     - The first pulses after TX_EN were unlike the rest at ff_cold (slot 0 correlated 0.925 with the typical
       pulse).
     - Not found yet. Slots 0 and 1 arrive 6 ps early at ff_cold (cross-correlation against the typical pulse),
       and precal at ff_cold shows the second pulse 5 ps early from CLKG to T0 with VBP 2 mV low before it;
       ten and thirty times the decap on VBP and VBN, and a DAC step of one LSB 3 ns before the first pulse,
       changed neither (design notes).
     - seq prints each slot's correlation with the typical pulse of its polarity: 0.998 for the first slot and 0.995 for the least typical at tt, 0.944 for the first slot at ff_cold (precal: 0.988 and 0.992 for slot 1).
   * - R38
     - low
     - The ratio bench's operating point needed ngspice's transient fallback.
     - Not fixed. seq runs on the sparse solver, which finds its operating point at ss_hot, where KLU found none
       at all, but loses ss_cold instead. ratio, ripple and precal mostly need the transient fallback with either
       solver; what was tried is in the design notes.
     - CI run of this revision: seq at ss_hot runs (CAL_ERR at code 63, 28,779 points), seq at ss_cold finds no
       operating point. Open, listed in signoff/pending (operating_point).
   * - R39
     - medium
     - ripple8 drew 124 uA while held clear.
     - The clear also holds the first bit's clock high, so its precharge no longer fights the clear device.
     - counter bench: 14 nA at tt, 7.8 nA at ss_cold, 18 nA at ss_hot, 14 nA at ff_cold; ripple miss 0 at
       every corner.
   * - R40
     - high
     - band() reads the main lobe alone, missing a sidelobe below 6 GHz within 10 dB of the peak. No bench read
       the chain's pulses at ff and 105 C.
     - Not fixed. Figures marked main-lobe.
     - signoff/pending (fc_cal, f_low, corr).

Review of the changed stage, DAC and layout
-------------------------------------------

A reviewer who had no part in the design read the specification, the plan and a list of the changes tried for
R25 to R39 (the redesigned stage, bias and DAC, the core with its combsteps, the half-cycle count, the data rails,
the counter's clear and a first drawn core), and worked their budgets without simulation. C1, C4, C6 and C7 bear
on the redesigned core, which is not in this revision; they stand as its entry conditions.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - high
     - The drawn core carries about 14.8 fF of wire a node against the schematic's 1 fF, which made the stage
       1.40 times slower at tt, so the redesigned span (9.05 GHz at code 63 at ss_hot) falls to about 6.5 GHz.
       The stage is switch-limited at the slow corners.
     - Wire of at most about 3.7 fF a node (short hops on a low metal, chain and ring matched in pairs), or wider
       switches sized against the extracted load; the extracted wire goes into the schematic's estimates before
       the span is judged.
     - Open: span on the extracted core at every corner.
   * - C2
     - high
     - At 1.08 V the S and R steps take 89 to 90 ps (10 to 90%) against a 62.5 ps window, so a stack never turns
       fully on: 54 and 48 mV at ss.
     - Step drivers tapered for at most 35 ps edges at ss, a balanced splitter for under 2 ps of skew, stacks
       about 15% wider, with the cost in the energy budget.
     - Open (R29).
   * - C3
     - medium
     - At about 50 ms a point, seq's four runs and ratio's 20 samples alone come near 200 core-minutes, and the
       redesigned core adds devices.
     - ratio on fewer blocks and a shorter ring run; measure the cost before setting each bench's minutes.
     - The README's measured table (R34).
   * - C4
     - medium
     - With the redesigned stage, no base and step of a linear 6-bit DAC meet the 2% step at ff_cold (3.29% at
       code 2) together with the span at ss_hot.
     - Less spread between ss and ff in the stage, or a reworked step budget.
     - Open: span deck, step at each corner's landing code.
   * - C5
     - medium
     - The rail kick is 6.7% at tt and 5.7% at ff_cold, and grows with edge rate.
     - Slower rail edges centred between pulses, then the pairs trimmed.
     - Open (R26).
   * - C6
     - medium
     - Bias legs at 8 x IBIAS draw about 0.9 to 1.0 mA with the DAC, 1.4 to 1.6 pJ/b at 750 Mb/s.
     - Count the legs at the landing code in the energy budget, or run them at 4 x with settling checked
       against the 10 ns before RING_EN.
     - Open: applies to the redesigned bias only.
   * - C7
     - low
     - A 0.25 fF wire trim on the ring does not survive extraction, so the ratio falls about 0.5%.
     - Draw the trim as extra ring metal, or drop it and centre with TARGET.
     - Open: applies to the redesigned core only.
   * - C8
     - low
     - The counter's clock gate as described (a NOR with CLR) would hold the first bit's clock low.
     - No fault: the NOR feeds the clock inverter, so the clock is held high while CLR is high, as intended.
     - counter bench: 14 nA at tt with CLR high and the count exact at every corner.

Crossed cases
-------------

Each block's shortest bench ran once outside CI at the four crossed cases of benches/crossed.toml: ff at 1.08 V
and 105 C with resistors and capacitors at wcs (ff_hot_low), ss at 1.32 V and -40 C at bcs (ss_cold_high), ss at
1.08 V and -40 C at bcs (ss_cold_bcs), and ff at 1.32 V and -40 C at wcs (ff_cold_wcs). All figures are from the
schematic (``signoff sim benches/crossed.toml BENCH --corner CASE``).

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22 22

   * - bench
     - ff_hot_low
     - ss_cold_high
     - ss_cold_bcs
     - ff_cold_wcs
   * - core (IBIAS 42.8 uA): td, ratio
     - 62.96 ps, 7.153
     - 62.46 ps, 7.159
     - 82.79 ps, 7.155
     - 52.24 ps, 7.154
   * - core: ring stop, bias time constant
     - one edge, 2.35 ns
     - one edge, 1.67 ns
     - one edge, 1.81 ns
     - one edge, 1.64 ns
   * - dac: LSB, DNL, settling 32 to 48
     - 0.402 uA, 0.003 LSB, 1.44 ns
     - 0.401 uA, 0.004 LSB, 0.84 ns
     - 0.398 uA, 0.006 LSB, 0.86 ns
     - 0.404 uA, 0.003 LSB, 0.82 ns
   * - counter: miss, static current with CLR high
     - 0, 237 nA
     - 0, 9 nA
     - 0, 9 nA
     - 0, 14 nA
   * - pulse (taps at 62.5 ps): vpp, corr, kick
     - 93.6 mV, -0.969, 5.80%
     - 159 mV, -0.989, 5.31%
     - 55.8 mV, -0.915, 2.57%
     - 228 mV, -0.987, 5.51%
   * - ripple at code 63: cycles missed
     - 0
     - 0
     - 0
     - 0
   * - span: fc at codes 0 and 63, step where 8 GHz lands
     - 6.83 and 8.46 GHz, 0.28%
     - 6.53 and 8.84 GHz, 0.40%
     - 5.13 and 6.46 GHz, railed
     - 7.68 and 10.79 GHz, 0.61%

At ff and 105 C the chain's rising and falling delays part, so the even windows outlast the odd ones and each
pulse carries net charge. At 1.08 V the pulse's energy lies below 2 GHz, so f_low, fc_cal and corr fail. At 1.32 V
corr fails over PRBS7, because the driver's output node, held only by its idle resistors, wanders with runs of
equal bits. The pulse bench in the table drives ideal taps 62.5 ps apart and reads no spectrum, so it cannot show
this, and ff at 1.32 V and 105 C is not one of the four cases. These failures stand under the pending rows fc_cal,
f_low and corr.

Each row that the table's benches miss at a crossed case is missed at a locked corner too: the span (ss_cold_bcs
rails as ss_cold does, ff_cold_wcs starts at 7.68 GHz above 7.6 as ff_cold does, and ff_hot_low reaches 8.46 GHz
with no room for extraction), the swing at 1.08 V (55.8 mV at ss_cold_bcs as at ss_cold, R29, and 93.6 mV at
ff_hot_low, below the 100 mV that the vpp row asks at the slow corners), and the rail kick (as R26). These stay
under their pending rows (span, vpp, kick). The counter's static current rises to 237 nA at ff_hot_low, which is
leakage at 105 C and under 0.5 fJ a bit.
