Fold sinks, attempt 4: switches in isolated p-wells
===================================================

The quads' switches and the bb_cm replica's switch fingers were put in the kit's isolated
p-wells with their bulk on their source, which removes the body effect. Run on the schematic
in private copies of the configuration against the unchanged design:

=====================================  =========  ==============
Figure (range A)                       Unchanged  Isolated wells
=====================================  =========  ==============
Sinks at full scale, slow_hot          -47.7 mV   -29.5 mV
Sinks in the dips, slow_hot            -59.8 mV   -37.4 mV
Switches at full scale, fs_hot         34.4 mV    -4.1 mV
Input devices at full scale, fs_hot    33.7 mV    8.2 mV
Input devices at ff, 1.08 V, 105 C     10.8 mV    -14.3 mV
Tails at ff, 1.08 V, 105 C             19.5 mV    -1.5 mV
HR3 at fs_hot                          43.1 dBc   40.0 dBc
=====================================  =========  ==============

The body effect grows with the source voltage, so the fold nodes rose 18 mV at slow_hot but
30 mV at fs_hot, where the switches and input devices have the least room, and the wells'
junctions added 37 to 52 fF to each fold net. The kit's Magic rules isolate a p-well drawn over
nBuLay, but its extraction has no device for the isolation, so the wells were not drawn. The
design notes, "Fold sinks at slow_hot", keep the context.
