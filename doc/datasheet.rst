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
                           period, and the counter then starts from 1000 on the second clk_p edge
=========================  ==========================================================================

Performance
-----------

Every figure comes from one of the runs below, made with ``signoff sim`` on this design. In
all of them gm_array and quad_array are simulated extracted from their drawn layouts (Magic's
extraction with the fingers of each device merged, wire capacitance included), and the rest of
the mixer as schematics with junction areas and estimated wire loads. The tables call this
the extracted core. "Worst" is over the five corners of the specification, and the corner is
given.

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
   * - corners
     - ``signoff sim signoff/azohrmixer.toml hr_a hr_b --corner
       tt,slow_cold,slow_hot,fast_cold,fs_hot --samples 0 -j 2 --out build/datasheet-corners``
     - build/datasheet-corners
   * - benches
     - ``signoff sim signoff/azohrmixer.toml cg_a cg_b lo_a lo_b margin_a margin_b core_cap
       --samples 0 -j 2 --out build/datasheet-rest``, each row at its own corners
     - build/datasheet-rest
   * - gain sweep
     - ``make cg-sweep``, cg_a and cg_b at tt with the tone at 1, 2, 4 and 8 x IF/32
     - build/cg-sweep
   * - mismatch
     - ``make mismatch-300``, hr_a and hr_b at tt over 300 mismatch samples with fixed seeds
     - build/mismatch-300
   * - sign-off
     - ``.ci/run`` from a fresh clone of commit b5fcd41, whose ``make check`` ends with
       ``signoff run signoff/azohrmixer.toml``, every bench at its rows' corners
     - build/signoff/azohrmixer of that clone
   * - IM3 check
     - ``make im3-transistor``, the range A two-tone run on the transistors at fast_cold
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
   * - HR3, range A at 367.6 MHz, 100 mV differential DC input
     - at least 40 dBc
     - 46.4 dBc
     - 41.8 dBc (fs_hot)
     - corners
     - extracted core
   * - HR5, range A
     - at least 40 dBc
     - 50.0 dBc
     - 46.9 dBc (fs_hot)
     - corners
     - extracted core
   * - HR3, range B at 50 MHz
     - at least 40 dBc
     - 51.9 dBc
     - 47.4 dBc (fs_hot)
     - corners
     - extracted core
   * - HR5, range B
     - at least 40 dBc
     - 50.9 dBc
     - 47.2 dBc (slow_hot)
     - corners
     - extracted core
   * - HR3 at the worst of 20 mismatch samples, range A at tt, untrimmed
     - at least 32 dBc
     - 43.1 dBc
     - 37.7 dBc (sample 5)
     - mismatch
     - extracted core
   * - HR5 at the worst of 20 mismatch samples, range A
     - at least 32 dBc
     - 47.3 dBc
     - 41.9 dBc (sample 3)
     - mismatch
     - extracted core
   * - HR3 at the worst of 20 mismatch samples, range B
     - at least 32 dBc
     - 44.1 dBc
     - 39.1 dBc (sample 19)
     - mismatch
     - extracted core
   * - HR5 at the worst of 20 mismatch samples, range B
     - at least 32 dBc
     - 51.1 dBc
     - 42.2 dBc (sample 7)
     - mismatch
     - extracted core
   * - HR3 at the worst of 20 mismatch samples, stretch row (printed, gates nothing)
     - at least 50 dBc
     -
     - 37.7 dBc (A), 39.1 dBc (B), unmet
     - mismatch
     - extracted core
   * - Conversion gain, upper sideband, range A, 100 mV peak tone at IF/32
     - at least -9 dB
     - -6.74 dB
     - -7.50 dB (fast_cold)
     - benches
     - extracted core
   * - Conversion gain, lower sideband, range A
     - at least -9 dB
     - -6.70 dB
     - -7.47 dB (fast_cold)
     - benches
     - extracted core
   * - Conversion gain, upper sideband, range B
     - at least -9 dB
     - -6.13 dB
     - -6.76 dB (fast_cold)
     - benches
     - extracted core
   * - Conversion gain, lower sideband, range B
     - at least -9 dB
     - -6.12 dB
     - -6.77 dB (fast_cold)
     - benches
     - extracted core
   * - Supply current of the whole mixer, range A at 367.6 MHz
     - at most 6 mA at tt
     - 4.87 mA
     - taken at tt only
     - corners
     - extracted core
   * - Supply current of the whole mixer, range B at 50 MHz
     - at most 1.2 mA at tt
     - 1.16 mA
     - taken at tt only
     - corners
     - extracted core
   * - LO states off the Johnson sequence, reset released at 8 (range A) and 12 (range B)
       points of the clock period, clock stopped high and low
     - 0
     - 0
     - 0 in both ranges
     - benches
     - extracted core
   * - Clock edges to join the sequence from the forced state 0100
     - at most 2
     - 1
     - 1 in both ranges
     - benches
     - extracted core
   * - LO pair spacing error, worst of the 45, 90 and 135 degree pairs, range A
     -
     - 0.12 ps
     - 0.24 ps (slow_hot)
     - benches
     - extracted core
   * - LO pair spacing error, range B
     -
     - 0.13 ps
     - 0.38 ps (slow_cold)
     - benches
     - extracted core
   * - Spread of the fold capacitance per unit over the six fold nets
     - at most 3%
     - 0.76%
     - 0.94% (fs_hot)
     - benches
     - extracted core
   * - IM3, range A, two baseband tones of 100 mV peak differential each
     - at most -40 dBc
     - -45.6 dBc
     - -42.4 dBc (fast_cold)
     - sign-off
     - model
   * - IM3, range A at fast_cold, the same two tones on the transistors
     -
     - 
     - -42.0 dBc
     - IM3 check
     - extracted core
   * - Output 1 dB compression, output sideband, peak differential, range A (stretch)
     - printed
     - 167 mV
     -
     - sign-off
     - model
   * - Output 1 dB compression, range B (stretch)
     - printed
     - 141 mV
     -
     - sign-off
     - model
   * - Model against transistors, largest sideband gain difference, range A
     - at most 1 dB
     - 0.34 dB
     - taken at tt only
     - sign-off
     - model and extracted core
   * - Model against transistors, range B
     - at most 1 dB
     - 0.05 dB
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

For the mismatch rows, "Typical" is the median of the 20 samples and "Worst" the worst
sample. Samples 1 to 20 of the mismatch run carry the seeds of the sign-off's own 20, and the
section on mismatch below gives all 300. The model's rows come from model_a, model_b,
model_match_a and model_match_b, each of which fits the Verilog-A model again to block runs of
the extracted core at its own corner. The gain benches were given looser solver tolerances
(trtol 14, reltol 2e-3) after the benches run. The sign-off run reads every sideband gain within
0.005 dB of the table.

Supply current
--------------

The specification holds the supply current at tt. The other corners are given for
information. At fast_cold, range B draws 1.255 mA, which is above the 1.2 mA that the
specification sets at tt. The figures with the clock running are from the corners run (hr_a,
hr_b, 100 mV DC input), and those with the clock stopped from the benches run (lo_a, lo_b,
which read the same with the clock stopped high and low).

==========  =============  =============  ==================  ==================
Corner      Range A (mA)   Range B (mA)   Range A, clock      Range B, clock
                                          stopped (mA)        stopped (mA)
==========  =============  =============  ==================  ==================
tt          4.873          1.165          3.485               0.977
slow_cold   4.406          1.035          3.212               0.870
slow_hot    4.473          1.076          3.292               0.914
fast_cold   5.283          1.255          3.689               1.055
fs_hot      4.685          1.140          3.447               0.971
==========  =============  =============  ==================  ==================

Headroom
--------

Every device of the signal path should keep its Vds at or above its Vdsat. The margin
benches (margin_a, margin_b) hold rst_n low, so every quad steers one way, and take the least
Vds less Vdsat of each device kind with the input at plus and minus 200 mV and bb_cm moved by
-50, 0 and +50 mV. The fold sinks are also followed through each commutation in the harmonic
benches, with their 100 mV input. The limit of every row is 0 mV.

.. list-table:: Vds less Vdsat (mV)
   :header-rows: 1
   :widths: 40 12 18 12 18

   * - Device kind
     - Range A, tt
     - Range A, worst
     - Range B, tt
     - Range B, worst
   * - PMOS tail
     - 86.6
     - 27.4 (fs_hot)
     - 72.8
     - 22.4 (fs_hot)
   * - PMOS input device
     - 82.5
     - 33.7 (fs_hot)
     - 76.7
     - 15.6 (fs_hot)
   * - NMOS fold sink
     - 137.0
     - -47.7 (slow_hot), unmet
     - 337.4
     - 170.9 (slow_hot)
   * - On switch of the quads
     - 187.0
     - 34.4 (fs_hot)
     - 157.4
     - 5.9 (fs_hot)
   * - Source follower
     - 432.3
     - 337.0 (fs_hot)
     - 381.4
     - 277.9 (fs_hot)
   * - Source follower sink
     - 399.8
     - 229.6 (slow_hot)
     - 540.1
     - 378.7 (slow_cold)
   * - Every kind at ff with 1.08 and 1.32 V, -40 and 105 C
     -
     - 10.8 (1.08 V, 105 C)
     -
     - 1.0 (1.08 V, 105 C)
   * - NMOS fold sink through commutation, 100 mV DC input (corners run)
     - 92.0
     - -72.0 (slow_hot), unmet
     - 328.3
     - 150.6 (slow_hot)

All rows but the last come from the benches run. The fold sinks of range A leave saturation
at slow_hot, at full scale and in the dips at each commutation (-29.7 mV at slow_cold and
-16.4 mV at fs_hot as well). Both rows are recorded as out of reach and stand open in the
sign-off with these figures, and the design notes keep the four attempts made on them ("Fold
sinks at slow_hot"). HR3 and HR5 at
slow_hot still meet their limits with 3.3 and 7.5 dB to spare.

Mismatch
--------

The mismatch run simulates hr_a and hr_b at tt with 300 fixed-seed mismatch samples,
untrimmed. Every run gave a value, and no sample fell below the specification's 32 dBc. The figures were printed by ``python3 -m measure.mismatch`` on the
run's values.csv, which ``make mismatch-300`` calls after the simulation.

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
   32 dBc. Mismatch run, extracted core.

Curves
------

.. figure:: hr_a_spectrum.png

   Differential output of hr_a at tt (range A at 367.6 MHz, 100 mV DC input), level of each
   IF harmonic. Corners run, extracted core, drawn by ``make datasheet-png``.

.. figure:: hr_b_spectrum.png

   The same for hr_b (range B at 50 MHz). Corners run, extracted core.

The 7th and 9th harmonics (and the 15th) are the ones an eight-step sine keeps, at -25.4
and -30.3 dBc in range A and -18.5 and -21.9 dBc in range B. The even harmonics stay below
-58 dBc.

.. figure:: hr_corners.png

   HR3 and HR5 of both ranges at the five corners, with the specification's 40 dBc. Corners
   run, extracted core, drawn by ``make datasheet-png`` from the run's values.csv.

.. figure:: cg_sweep.png

   Conversion gain of each sideband at tt against the baseband tone, 100 mV peak, at 1, 2, 4
   and 8 x IF/32. Gain sweep run, extracted core. The specification's -9 dB applies at IF/32.

In range A the two sidebands part by 0.3 dB at IF/4 (91.9 MHz), and the upper one falls by
0.1 dB from IF/32. In range B both stay within 0.03 dB of their value at IF/32.

.. figure:: model_curves.png

   Left: the weaker output sideband against the amplitude of a baseband tone at IF/32, with the
   small-signal gain dashed, range A and B at tt. Right: the output about the IF with two
   baseband tones of 100 mV peak each, range A at tt. Model, sign-off run, drawn by
   ``make datasheet-png`` from the model benches' run folders.

The model compresses by 1 dB at an output sideband of 167 mV peak in range A and 141 mV in
range B. With two tones of 100 mV the third-order products at IF plus and minus 2 and 5 bins
read -45.6 dBc, and the second-order ones stay below -80 dBc.

Layout
------

.. list-table::
   :widths: 50 50

   * - .. image:: gm_array.png
     - .. image:: quad_array.png
   * - gm_array, 178 x 327 um
     - quad_array, 55 x 59 um

Both pictures are drawn by ``make layout-png`` from the GDS that ``make layout`` writes.
