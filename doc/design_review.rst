Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification, the locked limits and the
plan, and each fault found was fixed in the plan. Two later reviews followed: one of the plan as it stood, and one
of the changed plan in which the windows are formed in the driver. Every finding is listed here with the run or
test that covers it. Figures name their run and come from schematic simulation unless marked otherwise.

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
     - No latch. The logic moves DATA on the rising CLK_BIT edge and a kit flop takes it on the falling edge of
       the buffered clock, after the last window has closed and well before the next one opens.
     - RUN_R1
   * - R2
     - high
     - Pulses go out at trial codes during calibration, and DONE crosses into the bit clock domain without a
       synchroniser.
     - TX_EN is DONE through two CLK_BIT flops and gates CLK_BIT in a kit clock gate. The PRBS starts from all
       ones and escapes from all zeros.
     - RUN_R2
   * - R3
     - high
     - The ripple counter's clock pin and outside wires load one ring node more than any chain tap, so the ring
       runs slow and the calibrated chain fast.
     - One tapbuf on every chain tap and every ring node. The counter hangs on a ring tapbuf, the other ring
       tapbufs are dummies.
     - RUN_R3
   * - R4
     - medium
     - The counter clear released on the edge that starts the ring loses the first count at ss, and a ring
       stopped mid-cycle makes a runt.
     - CNT_CLR is released on the falling CLK_REF edge 5 ns before RING_EN rises. A retimer in the core stops
       the ring only after a whole cycle.
     - RUN_R4
   * - R5
     - medium
     - With IREF absent every count is 0, the code walks to 63 and DONE still rises. A DAC span short of a
       corner rails and still reports DONE.
     - DONE only when the last window counted and the code is not railed (0 or 63), else CAL_ERR, and TX_EN
       stays low.
     - RUN_R5
   * - R6
     - medium
     - A per-stage mismatch of 2.5% gives 1.3 to 1.6% sigma on the ratio, so the worst of 20 samples misses 4%
       in 8 to 30% of seeds.
     - Stage current sources sized for 1.5% per edge, the bias settles within 2 ns, and few gates between taps
       and the output (replaced by the S/R matching rule of the third review).
     - RUN_R6
   * - R7
     - medium
     - The benches and faults add up to more CI time than the budget.
     - A CI table in core-minutes, faults aimed at short benches, a ring-only search for drift, the chain gated
       during calibration, and each bench's time limit from its measured run.
     - RUN_R7
   * - R8
     - medium
     - The counter was timed only at ff_cold, while code 63 runs 1.3 to 1.6 GHz at every corner and kit flops
       fall short near 1.6 GHz at ss.
     - ripple8 is timed at every corner, with own TSPC toggles.
     - RUN_R8
   * - R9
     - low
     - The centre frequency budget counted half a DAC step where the search lands up to a whole step low.
     - Budget rewritten: -1.9% to +0.6% from counting and step, 1.5% tracking, 1% definition.
     - RUN_R9

Second review
-------------

Four cases found by reading the plan and the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - medium
     - DATA leaves the routed logic on a rising CLK_BIT edge and the analog flop samples it half a cycle later.
       With the logic's clock tree, multiplexer and output buffer, DATA can arrive near 0.8 ns, and a flow that
       constrains DATA to the next rising edge would not see it. DIN is unclocked.
     - DATA is registered on the rising edge of CLK_BIT after the PRBS/DIN multiplexer, so it leaves from one
       flop. DIN is sampled on the rising edge of CLK_BIT (setup and hold to that edge). The flow is not built
       yet: its constraint of DATA to the analog flop's falling edge, with both clock delays and the derate, is
       listed under flow in signoff/pending.
     - RUN_S1
   * - S2
     - medium
     - EN falling while sending reset the code to 32 together with DONE, so the last pulses of a packet went
       out at the reset code, above 10 GHz at ff_cold.
     - A finished calibration keeps its code while EN is low, and 32 is loaded only when the next calibration
       starts (or after power-up with EN low). TX_EN is cleared at once when EN falls.
     - RUN_S2
   * - S3
     - low
     - ripple.miss, model.fc_err_pct and drift.fc_drift_pct have only a maximum, so a signed negative error
       passes.
     - ripple.miss is the magnitude of the difference between the ring's cycles and the count. The model and
       drift benches are not built yet; their figures are to be magnitudes, as written in signoff/pending.
     - RUN_S3
   * - S4
     - medium
     - A folded ring beside an unfolded chain has longer ring wires, so the replica runs slow and the calibrated
       chain fast.
     - Not built yet: the layout is to fold the chain as the ring is folded and to equalise the extracted
       wire capacitance of chain and ring nodes, as written in signoff/pending.
     - RUN_S4
