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
     - The predriver's loads now go straight to vdd with 0.44 V of swing,
       and the on device's margin above saturation is an own row.
     - driver bench, own row tx_on_saturation at every corner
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
       extraction, and the lane, lane12g5, port and tx benches on its
       extracted netlist.
     - ``signoff run signoff/txcore.toml`` (DRC, LVS, core_launch), and the
       lane and port rows of ``signoff run signoff/sawdex.toml``

Review of the first cut
-----------------------

The first cut was read as at a design review, with every block's operating
points at the worst corners and the measurement code against independent
known answers. Each row below gives the case as it was found and what the
second cut does about it.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - The slicer's tail sits 139 to 169 mV below saturation at ss_hot, so
       the latch's loop gain is 1.44 and a 20 mV input is not decided within
       the 100 ps hold. Resizing the latch does not reach it.
     - serious
     - The latch now has no current source under it. Its clock pair, driven
       rail to rail, is the switched tail, and a resistor-loaded
       preamplifier sits in front with neutralisation capacitors.
     - slicer bench, own row slicer_decision at every corner, at the
       receive amplifier's output common mode and 40 mV to either side
   * - The receive amplifier's stack of load, cascode, input and tail needs
       1.07 V, so at ss_hot the inputs and tails leave saturation and the
       gain falls to 1.742.
     - serious
     - The cascodes are gone. Both input pairs share rppd loads of about
       210 ohm, and vcm comes from a replica of one input finger over an
       rppd in the bias cell.
     - rxamp bench, own row rx_saturation (at least 50 mV) and rx_gain at
       every corner, and ``make crossings``
   * - The bias reference used 5 um fingers and the tails 10 um ones, so every
       tail ran 12% high, and a fixed reference current let the launch and
       the gain leave their rows at the crossings of the ranges.
     - serious
     - Every mirror now uses the 10/0.5 um finger. The receive tails take
       60% of their current from a constant-gm core on an rppd, and the
       rest from the bench current. The driver's launch stays within its row
       at the crossings without a tracking current.
     - bias bench, own rows bias_loop_gain and bias_startup at every corner,
       and ``make crossings`` for launch and rx_gain
   * - The predriver's 0.305 V swing leaves 8.5% of the tail in the off
       output device at ss_hot, and the output tail is 28 mV below
       saturation there. The predriver draws 9.97 mA.
     - moderate
     - A 0.44 V predriver swing, a 360 um output pair and a 7 mA predriver.
       The driver's own bench measures the operating points in each data
       state. The output resistance step between the data states is under
       5% at every corner, while the on device's own output resistance stays
       near 130 ohm (three attempts in the driver's notes).
     - driver bench, own rows tx_off_share, tx_rout_step, tx_tail_headroom
       and tx_on_saturation at every corner
   * - The tx, rxamp and coupling benches held the slicer clocks still, and
       the slicer bench read its swing in a hold that was still regenerating.
     - moderate
     - Every block bench now runs the slicers' clocks rail to rail at 5 GHz
       through 50 ohm, and the slicer bench reads its swing after a 1 ns
       hold.
     - tx, rxamp, coupling and slicer benches
   * - The two slicers add 93 fF a side to the receive amplifier's output,
       which limits its bandwidth to 5.4 GHz against the plan's 7 GHz.
     - moderate
     - Each slicer now loads about 40 fF a side. The uncascoded amplifier
       carries two input drains a side, so its bandwidth is still under
       7 GHz. It is listed as unmet.
     - rxamp bench, bandwidth_ghz at every corner
   * - The isolation, eye, error and data-reading code returned a wrong
       figure for a short sweep, a cut record, a column array and a cut last
       line.
     - moderate
     - Each case is refused with an error, and each has a known-answer test.
     - pytest
   * - The lane's record ended a fixed 13 bits after the launch, and its eye
       rows came from the pass whose errors were not counted.
     - low
     - The record's tail follows the line's delay, and every lane row comes
       from the pass whose errors are counted.
     - lane bench

Review of the slicer and bias changes
-------------------------------------

The new slicer and the constant-gm receive bias were read by a reviewer who
had only the specification and the changed circuits, and who simulated them
on the schematic at the corners, at the crossings and at five more corners
inside the ranges.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - The slicer's offset sigma at tt is 6.56 mV over 30 samples, above the
       6 mV row. The gain ahead of the latch is only about 1.2, because the
       extra tracking loads cut it, so the latch pair's mismatch reaches the
       input almost whole.
     - serious
     - The preamplifier pair went from 16/0.13 um to 20/0.2 um, which gave
       5.02 mV, and the higher gain of the next fix brought it to 4.45 mV.
     - slicer bench, slicer_offset at tt with 30 samples
   * - At ss_hot the latch reaches half swing 94 ps into the hold, and at
       ss, 1.08 V, 100 C with bcs passives it does not decide a 20 mV toggle
       at all. The preamplifier's tail is in deep triode at 1.08 V.
     - moderate
     - The preamplifier's loads went from 650 to 870 ohm, which holds its
       gain near 1.9 with the tail in triode, and the latch pair and hold
       clock device were widened. The decision then took 83.5 ps at that
       crossing and 78.5 to 83 ps over 30 mismatch samples at ss_hot, and
       the offset sigma at tt fell to 4.45 mV.
     - slicer bench at every corner, and at the crossing ss_hot_bcs of
       ``make crossings``
   * - rx_saturation is 45.6 mV at ss, 1.08 V, 100 C with bcs passives, on
       the bias core's M2.
     - low
     - None yet. M2 is still saturated. The case is listed as unmet at that
       crossing.
     - ``make crossings`` (rxamp at ss_hot_bcs)
   * - The comment on the core's cascode claimed that it held the supply's
       effect on the core current to 2%. It is 5.8% from 1.08 to 1.32 V at
       tt.
     - low
     - The comment now gives the measured figure.
     - review's own supply sweep of the bias cell

Faults found in the model, the logic and the flow
-------------------------------------------------

These faults were found while the lane model, the pattern logic and its flow
were built and first run. No reviewer outside that work has read them yet.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Pulses taken from one bit out of the balanced start swing the model's
       slicer input to about +-300 mV where the transistor lane swings
       +-200 mV, and the model's eye reads 25 mV with no width at tt. The
       driver reaches a full one from balance in half an edge but returns
       slowly, so the launched pulse is too wide.
     - serious
     - Each pulse is the full-swing step, halved, less itself one bit later.
       The model's eye then reads 144.5 mV against 155.4 mV on transistors
       (7.0%).
     - model bench at tt (model_eye)
   * - The line model's intra-assignment delays give other samples in
       Verilator than in Icarus from 1.1 ns on, where the far end's first
       bits arrive.
     - moderate
     - The line keeps each bit's arrival time in a ring and delivers it from
       its own process. Both simulators then give the same samples.
     - comparison run of the lane pattern in both simulators, model notes
   * - At ff_cold the slicer ramp turns the decision 7 times on each ramp,
       because a latch does not settle within the hold so close to its
       offset, and the fit stopped with an error.
     - moderate
     - Each ramp's turning point is the mean input over all its changes of
       decision.
     - model bench at ff_cold
   * - The testbench around the model flipped the first bit on the line at
       1.75 ns, before any flip was chosen, because the list of flipped bits
       started at zero. The far end counted 5 errors for 6 flips.
     - moderate
     - A flip is compared only once it has been chosen. The far end now
       counts exactly 6.
     - logic bench (tb_lane)
   * - The first RTL missed setup at the slow corner by 0.79 ns, from the
       aligner's word register to a decoder register through 11 cells.
     - serious
     - The alignment and the decoder were pipelined further. The flow now
       reads 0.209 ns of setup slack at the slow corner.
     - flow bench (flow_setup_slack)
   * - RTL edited during a flow run made make redo every stage from synthesis
       inside the finish stage (509 s of a 937 s run).
     - low
     - The flow script works on a copy of the RTL made at its start, and
       fails if a file in flow/ changes during the run.
     - flow bench

Review of the margin and the CI cost
------------------------------------

A review run of commit 89c1bd0, with txcore extracted, probed the
slicers' inner nodes in a copy of the lane bench and tried held-out cases
that CI does not run. It found that the lane's margin is thin where no row
looks, and that CI costs too much CPU for a two-core machine. The figures in the first column are that run's, at tt unless they
say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - In mismatch sample 5 the far end's even slicer decides bit 120, a one
       after 0111001 and before 00, as a zero. The bit peaks at +61.7 mV at
       the slicer input, but at the clock crossing the latch holds only
       +16.3 mV (+54.6 mV in the nominal run) and slides through zero as it
       keeps following the falling preamplifier output.
     - serious
     - The slicer's preamplifier was widened to a pole near 21 ps, and the
       lane then made no error in any of the 10 samples. Before that, the
       model given the offsets that samples 5 and 6 carry needed 7.0 and
       3.5 mV more threshold to make their errors. With no error left in the
       lane, the known answer has no wrong bit to match.
     - lane bench (errors_mismatch, 10 samples at
       tt), ``make model-known-answer`` as recorded in the model notes
   * - The slicer's preamplifier acts as a gain of 2.89 with one 38 ps pole
       in series with the receive amplifier's 4.4 GHz, and the latch at the
       crossing follows the slicer input of 58 to 60 ps earlier. Sample 5
       adds a receive offset of -11.2 mV (2.3 sigma), the slicer's memory
       of its last decision about 10 mV, and the near end's reflection of
       the far end's own bits -27.8 mV. No row looked at any of these.
     - serious
     - The model's slicer has the preamplifier's pole, the tracking delay,
       an aperture, a regeneration and a memory, fitted at every corner.
       model_fit prints the cursors at the latch's tracking input, and
       ``make model-long`` sets the voltage margin beside three sigma of the
       combined offset. With the present slicer the pole is 21.5 ps at tt
       and 26.1 ps at ss_hot, the post-cursor 12.4% and 26.8% at 10 Gb/s,
       and the margin 30.1, 5.5, 14.1 and 23.0 mV at tt, ss_hot, ss_cold and
       ff_cold against 19.6 mV, with no error on PRBS15. These are printed
       figures without rows.
     - model_fit bench at four corners,
       ``make model-long`` (Long model records)
   * - At 12.5 Gb/s all 18 errors are lone bits whose slicer input was right
       by 29 to 73 mV. The preamplifier's post-cursor is 47.5% of its
       cursor, and the previous decision shifts the latch by 28 to 36 mV.
     - serious
     - None in the circuit, so errors_12g5 stays a stretch figure, now with
       6 errors. model_fit prints the cursors at 12.5 Gb/s, where the latch's
       post-cursor is 26.8% of the cursor at tt and 37.3% at ss_hot, and fits
       the regeneration on a toggle run at 6.25 GHz clocks as well as at 5 GHz.
     - lane12g5 at tt, model_fit bench at four corners
   * - The far-end pulse at the bridge difference, before the coupling
       capacitors, carries a tail of about -5 mV a bit for ten bits. The
       model's PRBS15 eye is 101.7 mV at tt and 69.1 mV at ss_hot against
       146.0 and 118.7 mV on the 130-bit pattern.
     - moderate
     - None in the circuit yet. model_fit prints the sum of the pulse
       from 2 to 30 UI after the cursor at the bridge difference, -46.4% of the
       cursor at tt and -45.4 to -48.0% over the corners at 10 Gb/s.
     - model_fit bench at four corners
   * - The model's slicer decided ``in > offset`` with an offset fitted on a
       schematic without mismatch (0.000 mV) and had no aperture or memory,
       so the model gave 0 errors in 40950 bits at every corner while a
       transistor sample failed. The generated ``doc/model_long.md`` had
       been edited by hand.
     - serious
     - The model's slicer reads its input through the fitted
       preamplifier pole and delay, regenerates the held level while the
       preamplifier's later changes still add to it, keeps a memory of its last
       decision, and takes its threshold from ``+threshold_mv`` and
       ``+threshold_END_PHASE_mv``. Each parameter is fitted at every corner.
       model_eye reads 7.91% at tt. ``doc/model_long.md`` is written only
       by ``make model-long`` and committed as it was written.
     - model_fit bench at four corners, model bench at
       tt (model_eye), ``make model-long``, ``make model-known-answer``, and the
       fault rx_load_length_model on model_amplifier_gain
   * - The port bench's AC analysis held txp = txn, so both output devices
       shared the tail, a state that data never holds. Echo, return loss and
       the far-end reflection were read in it alone.
     - moderate
     - The port bench holds the driver in one data state and then the other
       (the data inputs are set by ``alterparam``), reads return loss and
       the silent end's reflection from the line side and echo from an AC
       current driven across the driver's outputs, and reports the worse
       state of each. Echo is 32.28 dB at tt and 27.27 dB at ss_hot, the
       worst corner. The reflection is -10.30 to -10.80 dB over the four
       corners, worse than the -12.99 to -13.17 dB read in the mean state,
       so far_reflection stays open in ``signoff/pending``.
     - port bench at four corners and 30 mismatch samples at tt
       (echo_rejection, return_loss, far_reflection,
       echo_rejection_mismatch)
   * - A clean-clone ``.ci/run`` spent 11,770 s of user CPU on a loaded
       8-core machine, close to CI's two hours on two cores. About four
       fifths of the simulation was the lane runs, each two full transients
       of the extracted core.
     - serious
     - ``.ci/run`` now prints its wall time and the user and system CPU
       seconds of its children. The lane solves both passes with KLU, which
       takes the same timepoints and moves no phase or error count, and
       saves only what the eye search reads. Back to back on an idle 8-core
       machine, 89c1bd0 took 7,292 CPU seconds and 78f4c9a 7,642. With KLU
       in the model bench's runs too, ded0843 took 6,951, so CI is still
       951 s over its 6,000 s. Looser tolerances, longer steps and a
       cheaper eye search each moved the start offset by more than 1% or the
       eye phase by up to 4 ps, and were not kept. The budget stays open in
       ``signoff/pending``.
     - ``.ci/run``, which prints its wall time and the CPU seconds of its
       children, and the run-time sections of the CI and lane notes

Review of the clock placement
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - Clocked 43 ps after the eye centre that the counted run measures,
       the lane errs at ss_cold and ss_hot.
     - serious
     - Preamplifier pole near 21 ps (435 ohm loads), clocks 15 ps after the
       centre.
     - errors_placed, ``make placement``

Review of the slicer offset at the slow hot corner
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - Offset sigma 6.49 mV at ss_hot; slicer_offset ran at tt alone.
     - serious
     - Tail 30 fingers, tracking switch 64 um, tracking pair 12/0.16 um:
       5.51 mV. Clocks moved to 15 ps.
     - slicer_offset_corners, ``make placement``
