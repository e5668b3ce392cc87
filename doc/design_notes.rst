Design notes
============

These notes keep each design failure we met on the way, with its cause and its fix, so the
next person does not walk into the same wall. Figures come from the schematic unless a note
says otherwise, and each names the bench and corner that made it.

Fold-node charge limits HR3 at the load
---------------------------------------

The first core, run with ideal LO sources, read HR3 of 40.7 dBc at the load and 42.5 dBc at
the output (range A, typical), although the three cells' static weights were within 0.02% of
17/12. Holding the load nodes at a fixed voltage brought the summed quad currents to 66 dBc,
halving the input changed nothing, and halving the load resistor gained 6.8 dB.

The cause is the fold node. While a switch conducts, the fold node sits one switch Vgs below
the gate, and that Vgs moves a little with the switch's drain voltage. At each commutation
the drain changes from one output to the other, so the fold-node capacitance takes a charge
that is proportional to the differential output. Each quad dumps this charge at its own
edges, and the pattern of those charges (weights 1, root 2, 1 at twice the LO phase) does not
cancel the way the square waves do. The error grows with the load resistance and with the
fold-node capacitance, and it does not depend on the transconductance.

The fix was to keep the fold node light and take the gain from Gm rather than from the load.
The sinks went from w=12u l=2u to w=6u l=1.5u on their own bias line, and the input pairs to
l=0.5u with shorter degeneration strips. With ideal LO sources this gave 48 dBc at typical.
Longer switches (l=0.26u at twice the width) made it worse, because their capacitance on the
fold node grew faster than their drain sensitivity fell.

Sinks in triode at the slow corners
-----------------------------------

A first sink of w=3u l=2u at 30 uA runs at about 0.34 V of overdrive, not the 0.2 V we meant.
At slow_cold and slow_hot in range A the fold node sits near 0.3 V, so the sinks left
saturation and HR3 fell below 30 dBc. The sinks are now w=6u l=1.5u (W/L of 4).

One common-mode offset does not serve both ranges
-------------------------------------------------

The input device gets Vsg(input) + Vgs(switch) - K of drain-source voltage, where K is the
baseband common mode below vdd, and the tail gets K - Vsg(input). At a quarter of the bias
both Vgs drop by about 0.1 V. With K = 0.9 V in both ranges, range B left the input devices at
-72 mV of margin at fs_hot while range A had its tails at 28 mV at slow_hot. The baseband
common mode is therefore specified per range: vdd - 0.90 V in range A and vdd - 0.70 V in
range B. A first choice of 0.75 V for range B still left the input devices at -20 mV at
1.32 V and 105 C (fast_cold taken hot), which is no corner of the specification but is inside
its supply and temperature range.

The same sum sets the input margin against the supply. A fixed common mode fails there,
because the fold nodes follow vdd while the input sources do not. No fixed value meets the
tails at slow_cold and the input devices at fast_cold together. The offset was later replaced
by the bb_cm output, below.

Measurement window off by a few ppm
-----------------------------------

The harmonic decks first computed their window in the control section and passed it with
``$&``. ngspice substitutes only six significant digits, so the window covered 8.00394 IF
periods and the measurement refused it. The decks now carry the window times as literals.

Device parameters of vector instances
-------------------------------------

The transconductor units are xschem vector instances (``MTAP[11:0]``), so that every unit is
its own instance with its own mismatch draw. ngspice cannot parse ``@n.x.xmtap[0]...[vdss]``,
and a drawn block would lose the names anyway. The headroom margins therefore come from
replica devices in the harmonic benches, held at the real devices' terminal voltages by
behavioural sources. They load nothing in the mixer.

Range B gain
------------

With the load grown four times in range B, range B read 1.5 dB more gain than range A
(cg_a -5.5 dB, cg_b -3.9 dB at typical). At a quarter of the current the input pairs sit
deeper in weak inversion and give more than a quarter of their Gm. The load now grows 3.4
times (9 strips, plus 22 in range B), which brings the two ranges within about 0.5 dB.

Load resistor against HR3 at fs_hot
-----------------------------------

With 10 load strips, hr_a at fs_hot read HR3 of 40.2 dBc and the on switch had -4 mV of
margin. rsil is 24% high at 105 C, so the load drop grows and the fold-node error with it.
Nine strips gave 41.5 dBc and 31 mV of switch margin for 0.9 dB of gain.

Bias mirrors off by up to 60% in range B
----------------------------------------

hr_b first drew 1.24 mA against its 1.2 mA limit. Splitting the supply by block showed the
tails at 1.27 times and the load branch at 1.6 times their design values. The bias unit
(w=10u l=1u at 12.5 uA) ran in weak inversion at Vds = Vgs, about 0.3 V, while its mirrors sat
at higher Vds, and a separate PMOS-fed diode for the sinks added its own error, which the load
branch (sinks less tails) magnified. The bias unit is now w=10u l=1.5u, with 0.2 V of
overdrive in range A, and the sinks hang directly on it. Lengthening the channel alone, with
the extra diode kept, moved the currents by only a few percent.

Full-scale headroom and the bb_cm replica
-----------------------------------------

The first core had its margins checked only at the harmonic benches' 100 mV. The DC margin
benches (margin_a, margin_b) hold rst_n low, so every quad steers one way, and set the input to
plus and minus 200 mV with bb_cm moved by -50, 0 and +50 mV. On the first core they read the
input devices at -40 mV and the switches at -11 mV at fs_hot, -68 mV for the input devices at
ff, 1.08 V, 105 C, and the sinks at 16 mV at slow_hot.

The window a common mode must sit in is about one switch Vgs wide, less the Vdsat of tail and
input and the swings at full scale, and it moves with that Vgs and with the input's Vsg. bb_cm
is therefore made by a replica in bias_ref: eight switch fingers with their gate at vdd sit
where the fold nodes sit, an rsil divider taps 0.47 of their Vgs below vdd (where the tail and
input sides balance), and an input device at the units' current density hangs a Vsg below
that tap. A first replica ran its input device at half a unit's current, so its drop across
the upper string put bb_cm 35 to 50 mV low, which the margin bench prints as
``cm_centre_error_mv``. At a twentieth of the current the error is within 20 mV at every corner.

The window itself had to grow. What moved it:

============================================  =========================================
Change                                        Effect (range A, worst corner)
============================================  =========================================
tails w=12u to 24u, same length               tail and input sum +40 to +60 mV
switch fingers 0.5u to 0.3u                   switch margin -18 to +23 mV at fs_hot
NMOS mirrors all of one 3.5u finger           range B tails no longer 33% high
one more tail finger in the diode, range B    range B crossing -9 to +1 mV, now +6
extension strips l=6u to 8u (range B 5x)      range B crossing +2 mV
============================================  =========================================

The narrower switch fingers raise the switch Vgs, which widens the window and the switch's own
room, but they lower the fold nodes, which the sinks pay for at slow_hot.

NMOS mirror fingers in range B
------------------------------

At ff, 1.08 V, 105 C in range B the tails carried 5.0 uA where 3.75 uA was meant. The mirrors
run in weak inversion at a quarter of the bias, and the reference, the sinks and the PMOS diode
used fingers of different widths (5, 3.5 and 10 um). A few millivolts of narrow-width threshold
shift then move the current by tens of percent. Every NMOS mirror now uses the same 3.5u finger
at l=1.5u and every PMOS mirror the tails' 6u finger at l=2u.

Fold capacitance against headroom
---------------------------------

Widening the fold devices buys headroom and costs HR3, because the fold-node charge grows with
their drains. hr_a at fs_hot on the schematic, with the first cut's fold wire estimates:

================================================================  =========
Sizes                                                             HR3 (dBc)
================================================================  =========
first cut                                                         41.5
tails 24u, inputs 16u, sinks 14u at lower overdrive, switch 0.3u  40.2
same, switch l=0.18u                                              39.6
inputs back to 8u                                                 40.7
inputs 8u, switch 0.22u                                           41.0
inputs 8u, sinks back to 7u (first cut's overdrive), switch 0.3u  42.5
================================================================  =========

The last line is the design. Longer switches were again worse, as in the first cut.

Fold sinks at slow_hot
----------------------

At slow_hot in range A the switch Vgs is near its largest, so the fold nodes sit lowest, and the
sinks read -48 mV at full scale (DC) and -72 mV through each commutation. At tt with the supply
at 1.08 V they leave saturation as well: hr_a at tt and 1.08 V, with gm_array and the redrawn
quad_array extracted, reads the sinks at -3.3 mV through the commutations (HR3 45.2 dBc). Four
attempts were recorded against it, each on top of the design above:

1. NMOS reference at lower overdrive (six fingers) and sinks of four fingers: the sinks read
   -6 mV, but HR3 at fs_hot fell to 40.7 dBc on the schematic, which leaves no room for the
   drawn fold wiring.
2. Switch fingers of 0.5u, which raise the fold nodes: the sinks read +17 mV, but the input
   devices fell to -2 mV and the switches to -5 mV at fs_hot, the input devices to -22 mV at
   ff, 1.08 V, 105 C, and HR3 at tt fell 0.7 dB.
3. A larger tail share in range A (17.8 uA tails, so less branch current and higher fold
   nodes): the sinks read -34 mV and the input devices -22 mV at ff, 1.08 V, 105 C.
4. Switches in isolated p-wells with their bulk on their source, and the replica switch MRS in
   bias_ref likewise, so the switches lose their body effect and the fold nodes rise without
   wider switches. The figures below are margin_a at full scale and hr_a, with every block
   simulated from its schematic (``--schematic``) so that the switches' bulk could be moved,
   against the same runs of the unchanged design. The kit's isolbox (nBuLay under an n-well
   ring) was placed on each fold net, sized for a 2 um high p-well along that net's half units
   at the quads' 1.54 um pitch, about 37 fF (quads A and C) and 52 fF (B) of p-well area
   junction at zero bias.

   ====================================  =========  ===============
   Figure (range A)                      Unchanged  Isolated wells
   ====================================  =========  ===============
   sinks at full scale, slow_hot (mV)    -47.7      -29.5
   sinks in the dips, slow_hot (hr_a)    -59.8      -37.4
   switches at full scale, slow_hot      125.2      91.2
   tails at full scale, fs_hot           27.4       10.4
   input devices at full scale, fs_hot   33.7       8.2
   switches at full scale, fs_hot        34.4       -4.1
   tails, ff, 1.08 V, 105 C              19.5       -1.5
   input devices, ff, 1.08 V, 105 C      10.8       -14.3
   HR3 at fs_hot (dBc)                   43.1       40.0
   ====================================  =========  ===============

   The body effect grows with the source voltage, so the fold nodes rose least where they sit
   lowest: 18 mV at slow_hot against 30 mV at fs_hot. The switches and input devices then
   leave saturation at the fast corners before the sinks reach it at slow_hot, and the
   p-well junctions on the fold nodes cost 3.1 dB of HR3 at fs_hot. The kit's Magic rules do
   isolate a p-well drawn over nBuLay from the substrate, but its extraction has no isolbox
   device, so the junction would be missing from the extracted quads and LVS against a
   schematic holding it would fail. With the schematic already failing, the wells were not
   drawn.

The sink's Vdsat and its drain capacitance trade one for one, and the fold nodes cannot rise at
slow_hot without falling at fs_hot, where the input devices and switches need them low. Any
change that raises the fold nodes through the switch (finger width, body, current share) moves
them at every corner alike or more at the fast ones. The rows margin_sink_a and
transient_sink_a are therefore recorded as out of reach with these four attempts, and stand
open in signoff/pending with their best figures.

bb_cm at 200 mV
---------------

The first replica put bb_cm at 94 mV in range A at slow_cold (150 mV at slow_hot, 195 mV at
fs_hot). With a full-scale input and the driver's common mode 50 mV low, bb_n then has to sit at
-56 mV, which no driver on the same supply can reach. A driver's output stage wants about 50 mV
from either rail, so bb_cm must be at least 200 mV at every corner in both ranges, and the margin
benches now print the baseband pins' distance from both rails as well as bb_cm.

To first order bb_cm sits one PMOS threshold below the fold nodes, plus the input devices' room,
and at slow_cold in range A the fold nodes are lowest and the threshold highest. The inputs'
n-wells sat at vdd, about 0.4 V above their sources, which cost about 60 mV of body effect. We
therefore put each cell side's inputs in their own n-well on their source net (sa_p and so on),
and the replica's input device MPR in its own well on sr, so bb_cm still tracks the inputs' Vsg.

The body tie alone gave 144 mV and took room from both ranges, because the sources now follow the
gates one for one and the pair's Gm rose about 10%, so the fold nodes swing further at full scale.
The steps, on margin_a and margin_b with gm_array as a schematic (the extracted core reads within
0.01 mV), were:

================================================  =========  ==================  ====================
Change                                            bb_cm A    Tightest, range A   Tightest, range B
                                                  slow_cold  (mV)                (mV)
================================================  =========  ==================  ====================
first replica                                     94         input 10.8 (ffhl)   input 1.0 (ffhl)
inputs and MPR body-tied                          144        input -4.5 (ffhl)   input -18.7 (ffhl)
tails 24u to 48u                                  144        input -7.3 (ffhl)   input -20.4 (ffhl)
tap 0.474 to 0.421 in both ranges                 185        tail 9.9 (ffhl)     tail -13.6 (ffhl)
tails 72u, tap 0.396 in A and 0.448 in B, two     204        tail 6.7 (ffhl)     input 3.3 (ffhl),
range B diode fingers, extension strips 11u                                      switch 2.2 (fs_hot)
degeneration strips 2u to 2.5u                    204        tail 3.0 (ffhl)     tail 2.6 (ffhl),
                                                                                 switch 3.9 (fs_hot)
================================================  =========  ==================  ====================

Here ffhl is ff at 1.08 V and 105 C, the fast crossing row. The last line is the design.

- The tap trades the tail's room for the input's one for one, and only range A needs the higher
  bb_cm, so a PMOS on range_sel shorts the top five of the 26 upper segments in range A. Range B
  keeps its tap near the centre of its own, narrower window.
- Tails at three times the width bring their Vdsat at fs_hot from 217 to 169 mV, which is the room
  that lets the range A tap move. The tails' drains are the pairs' sources, so the fold nodes do not
  see them.
- In range B the higher Gm took the on switches at fs_hot from 5.9 to -3.3 mV. The extension strips
  went from 8 to 11 um, which gives about 4 mV back per 1 um. With the final 2.5 um strips range
  B's degeneration is 5.4 times range A's, against 5 before. A second diode finger in range B
  lowers the tail share, so the fold nodes sit lower and the inputs gain about 13 mV at ffhl, for
  about 9 mV of switch room. Six fingers would give the inputs 40 mV and leave the switches at
  -25 mV.
- Inputs of l=0.35u gave 6 mV more bb_cm and 8 mV more room, at a higher input offset, and were
  not taken.
- The body tie raised range A's gain by about 0.8 dB, and the model's IM3 at fast_cold (model_a,
  extracted core) went from -42.4 to -40.5 dBc against the specification's -40 dBc, because the
  output stage sees the larger swing. Degeneration strips of 2.3 um read -41.4 dBc and 2.5 um
  read -42.0 dBc with a model gain of -7.45 dB, about where the gain was before. The longer strips
  also make the sources follow the gates more closely, which took the tails at ffhl from 6.7 to
  3.0 mV.

HR3 of hr_a at fs_hot went from 42.47 to 42.86 dBc with gm_array as a schematic (2 um strips), and
reads 41.88 dBc on the drawn and extracted core of the final design (41.8 dBc before). The fold
sinks of range A at slow_hot, already open, read -47.6 mV (-47.7 mV before). With 2 um strips they
had fallen to -50.5 mV, because the higher Gm swings the fold nodes further.

Other rows on the final design, each from one ``signoff sim`` run with gm_array and quad_array
extracted, against the last CI run of the design before:

=================================  =========  =================  =================
Figure                             Corner     Before             Now
=================================  =========  =================  =================
hr_a HR3 / HR5 (dBc)               fs_hot     41.8 / 46.9        41.9 / 47.0
hr_a HR3 / HR5 (dBc), idd (mA)     tt         46.4 / 50.0, 4.87  46.3 / 49.1, 4.88
hr_b HR3 / HR5 (dBc), idd (mA)     tt         51.9 / 50.9, 1.16  51.5 / 50.5, 1.16
cg_a per sideband (dB)             fast_cold  -7.5               -7.2
cg_b per sideband (dB)             fast_cold  -6.8               -7.3
model_a IM3 (dBc)                  fast_cold  -42.4              -42.0
model_match_a / _b (dB)            tt         0.34 / 0.05        0.29 / 0.03
hr_a worst of 20, HR3 / HR5 (dBc)  tt         37.7 / 41.9        36.6 / 40.3
hr_b worst of 20, HR3 / HR5 (dBc)  tt         39.1 / 42.2        35.9 / 40.8
core_cap spread (%)                worst      0.9                1.6
=================================  =========  =================  =================

The netlists have new and resized devices, so each seed draws a different set of values and the
20 samples are not the same ones as before. The range B worst of 20 is 3.2 dB lower, close to the
worst of 300 samples of the design before (35.8 dBc), and we have not run the 300 samples again.

bb_cm is a node of 90 to 340 kohm. The drivers' common-mode loops sense it with MOS gates, and the
margin benches load it with 2 pF and step 20 nA out of it and into it. The figures below are from
``signoff sim`` of margin_a and margin_b at the five corners, with gm_array and quad_array
extracted:

=========  ===========  =============  ==========  ===========  =============  ==========
Corner     bb_cm A      Pins A, least  Load shift  bb_cm B      Pins B, least  Load shift
           (mV)         (mV)           A (mV)      (mV)         (mV)           B (mV)
=========  ===========  =============  ==========  ===========  =============  ==========
tt         394.8        244.8          2.2         507.3        357.3          5.0
slow_cold  203.8        53.8           2.3         298.8        148.8          5.5
slow_hot   259.8        109.8          2.8         389.5        239.5          7.0
fast_cold  549.7        399.7          1.7         650.1        500.1          3.4
fs_hot     300.9        150.9          2.5         432.8        282.8          5.5
=========  ===========  =============  ==========  ===========  =============  ==========

The pins are taken over the full-scale input and the common mode at bb_cm and 50 mV either side,
and the 50 mV is meant to hold the driver's own error and the load shift together. At the fast
crossings the pins keep at least 175 mV (A) and 276 mV (B). The 2 pF does not enter the DC shift,
and the node settles within about 1 us (340 kohm and 2 pF) after a step of the leakage.

What sets the worst mismatch sample
-----------------------------------

gm_offset measures each cell's weight and offset current with the fold nodes held at the
replica's level, once with the tails turned off so that the sinks' part stands alone. On the
final sizes, with gm_array extracted, 20 samples at tt give the sinks 1.6 to 2.1% (sigma) of
each cell's weight at 100 mV and the pairs 0.5 to 0.7%, and the three weights alone would allow
HR3 of at least 41.4 dBc. The whole mixer's worst of 20 reads 37.7 dBc (hr_a, extracted), so the
cells are one term among several.

The others were found on the schematic with the same core sizes and the first LO generator,
whose worst of 20 read 36.7 dBc. Rerunning that sample with the mismatch of one block switched
off (mm_ok=0) gave 41.8 dBc without the LO generator's, 45.9 dBc without the quads' and
40.7 dBc without the transconductor's. The quads come first: a threshold difference between
the two switches of a pair changes the fold-node voltage at each commutation, and the fold
capacitance dumps that step into the load at every edge, an impulse train rich in odd
harmonics.

Over 300 samples at tt (``make mismatch-300``, hr_a and hr_b with gm_array and quad_array
extracted, samples 1 to 300 with signoff's fixed seeds, run into build/mismatch-300) no run
failed and no sample fell under the specification's 32 dBc. The worst of 300 lies 2.2 dB (A) and
3.3 dB (B) below the worst of the 20 samples that the sign-off runs.

=========  ========  =====  =========  ===========
Range      Harmonic  Worst  Median     Under 32 dBc
=========  ========  =====  =========  ===========
A          HR3       35.4   44.2       0
A          HR5       38.7   47.9       0
B          HR3       35.8   46.7       0
B          HR5       38.7   49.0       0
=========  ========  =====  =========  ===========

The histogram is doc/hr_mismatch.png, drawn by measure/mismatch.py from that run.

Drawn cells and their fold wiring
---------------------------------

A first drawing of gm_array placed the units in long rows, 389 x 130 um, and every fold net
carried 207 to 296 fF of wire (17 fF a unit), ten times the budget. The drawn cell now groups
each unit's sink above its input device with their drains joined locally, in a 4 x 25 array
with a quarter of every cell in each quadrant, and each fold net runs on a Metal5 spine to its
pin. Its fold wire is 2.1 fF a unit, equal within 1.4%, in 162 x 224 um. quad_array adds
2.0 fF a finger. On the extracted core, core_cap reads 14.1 fF a unit on every fold net
(spread 0.5%), against 11.8 fF on the schematic with the first estimates, and hr_a at fs_hot
reads 42.1 dBc extracted against 42.5 dBc on the schematic.

With the body-tied inputs each fold row holds one n-well for every run of columns of the same
cell side, tied by its own n-tap to that side's source line. A dummy input takes the well of its
neighbour towards the centre, and its tap ties every terminal to that source net, so the
extraction drops it as a shorted dummy. The tails at 72 um and the 11 um extension strips make the
cell 178 x 327 um. The range-switch row has a two-finger dummy switch at each end, with every
terminal on the row's n-tap.

Interleaving the p and n sides
------------------------------

Each cell's p and n sides sit in different column pairs, so a gradient that is symmetric about
the centre becomes a p-n offset. The rms distances from the centre are 14.5 and 28.1 um for cell
A, 45.5 and 54.1 um for B and 20.4 and 36.6 um for C (from the slot map, 4.66 um columns and
13.54 um rows). We drew an interleave and took it out again:

- A pair of columns held the p and n sides of one cell, alternating by row and swapped between
  the two columns, so both sides had the same rms distance (20.6, 50.0 and 27.5 um) and no linear
  gradient between them. Each side got its own Metal3 gate and source lines, each pair its own
  spines, and the slot that is not under its spine crossed to it on Metal4 above the fold bar for
  p and below it for n. DRC and LVS were clean and the gm_ratio rows met. With the fold links
  padded again the spread was 0.47%, but the fold capacitance rose from 11.3 to 12.2 fF a unit
  at fs_hot and hr_a at fs_hot read HR3 of 41.13 dBc extracted, against 41.99 dBc for the same
  core without the interleave.
- Sharing the first pair's spines, with the second pair's slots reaching them on Metal4 below
  the inputs, raised cells A and C to 12.4 fF a unit before padding. Alternating whole columns
  (p and n of a cell in every other column, one spine a side) raised cell C to 12.35 fF a unit
  before padding, so neither was simulated further.

The 0.86 dB is more than the 8% of capacitance explains (about 0.2 dB by the earlier figures), so
the crossing hops and the p and n spines side by side probably couple the two fold nodes of a
cell. The interleaved drawing is kept in the history of layout/gm_array.tcl, and the drawn cell
keeps one side a column pair, because HR3 at fs_hot is the thinnest of the locked rows.

The sink return path
--------------------

The extraction is capacitance only, so no bench sees a drop in a supply or return path, and we
size that wiring by hand against the kit's tech LEF (Metal1 0.135 ohm/sq and 1 mA/um, Metal2 and
Metal3 0.103 ohm/sq and 2 mA/um, 20 ohm and 0.4 mA a Via1 or Via2 cut). The first drawing returned
2.86 mA of sink current on one 0.5 um Metal1 stripe a row, tied by single cuts to a 1.0 um Metal3
vertical at the right edge. That is 1.75 mA/um on Metal1 and 2.86 mA/um on Metal3, and it lifted the
sink sources by 7 to 14 mV, which took 14 to 18% of the fold current.

Each fold row now returns its sinks on a 1.75 um Metal1 strap and a 1.6 um Metal2 strap over its
p-tap, joined by a Via1 cut every 0.8 um. Both straps reach 6 um Metal3 verticals at both edges
through 121 Via2 cuts each, and the vss pins sit on those verticals midway down the fold rows. The
rows hold 16, 25, 25 and 16 sinks, and we take 35 uA a sink (82 sinks, 2.87 mA). The worst case is
the middle of a 25-sink row (0.875 mA):

========================================================  ===============  ==========
Segment                                                   Resistance       Drop (mV)
========================================================  ===============  ==========
sink source contact to its Metal2 stub, 2 Via1 cuts       10 ohm, 17.5 uA  0.18
strap, 126 um, both ends tied, uniform load (I R / 8)     4.4 ohm          0.49
strap end to the vertical on wide Metal2, each side       0.21 ohm         0.09
121 Via2 cuts, each side                                  0.17 ohm         0.07
vertical, row to pin, 6.3 um, both rows of that half      0.11 ohm         0.08
total                                                                      0.91
========================================================  ===============  ==========

The outer rows carry 0.56 mA and reach 0.74 mV, with 13.5 um more of the vertical. The highest
densities are 0.15 mA/um on the Metal2 strap, 0.12 mA/um on the verticals and 9 uA a Via1 cut.

The tails are fed the same way. Each tail row takes up to 11 tails of 15.4 uA (170 uA) from a
0.3 um Metal2 track, which alone would drop 3.8 mV over its 136 um. A 3 um Metal3 strap over each
track, with a Via2 cut every 1.2 um, runs into an 8 um vdd vertical whose pin sits midway down the
four tail pairs (45.3 um apart):

========================================================  ===============  ==========
Segment                                                   Resistance       Drop (mV)
========================================================  ===============  ==========
tail source contact to its track, one Via1 cut            20 ohm, 7.7 uA   0.15
strap and track, 136 um, fed at one end (I R / 2)         4.2 ohm          0.36
vertical, outer pair to pin, 0.34 mA over 45.3 um and     0.58 and 0.29    0.40
0.68 mA over 22.7 um                                      ohm
total                                                                      0.91
========================================================  ===============  ==========

Carrier leak of the drawn quads
-------------------------------

With zero baseband nothing at the IF should reach the output, because each LO pair drives its
lines in antiphase and a line that couples equally to out_p and out_n adds only a common mode.
cg_a and cg_b print the output at the IF against the weaker sideband of their 100 mV tone
(``carrier_dbc``), and the rows carrier_a and carrier_b hold it to -50 dBc. Against the
sideband of a full-scale tone, twice as large, the same leak reads 6 dB lower.

The first quad_array mirrored the upper rows by swapping both the LO pair and the output
tracks, so every LO line stayed nearest the output of its own polarity. On the extracted quads
lo_cap read lo0_p at 1.79 fF to out_p and 1.25 fF to out_n (2.47 and 1.69 fF for lo45_p), and
cg_a read the carrier at -28.5 dBc at tt.

The output tracks now change levels at the centre of each row's active half units (through a
slot centre in quad B's odd rows), and each output has a Metal3 strap on either side of the
centre, so an LO track runs over out_p and out_n for equal lengths. With the straps at
x = 2.5 and 3.5 um the lines still differed by 0.038 fF, all in the same direction, because
each out_p strap lay over lo_p gate stubs and each out_n strap over lo_n ones. The straps now
sit on slot boundaries, halfway between an lo_n stub and the next lo_p stub, and lo_cap reads
at most 0.0016 fF of difference at the five corners (row lo_out_imbalance, at most 0.01 fF).

That left -53.3 dBc at tt and -50.2 dBc at slow_hot in cg_a. The same bench at slow_hot read
-77.3 dBc with every block from its schematic and -53.4 dBc with only the quads extracted, so
the rest came from the quads' layout. Quad B's wide fold risers stood next to fa_n and fc_p and
coupled 2.2 fF into each, while fa_p and fc_n had no such neighbour. Quad B's fold nodes dip at
each of its commutations, and quad A carries a dip on fa_n to out_n in one half of its LO
period and to out_p in the other, so the dips became a carrier. Grounded Metal3 shields now
stand beside quad B's risers and, at about the same spacing, outside fa_p and fc_n, so both
risers of a pair have the same neighbours. Quad B's track padding was dropped to keep the fold
capacitance per unit equal, and fa_p's shield stands 0.15 um farther out, which evens fa_p and
fa_n with gm_array included. Figures are from the extracted quads and gm_array unless noted.

===================================  ==========  ===========  ===========
Drawing                              cg_a tt     cg_a         HR3 hr_a
                                     (dBc)       slow_hot     fs_hot (dBc)
===================================  ==========  ===========  ===========
first drawing                        -28.5                    41.8 (CI)
output tracks crossed                -53.3       -50.2
shields centred between risers       -60.7       -59.6        41.2
shields beside quad B's risers       -61.0       -59.7        41.3
===================================  ==========  ===========  ===========

On the final drawing cg_a reads -61.0, -59.7, -59.3, -66.4 and -58.8 dBc at tt, slow_hot,
slow_cold, fast_cold and fs_hot, and cg_b -81.4, -73.4, -81.4, -80.9 and -76.5 dBc, with
gains of at least -7.5 dB (cg_a, fast_cold). hr_b at fs_hot reads HR3 of 46.9 dBc against
47.4 dBc on the first drawing, hr_a at slow_hot 42.8 dBc, and lo_a at fs_hot at most 0.07 ps of
spacing error.

The shields cost HR3 through the fold capacitance they add (core_cap reads 12.0 fF a unit at
tt against 11.8 fF before, with a spread of at most 1.0% over the corners). Most of the
remaining carrier comes from gm_array's layout: with the final quads extracted and gm_array
from its schematic, cg_a reads -71.5 dBc at slow_hot (-67.4 dBc with the centred shields).

Extracted netlists and the solver
---------------------------------

Magic extracts every finger as a transistor (about 1,300 in the two cells against 270 in the
schematics) with 2,570 coupling capacitors, and hr_a at fs_hot ran for more than 15 CPU minutes.
Timing the first 5.4 ns showed the Sparse 1.3 solver spending 212 of 240 s factoring the
matrix that the coupling capacitors fill. With KLU the same interval took 50 s, and with the
fingers of each device merged (layout/reduce.py: same nets, model and length, widths and
junction areas summed, shorted dummies dropped, every capacitor kept) 12 s, against 17 s for
the schematic. signoff checks the merged netlist against the schematic like its own
extraction. The kit's mismatch scales with each device's total area, so a merged device
draws the spread of the sum of its fingers.

Shorter harmonic windows
------------------------

The harmonic benches took 8 IF periods. On runs of hr_a and hr_b at fs_hot (extracted) and of
hr_a at tt (schematic, nominal and its worst mismatch sample), HR3 and HR5 from the first or
the last 4 of those periods agree with the 8-period figure within 0.05 dB, so the benches now
take 4 and run a third shorter.

The kit in the environment
--------------------------

A login shell here may export PDK for another kit, which the Makefile's ``PDK ?=`` accepted.
xschem then wrote netlists whose devices read "IS MISSING", make kept them, and a harmonic
bench passed on a mixer with no bias cell. The Makefile pins the kit, deletes a target whose
recipe failed and rejects a netlist with a missing device, and tests/test_build.py shows both.

LO generator
------------

These were met while building the first clock receiver, flip-flop and driver.

- A mirror-loaded receiver with rail-to-rail inputs drove its diode nodes nearly to ground and
  recovered slowly, with 380 ps of delay and 0.67 mA. It became a complementary pair on
  mirrored tails.
- Cross-coupled pairs in the driver at half the driving stage's size fought every edge and
  cost 200 ps. They are now a third and a quarter of the stage.
- A C2MOS master and slave, with the clear in series in the master, left the master node at
  0.3 V when it closed at slow_cold, so two stacked stages did not fit in 0.34 ns. The
  flip-flop's input is now a pass gate, with one stacked stage per clock half.
- Released while the clock was high, the clear let flip-flop 0 load at the release instant,
  and its outputs froze at intermediate levels. Clocked clear devices on the stored nodes fix
  this.
- At 1.08 V rising q was slower than falling qb, which put the LO crossing at 0.37 of vdd at
  slow_cold with both lines low. Both switches of a pair were then off, the fold node sagged
  by 160 mV at typical, and the sinks left saturation. Equal N stacks in both flip-flop halves,
  cross-coupled driver pairs and a 3:1 final stage put the crossing at 0.58 to 0.72 of vdd at
  every corner. With ideal LO sources, moving the crossing from mid-rail to 0.65 of vdd gained
  about 1.5 dB of HR3.
- The receiver's final N device was widened to 10 um, because at ss ckp rose 30 ps before ckn
  fell.

Reset release and a stopped clock
---------------------------------

In the first LO generator rst_n cleared the flip-flops directly, so a release 0.125 to 0.5 of a
period after a clk_p rise either let the counter start on the edge before the release or left
every pair stepping through half-swing levels until the next reset, and the dynamic flip-flops
lost their state when the clock stopped (q0 drifted to 0.81 V within 1 us at ff, 1.32 V,
105 C). The flip-flops are now static: a pass-gate master with weak cross-coupled keepers and
a clocked-inverter slave with cross-coupled keepers on q and qb, so each flip-flop holds its
rails complementary. rst_n goes through lo_sync, two of the same flip-flops, the first on clk_p
and the second on clk_n, so the counter sees the release like data from a clk_n flip-flop and
always starts from 1000 on a clk_p edge. lo_a and lo_b release rst_n at eight points of a
period (range B also 100 to 400 ps after a clk_p edge), stop the clock high and low for 2 us
each, and start a forced 0100 state. Every run reads no sequence error and one start edge,
at the five corners and at the crossings below.

These were met on the way:

- With both synchroniser stages on one clock edge, the second stage's master read the first
  stage's output while only a keeper held it, and pulled it back. Clocking the stages on clk_p
  and clk_n, as in the counter, means each master reads a driven output.
- While the second stage was transparent with its master at 1, its output fought the clear,
  so the counter cleared only after the next clock half and a release 0.875 of a period after
  assertion found the LO at 0001. Master-clear devices in both stages fixed it.
- Flip-flop 0's master holds 1 in reset, so with clk_p high its output fights the clear. With a
  2u clear PMOS, qb0 fell to 0.53 V at fs, 1.08 V, 105 C; 3u keeps it above 0.73 V.
- At slow_cold in range B a release 215 ps before the receiver's clk_p edge missed that edge,
  because rst_n's own 300 ps rise had not reached the master's threshold. The measurement
  allows 0.15 ns plus the measured rise on both sides of an edge.
- Steps of 20 ps (range A) moved the pair spacing by 0.8 ps, and 100 ps (range B, slow_hot) by
  2.6 ps. The forced run takes 10 ps and 30 ps, which agree with 2 to 5 ps steps within
  0.03 ps.
- A 1 ns step limit made each 2 us stop cost 2000 time points. The stops are step sources in
  series with the clock and the sweep has no step limit, so a stop costs about 75 points.
- The forced 0100 state leaves lo0's first pulse two edges long, which the crossing check
  counted as errors. Crossings are counted from the join on.

rst_n must stay low for about a clock period for a clean clear; the benches hold it at least
1.3 periods in range A and one in range B. In range B the receiver delay moves by up to 70 ps
around each release, because the LO lines kick the shared ibias node through the quads' dummy
bias, which does no harm to the sequence.

Duty corrector
--------------

The counter clocks flip-flops 0 and 2 on ckp and 1 and 3 on ckn, so a differential duty error d
(a fraction of the clock period) moves the 45 and 135 degree pairs by d x 90 degrees, and the
0.2 degree allocation leaves 50 +- 0.22%. clk_rx is to correct the duty of its own outputs.
The receiver in the design has no corrector yet. Two have been tried. Both met their rows in
range A at tt and fs_hot and failed elsewhere, so each was taken out again and the duty rows
stand open. Their schematics are in the repository's history. The rows are kept in
benches/duty.toml and run by ``make duty``, outside the sign-off, until a corrector is built.

Second attempt
~~~~~~~~~~~~~~

The second corrector sensed the pair spacing from the counter's own outputs and moved the
edges of the ckn-clocked flip-flops against those of the ckp-clocked ones with a bounded
current. Two complex gates read the eight q and qb lines. s is high from each toggle of a
ckp-clocked flip-flop to the next toggle of a ckn-clocked one (0 to 45, 90 to 135 degrees and
so on), and sb is high in the other four windows. Each window is opened by the line that
toggles at its start, next to the output, and closed by the one at its end, at the rail, so
every transition of s is one q line switching one pull-up off and one pull-down on. sb is the
same gate with every window swapped, so at zero error sb is s shifted by half a clock period
and rise and fall delays cancel. Every q and qb carries two PMOS and two NMOS gates of the
sense, and dummy gates balance the one extra load that the pump enable puts on q1. At tt the
delays from the q crossing to s and sb differed by 1.5 ps at most, about 0.2 degree.

s and sb switched a charge pump directly, without a low-pass. A tail from vbn went through
MO1 into a PMOS mirror while s was high and through MO2 out of the control node vc while sb
was high, so vc integrated the difference of the two windows. The mirror's average output
equals its average input whatever its pole, because the charge on its diode node returns every
period. The pump's gates come from buffers with a high threshold, so the two never conduct at
once. Cascodes MK1 and MK2 sit between the pump switches and dm and vc. Without them the
switching node took charge from vc at every turn-on in proportion to vc, a leak that let the
loop correct only 60% of the error.

The actuator was a starved delay stage pair in each clock path, between o1 and o2 and the
existing buffers. Only NMOS pull-downs were starved, so each flip-flop event has one
first-stage and one second-stage delay, both from the same bias: the ckn-clocked event (ckp
falling, ckn rising) from vn1, and the ckp-clocked event from vn0. Each bias carries a fixed
part from vbn and a share of a steering tail, which a pair with vc and dm on its gates splits
between the two. The effect is therefore bounded by the steering tail whatever vc does, and
it scales with vbn. A switch doubles the steering tail in range B, where vbn gives a quarter
and the period is 7.35 times longer. In reset vc is shorted to dm (the even split), and a
latch set by rst_n and cleared by the first rise of q1 holds both pump gates high until the
counter runs, so that the release neither kicks vc nor leaves the mirror off its working point.

=======================  ==========================================  ============================
Part                     Value                                       Reason
=======================  ==========================================  ============================
Sense gates              0.3/0.15 um stacks, 32 devices              two PMOS and two NMOS gates
                                                                     on every q and qb
Pump                     MO1, MO2 0.4 um; tail 1.8/1.5 um from vbn   about 9 uA in range A
Pump mirror              MO3, MO4 4/1 um (16/1 um in the slow runs)  dm sets the steering
                                                                     reference
Integrator               CI 4 x 4 um cmim, about 24 fF               settles in 16 periods at tt
Starving devices         1.2/0.13 um, four times their diodes        about 24 uA an edge in A
Steering pair            MA, MB 2/1 um (8/1 um in the slow runs)     weak inversion
Steering tail            0.6/3 um, doubled in range B                bounds the correction
Bias filters             CN1, CN0 8 x 8 um cmim                      pump ripple off vn1, vn0
=======================  ==========================================  ============================

Figures (schematic; 64-period segments at tt and fs_hot, 40 at the slow corners, where the
mirror and the steering pair were the wider ones; the range B run was made before the pump
enable was added):

=========  =========  ======================  =================  ===========
Bench      Corner     Settled spacing error   Periods to settle  Overshoot
=========  =========  ======================  =================  ===========
lo_duty_a  tt         0.075 degree            16                 0.35 degree
lo_duty_a  fs_hot     0.148 degree            14                 0.13 degree
lo_duty_b  tt         0.072 degree            25                 0.12 degree
lo_duty_a  slow_hot   1.02 degree             never              1.73 degree
lo_duty_a  slow_cold  counter off sequence    none               none
=========  =========  ======================  =================  ===========

At slow_cold ckn did not switch for the first 5.9 ns after the start and then ckp stayed high
for anything from 290 to 530 ps of the 680 ps period, so the pairs left the measurement's
window. The starved nodes d and e swung only part of the way (e1 to 0.6 V, d2 to 0.56 V)
within the 340 ps half period at about 24 uA an edge, so the starving current, not the loop,
broke the clock. dm sat at 0.55 V there too, low for the steering pair and its tail, and
widening the mirror (16/1 um) and the steering pair (8/1 um) did not bring the clock back. At
slow_hot the loop rang with a period of about 40 clock periods, and the clock's high time moved
by about 30 ps from one period to the next, which is the pump's ripple on vc reaching the
starving currents through the 8 x 8 um filters. lo_duty_b took 239 s of CPU at tt, three times the plain
receiver's run, because the pump and the starved edges hold the step down. lo_a, lo_b, hr_a and
hr_b were not run with this corrector, so its supply current and its recovery after a clock stop
are not known. By its bias legs it would draw about 40 uA in range A and 10 uA in range B, the
whole of range B's room.

The last form, which is the one in the history, doubled the starving devices to 2.4 um,
cut the bias filters to 4 x 4 um, put the mirror back to 4/1 um and raised CI to about 47 fF
(lo_duty_a and lo_duty_b with 40-period segments; lo_duty_b took 103 s of CPU at tt):

=========  =========  ======================  =================  ===========
Bench      Corner     Settled spacing error   Periods to settle  Overshoot
=========  =========  ======================  =================  ===========
lo_duty_a  slow_cold  0.264 degree            never              0.03 degree
lo_duty_a  slow_hot   0.294 degree            never              0.94 degree
lo_duty_a  tt         0.405 degree            never              0
lo_duty_a  fs_hot     0.270 degree            never              0
lo_duty_a  fast_cold  0.395 degree            never              0.40 degree
lo_duty_b  tt         0.646 degree            never              0
=========  =========  ======================  =================  ===========

The counter now ran at slow_cold, and there the steps settled to within 0.16 degree. But the
doubled current halved the delay per unit of steering current, so at tt and fs_hot the loop
became slow (a time constant of about 15 periods) and left 0.25 to 0.4 degree after 40
periods, while at slow_hot it still rang after the last step. The loop gain of this actuator
follows the delay per unit of current, which moves by several times across the corners, and
the pump's leak turns a low gain into a residual.

Earlier forms of the second attempt, all at tt and in lo_duty_a unless said:

- The counter's spacing sensed through MOS transmission-gate low-passes into a five-transistor
  OTA with 10 um x 1 um inputs read 0.36 degree settled and 1.41 degree of overshoot. The
  input pair's 50 fF made the sense pole about 18 ns with 300 kohm, and a smaller resistor made
  a ripple that swung the pair past its linear range, so the loop was both slow and underdamped.
- The charge pump with overlapping gates settled 0.9 degree off (a 40 ns exploration deck on
  the same fixture, read from the q crossings), because the tail split by
  the drain levels while both gates were high. With the high-threshold buffers and no cascodes
  the residual was +-0.36 degree, the leak described above.
- Stopping the pump tail until the counter ran, instead of holding both gates high, left the
  mirror diode off at the release and the first acquisition overshot by 1.65 degree.

A third attempt can keep the sense and the pump, which settled in 14 to 16 periods at tt and
fs_hot and left under 0.15 degree in the earlier sizing. It needs an actuator whose gain in
degrees per unit of control holds within a factor of two across the corners, for example a
delay set by a current that tracks the edge it delays (a replica of the starved stage in the
bias loop), and whose slowest edge at slow_cold stays well inside half a period at either end
of its range. That actuator should be checked on the receiver alone at both ends of its range
and at every corner before the loop is closed. The pump's leak should go too (a cascoded
mirror output, or a higher pump current against the same CI), so that a low gain only slows
the loop. The range B current needs a look before anything else.

First attempt
~~~~~~~~~~~~~

The corrector low-passed ckp and ckn through RSP and RSN (25 kohm of rsil each) into sp and
sn, with 14 fF between them, so sp - sn was the average of ckp - ckn, 2 vdd (D - 0.5), 24 mV
per 1% of duty at 1.2 V. That average measures the spacing between the mid-points of ckp's rise
and ckn's fall and of ckn's rise and ckp's fall, whatever the rise and fall times. A
five-transistor OTA integrated it on CI into vc, and vc and the OTA's mirror node dm drove MC1
and MC2, two NMOS devices beside the receiver's input pair on its tail. While the tail is shared
at the clock crossing, the receiver then compares clk_p plus a share of vc with clk_n plus the
same share of dm. vc = dm is no correction, and vc above dm lengthens ckp.

=======================  ==============================================  ==========================================
Part                     Value                                           Reason
=======================  ==============================================  ==========================================
Sense low-pass           RSP, RSN 25 kohm; CS 14 fF between sp and sn    a pole near 2 clock periods in range A
Range B sense capacitor  CSB 294 fF, switched in by range_sel (MSB)      keeps the 200 MHz ripple off the pair
Sense pair               MS1, MS2 10 um x 1 um                           10 um2 a device, about 1 mV of sigma
Sense tail               1.9 uA in range A, 1.4 uA in range B (MS6)      loop gain per period similar in both ranges
Mirror                   MS3, MS4 8 um x 1 um                            sets dm, the level of both control gates
Integrator               CI 182 fF                                       see the loop below
Control devices          MC1, MC2 2 um x 0.13 um                         about 10% of duty per volt at tt
Clamp                    MK1, MK2, NMOS diodes between vc and dm         meant to hold vc near dm; too loose
Preset                   MP1, MN1 short vc to dm; MN2 shorts sp to sn    rst_n low; no correction, as 50% needs
=======================  ==============================================  ==========================================

Loop. The loop is an integrator behind the sense pole. Its gain exists only while the clock
runs, so its stability is shown by the duty steps of lo_duty_a and lo_duty_b rather than by
.ac. The integrator's gain is gm (2 vdd) Kd / CI, with gm about 28 uS (1.9 uA near weak
inversion) and Kd the duty per volt of vc - dm. Kd is not a constant: MC1 and MC2 act only while
the tail node sits low at the crossing, and Kd came out about twice as large at fs_hot as at
tt. With CI at 96 fF the loop settled in 22 clock periods at tt with 0.26 degree of overshoot
but rang by 0.5 to 1 degree at fs_hot; at 294 fF fs_hot settled in 32 periods and tt had not
settled after 40. With 182 fF and 64-period duty segments, lo_duty_a read:

=======  =======================  =================  ===========
Corner   Settled spacing error    Periods to settle  Overshoot
=======  =======================  =================  ===========
tt       0.149 degree             44                 0
fs_hot   0.181 degree             60                 0.79 degree
=======  =======================  =================  ===========

and hr_a at fs_hot read HR3 41.3 and 42.0 dBc and HR5 43.6 and 44.4 dBc at 49% and 51% duty.
lo_offset_a (50% clock, 40 periods from the preset) read a residual of 0.063 degree, 0.07% of
duty, at tt with nominal devices; the 20-sample run was not made. The offset allocation is
4.8 mV of sense signal at 1.08 V against about 1 mV of sigma from the sense pair.

Current. The sense resistors draw about vdd / (4 R) each from the clock drivers, about 24 uA
at 1.2 V in either range, and the sense tail 1.9 uA (range A) or 1.4 uA (range B). In the whole
mixer lo_b read 1.28 mA at tt with this corrector, but its counter was then off its sequence
(below), so that figure is not the corrector's cost.

These were met on the way (exploration decks on the LO generator with lumped line loads, then
lo_duty_a, lo_duty_b, lo_a and lo_b, all schematic):

- A control pair on its own tail, steering a current between o1 and o2, moved the duty by only
  0.5% with 9.5 uA at tt. A 2% range would have needed about 50 uA in range A and 12 uA in
  range B, so the control devices were put on the receiver's tail instead.
- Control devices on both halves of the receiver, with a diode-stack reference, broke the clock
  in range B (output duty 4.8%): with vc low the PMOS control device conducted while the clock
  stood. The diode stack was also too weak a reference and drifted for 40 ns after each
  release. With the reference at vbp, below the crossing, vc had almost no pull.
- 4 um control devices made the receiver glitch at fs_hot, and the LO ran at the wrong rate.
- dm is the level of both control gates. With MS3 and MS4 at 8 um x 1 um, MC1 and MC2 kept
  pulling o1 and o2 down through the rising input edge so long at slow_hot that ckp and ckn
  were high together from the preset on, and the counter left its sequence (lo_duty_a at
  slow_hot). With 4 um x 1 um slow_hot broke the same way and tt was left at 0.30 degree. With
  2 um x 2 um the counter ran at slow_hot, but MC2 had too little pull to correct 51%
  (0.61 degree at tt).
- PMOS control devices beside M3 and M4, meant to move both outputs of an input edge alike,
  made the loop ring (7.4 degree overshoot at fs_hot) and range B worse (0.80 degree).
- Range B did not settle. At 51% the sense read balanced while the LO was still 0.5 to
  0.7 degree off (lo_duty_b at tt), and the gap grew with the correction. The control acts on
  the NMOS half of the receiver, so it moves the fall of o1 and the rise of o2 of one input
  edge by different amounts. The average of ckp - ckn sees both, the flip-flops follow one more
  than the other, and with range B's slow edges the two part.
- In the whole mixer, lo_a stopped with "timestep too small" (node ibias) 120 ns into the
  clock's stop low, at tt and at slow_hot, also with a 1 ns step limit. The nodes saved up to the
  stop show why: with sp at 0 and sn at vdd the integrator had wound vc up to 1.18 V, 0.38 V
  above dm, where the clamp diodes (their threshold raised by the body effect) do not yet
  conduct. MC1 then held the receiver's tail node at 0.40 V instead of about 0.75 V and pulled o1
  down against M3, so the stopped receiver oscillated (sp swung between 0 and 1 V). The clamp must
  hold vc within about 0.1 V of dm, which these diodes cannot. The same bench with the plain
  receiver runs through.
- lo_b at tt read 12 sequence errors and a 348 ps spacing error in its forced run, which starts
  with rst_n high, so the preset never acts and the loop starts from a sense filter that held
  the stopped clock.

A corrector that closes these cases must move both outputs of an input edge alike and add no
current to o1 and o2 at its preset, or sense the LO pairs themselves (for example the average
of lo0 XOR lo45 against lo45 XOR lo90, each 25% when the spacing is right). The forced runs of
lo_a and lo_b will also need the corrector held at its preset by the bench.

The duty benches and their CPU cost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches for it are in place, and without a corrector they read what d x 90 degrees
predicts: lo_duty_a 0.898 degree at tt and 0.932 at fs_hot, lo_duty_b 0.901 degree at tt, and
hr_a at fs_hot at 49% HR3 37.3 dBc. lo_duty_a and lo_duty_b run the LO generator on the drawn
quads with the fold currents from ideal sources, the duty stepped 49, 51 and 49% for 40 clock
periods each (64 before the second attempt), 20 ps (range A) or 100 ps (range B) steps and reltol 5e-3, and measure/lo_duty.py
prints the worst settled spacing error (the mean over the last 8 periods of each segment), the
periods until the 45 and 135 degree pairs stay within 0.2 degree, and the overshoot past zero.
Steps of 20 ps moved the spacing by up to 0.8 ps in the forced run of lo_a, so these figures
carry about 0.1 degree of solver error. hr_a at duty other than 0.5 opens its window 10 IF
periods in, after the 40 periods the loop may take. With 40-period segments a loop that needs
41 to 64 periods reads as never settled, although the row allows 64. lo_duty_a and lo_duty_b
feed the fold nodes from ideal sources, as the first LO benches did, so they must run on the
real transconductor before their rows join the sign-off (design review, case 26). make duty also
runs lo_restart_a and lo_restart_b, copies of lo_a and lo_b that run the clock for an IF period
between their stops and 44 periods after the last, and print the spacing error of the first IF
period after each restart and of the last two periods. lo_a and lo_b keep their shorter run. These come from the sweep's
coarse steps: with the plain receiver at 50% lo_a at tt read 1.54 degree for the first edges
and 0.25 degree settled, so only their change means anything.

CPU times of one run at tt at one thread, with the receiver as it is (no corrector), from
``signoff sim`` with its own overhead and other runs sharing the machine:

===========  ===========  =================================================
Bench        CPU at tt    Run
===========  ===========  =================================================
lo_duty_a    71 s         three 40-period segments, 20 ps steps
lo_duty_b    110 s        three 40-period segments, 100 ps steps
lo_offset_a  20 s         32 periods at 50%
lo_a         134 s        releases, two clock stops, 44 periods after
lo_b         187 s        the same in range B
===========  ===========  =================================================

Before the cuts lo_duty_a took 75 s, lo_duty_b 123 s and lo_offset_a 21 s on the same terms,
and lo_a and lo_b 55 to 67 s and 95 to 109 s before the quads' per-instance extraction came in
from main, so the cuts are smaller than the segment lengths suggest and lo_a and lo_b are not
comparable. With the second corrector in, lo_duty_b took 239 s at tt (64-period segments),
because the pump and the starved edges hold the step down, so a corrector of that kind needs
coarser range B steps or a shorter range B run before the duty benches fit the CI budget.
Without a corrector, lo_duty_a reads 0.893 degree at tt and lo_duty_b 0.901 degree, and
lo_offset_a 0.021 degree.

Behavioural model
-----------------

The model (model/hrmixer.va, compiled by OpenVAF) multiplies each transconductor cell's curve
by the tanh of its LO pair's differential voltage and sums the three into a static curve of the
load. The load pole, the coupling corner into the followers' bias resistor, a static follower
curve and the output pole follow. It has no events and no delays. Every model bench fits it
again from its own block runs at its own corner, on the extracted gm_array and quad_array:
gm_array swept to plus and minus 700 mV with the fold nodes held at the replica, the whole
mixer in reset (DC, and an .ac of the output path), sf_buffer with its gates driven, each
switch pair swept about vdd, and a few LO periods after a reset release, whose crossings, duty
and edge slope become the LO sources of the model deck.

The polynomial fits weigh the two-tone range (plus and minus 250 mV) thirty times more than the
rest of the sweep. Unweighted, the cubic term moved with the polynomial's degree, and the
model's IM3 by up to 3 dB. The switch pairs are swept about vdd, because about the LO's real
crossing level (0.64 to 0.83 V) the fold node collapses in DC and the fit means nothing.

In a CI run of the sign-off (model_a at every corner) the model reads an IM3 of -45.6 dBc at tt
and -42.4 dBc at fast_cold, its worst corner. The transistors at fast_cold, with the same two
tones, read -42.0 dBc (``make im3-transistor``, 194 s of CPU for the transistor run). The
model's conversion gain is 0.34 dB below the transistors' in range A and 0.05 dB in range B at
tt (model_match_a and model_match_b), and its sidebands lie 12 and 3 degrees from theirs.

The output path's .ac first drove its test current into cell A's fold nodes, so the fit took the
fold capacitance's pole as if the fold nodes carried the IF, which they do not: they carry the
baseband. The test current now goes into the load nodes. The sideband phases then agree within
4.6 degrees in range A, but the gains agree less well. On the core of the CI run of 2acf74a the
model reads 0.71 dB (A) and 0.54 dB (B) above the transistors, where the same core with the
fold-node injection read 0.29 and 0.03 dB below them. So the fold-node pole had stood in, by
chance, for a loss that the transistors show at the fold nodes during each commutation and the
model has no term for. We have not isolated that loss yet. Both rows stay within their 1 dB.

A fit that cannot be made stops the bench. The output path's fit used to fall back to "no pole"
when the response did not fall between mid-band and the IF, or when mid-band lay above the IF;
both now stop with a message, and tests/test_model_fit.py holds a case for each.

The transistor run of model_match_b takes steps of up to an IF period over 64 at trtol 14 and
reltol 2e-3, which brought it from about 310 s to under 220 s of CPU, with gains within
0.02 dB of cg_b's. The gain benches cg_a and cg_b now run at trtol 14 and reltol 2e-3 as well,
which cut them by a quarter (cg_a) and a third (cg_b) at tt, with the gains within 0.002 dB at
tt and 0.005 dB at the other four corners of the runs before.

The planted circuit slip for the model draws the NMOS unit that feeds the tails' PMOS diode with
two fingers in place of three, so the tails carry two thirds of their current. Its first form
doubled the PMOS diode (tails at half current). The cells' curves at fast_cold then had a knee
that a polynomial of degree 11 missed by 3.6% of the span outside the two-tone range, the bench
stopped with no figure, and signoff counted the fault as not caught. With two thirds of the tail
current the miss was 1.07%, still over the 1% allowed then. The allowance outside the two-tone
range is now 2%, because there the curve sets only the compression point. Inside it stays
0.2%. The slip then reads -40.8 dBc at tt and -36.7 dBc at fast_cold, against the
specification's -40 dBc.

LO sequencer RTL
----------------

The RTL sequencer (rtl/lo_sequencer.sv) gives the transistor counter's outputs from reset, but
in the kit's flip-flops a half-period path does not fit the range A clock: 0.24 ns of clock to
output and 0.18 ns of setup at the slow corner against 0.34 ns. It is therefore two twisted
rings of two flip-flops, q0 and q2 on the rising edge and q1 and q3 on the falling edge, so
every register path has a whole period. Only reset keeps the rings in step. Both rings are
cleared by rst_n while their clock is stopped low, and two flip-flops on the rising edge then
enable the kit's latch-based clock gate (sg13g2_lgcp_1), so the first ring edge is always a
rising one and the enable has a whole period too. The only timing exception is the false path
from rst_n, which is released while the ring clock is stopped.

The Icarus testbench (rtl/tb_lo_sequencer.sv) releases reset at 14 points of the period,
stops the clock high and low, and checks every step against the transistor counter's rule, the
pairs' complements and any unknown output. A deposit on q1 puts the rings out of step; they
stay wrong (8 of 8 steps off after 12 periods) until reset restores the sequence.

In the stock flow the clock tree builder first matched the synchroniser's clock latency to the
rings' behind the gate, with two delay buffers that came straight off the gate enable's setup
time (-0.148 ns at the slow corner). The synchroniser and the rings share no timed path, so the
tree is now built with -no_insertion_delay. Icarus 13 returns 1 for $isunknown of a
concatenation, so the testbench uses a reduction instead.

Crossings
---------

Every block's shortest bench was run once, outside CI, at crossings that no corner covers
(``make crossings``): ss at 1.32 V and -40 C (ss_cold_high), ff at 1.08 V and 105 C
(ff_hot_low), fs at 1.32 V and -40 C (fs_cold_high), sf at 1.08 V and 105 C (sf_hot_low), and
rsil against the transistors (ss, 1.08 V, 105 C with res bcs, ss_hot_res_bcs; ff with res wcs
at -40 C, 1.32 V, ff_cold_res_wcs, and at 105 C, 1.08 V, ff_hot_low_res_wcs). Figures are the
worst of each bench, extracted core, mV for margins and dBc for HR.

==================  ============  ============  ========  ========
Crossing            margin_a      margin_b      hr_a HR3  hr_b HR3
==================  ============  ============  ========  ========
ss_cold_high        all >= 145    all >= 128    49.1      55.4
ff_hot_low          input 10.8    input 1.0     44.2      48.5
fs_cold_high        all >= 96     all >= 92     49.1      54.5
sf_hot_low          sink -22.5    all >= 31     44.2      48.6
ss_hot_res_bcs      sink -44.7    all >= 47     45.4      49.9
ff_cold_res_wcs     all >= 79     all >= 78     48.3      53.3
ff_hot_low_res_wcs  switch -33.8  switch -72.7  41.2      44.4
==================  ============  ============  ========  ========

lo_a and lo_b read no sequence error and one start edge at ss_cold_high, ff_hot_low,
fs_cold_high, sf_hot_low, ss_hot_res_bcs and ff_hot_low_res_wcs, and lo_a also at
ff_cold_res_wcs. At ff, 1.32 V, 105 C with the clock stopped the whole mixer draws 3.7 mA
stopped against 5.3 mA running. lo_b at ff_cold_res_wcs stopped 10 ns into its sweep with a
time step too small at the ibias node. Its sweep runs at reltol 5e-3 to save time, and the
same deck at 1e-3 reads no sequence error and one start edge, so we took it as the bench's
tolerance rather than the circuit.
The sinks at sf_hot_low and ss_hot_res_bcs fail
for the reason of the sink rows above. At ff_hot_low_res_wcs the load drop of hot, high rsil
meets the small switch Vgs of fast devices, and the on switch leaves saturation at full scale
in both ranges (at 100 mV the transient switch margin of hr_a is still 16 mV, and hr_b's reads
-16 mV). Both stand in
signoff/pending. The ff, 1.08 V, 105 C case is a row of its own at both supplies and
temperatures (margin_a_fast_crossings, margin_b_fast_crossings).

Numerical floor of the harmonic benches
---------------------------------------

With reltol=1e-3 and steps of at most T/256, hr_b read HR3 and HR5 about 1.5 dB below a
reference run at reltol=1e-4 and T/512, and the trapezoidal method moved them by up to 1.7 dB.
hr_b now takes steps of at most T/128, which read within 0.3 dB of the reference. In range A,
reltol=1e-3 and 1e-4 agreed within 0.05 dB. The harmonic figures near 50 dBc are therefore
good to about 1.5 dB, and the error found was on the pessimistic side.

The bias reference has no separate vbn pin
------------------------------------------

The NMOS mirror gate is the diode's own drain, which is the ibias pin. The top level uses
the ibias net as the NMOS bias for the sinks' reference, the dummies' replica, the followers
and the clock receiver.

Bias current counted
--------------------

The benches used to return the 50 uA of ibias to vss, so the supply current rows left it out.
An on-chip reference draws it from vdd, and the benches now source it from vdd. Counted, range B
read 1.215 mA at tt against the 1.2 mA of the specification (hr_b, extracted core). We took the
cut where current buys least: the follower sinks went from fifteen bias fingers to twelve, which
takes the followers from 250 to 200 uA in range A and from 62.5 to 50 uA in range B. hr_b at tt
then read 1.186 mA, and the worst conversion gain of range A (cg_a, fast_cold) moved from
-7.5 to -7.57 dB. The gain rows need the followers only to drive 0.3 pF at the IF, and 1/gm
rises from about 300 to 330 ohm.

Extracted devices per schematic instance
----------------------------------------

layout/reduce.py used to merge every finger on the same nets into one device, so a cell side's
12 or 17 schematic instances became one large device with one mismatch draw. The kit draws
mismatch per instance from its area, so the merged device understated the spread of the sum.
The fingers are now split into as many devices as the schematic has instances on those nets,
each with its share of width and junction area, and a device the schematic does not have stops
the build. gm_array went from 21 merged MOS devices to 249. On hr_a at tt the run took 78 s
against 60 s, and the nominal HR3 and HR5 moved from 46.4 and 50.0 dBc to 46.0 and 49.4 dBc,
because the kit's length-of-diffusion terms follow the finger count of each device. Grounding
the 1565 coupling capacitors under 0.1 fF (43 fF in all) saved nothing, so the time is in the
device models, not in the matrix.

The split changes the mismatch the sign-off sees. Over the same 20 fixed-seed samples at tt,
with everything else as in the design at that point (the first quads and transconductor), the
worst HR3 and HR5 read:

=======  ====================  ====================
Range    Merged devices        Split devices
=======  ====================  ====================
A        37.96 / 42.77 dBc     37.51 / 41.31 dBc
B        39.07 / 42.50 dBc     36.90 / 40.28 dBc
=======  ====================  ====================

Range B loses more, because its units run at a quarter of the current, deeper in weak inversion,
where a unit's threshold mismatch weighs more.

Harmonic benches at the gain benches' tolerances
------------------------------------------------

The gain benches run at trtol 14 and reltol 2e-3. We tried the same on hr_b against its own
settings (trtol 7, reltol 1e-3), both on the extracted core. The looser run took 59 s against
93 s at fs_hot, but the figures moved by far more than the 0.1 dB we allowed:

===========  ==========================  ==========================
Corner       HR3 / HR5, own settings     HR3 / HR5, loose
===========  ==========================  ==========================
tt           51.93 / 50.91               51.98 / 50.92
fs_hot       47.38 / 47.39               47.37 / 47.24
slow_hot     47.15 / 47.30               46.55 / 48.19
fast_cold    56.02 / 53.72               44.21 / 45.71
===========  ==========================  ==========================

trtol 14 alone and reltol 2e-3 alone each read 47.1 dBc of HR5 at fs_hot. With a DC input the
output between LO edges barely moves, so the step control runs on the edges, and a looser
truncation error lets the fold-node charge at each edge come out wrong. hr_b keeps its own
settings.

Run times
---------

CPU seconds of one ngspice run of each bench at tt, timed by running ngspice alone on the run
folders of a CI run, seven at a time on this 8-core machine, with gm_array and quad_array
extracted.

==========  ======  ====================================================
Bench       tt      Plan
==========  ======  ====================================================
hr_a        58      45
hr_b        94      45
cg_a        176     120
cg_b        346     120
lo_a        54      60
lo_b        89      60
margin_a    10      10
margin_b    8       10
==========  ======  ====================================================

The harmonic, gain and LO benches are over the plan. Their steps are set by the edges of the
clock receiver and flip-flops rather than by the sampling, as the first cut's runs showed. A
run of cg_b with its step limit doubled took as long as one without the change.

margin_a and margin_b were timed again, one run alone, after they gained the bb_cm load steps (two
more operating points each): 10.0 s and 8.1 s of CPU at tt.

The benches added with the model and the logic, timed the same way at tt while other runs
shared the machine: model_a 35 to 47 s, model_b 47 s, model_match_a 194 s, model_match_b 217 s,
logic_bench 2 s and logic_flow 76 to 94 s. cg_a and cg_b with their looser tolerances took 118 s
and 164 s against 155 s and 250 s for the same decks before, run side by side.

Two runs of ``.ci/run`` from a fresh clone took 1126 and 1434 s of wall time and 119 and 141
CPU minutes on 8 cores (pytest, both drawn cells' sign-off, and the whole mixer's with 40
mismatch runs and the LO fault at five corners). That is within the 150 CPU minutes a 2-core
machine allows in CI, with little to spare. With the model, the logic and their two faults
added, and the gain benches' looser tolerances, two runs from a fresh clone of the same design
took 1344 and 1771 s of wall time and 130 and 157 CPU minutes, so the budget is now missed on
a slow machine. In the second run hr_b took 3353 s over its 25 runs (5 corners and 20 mismatch
samples), hr_a 1962 s, cg_a and cg_b 2510 s, lo_a and lo_b 1057 s, the four model benches
947 s and the flow 151 s. The harmonic benches are the place to cut next, for example hr_b at
the gain benches' tolerances once its HR figures are shown to hold within 0.1 dB.

This stop added the interface repairs and split the extracted devices per schematic instance.
A CI run from a fresh clone of commit 2acf74a (``make spectrum`` and ``make check``, with nothing
else on the machine) took 1510 s of wall time and 153 CPU minutes on 8 cores, over the 150 that
a 2-core machine allows and over the 120 we aimed for before the quadrature mode. An earlier run
of the same benches with other jobs on the machine took 155, and a later one of commit 3320ee4
(the same benches and figures, after a refactor of the LO measurements and documents) took
1846 s of wall time and 189 CPU minutes with nothing else of ours running, so the figure moves
by a fifth between runs of one design. From the run folders' times, hr_b
took 2751 s over its 25 runs, hr_a 1530 s, cg_b 1338 s, cg_a 826 s, lo_b 531 s, lo_a 280 s, the
four model benches 821 s, the margin benches 245 s and the flow 78 s. The split devices cost
about 30% on every whole-mixer bench (hr_a at tt, 78 s against 60 s). The cuts we tried were
worth less than that:

- hr_b at the gain benches' tolerances moved HR by up to 12 dB (section "Harmonic benches at the
  gain benches' tolerances"), so it was not taken.
- cg_b with its step limit doubled (T/64) saved 10% of the run (334 s against 370 s at tt, both
  with other runs on the machine) and moved the gains by 0.017 dB, too little to be worth a new
  reference.
- The duty benches and the LO restart runs would add about 25 CPU minutes; they run by
  ``make duty`` until a duty corrector exists.

The next cut has to come from the step count of the harmonic benches, whose time goes to the
clock and LO edges, with a reference study that fixes their numerical error first.
