Access device length
====================

The access device's length was chosen from a sweep of two figures that pull in opposite directions.
Droop is the fall of a floating storage node at VDD in 50 us and 200 us with its sub-bitline and word line at 0 V, at ff_hot (ff, 1.98 V, 85 C, cap low).
Clip is VDD less the level written through the device in 10 ns with the word line at VPP, at fs_cold (fs, 1.98 V, VPP 3.0 V, -40 C).
The device is ``nfet_g5v0d10v5`` with w = 0.42 um and the storage diffusion of the cell.
The sweep is ``make sweeps`` (``tools/sweeps/access_length.sh``), on the cell alone with the kit's models loaded by ngspice.

=========  =============  ==============  ===============
L (um)     clip (mV)      droop 50 us     droop 200 us
                          (mV)            (mV)
=========  =============  ==============  ===============
0.5        304            247             842
0.6        380            85              327
0.7        408            51              199
0.8        428            37              145
1.0        450            23              91
1.2        470            18              72
1.5        495            14              57
=========  =============  ==============  ===============

No length meets the clip budget of 0.2 V. The clip is set by the device's threshold with about 1.7 V of source-to-body bias at -40 C and slow NMOS, and a shorter channel lowers it only a little.
A length of 0.7 um was taken. It keeps the 50 us droop at half of its limit while losing 28 mV of clip against the 0.6 um device.
The 200 us stretch needs 1.0 um or more, which would cost another 42 mV of clip at the level 3 signal.
