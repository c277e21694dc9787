Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic runs at the
corner named.

Core
----

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The first stage sizes (minimum-length inverter, 1:1 mirrors) made the delay barely follow the current,
       and ss ran at 0.7 of tt.
     - The kit's high NMOS threshold at l = 0.13u, and current sources at high overdrive sitting in triode.
     - Wide current sources at low overdrive, 3u/5u switches, the NMOS switch at l = 0.18u, and a stage current
       of about 6 to 8 times IBIAS.
   * - fc/f_ring read 7.046 to 7.049.
     - The ring's unused tap buffers were unloaded, and a buffer's load reaches its tap through the gate-drain
       capacitance, which moved the ring by 0.95%.
     - Each unused tap buffer drives an inv_1 like a chain tap's load: 7.0007.
   * - Windows alternated between 48 and 83 ps.
     - The tap buffer switched late on a starved rising ramp.
     - Its NMOS widened from 0.3u to 0.45u.
   * - The last window was 7 ps wide.
     - T8 drove a stage whose output was unloaded.
     - A second tail stage.
   * - RCLK made a runt at ss_hot when the ring stopped (the last pulse 0.38 of half a period).
     - The retimer flop and OR gate clocked from R6 took 0.48 ns, longer than the safe window, and with the
       footer off R6 rising pulled charge out of R0 through the switch.
     - The retimer is clocked from R4 and takes EN from Q_N with an asynchronous reset, and a precharge PMOS holds
       the NMOS switch's source while EN is low.
   * - The bias time constant was 2.8 ns.
     - VBN was derived from VBP, so the two settled in series.
     - Separate legs at four times IBIAS: 1.70 ns at tt.
   * - The operating point failed at ss_cold (NaN) whenever a flop was in the deck.
     - A bistable circuit at power-up with no initial state.
     - The core bench ramps VDD at power-up and runs the transient with uic.
   * - The bench's settling figures read 0.
     - A .csparam named ibias was shadowed by the saved node of the same name.
     - Renamed.
   * - The redesigned stage, bias and DAC (sources 80u/0.2u, switches 8u and 5u with the PMOS switch's body on its
       own rail, bias legs at 8 x IBIAS, DAC base 16 uA and a 1 uA LSB), put into this revision's core, calibrated
       at both slow corners (ss_cold code 34, ss_hot code 29, no CAL_ERR), but seq at tt read corr -0.886 and
       6.22 pJ/b, both over their limits, and at ss_hot the first slot after TX_EN was empty and the others carried
       47 mV pulses whose negative lobes barely formed, so seq refused both slow records (a pulse not decayed in
       its slot), and the ff_cold record as well.
     - The span is met, but the steps and the driver do not form the windows at 1.08 V (R29), the larger stage
       and its 8 x legs cost about 0.6 pJ/b, and ss_hot needs about five times the current of ff_cold, so no
       linear 6-bit DAC meets the 2% step at ff_cold as well (3.29% at code 2).
     - Not taken into this revision; the stage must spread less between corners, and the steps and driver must
       work at 1.08 V, before the slow corners can send.
   * - The same stage with bias legs cut from 19 to 10 times IBIAS met the span at tt (6.54 and 12.77 GHz at codes
       0 and 63, step 1.98% at code 8) and ss_hot (5.43 and 9.06 GHz, 0.61% at code 30), but the step was 3.70% at
       ff_cold (code 1), 3.41% at ff_cold_wcs and 2.23% at ff_hot_low, and at ss_cold, ss_cold_bcs and
       ss_cold_high the operating point failed at some codes (span bench, schematic).
     - In a ten-stage chain at fixed current the stage keeps about 43 to 47 ps of delay at ss and 18 to 20 ps at
       ff_cold that no current removes (switches at low overdrive, and the pull-up and pull-down fighting until
       one turns off), so ss needs 4.4 to 10 times the current of ff_cold for the same delay, while a linear
       6-bit DAC spans about 3 to 1 with a 2% step where ff_cold lands. Starving devices next to the output were
       much slower (ss did not propagate), smaller ones or narrower switches raised the ratio to 6 to 10, and
       12u/8u switches lowered it to 4.4 at about 45% more switched charge.
     - Open. The delay stage needs far less fixed delay against its starved delay at 1.08 V, or the DAC a wider
       span than a linear 6-bit code gives; listed in signoff/pending (span).

Combiner and driver
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - The first combiner formed the windows as 62.5 ps pulses in gates and steered them to the finger gates. At
       ss_hot the swing fell to 29 mV (16 mV at ss_cold) and one set of windows vanished.
     - A 62.5 ps pulse does not survive a gate at ss_hot, where a kit-speed gate takes 43 ps at a fanout of
       four. The even and odd windows, which reach the fingers through different paths, drifted apart.
     - The windows are formed in the driver by two-transistor stacks gated by steps, which pass through gates
       unharmed. The combiner only splits and buffers the taps.
   * - Ports PU0 and PD0 were shorted to internal nodes pu0 and pd0.
     - ngspice node names are not case sensitive.
     - Internal nodes have names of their own.
   * - Complex gates sized for the fingers loaded each tap buffer with 60 to 80 fF, and the data-0 pulse ran 20
       to 40 ps off the data-1 pulse.
     - The gates that formed and steered the windows also drove the finger gates.
     - Steps are split at small nodes and buffered afterwards.
   * - Pass gates turned on for data 0 only shifted the data-0 pulses by 25 to 35 ps.
     - The tap load depended on the data.
     - A twin pass gate into a dummy keeps the load equal (first combiner), then the split form.
   * - An untied pass gate beside an inverter gave an S/R skew of -5 to -25 ps over corners, and an untuned tie
       about 10 ps.
     - A pass gate and an inverter change their delays differently with the corner.
     - A phase splitter whose outputs are tied by a small cross-coupled pair, sized over all four corners: skew
       within 1.4 ps.
   * - With bare rail switches the swing at ss_hot fell to 68 mV with ideal edges, and the node moved.
     - The idle data value's stacks open in every window and share charge with the node from a floating rail.
     - Rails are driven, the idle one held at the opposite supply, so its stacks help instead (98 mV on the
       same test).
   * - A plateau of 5 to 6 mV stayed in the slot tail after the taps returned.
     - The node-side PMOS and NMOS of a tap's two steps couple unequal charge into the node.
     - Small MIM balance capacitors and matched node-side widths.
   * - The node drifted up by 150 mV over nine pulses.
     - The pull-ups, sized at the triode ratio, delivered more charge than the pull-downs, because windows start
       in saturation and the PMOS inner node holds more precharge.
     - NMOS stack devices widened to half the PMOS width.
   * - D1 and D0 settled 0.53 ns after DATA_R at ss.
     - A stage of fanout 8 in the data path.
     - A fanout-3 chain: 0.28 ns at tt, 0.43 ns at ss.
   * - Every data change put a doublet of 6 to 7 mV on OUT (8 to 11% of the pulse peak, precal at tt) in the
       quiet part of the slot, and five of twenty ratio samples were refused as truncated.
     - D1 came one inverter after D0 (57 ps), and each idle rail was pulled by a 2u or 4u device (0.3 to 0.6 ns)
       while its same-type partner went active through 96u or 36u in tens of ps, so neither pair's kicks
       cancelled.
     - The data rails became their own block, datarail: D1 and D0 from one phase splitter through equal
       buffers (1.2 to 2.2 ps apart over the four corners, pulse bench), and every rail inverter in the
       driver pulls its rail both ways equally fast (64u/29u on the pull-up rails, 24u/53u on the pull-down
       rails). The kick fell to 2.6% at ss_cold and 1.9% at ss_hot but stays at 6.7% at tt and 5.7% at
       ff_cold (pulse bench), a doublet of 3.5 to 5 mV about 40 ps before window 0 opens. At tt the pull-up
       pair crosses half the supply 17 ps apart and the pull-down pair 7 ps apart. Off devices of 56u and
       70u bring both pairs within 2 ps and the kick at tt to 4.4% (40u and 62u: 5.3%), but they add 26% to
       the D1 and D0 load, which then settle 0.522 ns after DATA_R at ss_cold, into window 0, and corr there
       fell from -0.923 to -0.876. Open: the stronger off devices need a faster datarail or an earlier
       DATA_R.
   * - A datarail with half the tie settled 56 ps sooner at ss_hot, but D1 and D0 were 18 ps apart at tt and
       27 ps at ss_hot. One with a splitter twice as wide was 5.2 ps apart at ss_cold.
     - The tie alone aligns the inverter and the pass-gate side of the splitter.
     - The full tie and splitter stay: 1.2 to 2.2 ps, and D1 and D0 settle 0.505 ns after DATA_R at ss_cold,
       30 ps before S0 starts to fall in the pulse bench.
   * - Taken as the largest excursion in the quiet part, the kick counted what every slot carries there: a
       precursor of 3.8 mV at ss_hot as the first step's splitter switches, and about 2 mV left by the
       previous bit's returning steps (pulse bench and precal).
     - Neither depends on a data change.
     - kick_pct compares a slot after a data change with one after none that follows a pulse of the same
       polarity, each from its own S0 edge. precal sends 1 1 0 0, so half the bits change, as in PRBS.
   * - The swing at ss was 55 mV (ss_cold) and 50 mV (ss_hot) on the pulse bench, under half of tt (131 mV).
     - At 1.08 V the steps' edges (75 to 89 ps from 10 to 90%) are longer than a window, so a stack never
       turns fully on. At ss_hot the combstep's path from a falling tap is also 21 ps longer than from a
       rising one (500 against 479 ps, 28 ps of it in the splitter input and 15 ps in the S driver), so even
       windows run 84 ps and odd ones 42 ps, and the odd lobes nearly vanish.
     - Open. With strong idle rails it is 52 to 54 mV at ss_cold and 48 mV at ss_hot. S and R drivers
       rebalanced for ss_hot evened the S windows (62 and 64 ps) but left R 20 to 28 ps behind S, and the
       data-1 swing stayed at 51 mV. The splitter's tie, which fights both edges (150 to 177 ps from in to
       sa at ss), is the next change. Three attempts followed (below), and the row stays open.
   * - Moving the falling taps' sources 21 ps earlier in the pulse bench, to undo the slow path, raised the
       swing only from 48.3 to 54.4 mV at ss_hot (55.4 mV at ss_cold, where corr fell to -0.881).
     - The shift makes up the slower path, but a stack's current at ss stays about 0.4 of tt's: the devices
       are weaker at 1.08 V and the edges too slow for a stack to turn fully on. Half-width stacks with steps
       twice as strong (62 ps edges at ss_hot) still gave 41 mV at ss_hot against 91 mV at tt.
     - A bench-only check, not a design change. Window balance alone cannot reach 115 mV.
   * - Attempt 1 on the swing, the data rails: D1 and D0 are the rails themselves. The driver's eight rail
       inverters were removed, the pull-up stacks of data 1 and the pull-down stacks of data 0 hang on D1,
       the other two groups on D0, and datarail drives each rail through a third stage of 29u/64u. The swing
       stayed where it was: 127.5, 51.2, 47.0 and 230.8 mV at tt, ss_cold, ss_hot and ff_cold, kick_pct
       2.56, 9.85, 5.04 and 2.24%, corr -0.990, -0.947, -0.940 and -0.988 (pulse bench). At tt the bench
       spent 4.36 pJ/b against 4.60 (steps 3.14, data rails 1.14, driver 0.09). Scaled to half the bits
       changing, as in precal, the whole circuit would come to about 5.45 pJ/b (an estimate, not a run).
     - The rails carry what the rail inverters carried, so nothing changed in the stacks. A rail is now a
       stack's supply, and at ss_cold it comes within 10% of its level 0.46 to 0.48 ns after DATA_R, when
       window 0 opens (S0 at 90%, 0.47 to 0.48 ns after DATA_R). The kick at ss lies in the last 40 ps
       before window 0. With DATA_R 0.1 ns earlier in the bench it was 8.6% at ss_cold, and 8.8% with the
       first round's rails (6.3% at ss_hot, against 1.9% on time), so the rails' settling alone does not
       explain it. corr rose to -0.968 at ss_cold with either datarail and to -0.955 at ss_hot with the
       first round's, so corr at ss depends on how far the rails have settled at window 0.
       D1 and D0 were 4.3 to 6.2 ps apart, mostly the falling rail late. Rail nmos of 34u brought them
       within 2.1 ps at tt but raised kick_pct to 4.45% at tt and 12.2% at ss_cold. With 24u it was 6.6% at
       ss_cold, with 11 ps between the rails. Rail drivers twice as wide settled 0.54 ns after DATA_R at
       ss_cold (corr -0.840).
     - Not kept, because the kick at ss, the D1 to D0 skew and the swing at ss all came out worse. The data
       rails are still not settled before window 0 at ss with either datarail.
   * - Attempt 2 on the swing, faster steps: the combstep's S and R drivers 1.5 times as wide and sb and rb
       1.25 times, on the first round's rails. Edges of 50, 68 and 74 ps at tt, ss_cold and ss_hot (58, 89
       and 90 ps before). Swing 138.9, 63.0, 57.3 and 238.1 mV at tt, ss_cold, ss_hot and ff_cold, kick_pct
       4.45, 6.93, 5.93 and 4.26%, corr -0.992, -0.937, -0.959 and -0.989 (pulse bench). At tt the bench
       spent 5.26 pJ/b (steps 3.78, data rails 0.49, driver 0.99), 0.66 more than the first round, so the
       whole circuit would come to about 6.3 pJ/b at tt (an estimate: the first round's 5.61 in precal plus
       the difference).
     - The swing grew by 17 to 19% at ss for 20% more step energy. The steps' energy is mostly capacitance
       (about 240 fF a step at 1.2 V, over 40% of it finger gates by gate area), so faster edges cost energy
       at about the rate of wider fingers. Window 0 opens 37 ps later at ss_cold behind the larger sb and rb
       gates, and the kick at ss grew, for a cause not isolated.
     - Not kept, because it is over the energy row and over the specification's 6 pJ/b. A sweep on the pulse
       bench at ss_hot gave the same trade: 60.6 mV with steps twice as strong (steps 3.53 pJ/b at ss_hot
       against 2.47), 52.4 mV with stacks twice as wide, and 69.3 mV with both (4.34 pJ/b).
   * - Stacks twice as wide with the steps unchanged gave 140 ps edges at ss_hot, a zero-crossing frequency
       of 4.9 GHz and corr -0.786.
     - The step drivers were sized for the first finger gates.
     - Finger width and step drive are scaled together (attempt 3).
   * - Attempt 3 on the swing, the drive needed: stacks 3 times as wide, the combstep's S and R drivers 3
       times and sb and rb twice, on attempt 1's rails with drivers twice as wide. Swing 234, 96.0, 92.3
       and 404.8 mV at tt, ss_cold, ss_hot and ff_cold, kick_pct 3.64, 8.29, 6.84 and 2.28%, corr -0.987,
       -0.765, -0.913 and -0.977 (pulse bench). At tt the bench spent 10.61 pJ/b (steps 7.78, data rails
       2.73, driver 0.10), an estimated 11 pJ/b for the whole circuit.
     - Even at two and a half times the step energy the swing at ss stays under 100 mV, and the S/R skew
       (17 to 24 ps) and the rails (0.57 ns after DATA_R) spoil corr at ss.
     - Not kept. With two-transistor stacks gated by full-swing steps the swing at ss grows more slowly than
       the step energy, and 115 mV at ss_cold and ss_hot is out of reach within 5.7 pJ/b at tt. The best
       figure within the energy row stays the first round's: 54.1 mV at ss_cold and 48.3 mV at ss_hot
       (pulse bench, schematic).
   * - The first pulses after tx_en were the least typical: slots 0, 1 and 2 correlated 0.998, 0.988 and
       0.998 with the typical pulse of their polarity at tt, and 0.996, 0.991 and 0.997 at ff_cold, the rest
       0.9988 or better (precal, data 1 1 0 0).
     - Slot 1 follows no data change, so the rails are not the cause. Its error grows along the pulse, a
       stage delay 1 to 3 ps over eight windows away from the rest, which only the chain can make. The
       steps, rails and driver hold no state that would shift a later window more than an earlier one.
     - None in the combiner or driver. precal prints slot_corr and slot_corr_index.
   * - 0 V meters in the supply of each block inside the analog top, for an energy split in precal, made precal
       five times slower (the counter's meter) and stopped the ripple bench at its last time point with a time
       step too small on a meter's branch.
     - Not found. Without the meters the ripple bench counts exactly at tt.
     - The analog top has no meters. The split at tt was taken once with them (precal, data 1 1 0 0:
       5.61 pJ/b, DAC 0.12, core 1.27, steps 3.01, data rails 0.33, driver 0.76, counter and top cells
       0.12), and the pulse bench prints the steps', data rails' and driver's share from their own supplies.
   * - The pulse bench stopped with an invalid pointer in ngspice.
     - A vector was given the name of a measure in the same loop (peak).
     - Renamed.

DAC and counter
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - A counter of kit flops missed counts at 2 GHz at ss (99 of 100 at ss_hot, 67 of 100 at ss_cold).
     - The kit flop's minimum pulse width, near 0.3 ns at ss.
     - Own TSPC toggle for the first bit, which counts to 2.86 GHz at ss.
   * - A plain long mirror lost 2.3% (l = 1u) or 0.8% (l = 4u) of output current between 0.5 and 0.7 V at
       ss_cold.
     - Output conductance at the 0.35 V of headroom that is left.
     - 1u/4u source fingers with the steering and base switches saturated as cascodes: worst -0.62%.
   * - The counter of kit flops held 260 transistors, a third of the circuit's simulation cost.
     - Seven kit flops of 34 transistors each.
     - Own toggles: a TSPC first bit and static master-slave toggles of 15 transistors, 123 in all.
   * - The counter bench reported 2.86 GHz at ss, measured at 1.2 V.
     - The bench set .param vdd after the signoff header, and the last value wins.
     - Benches take vdd from the corner only. At 1.08 V the first counter failed 2.5 GHz at ss.
   * - Toggles of 12 and 13 transistors, written from a keeper node, failed at ss_hot 2 GHz and at ff_cold.
     - Writing from a keeper needs three strength levels, which collapse with weak PMOS pass gates at 1.08 V.
     - Two-level latches and an inverter for the toggle.
   * - A keeper fed from a node that changes after the node it holds fought every toggle and corrupted the count
       at tt.
     - A master keeper fed from the slave, and the first bit's keeper fed from Q0.
     - Each latch is held from its own inverter, and the first bit's low keeper is gated by its first stage.
   * - The counter drew 124 uA while held clear with its clock idle low (7 nA with it idle high), about
       0.2 pJ/b while pulses went out.
     - With the clock low, the precharge PMOS of bit 0 fought xclear0, which pulls the same node low.
     - The clock input is a NOR of CLK and CLR, so a clear holds clk_i high and the precharge off: 7.8 to 18
       nA over the four corners (counter bench), every count exact.
   * - One count too many after a clear at ff_cold.
     - With the clock high and the first stage high, releasing CLR counted an edge.
     - The state node's polarity was flipped, so CLR forces the second stage low whatever the first holds.
   * - Bit 1 miscounted at 2.2 GHz at ss_cold.
     - Long keeper gates slowed Q0, so bit 1's two pass gates were open together too long.
     - Keepers of 1 um, the low keeper gated by the first stage, and a pin inverter with a lower threshold.

Analog top
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Every kit buffer on B0..B5 and DATA had its output tied to its input.
     - Inner nets b0..b5 and data were the ports B0..B5 and DATA, because ngspice node names ignore case.
     - Inner nets have names of their own (code0..code5, data_in).
   * - The first whole sequence at tt sent 22 of 54 PRBS bits wrong, each time on the first bit after a change,
       and the worst correlation was +0.999.
     - DATA_R moved 0.96 ns after the launching edge (the falling-edge flop of the plan), while the windows of the
       pulse run from 0.62 to 1.13 ns after it, since the combiner's split and buffers add 0.35 to 0.4 ns that the
       plan did not have. The data rails switched in the middle of a pulse.
     - A second kit flop retimes DATA_R to the next rising edge, so D1 and D0 switch between the last window of
       one pulse and the first window of the next.
   * - With the retiming flop the sequence at tt still sent 22 of 53 bits wrong, and the worst correlation stayed
       at +0.99999. Every pulse carried the bit before its own.
     - d_cosim delays every output of the logic by 1 ns unless told otherwise, so DATA moved 1.02 ns after the
       bit clock edge and the falling-edge flop took the previous bit. The first diagnosis above was wrong.
     - The bench sets d_cosim's delay to 0.3 ns, the routed logic's clock-to-output delay. The falling-edge flop
       is gone: one kit flop takes DATA on the next rising edge, so the path from the logic is a whole bit.
   * - The data rails settled only 0.13 ns before window 0 opened, against 0.66 ns of room after window 7.
     - The data path (flop and three inverters) is nearly as long as the path from the clock gate to window 0.
     - Four more lead stages open the windows 0.25 ns later. They track the calibrated stage delay.
   * - The calibrated centre frequency at tt was 7.75 GHz (-3.2%), and the ratio bench read 6.88.
     - The pulse's spectral centre lies 2.5% below 1/(2 td), which the chain-to-ring ratio of stage delays
       (7.00 in the core bench) does not see.
     - Each ring node carries a gate pair of 0.15u/0.13u that slows the ring by the same share: 7.04.
   * - After the data fix the sequence at tt still had one wrong pulse (the first data 1 after five data 0) and
       a worst correlation of -0.895. Every data-1 pulse put -110 to -240 fC net into the output node and every
       data-0 pulse as much the other way, so the node wandered with the data and the first half-cycle after a
       run fell below half of the peak.
     - The odd windows were 20 ps longer than the even ones at the driver (53 against 73 ps), although the tap
       buffers' windows were within 3 ps. The S steps fell slower than they rose, and the R steps rose slower
       than they fell, in the last inverter of each step.
     - The S drivers' NMOS widened from 4.5u to 6.5u, the R drivers to 4u/14u, and the inverters before the R
       drivers by half: windows within about 3 ps of each other and 6 fC a pulse (precal deck at tt,
       alternating data). A faster idle divider (2.0 or 2.7 kohm a leg) was tried first and left the charge a
       pulse unchanged.
   * - With the R drivers at 4.5u/16u the windows were even, but the worst correlation at tt fell to -0.82.
     - The larger R drivers slowed the R steps, so data-0 pulses left 11 ps after data-1 pulses (a phase of
       0.09 cycle at 8 GHz).
     - The inverters before the R drivers widened by half, which brings the two within 1 ps.
   * - The operating point failed at ss_hot with the whole circuit, even through ngspice's transient fallback.
     - Nodes with no DC path while their devices are off (stack inner nodes of the driver, dynamic nodes of
       the counter) leave the matrix near singular.
     - The KLU sparse solver (option klu), which found the operating point at every corner. A shunt of
       1 Tohm on every node (rshunt) mended ss_hot but broke the ratio bench at tt.
   * - Started from zero with uic and a supply ramp instead, the replica ring took 60 ns to reach speed.
     - The DAC's reference node carries about 7.5 pF of source gates and settles through the 20 uA diode
       alone, with a time constant near 28 ns.
     - The benches start from the operating point. Enable must follow power-up by about 150 ns, which the
       datasheet is to state.
   * - The ripple bench stopped with 'timestep too small' at its last time point at ff_cold.
     - The trapezoidal integrator rang on the bias node VBP.
     - Gear integration for every bench (reltol 1e-3).

Benches and logic
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure
     - cause
     - fix
   * - Under d_cosim every flop of the logic changed twice on each clock edge, so the counting window lasted
       three reference cycles instead of six and the counter clear was 10 ps long.
     - The input bridges had a band of unknown level between two thresholds. Going from 0 through X to 1 is
       two rising edges in Verilog.
     - One threshold at half the supply on every input bridge.
   * - Outputs of the logic reached the analog blocks as mid-rail levels before the first clock edges.
     - The flops start unknown, and a bridge drives an unknown as neither rail.
     - EN low clears RING_EN, DONE, CAL_ERR, TX_EN and DATA at once, so that no pulse can leave before the
       clocks run.
   * - The reset test counted every output as unknown.
     - Icarus gives $isunknown of a concatenation as 1 even where every bit is known.
     - The test checks the reduction XOR of the outputs against x.
   * - A short low pulse of EN between two reference edges cleared DONE and TX_EN but started no new search.
     - The enable synchroniser missed the pulse.
     - EN low clears the synchroniser at once, so every low pulse restarts the search.
   * - Records written with .options interp held swings of tens of volts on OUT, while the same run without it
       was sound.
     - The interpolated output of this ngspice build is wrong for this circuit.
     - No interp; the measurement resamples the record itself.
   * - A vector comparison with > in a .control line wrote a file.
     - ngspice takes > there as an output redirect.
     - Comparisons in .control use gt.
   * - A deck whose analysis line stands outside the .control block ran its analysis twice under ngspice -b
       where .meas param lines were present.
     - ngspice runs the netlist's analyses after the control block in that case.
     - Block benches run the analysis inside the control block and end with quit.
   * - The run with IREF open took 5.8 minutes for its first 60 ns (3,527 points), and a whole dead-ring
       calibration would have taken about 20 minutes.
     - The bit and reference clocks' edges set the time step whether or not the ring runs, and a dead ring
       counted nothing in six windows before CAL_ERR rose.
     - A window that counts nothing ends the search at once with CAL_ERR, about 75 ns after EN: 120 ns of
       record, 5.4 minutes at tt (iref_open, ``signoff sim``).
   * - The logic bench's ring stand-in drifted one half-cycle count against its own formula near a boundary.
     - Each half period was a delay rounded to 1 ps, and a 1 ps counter pulse was added every cycle.
     - Edge times are computed from the start of the window, and the counter counts the stop tap's falls.
   * - Every ratio sample's post step failed with a shape error.
     - precal's slot cutter began to return the slot start times beside the slots, and ratio, which shares
       it, took the pair for the slots.
     - ratio takes the slots alone, and a test runs ratio's post step on a record with a known answer.
   * - The whole sequence at ss_hot found no operating point, even through ngspice's transient fallback, once
       the data rails came from datarail and the counter's clock was held by its clear.
     - The KLU solver's gmin and source stepping both fail there, and its transient fallback stops with
       'timestep too small'. With the Sparse 1.3 solver an operating-point run of the same deck converged at all
       four corners (gmin or source stepping), but in the whole run at ss_cold its stepping and transient
       fallback failed in the same way (CI run of this revision).
     - seq selects the sparse solver in its own deck (.option sparse), and runs at ss_hot to CAL_ERR at code 63
       (28,779 points, 21.1 minutes); ss_cold, which ran to CAL_ERR on KLU, now finds no operating point. Open:
       each solver loses one slow corner.
   * - ratio, ripple and precal still reach their operating point only through the transient fallback, with
       either solver, at most corners and in most mismatch samples.
     - Not found in full. The DC problem holds several loops that only a clock or a clear decides: the stop
       flop is released while RING_EN is low, so at DC the replica ring may be enabled (seq's operating point at
       tt has EN high and the ring at its unstable mid-rail point), and the retiming flop, the half-cycle flops
       and the counter's keepers hold their state. Operating-point runs alone: a hint of the stop flop's state
       (.nodeset) let ripple converge at all four corners but not precal; a NOR of the flop and the clear that
       holds the ring stopped at DC, with the flops reset by the clear, converged in 7 of 12 decks; the counter
       without its bit 1 to 7 keepers converged at ff_cold; 1 Gohm on every node (rshunt), more iterations
       (itl1 1000) or finer gmin steps did not help. With the sparse solver the ratio run lost samples 14 and 15
       instead of 8 and 15. A supply ramp from 0 V converges in every deck, but the DAC's reference then takes
       about 150 ns to settle.
     - Open, listed in signoff/pending (operating_point).
   * - The first two pulses after TX_EN at ff_cold correlate at 0.944 and 0.959 with the typical pulse of their
       value, against 0.996 or more from the fourth on, which sets corr there (-0.926).
     - Slots 0 and 1 arrive 6 ps early and slot 2 2 ps early (cross-correlation lag against the typical pulse).
       precal at ff_cold shows the same: from CLKG to T0 the second pulse takes 335.3 ps and the settled ones
       340.5 ps, and VBP stands 2 mV low before the second pulse. Neither a DAC step of one LSB 3 ns before the
       first pulse nor a ten or thirty times larger decap on VBP and VBN changed the early pulses, so the bias
       lines are not the cause alone.
     - Open (R37), corr at ff_cold listed in signoff/pending.
