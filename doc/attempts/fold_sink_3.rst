Fold sinks, attempt 3: a larger tail share in range A
=====================================================

Tails of 17.8 uA in range A leave less branch current for the sinks, so the fold nodes sit
higher. The range A sinks still read -34 mV at slow_hot at full scale (margin_a), and the input
devices fell to -22 mV at ff, 1.08 V, 105 C. The tail share was put back. The design notes, "Fold
sinks at slow_hot", keep the context.
