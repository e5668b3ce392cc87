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
common mode is therefore specified per range: vdd - 0.90 V in range A and vdd - 0.75 V in
range B.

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
deeper in weak inversion and give more than a quarter of their Gm. The range B extension of
the load is 24 strips instead of 30, which brings the two ranges within 0.5 dB.

The bias reference has no separate vbn pin
------------------------------------------

The NMOS mirror gate is the diode's own drain, which is the ibias pin. The top level uses
the ibias net as the NMOS bias for the sinks' reference, the dummies' replica, the followers
and the clock receiver.
