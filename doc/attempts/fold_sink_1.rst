Fold sinks, attempt 1: lower-overdrive sinks
============================================

The NMOS reference ran at lower overdrive (six fingers) and each sink took four fingers, so the
sink's Vdsat fell. On the schematic the range A sinks read -6 mV at slow_hot at full scale
(margin_a), but the wider sinks added drain capacitance to the fold nodes, and hr_a at fs_hot
fell to HR3 40.7 dBc, which left no room for the drawn fold wiring. The sizes were put back.
The design notes, "Fold sinks at slow_hot", keep the context.
