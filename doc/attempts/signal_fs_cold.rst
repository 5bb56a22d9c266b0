Signal at fs_cold
=================

The signal row (at least 40 mV against the generated reference, five fixed-seed samples) misses at fs_cold.
At slow NMOS, 1.98 V, VPP 3.0 V and -40 C the access device writes VDD only to about 1.58 V.
Because every restore shares three units whose cells were written through the same device, levels 1 and 2 come back 130 and 240 mV low as well, and the level 3 cell against the 5VDD/6 reference of section R is the worst comparison.
The figures below are nominal runs of the ``signal`` bench on the schematic (``signoff sim ... signal --corner fs_cold --samples 0``) unless a sample count is given.

Attempt 1: access device size
-----------------------------

The length was swept against droop at ff_hot (doc/sweeps/access_length.rst): 0.5, 0.6, 0.7 and 0.8 um clip the write by 304, 380, 408 and 428 mV, while the 50 us droop is 247, 85, 51 and 37 mV.
0.5 um breaks the droop row, and 0.6 um would gain 28 mV of clip (about 5 mV of signal) for a droop of 85 mV against its 100 mV limit.
A width sweep at 0.7 um gave 408, 406 and 406 mV of clip for w = 0.42, 0.6 and 0.84 um, so the width does not move the clip.
0.7 um by 0.42 um was kept.

Attempt 2: switch sizing
------------------------

With regular-Vt minimum switches the first full run gave 41.5 to 48.6 mV at fs_cold over three samples, but a regular-Vt gate near mid-rail is about 870 kohm at ss_cold, and the signal there went negative (-106 mV), so that design was not kept.
With low-Vt switches and the horizontal, vertical and isolation switches doubled, the sub-bitline grew to 26.2 fF and the signal fell to 33.9 mV.
With only the horizontal switches doubled it was 39.8 mV (22.7 fF), but their channel charge on turn-on took 60 mV from every restored level 3 at tt, and the worst signal at tt fell from 97 to 74 mV.

Attempt 3: minimum low-Vt switches
----------------------------------

All switches are minimum low-Vt transmission gates (0.42/0.15 um NMOS, 0.42/0.35 um PMOS).
The sub-bitline is 20.2 fF, r is 0.329, and the signal is 35.1 mV at fs_cold against 97.4 mV at tt, 79.2 mV at ss_cold and 76.8 mV at sf_hot.
This is the design as it stands. The row stays on the pending list with its measured figure.

What is left
------------

The clip is the access device's threshold with about 1.6 V of source-to-body bias at -40 C and slow NMOS, against a VPP of only 3.0 V.
Within this architecture the remaining levers are a restore that lets the sub-bitlines rather than the cells carry the rail units, or references that follow the clip fully (level 3 against a reference made from clipped units only).
Both change the cycle and are left for a later revision of the plan.
