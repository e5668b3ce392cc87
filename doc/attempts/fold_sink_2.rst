Fold sinks, attempt 2: switch fingers of 0.5u
=============================================

Wider switch fingers lower the switch Vgs and raise the fold nodes. The range A sinks read
+17 mV at slow_hot at full scale (margin_a), but the input devices fell to -2 mV and the switches
to -5 mV at fs_hot, the input devices to -22 mV at ff, 1.08 V, 105 C, and HR3 at tt fell 0.7 dB
(hr_a). The 0.3u fingers were kept. The design notes, "Fold sinks at slow_hot", keep the context.
