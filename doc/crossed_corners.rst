Crossed corners
===============

The locked corners pair slow process with low supply and cold, and fast process with high supply and hot.
The specification's ranges also allow the crossings below, at which each block's shortest bench was run once, outside CI, without mismatch, on the schematic (``make crossed``, which writes doc/crossed_corners.txt through ``tools/crossed_corners.sh`` and the configuration signoff/extra/crossed.toml).
The column group's shortest bench is ``access`` (one write and one read of section C, all nine amplifiers), the amplifier's is ``trim``, the cell array's ``droop``, and the drivers have their own benches.

=========================== ======= ====== ===== ====== ========
Crossing                    Process VDD    VPP   Temp   Passives
=========================== ======= ====== ===== ====== ========
ss_cold_high_vdd            ss      1.98   3.0   -40    typical
ss_hot_low_vdd              ss      1.62   3.0   85     typical
ff_hot_low_vdd              ff      1.62   3.0   85     typical
ff_cold_high_vdd            ff      1.98   3.6   -40    typical
ff_hot_passives_high        ff      1.98   3.6   85     high
ss_cold_passives_low        ss      1.62   3.0   -40    low
=========================== ======= ====== ===== ====== ========

Results
-------

Every figure is from the run named in the first column at the crossing named, against the row of signoff/mldram.toml that the bench serves (word line rise and fall at most 2 ns, switch control edges at most 0.5 ns and skew 100 ps, droop at most 100 mV in 50 us, read access at most 30 ns with the read right, trimmed residual at most 4 mV where the specification sets it, at tt).

===================== ===================== ========================================================== ======
Bench                 Crossing              Figure                                                     Result
===================== ===================== ========================================================== ======
access                ss_cold_high_vdd      21.3 ns, read right                                        met   
access                ss_hot_low_vdd        21.3 ns, read right                                        met   
access                ff_hot_low_vdd        21.4 ns, read right                                        met   
access                ff_cold_high_vdd      20.8 ns, read right                                        met   
access                ff_hot_passives_high  21.1 ns, read right                                        met   
access                ss_cold_passives_low  23.1 ns, read right                                        met   
trim                  ss_cold_high_vdd      residual 0.22 mV, LSB 1.49/2.46/2.31 mV in L/C/R           met   
trim                  ss_hot_low_vdd        residual 0.22 mV, LSB 1.49/2.46/2.31 mV in L/C/R           met   
trim                  ff_hot_low_vdd        residual 0.69 mV, LSB 2.00/2.51/2.90 mV in L/C/R           met   
trim                  ff_cold_high_vdd      residual 0.23 mV, LSB 2.00/2.51/2.90 mV in L/C/R           met   
trim                  ff_hot_passives_high  residual 0.70 mV, LSB 1.50/2.53/2.90 mV in L/C/R           met   
trim                  ss_cold_passives_low  residual 0.71 mV, LSB 1.50/2.31/2.35 mV in L/C/R           met   
droop                 ss_cold_high_vdd      0.0 mV in 50 us, 0.0 mV in 200 us                          met   
droop                 ss_hot_low_vdd        6.2 mV in 50 us, 24.9 mV in 200 us                         met   
droop                 ff_hot_low_vdd        36.9 mV in 50 us, 146.0 mV in 200 us                       met   
droop                 ff_cold_high_vdd      0.0 mV in 50 us, 0.1 mV in 200 us                          met   
droop                 ff_hot_passives_high  34.1 mV in 50 us, 135.1 mV in 200 us                       met   
droop                 ss_cold_passives_low  0.0 mV in 50 us, 0.0 mV in 200 us                          met   
wordline_driver       ss_cold_high_vdd      rise 0.66 ns, fall 1.19 ns, static 0.01 nA                 met   
wordline_driver       ss_hot_low_vdd        rise 0.90 ns, fall 1.57 ns, static 0.11 nA                 met   
wordline_driver       ff_hot_low_vdd        rise 0.77 ns, fall 1.22 ns, static 0.61 nA                 met   
wordline_driver       ff_cold_high_vdd      rise 0.51 ns, fall 0.82 ns, static 0.01 nA                 met   
wordline_driver       ff_hot_passives_high  rise 0.65 ns, fall 1.03 ns, static 0.72 nA                 met   
wordline_driver       ss_cold_passives_low  rise 0.72 ns, fall 1.28 ns, static 0.01 nA                 met   
control_driver        ss_cold_high_vdd      edges 0.22 ns, skew 42 ps                                  met   
control_driver        ss_hot_low_vdd        edges 0.29 ns, skew 60 ps                                  met   
control_driver        ff_hot_low_vdd        edges 0.24 ns, skew 48 ps                                  met   
control_driver        ff_cold_high_vdd      edges 0.19 ns, skew 34 ps                                  met   
control_driver        ff_hot_passives_high  edges 0.20 ns, skew 38 ps                                  met   
control_driver        ss_cold_passives_low  edges 0.33 ns, skew 75 ps                                  met   
===================== ===================== ========================================================== ======

Nothing failed at any crossing. The trim residuals are of the nominal amplifiers, with no mismatch,
at the crossing's own supply and temperature after a search at 1.8 V and 27 C on its process; the
4 mV limit is the specification's at tt only and is shown for scale. The droop stretch row (200
us) is missed at the two hot fast crossings, 146.0 and 135.1 mV, as it is at ff_hot. The runs were
made by ``make crossed`` on a copy of commit 4a903cc (SAE on four drivers a section, 0.42/1.0 um
tail fingers, the trim probes in restored slots at a tolerance of 1e-4); the droop and driver
figures came out as in the run on commit 9eb04a7, which those changes do not touch.
The column group's long benches (function, signal) were not run at the crossings.
