Design review
=============

The plan was read against the requirements before any circuit was drawn, and
every fault below was shown with a worked case. Each row gives the case that
fails, how serious it is, what was changed, and the run that shows the change.
Rows 1 to 13 come from the first reading of the plan, rows 14 and 15 from a
second one.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - The lane starts from an operating point with each data input at its
       first bit. The far end's static bit passes the resistive bridge at DC
       and charges the coupling capacitors, and the slicer input then carries
       a step of 45 to 90 mV that decays over about 5 ns, so the first far-end
       ones are sampled near 0 mV.
     - serious
     - Every lane transient holds txp = txn at both ends for the operating
       point and steps into the first bit at the first edge, so the coupling
       capacitors start at the mean of the DC-balanced pattern.
     - lane bench, own row start_offset at tt (at most 5 mV), then errors_tt
   * - Four summing resistors form the receive input as half of the bridge
       difference. The far-end signal is halved and the echo row reads 6 dB
       better than the real balance, so it passes with Rbal anywhere from 30
       to 80 ohm.
     - serious
     - No summing network. The receive amplifier has two input pairs on
       shared loads and each of the four inputs has its own coupling
       capacitor and bias resistor.
     - port bench (echo_rejection), rxamp bench (rx_gain)
   * - The far end reflects part of our own launch back as if it were data,
       about 10 dB above the hybrid residual, and the port bench with an
       ideal 100 ohm far end never shows it.
     - serious
     - Size Rd, Ra and Rt for a match of -16 dB in band, and carry the far-end
       reflection in the eye budget. The port bench has a second case whose
       far end is a silent lane end and prints its reflection.
     - port bench (return_loss, ``far_reflection_db``), lane eye_width at
       ss_hot
   * - The eye budget left out the predriver's bandwidth and the RC of the
       summing node, and a linear estimate then gives 0.26 UI at the slow
       corners.
     - serious
     - Drop the summing node and give the predriver enough current for a
       time constant near 15 to 20 ps into the output pair's gates.
     - lane eye_height and eye_width at ss_hot and ss_cold
   * - A 15 mA tail gives 432 mVppd at tt and 460 mVppd at ss_hot, on the
       launch row's limit.
     - moderate
     - Size the tail for about 400 mVppd at tt.
     - tx bench (launch) at every corner
   * - A coil Q of 8 taken as the Q of its series branch reads 3 to 6 at the
       terminals, where the winding capacitance lowers it.
     - moderate
     - Q is Im(Z11)/Re(Z11) of one coil at 5 GHz at its terminals, far end
       grounded and the other coil open, and the branches are sized from it.
     - coil bench (coil_q, coil_reactance, coil_srf)
   * - A gain of 2.0 at tt reaches 2.26 to 2.30 at ss_cold, where the rppd
       load is high and gm rises.
     - moderate
     - Centre the gain near 1.95 at tt and check the spread at every corner.
     - rxamp bench (rx_gain) at every corner
   * - txcore and the hybrid held the same passives, so an extracted row could
       pass on schematic passives.
     - moderate
     - The passives are one leaf, hybrid_rc, and txcore instantiates
       tx_driver and hybrid_rc. Once txcore is drawn it is listed with its
       layout in place of its two children.
     - sign-off notes name the cells simulated from schematic
   * - The receive amplifier's own offset reaches the slicers at a gain of 2,
       and no budget held it.
     - moderate
     - Budget the offset at the decision for both: at most 8 mV sigma from
       the amplifier at its output, 4.5 mV from the slicer.
     - rxamp bench, own row rx_offset (30 samples), still open at 8.9 mV
   * - An LTRA line with its loss in G draws about 9 mA of DC into ground, and
       with its loss in R adds a flat 23 ohm.
     - moderate
     - LTRA segments carry only a realistic DC resistance. Small skin-effect
       sections in series and R-C dielectric shunts between them give about
       2 dB at 5 GHz and draw no DC.
     - ``make line``, figures in the line's design notes
   * - A CI run holds about 14 lane transients, not four.
     - moderate
     - Run them in parallel, one thread each, and time one pass at ss_cold.
     - CI time printed by .ci/run, lane pass time in the notes
   * - The slow Liberty corner leaves about 1.2 ns of logic in a 2 ns word
       clock.
     - moderate
     - Precompute the running-disparity flips and pipeline the comma
       alignment and the error counter.
     - flow bench (flow_setup_slack), not built yet
   * - With the predriver's high level at VDD, the on device of the output
       pair can leave saturation where its threshold is low.
     - moderate
     - Shift the predriver's levels down with a common load resistor, and
       print the on device's drain and gate levels.
     - tx bench at ff_cold and ss_cold
   * - Each receive pair that senses A+ against A- sees the whole launch
       (about 360 mV with a far-end wave on top) and steers fully, so the
       wanted 106 mV difference is lost in the pairs. The echo row still
       passes, because it subtracts small-signal voltages that no one pair
       senses.
     - serious
     - One pair senses A+ against B+, the other B- against A-, on the same
       loads. The launch is then common mode at each pair and the output is
       unchanged. Echo is taken at each pair's own inputs.
     - tx bench, own row rx_pair_launch (the launch at each pair's own
       input while the end transmits), and the rxamp bench's launch-like
       drive
   * - No configuration checks the drawn core or puts its extracted netlist
       into the lane and port benches, so a layout with 60 fF more on A than
       on B, or an LVS mismatch, would pass every row on the schematic.
     - serious
     - A configuration of kind analog for txcore, with DRC, LVS and
       extraction, and the lane and port benches on its extracted netlist.
     - not built yet, listed in the pending list
