Design review
=============

The plan was read before any design work by reviewers who had no part in it and got only the
requirements and the plan. They worked concrete cases through it and reported the faults they
could show. A second reading of the plan added two more cases. Each entry below gives the
failing case, its severity, the fix (or the reason for none) and the test or run that covers
it. "Run" means the bench or test exists and runs in CI today, on the schematic; "to come"
means the part it needs is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - NMOS quads stacked on NMOS input devices need about 1.06 V at slow_cold, which leaves
       about 20 mV of switch overdrive at 1.08 V.
     - serious
     - Folded transconductor: PMOS pairs with PMOS tails, NMOS fold sinks, NMOS quads with their
       sources on the fold nodes, load to vdd.
     - Run: hr_a and hr_b print the margin (Vds less Vdsat) of tail, input device, fold sink
       and switch at every corner.
   * - 2
     - Drivers scaled 12 : 17 : 12 load the middle flip-flop more, so its pair arrives 2 to
       7 ps late and HR3 from that pair alone falls to 42 to 54 dBc.
     - serious
     - Four identical flip-flop and driver chains. Dummy switches pad every LO line to 48
       fingers (24 units a pair).
     - Run: lo_a and lo_b print each pair's spacing error at every corner (worst 0.29 ps
       against 1.5 ps). To come: hr_a at fs_hot on the extracted core.
   * - 3
     - The phase budget said 0.3 degree gives 53.6 dBc, where it gives 51.6 dBc, and the
       current note allowed more than the table.
     - moderate
     - Phase allocation of 0.2 degree (1.5 ps), sum of errors -42 dBc, current table rebuilt.
     - Run: pytest of the harmonic measurement on synthetic eight-step waves (middle pair
       0.3 degree late reads 51.6 dBc, middle weight 1% high reads 55.6 dBc).
   * - 4
     - No corner is slow and hot, where the flip-flops are slowest and rsil is 42% high.
     - serious
     - Five corners: tt, slow_cold, slow_hot, fast_cold and fs_hot.
     - Run: every bench at every corner in each CI run.
   * - 5
     - Sequencer RTL clocked on both edges has half-period paths, about -0.16 ns of setup
       slack at the range A clock in the slow library.
     - serious
     - Two twisted rings with full-period paths, kept in step by the reset release. The flow
       script prints its own period and derate.
     - To come: logic_bench and logic_flow.
   * - 6
     - During reset all quads steer one way, so a DC input puts a step on the output coupling
       that reads HR3 of 38 dBc in range B on a perfect core.
     - moderate
     - The baseband is held at zero until the counter has run two IF periods after release,
       then ramped over one.
     - Run: pytest of an exact eight-step wave with a decaying tail of the step's size (38.4 dBc
       at the step, 72.9 dBc after four time constants), and hr_b, which applies the input
       after release. A run with the input applied before release is not made.
   * - 7
     - The plan said the counter's unused states form a second cycle. With flip-flops split
       between clk_p and clk_n, every state joins the sequence within two edges.
     - moderate
     - No correction gate. Reset gives the known start.
     - Run: lo_a and lo_b from a forced 0100 state (start_edges 1 at every corner).
   * - 8
     - The mismatch budget took the worst of 20 samples as 2 sigma and left out the cells'
       offset currents, which read as weight errors with a DC input.
     - moderate
     - Budget at 3 sigma with offsets. Tails and sinks sized for offset.
     - Run: hr3_mismatch and hr5_mismatch rows with 20 samples in both ranges. To come: the
       300-sample make target.
   * - 9
     - With fixed degeneration, the quarter bias of range B leaves Gm near 0.7 of range A, and
       a 100 mV peak input takes about 90% of each side's current.
     - serious
     - Degeneration grows four times in range B through PMOS switches at the strings'
       midpoints, a virtual ground. The load grows 3.4 times (not four) to keep the gain of
       range A.
     - Run: cg_a and cg_b at every corner. To come: the model's op1db_b.
   * - 10
     - The plan's run times add up to more than 180 CPU minutes.
     - moderate
     - CI budget of 150 CPU minutes, circuit faults aimed at lo_a.
     - Run: the whole sign-off is timed in each CI run.
   * - 11
     - With a fixed baseband common mode the fold nodes follow vdd and the input devices lose
       their Vds at 1.32 V. It holds for the plan: no fixed common mode meets both the tails at
       slow_cold and the input devices at fast_cold.
     - serious
     - The common mode is a fixed offset below vdd, 0.90 V in range A and 0.70 V in range B,
       because both the input and switch Vgs fall by about 0.1 V at the quarter bias.
     - Run: rows input_headroom_a_high_supply and input_headroom_b_high_supply, at 1.32 V
       and both -40 and 105 C.
   * - 12
     - The sequencer's reset release needs the half-period path that the two rings were chosen
       to avoid, and a missed first edge leaves the phase order wrong until the next reset.
     - serious
     - Both rings are held in reset with their common clock stopped low, and the clock is
       started through the kit's latch-based clock gate, enabled by a rising-edge synchroniser.
     - To come: the sequencer and its bench, which releases reset at several points of the
       clock period.
