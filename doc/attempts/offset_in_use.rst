Trimmed offset in use
=====================

Before the amplifiers were reset on GEN, the offset at the codes found from rest was 13.9 to 23.4 mV after a trim cycle that decided high or low, against 2.1 to 2.4 mV from rest (``trim`` bench with its lead cycle, tt, five samples, schematic), so the ``offset_in_use`` row was missed.
The cause is in the design notes ("Trim step lost after a previous decision").
Attempt 4 met the row.
Every change below was made on a scratch copy of the amplifier, and each change of instances draws other mismatch, so the samples are not the same amplifiers from one change to the next.

Attempt 1: resets and output stages
-----------------------------------

Switches were added that return the amplifier's inner nodes to one state before each firing (``trim`` bench, tt, three to five samples, schematic).
The in-use offset was first taken in the trim cycle's timing and, from the fifth change on, with EQ dropped five steps before SAE as in a read.

============================================================= ==================================================
Change                                                        Result
============================================================= ==================================================
finger nodes to VSS while SAPB is high                        up to 3.7 mV between the two last decisions and
                                                              residuals up to 9.2 mV, because the resets still
                                                              conduct while SAE rises
the same with 4 um long resets, inner output nodes reset      residuals up to 20.6 mV
fingers switched on their drain side, sources on VSS          every search ran to the end of its range, because
                                                              the switch chain's capacitance on one tail
                                                              outweighs its current
finger nodes to VSS on EQ                                     up to 4.3 mV between the last decisions
and the output stages' latch-gated PMOS moved to VDD, the     0.3 mV between the last decisions, but up to
tails joined on EQ                                            3.5 mV between rest and use
and the tails and PMOS source to the inputs on EQ             up to 8.4 mV between rest and use, because the
                                                              tails stay at the level that the inputs had when
                                                              EQ opened
off side's sign node joined to its tail while SAPB is high    every search ran to the end of its range
============================================================= ==================================================

Attempt 2: the amplifier equalized at VBLP
------------------------------------------

Nine minimum switches on EQ held both tails and the PMOS source at VBLP and every finger node at VSS, and the output stages' latch-gated PMOS sat on VDD, with EQ and VBLP added to the amplifier's pins and drawn into the amplifier and the section.
The offset in use was 1.9 to 3.1 mV, the residual from rest 1.5 to 3.0 mV and the dependence on the last decision at most 0.25 mV (``trim`` bench, tt, five samples, schematic), and the function pattern read 72 of 72 at every corner.
The CI run of that design then missed the signal row, 28.0 mV at ss_cold sample 1 against 62.3 mV before (``signal`` bench, ss_cold, samples 1 and 2, schematic, both designs).
Over five samples it read 28.0 to 44.5 mV at ss_cold and 36.8 to 47.7 mV at fs_cold, each with three samples below 40 mV, against 69.2, 64.3 and 55.5 mV at worst at tt, ff_hot and sf_hot (``signal`` bench, schematic).
With the tails floating near VBLP less a threshold, as in the present design, the latch pair conducts before SAE, mostly from the lower line, whose gate partner is the higher one, so the lines part by a further 20 to 35 mV before the amplifiers are enabled (in the signal deck at ss_cold with mismatch, the present design's tails rose from 0.28 to 0.49 V while the lines shared).
Held at VBLP the pair is off, and the margin of level 3 against section R's reference is what the charge sharing alone gives.
At sf_hot the model bench also stopped, because the pair conducted from a tail left at VBLP into a level-0 line by 2.2 mV in 25 ns and the transfer ratio did not settle (0.2657, then 0.2620).
The function bench ran 46 % longer at tt (425 against 291 s of analysis), and the whole CI run took 285 CPU-minutes.

Attempt 3: keeping the equalized state with less lost signal
------------------------------------------------------------

Each change was made to the equalized amplifier of attempt 2 and run on the ``signal`` bench (five samples, schematic) and, where that came near the row, on the ``trim`` bench (tt, five samples, schematic).

============================================================= ==================================================
Change                                                        Result
============================================================= ==================================================
PMOS source to VSS on EQ, in place of VBLP                    30.1 to 47.6 mV at ss_cold and 36.5 to 47.6 mV at
                                                              fs_cold, and the model bench still stopped at
                                                              sf_hot
EQ coupled into each tail by 2 fF (ideal capacitor), which    33.7 to 52.0 mV at ss_cold and 78.5 to 82.9 mV
pulls the tails below VBLP when EQ falls                      at tt
the same with 4 fF                                            35.4 to 60.4 mV at ss_cold
the same with 8 and 12 fF                                     down to -23.2 and -85.1 mV at ss_cold: the pair
                                                              decides before SAE on its own mismatch
no tail or PMOS-source switches, finger resets and output     43.3 to 66.8 mV at ss_cold and 41.4 to 49.4 mV
stages as in attempt 2                                        at fs_cold, but an offset in use of 2.5 to 6.4 mV
                                                              (two samples above 4 mV), since the tails recover
                                                              from SAE's fall to another level than at rest
tails joined to each other on EQ, otherwise as the line       38.7 to 50.3 mV at fs_cold, and one trim run
above                                                         ended in an ngspice failure
============================================================= ==================================================

Attempts 2 and 3 left the amplifier as it was before attempt 2.
An amplifier that holds its trim in use must start every firing from one state, and the signal row then needs its margin from the charge sharing itself or from a pre-sense gain that does not depend on the last decision.

Attempt 4: reset on GEN
-----------------------

The tails and every finger node are pulled to VSS by eight minimum NMOS while GEN is on (steps 1 and 2), and the output stages' latch-gated PMOS sit on VDD, as in attempt 2.
The tails then rise through the pair from PRE to SAE, as the floating tails did in use, so the pair still conducts before SAE, but from the same state in every cycle.
Each change below was run on the ``trim`` bench (tt, five samples, schematic) and, for the design, on the ``signal`` bench at every corner (five samples, schematic).

============================================================= ==================================================
Change                                                        Result
============================================================= ==================================================
resets on GEN, fingers 0.64 um wide                           offset in use 1.8 to 4.3 mV, residual from rest
                                                              1.9 to 4.1 mV, each amplifier's offset in use
                                                              within 0.7 mV of its residual; one amplifier in
                                                              section R, 31.0 mV untrimmed, kept 4.1 mV at
                                                              code -7, because R's step fell to 3.4 to 4.0 mV;
                                                              signal 66.8 mV at ss_cold and 42.6 mV at fs_cold
fingers 0.84 um wide                                          offset in use 2.1 to 3.0 mV, residual 2.0 to
                                                              2.7 mV, R's step 4.2 to 5.8 mV; signal 81.3,
                                                              67.7, 75.8, 43.3 and 65.8 mV at tt, ss_cold,
                                                              ff_hot, fs_cold and sf_hot
the in-use cycle in a read's timing (GEN two steps, EQ off    offset in use 1.8 to 3.2 mV, but codes up to
five steps before SAE), the trim cycle unchanged              2.5 mV off their residuals from the trim cycle
the trim cycle on a read's steps for GEN, PRE, EQ, ISO and    offset in use 2.2 to 2.8 mV, residual 2.3 to
SAE                                                           3.0 mV, each code within 0.5 mV of its residual
                                                              and the last decision moving it by 0.5 mV at most
============================================================= ==================================================

The last line is the design.
