Design review
=============

The plan was read before any design work by reviewers who had no part in it and got only the
requirements and the plan. They worked concrete cases through it and reported the faults they
could show (cases 1 to 10). The first transistor-level cut was then read the same way, with its
netlists, its waveforms and stress runs made outside CI (cases 11 to 20), and the revised plan
once more (cases 21 to 26). The built design, with every row met on the extracted core, was
read again with its netlists, waveforms, drawn cells and model and with stress runs outside CI
(cases 27 to 38), and the plan for the interface and the quadrature mode once more (cases 39 to
43). Each entry below gives the failing case, its severity, the fix (or
the reason for none) and the test or run that covers it. "Run" means the bench or test exists
and runs in CI today; "make" names a make target that is run once and recorded in the design
notes. The drawn gm_array and quad_array are simulated extracted in every bench.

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
       against 1.5 ps), and hr_a at fs_hot on the extracted core (41.8 dBc).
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
     - Run: logic_bench, and logic_flow at 0.680 ns with a 5% derate (setup slack 0.111 ns at
       the slow library).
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
     - Run: hr3_mismatch and hr5_mismatch rows with 20 samples in both ranges. Make:
       mismatch-300 (worst of 300 samples 35.4 dBc in range A, 35.8 dBc in range B).
   * - 9
     - With fixed degeneration, the quarter bias of range B leaves Gm near 0.7 of range A, and
       a 100 mV peak input takes about 90% of each side's current.
     - serious
     - Degeneration grows four times in range B through PMOS switches at the strings'
       midpoints, a virtual ground. The load grows 3.4 times (not four) to keep the gain of
       range A.
     - Run: cg_a and cg_b at every corner, and the model's op1db_b (141 mV against 167 mV in
       range A).
   * - 10
     - The plan's run times add up to more than 180 CPU minutes.
     - moderate
     - CI budget of 150 CPU minutes, circuit faults aimed at lo_a.
     - Run: the whole sign-off is timed in each CI run.
   * - 11
     - The fold sinks leave saturation at slow_hot with the benches' own 100 mV input: the fold
       nodes dip about 55 mV at each commutation.
     - serious
     - Margins of every device kind became rows. The sinks could not be given the room without
       losing HR3 to fold capacitance, so their rows stand open, out of reach after four recorded
       attempts.
     - Run: margin_sink_a and margin_sink_b (DC, full scale), transient_sink_a and
       transient_sink_b (harmonic benches, with the dips).
   * - 12
     - The 200 mV full-scale input does not fit: no fixed common mode serves both the tails
       (slow_hot) and the input devices (ff, 1.32 V, 105 C).
     - serious
     - bb_cm output from a replica in bias_ref (a switch at the fold current density and an input
       device a Vsg below a tap between vdd and its source), wider tails, narrower switch fingers.
     - Run: margin rows of tail, input, switch, follower and follower sink at every corner.
   * - 13
     - The common-mode window about the fixed offset was only 60 mV wide.
     - serious
     - bb_cm, with 50 mV of driver error either way designed in.
     - Run: the margin benches step bb_cm by -50, 0 and +50 mV.
   * - 14
     - ff, 1.08 V, 105 C, a crossing inside the specification's ranges, took the input devices
       out of saturation.
     - serious
     - As 12, and in range B one more tail finger in the PMOS diode lowers the tails' share.
     - Run: margin_a_fast_crossings and margin_b_fast_crossings at ff with 1.08 and 1.32 V, -40
       and 105 C.
   * - 15
     - A reset release 0.125 to 0.5 of a period after a clk_p rise started the counter an edge
       early or left the LO pairs at half swing.
     - serious
     - rst_n is synchronised to the receiver's clock and releases the clear at a fixed phase.
     - Run: lo_a and lo_b release reset at points spread over a clock period at every corner.
   * - 16
     - The LO measurement read a broken LO as clean and counted start edges from a drifting
       latency estimate.
     - serious
     - Latency from the steady state, start edges from the forced run alone, half-swing pairs and
       double crossings counted as errors.
     - Run: pytest cases for a half-swing pair, a latency one period off and an early start.
   * - 17
     - The flip-flops were dynamic: with the clock stopped at ff, 1.32 V, 105 C both lines of a
       pair drifted to vdd.
     - serious
     - Static storage, complementary rails held by cross-coupling.
     - Run: lo_a and lo_b stop the clock high and low for 2 us each and restart it.
   * - 18
     - Bent degeneration strings came out 1.0% over 17/12.
     - moderate
     - Identical unbent strips in series, in the schematic and the layout.
     - Run: gm_array's own rows gm_ratio_b and gm_ratio_c on the extracted cell, and gm_offset,
       whose nominal HR3 of the weights reads the 70.8 dBc of 17/12 alone.
   * - 19
     - With another kit in $PDK, xschem left a netlist whose devices read "IS MISSING" and the
       harmonic bench passed on a mixer with no bias cell.
     - serious
     - The Makefile pins the kit, deletes a target whose recipe failed and rejects a netlist with
       a missing device.
     - Run: tests/test_build.py.
   * - 20
     - HR3 at fs_hot fell with the fold-node wire estimates doubled.
     - moderate
     - gm_array and quad_array abut along the fold pins, so the fold wiring is drawn and
       extracted with them.
     - Run: hr_a and hr_b on the extracted core at every corner.
   * - 21
     - No bench applied the full-scale input or a bb_cm error.
     - serious
     - DC margin benches margin_a and margin_b: rst_n low, input at plus and minus 200 mV, bb_cm
       moved 50 mV either way.
     - Run: the margin rows.
   * - 22
     - All of a sink's mismatch reaches the load, and the worst of 20 samples was 2.2 dB over the
       limit.
     - serious
     - gm_offset splits each cell's offset into sink and pair parts. The worst sample of the whole
       mixer is set by the quads and the LO generator as much as by the sinks.
     - Run: hr3_mismatch and hr5_mismatch rows with 20 samples; gm_offset (make mismatch-dc for
       300 samples). Make: mismatch-300, no sample of 300 under 32 dBc.
   * - 23
     - The sequencer RTL's reset release is a half-period path and a missed first edge leaves the
       rings out of step.
     - serious
     - Rings held in reset with the clock stopped low, started through the kit's latch-based clock
       gate enabled by a rising-edge synchroniser.
     - Run: logic_bench releases reset at 14 points of the period and from an out-of-step state;
       logic_flow slack at the slow and fast libraries. Fault: logic_ring_twist, caught by
       logic_bench.
   * - 24
     - In common centroid every fold net spans the array, so its wire capacitance does not scale
       with the units, and quad B's fold time constant came out shorter.
     - serious
     - Fold wiring padded in proportion to the units in both drawn cells.
     - Run: core_cap prints each fold net's capacitance per unit on the extracted core, row
       fold_cap_per_unit (spread at most 3%).
   * - 25
     - A model with a linear output path is blind to output compression.
     - moderate
     - The model applies a static curve of the output path.
     - Run: im3_model_a at every corner (worst -42.4 dBc at fast_cold). Make: im3-transistor,
       -42.0 dBc on the transistors at fast_cold.
   * - 26
     - The lo benches loaded the quads with ideal current sources and resistors.
     - moderate
     - The lo benches run the whole mixer, with the baseband at bb_cm.
     - Run: lo_a and lo_b.
   * - 27
     - The counter uses both clock edges, so the 45 and 135 degree pairs move one for one with the
       clock's duty. At fs_hot a clock high time 3 ps short (49.56%) read HR3 39.6 dBc.
     - serious
     - A duty corrector in clk_rx. Two designs were tried and neither holds every corner yet
       (design notes, "Duty corrector"), so the receiver has none and the duty rows stand open.
     - Make: duty runs lo_duty_a and lo_duty_b, which step the duty 49, 51, 49% at every corner
       (duty_spacing, duty_settle and duty_overshoot rows), hr_a at fs_hot at 49% and 51%
       (hr3_a_duty, hr5_a_duty) and lo_offset_a over 20 samples (duty_residual_mismatch_a). The
       rows join the sign-off with the corrector; the part stands in pending.
   * - 28
     - bb_cm was 94 mV at slow_cold, so a full-scale input with bb_cm 50 mV low needed a baseband
       pin below ground.
     - serious
     - Input devices with their n-wells on their own sources, in the cells and in the replica,
       tails of 72 um, and a replica tap that range_sel moves from 0.396 (A) to 0.448 (B) of
       the switch Vgs. bb_cm is at least 200 mV at every corner.
     - Run: margin_a and margin_b print bb_cm and the lowest and highest baseband pin at full
       scale with bb_cm off by 50 mV (rows bb_cm_a, bb_cm_b, bb_pins_a, bb_pins_b and their ff
       crossings).
   * - 29
     - bb_cm is a node of 90 to 340 kohm, sensed in the benches by an ideal source, and no load
       was stated.
     - moderate
     - The allowed load is the sense gates of two drivers: 2 pF and 20 nA of leakage either
       way, which move it by at most 10 mV.
     - Run: the margin benches load bb_cm so and print its shift (rows bb_cm_load_a,
       bb_cm_load_b).
   * - 30
     - The bias input returned to vss in the benches, so the supply rows left out its 50 uA, and
       range B then read 1.215 mA.
     - moderate
     - The benches source ibias from vdd. The follower sinks went from 15 to 12 bias fingers.
     - Run: idd_b on hr_b at tt.
   * - 31
     - Each LO track in quad_array faced the output track of its own polarity, so zero baseband
       left a carrier of -34.5 dB at tt and -26 dBc at slow_hot.
     - serious
     - The output tracks swap levels at the centre of each row, and grounded shields beside quad
       B's fold risers balance their coupling.
     - Run: carrier_a and carrier_b from the gain benches at every corner; quad_array's own row
       lo_out_imbalance.
   * - 32
     - gm_array returned 2.86 mA of sink current on one 0.5 um Metal1 stripe a row and single
       vias, lifting the sink sources by 7 to 14 mV that the extraction cannot show.
     - serious
     - Sinks return on Metal1 and Metal2 straps into 6 um vss verticals at both edges with via
       arrays, tails are fed from Metal3 straps into an 8 um vdd vertical, each at most 0.91 mV
       of drop by calculation.
     - The calculation in the design notes ("Drawn cells and their fold wiring"); DRC and LVS
       of gm_array.
   * - 33
     - Each cell's p and n sides sit in different columns, so a gradient symmetric about the
       centre becomes an offset.
     - moderate
     - Not fixed. An interleave by rows within column pairs was drawn clean but cost 0.86 dB of
       HR3 at fs_hot through fold capacitance, and was taken out.
     - The 20-sample mismatch rows; the attempt is in the design notes.
   * - 34
     - layout/reduce.py merged a cell side's 12 or 17 instances into one device, so their
       mismatch was drawn once.
     - moderate
     - The fingers are split into as many devices as the schematic has instances on the same
       nets.
     - Run: the 20-sample rows on the split netlist; the worst before and after are in the design
       notes ("Extracted devices per schematic instance").
   * - 35
     - The model's output-path .ac injected its test current at cell A's fold nodes, and two fit
       branches fell back to "no pole".
     - moderate
     - The test current goes into the load nodes, and a response that no pole fits stops the
       bench.
     - Run: model_match_a and model_match_b; pytest cases for both branches and for the
       worst-of pick and sign check of the match.
   * - 36
     - After the README's first line, make spectrum failed in a fresh clone.
     - moderate
     - The Makefile makes its own Python environment and every target depends on what it needs.
     - Run: CI runs make spectrum, then make check, in a fresh clone.
   * - 37
     - The fold sinks leave saturation at each commutation at tt with 1.08 V (-3 mV), and by
       -89 mV with a full-scale tone at slow_hot.
     - serious
     - A fourth attempt, switches in isolated p-wells, raised the sinks but took the switches and
       input devices out of saturation at fs_hot. Both sink rows are out of reach with four
       recorded attempts.
     - Run: margin_sink_a and transient_sink_a, printed as unmet.
   * - 38
     - With the quads' gate loads doubled on the LO lines, HR3 at fs_hot fell from 41.80 to
       41.33 dBc, so the undrawn LO lines carry part of the margin.
     - moderate
     - Waits for the LO generator's layout.
     - Not covered yet.
   * - 39
     - With the Q quads in place of dummies, lo0 and lo90 would lose channel charge that lo45
       keeps, about 1.0 to 1.7 ps of spacing.
     - serious
     - Planned for the quadrature mode: every line the same number of fingers with a channel in
       each mode.
     - Waits for the quadrature mode.
   * - 40
     - A 1 uA load on bb_cm moves its tap by the whole 10 mV allowance, and a stiff divider
       would put range B at about 1.4 mA.
     - serious
     - As 29. The driver senses bb_cm with a MOS gate, so no buffer is needed.
     - Run: bb_cm_load_a and bb_cm_load_b.
   * - 41
     - A duty corrector settles on its own offset, 4.8 mV of sensed signal for the whole
       0.2 degree, and an unclamped control winds up while the clock stands.
     - moderate
     - Sense devices of 10 um2 and a bounded control in the corrector designs; neither design
       holds every corner yet.
     - Make: duty (duty_residual_mismatch_a over 20 samples, and the LO benches with a restart
       segment after each clock stop).
   * - 42
     - Parallel strips that halve range A's load give range B 284 ohm in place of 556 ohm.
     - moderate
     - Planned for the quadrature mode: two identical full load strings.
     - Waits for the quadrature mode.
   * - 43
     - CI took 130 to 159 CPU minutes before the Q path, which adds about 45% to every
       whole-mixer bench.
     - serious
     - hr_b at the gain benches' tolerances was tried and rejected (HR moved by up to 12 dB at
       fast_cold). CI's time is recorded in the README.
     - Run: CI timed from a fresh clone.
