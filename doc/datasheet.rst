azohrmixer datasheet
====================

azohrmixer is a baseband-to-IF mixer for a narrow-band transmitter on IHP SG13G2. It rejects
the third and fifth LO harmonics without an IF filter, in two IF ranges selected by a static
pin. Range A covers 327.6 to 367.6 MHz at full bias, and range B covers 40 to 50 MHz at a
quarter of the bias for low-power operation, at about the same gain.

Three current-commutating sub-mixers share the baseband input and one rsil load. Their
transconductors are built of identical unit cells in the ratio 12 : 17 : 12, which is
1 : root 2 : 1 within 0.17%, and their switching quads are driven by LO phases 0, 45 and 90
degrees. The summed current is the baseband times an eight-step sine, which has no third or
fifth harmonic, and the differential path removes the even ones. The 7th and 9th harmonics
are the first that the eight-step sine keeps. A Johnson counter of four flip-flops, clocked on
both edges of a clock at four times the IF, makes the eight LO phases, and AC-coupled NMOS
source followers drive the next stage.

::

   bb_p, bb_n ──┬── gm A (12 units) ── quad A (LO 0°)  ──┐
                ├── gm B (17 units) ── quad B (LO 45°) ──┼── rsil load ── cmim ── followers ── out_p, out_n
                └── gm C (12 units) ── quad C (LO 90°) ──┘                                    (0.3 pF each)
   clk_p, clk_n, rst_n ── clock receiver, reset synchroniser ── Johnson counter ── 4 drivers ── 0°, 45°, 90°, 135° pairs
   ibias, range_sel ── bias reference ── tails, fold sinks, followers, bb_cm
                       (range_sel also switches the load and the degeneration)

The transconductor (gm_array) and the switching quads (quad_array) are drawn in common
centroid with dummies and abut along the fold nodes. The bias reference, load, buffer and LO
generator are schematics.

Ports
-----

==============  =========  ========================================================================
Port            Direction  Description
==============  =========  ========================================================================
vdd, vss        supply     1.08 to 1.32 V
bb_p, bb_n      input      Baseband, 200 mV peak differential full scale, common mode at bb_cm
bb_cm           output     Common-mode reference for the baseband driver, a replica of an input
                           device and a switch, at least 200 mV at every corner. A node of 90 to
                           340 kohm for the drivers' loops to sense with MOS gates: up to 2 pF
                           and 20 nA of leakage either way move it by at most 10 mV
clk_p, clk_n    input      LO clock at four times the IF, rail to rail, differential duty within
                           50 +- 0.2%, because the receiver does not correct duty yet
rst_n           input      Asynchronous. Low holds the counter at 0000
range_sel       input      Static. Low selects range A, high selects range B
ibias           input      50 uA into a diode-connected NMOS, drawn from vdd
out_p, out_n    output     IF output of the source followers
==============  =========  ========================================================================

Operating conditions
--------------------

The testbenches apply these conditions, and every figure below is taken under them at the top
IF of its range.

=========================  ==========================================================================
Condition                  Value
=========================  ==========================================================================
Supply                     1.08 to 1.32 V
Temperature                -40 to 105 C
IF, range A                327.6 to 367.6 MHz, clock 1310.4 to 1470.4 MHz
IF, range B                40 to 50 MHz, clock 160 to 200 MHz
Clock source               each of clk_p and clk_n through 50 ohm, 10 to 90% edges of 6% of the period
Clock duty                 50%; each 1% off moves the 45 and 135 degree pairs by 0.9 degree of the IF
Bias                       50 uA into ibias from vdd, counted in the supply current
Baseband common mode       held at bb_cm within 50 mV either way by the driver's common-mode loop
Baseband source            200 ohm on each of bb_p and bb_n
Load                       0.3 pF on each of out_p and out_n (the next mixer's input)
range_sel                  static, low for range A and high for range B
rst_n                      low for at least one clock period. It may rise at any point of the clock
                           period. The counter then starts from 1000 on the second clk_p edge after
                           it, or on the first when rst_n rises just after a clk_p edge
=========================  ==========================================================================

Performance
-----------

Every figure comes from the sign-off run in the table below unless its Run column names
another. In the sign-off run gm_array and quad_array are simulated extracted from their drawn
layouts (Magic's extraction with the fingers of each device merged per schematic instance, wire
capacitance included), and the rest of the mixer as schematics with junction areas and
estimated wire loads. The tables call this the extracted core, and signoff prints its rows as
"on the schematic" because part of the mixer is a schematic. "Worst" is over the five corners
of the specification, and the corner is given.

===========  ===========  ================================================  =============================
Corner       Process      Supply and temperature                            rsil and cmim
===========  ===========  ================================================  =============================
tt           tt           1.20 V, 27 C                                      typical
slow_cold    ss           1.08 V, -40 C                                     wcs
slow_hot     ss           1.08 V, 105 C                                     wcs
fast_cold    ff           1.32 V, -40 C                                     bcs
fs_hot       fs           1.08 V, 105 C                                     typical
===========  ===========  ================================================  =============================

.. list-table:: Runs
   :header-rows: 1
   :widths: 12 60 28

   * - Run
     - Command
     - Output folder
   * - sign-off
     - ``.ci/run`` from a fresh clone of commit 2acf74a, which runs ``make spectrum`` and then
       ``make check``. ``make check`` ends with ``signoff run signoff/azohrmixer.toml``, every
       bench at its rows' corners. It took 1510 s of wall time and 153 CPU minutes on 8 cores
     - build/signoff/azohrmixer of that clone
   * - gain sweep
     - ``make cg-sweep``, cg_a and cg_b at tt with the tone at 1, 2, 4 and 8 x IF/32, run on the
       design of commit b5fcd41 and not run again on this design
     - build/cg-sweep
   * - mismatch
     - ``make mismatch-300``, hr_a and hr_b at tt over 300 mismatch samples with fixed seeds, run
       on the design of commit b5fcd41 and not run again on this design
     - build/mismatch-300
   * - IM3 check
     - ``make im3-transistor``, the range A two-tone run on the transistors at fast_cold, run on
       the design of commit b5fcd41 and not run again on this design
     - build/im3-transistor

.. list-table:: Performance
   :header-rows: 1
   :widths: 34 12 11 17 10 16

   * - Figure
     - Limit
     - Typical
     - Worst
     - Run
     - Netlist
   * - HR3, range A at 367.6 MHz, 100 mV differential DC input (hr3_a)
     - at least 40 dBc
     - 45.2 dBc
     - 41.2 dBc (fs_hot)
     - sign-off
     - extracted core
   * - HR5, range A (hr5_a)
     - at least 40 dBc
     - 49.9 dBc
     - 47.8 dBc (slow_hot)
     - sign-off
     - extracted core
   * - HR3, range B at 50 MHz (hr3_b)
     - at least 40 dBc
     - 50.5 dBc
     - 46.0 dBc (fs_hot)
     - sign-off
     - extracted core
   * - HR5, range B (hr5_b)
     - at least 40 dBc
     - 50.2 dBc
     - 46.6 dBc (slow_hot)
     - sign-off
     - extracted core
   * - HR3 at the worst of 20 mismatch samples, range A at tt, untrimmed (hr3_mismatch_a)
     - at least 32 dBc
     - 45.7 dBc
     - 38.9 dBc (sample 2)
     - sign-off
     - extracted core
   * - HR5 at the worst of 20 mismatch samples, range A (hr5_mismatch_a)
     - at least 32 dBc
     - 47.0 dBc
     - 42.8 dBc (sample 6)
     - sign-off
     - extracted core
   * - HR3 at the worst of 20 mismatch samples, range B (hr3_mismatch_b)
     - at least 32 dBc
     - 46.6 dBc
     - 36.8 dBc (sample 2)
     - sign-off
     - extracted core
   * - HR5 at the worst of 20 mismatch samples, range B (hr5_mismatch_b)
     - at least 32 dBc
     - 48.1 dBc
     - 42.8 dBc (sample 16)
     - sign-off
     - extracted core
   * - HR3 at the worst of 20 mismatch samples, stretch rows (printed, gate nothing)
     - at least 50 dBc
     -
     - 38.9 dBc (A), 36.8 dBc (B), missed
     - sign-off
     - extracted core
   * - Conversion gain, upper sideband, range A, 100 mV peak tone at IF/32 (cg_usb_a)
     - at least -9 dB
     - -6.46 dB
     - -7.23 dB (fast_cold)
     - sign-off
     - extracted core
   * - Conversion gain, lower sideband, range A (cg_lsb_a)
     - at least -9 dB
     - -6.41 dB
     - -7.19 dB (fast_cold)
     - sign-off
     - extracted core
   * - Conversion gain, upper sideband, range B (cg_usb_b)
     - at least -9 dB
     - -6.70 dB
     - -7.29 dB (fast_cold)
     - sign-off
     - extracted core
   * - Conversion gain, lower sideband, range B (cg_lsb_b)
     - at least -9 dB
     - -6.70 dB
     - -7.29 dB (fast_cold)
     - sign-off
     - extracted core
   * - Carrier leak, range A: output at the IF against the weaker sideband of the gain tone
       (carrier_a)
     - at most -50 dBc
     - -62.9 dBc
     - -61.0 dBc (fs_hot)
     - sign-off
     - extracted core
   * - Carrier leak, range B (carrier_b)
     - at most -50 dBc
     - -82.9 dBc
     - -74.0 dBc (slow_hot)
     - sign-off
     - extracted core
   * - Supply current of the whole mixer with ibias counted, range A at 367.6 MHz (idd_a)
     - at most 6 mA at tt
     - 4.82 mA
     - taken at tt only
     - sign-off
     - extracted core
   * - Supply current of the whole mixer with ibias counted, range B at 50 MHz (idd_b)
     - at most 1.2 mA at tt
     - 1.185 mA
     - taken at tt only
     - sign-off
     - extracted core
   * - LO states off the Johnson sequence from reset release, range A and B clock
       (lo_sequence_a, lo_sequence_b)
     - 0
     - 0
     - 0 in both ranges
     - sign-off
     - extracted core
   * - Spread of the fold capacitance per unit over the six fold nets (fold_cap_per_unit)
     - at most 3%
     - 1.40%
     - 1.60% (fs_hot)
     - sign-off
     - extracted core
   * - IM3, range A, two baseband tones of 100 mV peak differential each (im3_model_a)
     - at most -40 dBc
     - -45.3 dBc
     - -42.1 dBc (fast_cold)
     - sign-off
     - model
   * - IM3, range A at fast_cold, the same two tones on the transistors
     -
     -
     - -42.0 dBc, against the model's -42.4 dBc in the same design
     - IM3 check
     - extracted core
   * - Output 1 dB compression, output sideband, peak differential, range A (op1db_a, stretch)
     - printed
     - 191 mV
     -
     - sign-off
     - model
   * - Output 1 dB compression, range B (op1db_b, stretch)
     - printed
     - 145 mV
     -
     - sign-off
     - model
   * - Model against transistors, largest sideband gain difference, range A (model_match_a)
     - at most 1 dB
     - 0.71 dB
     - taken at tt only
     - sign-off
     - model and extracted core
   * - Model against transistors, range B (model_match_b)
     - at most 1 dB
     - 0.54 dB
     - taken at tt only
     - sign-off
     - model and extracted core
   * - LO sequencer RTL, testbench failures and unknown outputs after reset
     - 0
     - 0 and 0
     -
     - sign-off
     - RTL in Icarus
   * - LO sequencer in the stock flow at 0.680 ns with a 5% derate, setup slack, slow and fast
       library
     - at least 0 ns
     -
     - 0.111 ns (slow), 0.452 ns (fast)
     - sign-off
     - routed layout
   * - The same, hold slack
     - at least 0 ns
     -
     - 0.265 ns (slow), 0.108 ns (fast)
     - sign-off
     - routed layout
   * - The same, violations left by the detailed router
     - 0
     - 0
     -
     - sign-off
     - routed layout

For the mismatch rows, "Typical" is the median of the 20 samples and "Worst" the worst sample.
The model's rows come from model_a, model_b, model_match_a and model_match_b, each of which fits
the Verilog-A model again to block runs of the extracted core at its own corner. The LO pair
spacing and the clock edges needed to join the sequence from 0100 are not rows of the sign-off,
and they were not run on this design. The clock duty rows (duty_spacing, duty_settle,
duty_overshoot, duty_residual_mismatch_a, hr3_a_duty and hr5_a_duty) are not part of the
sign-off, because the receiver has no duty corrector yet. They run by ``make duty``.

Supply current
--------------

The specification holds the supply current at tt, and the sign-off run takes it there only
(idd_a and idd_b, from hr_a and hr_b with the 100 mV DC input and the clock running). The 50 uA
of ibias is drawn from vdd and counted. The other corners and the current with the clock
stopped were not run on this design.

==========  =============  =============
Corner      Range A (mA)   Range B (mA)
==========  =============  =============
tt          4.824          1.185
slow_cold   not run        not run
slow_hot    not run        not run
fast_cold   not run        not run
fs_hot      not run        not run
==========  =============  =============

Headroom
--------

Every device of the signal path should keep its Vds at or above its Vdsat. The margin
benches (margin_a, margin_b) hold rst_n low, so every quad steers one way, and take the least
Vds less Vdsat of each device kind with the input at plus and minus 200 mV and bb_cm moved by
-50, 0 and +50 mV. The fold sinks are also followed through each commutation in the harmonic
benches, with their 100 mV input. The limit of every row is 0 mV. Sign-off run, extracted core.

.. list-table:: Vds less Vdsat (mV)
   :header-rows: 1
   :widths: 40 12 18 12 18

   * - Device kind
     - Range A, tt
     - Range A, worst
     - Range B, tt
     - Range B, worst
   * - PMOS tail
     - 61.7
     - 16.6 (fs_hot)
     - 65.8
     - 18.8 (fs_hot)
   * - PMOS input device
     - 123.4
     - 61.2 (fs_hot)
     - 83.9
     - 17.2 (fs_hot)
   * - NMOS fold sink
     - 136.4
     - -47.6 (slow_hot), unmet
     - 337.1
     - 170.2 (slow_hot)
   * - On switch of the quads
     - 186.0
     - 34.4 (fs_hot)
     - 156.5
     - 3.9 (fs_hot)
   * - Source follower
     - 423.5
     - 326.5 (fs_hot)
     - 373.0
     - 268.3 (fs_hot)
   * - Source follower sink
     - 415.8
     - 246.4 (slow_hot)
     - 550.8
     - 388.1 (slow_cold)
   * - Every kind at ff with 1.08 and 1.32 V, -40 and 105 C
     -
     - 3.0 (1.08 V, 105 C)
     -
     - 2.6 (1.08 V, 105 C)
   * - NMOS fold sink through commutation, 100 mV DC input (hr_a, hr_b)
     - 99.0
     - -68.8 (slow_hot), unmet
     - 328.7
     - 150.8 (slow_hot)

The fold sinks of range A leave saturation at slow_hot, at full scale and in the dips at each
commutation, and the dips read -27.0 mV at slow_cold and -10.7 mV at fs_hot as well. signoff
prints both rows unmet as out of reach, they stand open in signoff/pending, and the design notes
keep the four attempts made on them ("Fold sinks at slow_hot"). HR3 and HR5 of range A at
slow_hot still meet their limits with 3.6 and 7.8 dB to spare.

bb_cm and the baseband pins
---------------------------

The margin benches also read bb_cm with no load, the least room of bb_p or bb_n to either rail
at full scale with the common mode at bb_cm and 50 mV either side, and the shift of bb_cm when
2 pF and 20 nA out of it or into it stand for the drivers' sense inputs. bb_cm must be at least
200 mV, the pins must keep at least 50 mV, and the shift must stay within 10 mV. Sign-off run,
extracted core, all in mV.

==========  ==========  ==========  ==========  ==========  ==========  ==========
Corner      bb_cm, A    Pins, A     Shift, A    bb_cm, B    Pins, B     Shift, B
==========  ==========  ==========  ==========  ==========  ==========  ==========
tt          394.8       244.8       2.2         507.3       357.3       5.0
slow_cold   203.8       53.8        2.3         298.8       148.8       5.5
slow_hot    259.8       109.8       2.8         389.5       239.5       7.0
fast_cold   549.7       399.7       1.7         650.1       500.1       3.4
fs_hot      300.9       150.9       2.5         432.8       282.8       5.5
==========  ==========  ==========  ==========  ==========  ==========  ==========

bb_cm therefore spans 203.8 to 549.7 mV in range A and 298.8 to 650.1 mV in range B over the
corners, and the driver's common-mode loop has to follow it. At ff with 1.08 and 1.32 V, -40 and
105 C the pins keep at least 175.3 mV in range A and 275.8 mV in range B, both at 1.08 V and
-40 C.

Mismatch
--------

The mismatch run simulates hr_a and hr_b at tt with 300 fixed-seed mismatch samples,
untrimmed. It was made on the design of commit b5fcd41 and has not been run again on this
design. Every run gave a value, and no sample fell below the specification's
32 dBc. The figures were printed by ``python3 -m measure.mismatch`` on the run's values.csv,
which ``make mismatch-300`` calls after the simulation.

=====================  ============  ============  ============  ============
Over 300 samples       HR3, A        HR5, A        HR3, B        HR5, B
=====================  ============  ============  ============  ============
Worst, dBc (sample)    35.4 (293)    38.7 (87)     35.8 (160)    38.7 (221)
Median, dBc            44.2          47.9          46.7          49.0
Under 32 dBc           0             0             0             0
Failed runs            0             0             0             0
=====================  ============  ============  ============  ============

.. figure:: hr_mismatch.png

   HR3 and HR5 of both ranges over the 300 samples, in bins of 1 dB, with the specification's
   32 dBc. Mismatch run on the design of commit b5fcd41, extracted core.

Curves
------

.. figure:: hr_a_spectrum.png

   Differential output of hr_a at tt (range A at 367.6 MHz, 100 mV DC input), level of each
   IF harmonic. Sign-off run of commit 2acf74a, extracted core, drawn by
   ``make datasheet-png``.

.. figure:: hr_b_spectrum.png

   The same for hr_b (range B at 50 MHz), from the same run.

The 7th and 9th harmonics (and the 15th) are the ones an eight-step sine keeps, and the
pictures show them with the even harmonics far below.

.. figure:: hr_corners.png

   HR3 and HR5 of both ranges at the five corners, with the specification's 40 dBc. Sign-off
   run of commit 2acf74a, extracted core, drawn by ``make datasheet-png`` from the run's
   values.csv.

.. figure:: cg_sweep.png

   Conversion gain of each sideband at tt against the baseband tone, 100 mV peak, at 1, 2, 4
   and 8 x IF/32. Gain sweep run on the design of commit b5fcd41, extracted core. The
   specification's -9 dB applies at IF/32.

In that run the two sidebands of range A part by 0.3 dB at IF/4 (91.9 MHz), and the upper one
falls by 0.1 dB from IF/32. In range B both stay within 0.03 dB of their value at IF/32.

.. figure:: model_curves.png

   Left: the weaker output sideband against the amplitude of a baseband tone at IF/32, with the
   small-signal gain dashed, range A and B at tt. Right: the output about the IF with two
   baseband tones of 100 mV peak each, range A at tt. Model, from the sign-off run of commit
   2acf74a, drawn by ``make datasheet-png`` from the model benches' run folders.

In that run the model compresses by 1 dB at an output sideband of 191 mV peak in range A and
145 mV in range B, and reads an IM3 of -45.3 dBc at tt.

Layout
------

.. list-table::
   :widths: 50 50

   * - .. image:: gm_array.png
     - .. image:: quad_array.png
   * - gm_array, 178 x 327 um
     - quad_array, 55 x 59 um

Both pictures are drawn by ``make layout-png`` from the GDS that ``make layout`` writes.
