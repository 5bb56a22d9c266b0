Signal row
==========

The signal row asks for 40 mV between the worst level and its generated reference, before the amplifiers are enabled, in five fixed-seed mismatch samples at every corner.
In the CI run of the design as it stands (commit 9eb04a7) it is met at ss_cold (47.4 mV, against 35.2 mV in the run before), sf_hot (63.4), ff_hot (75.2) and tt (79.9), and missed at fs_cold by 0.4 mV in one of five samples (39.6 mV), where the access device's clip lowers level 3 against section R's reference (attempt 7).
With the drawn cell array's wire in the schematic's estimate in place of the plan's budget (9 fF on T and B, 6.5 fF on M, 4 fF on each amplifier input), ss_cold falls again (5.7 to 31.1 mV over three samples, 24-step cycle), and with 6 fF on each amplifier input the function pattern misread a level at ss_cold (25-step cycle), so the row also waits on the layout.
Every figure below is the worst of the ``signal`` bench over the samples named, on the schematic, from ``signoff run signoff/mldram.toml`` or from ``signoff sim ... signal`` (``--samples 0`` is the nominal run without mismatch).
The pull between corners comes from the sub-bitline switches: at ss_cold (1.62 V, -40 C) they must pass levels near VBLP with little overdrive, while at ff_hot a leaky switch beside a line held at a rail disturbs its neighbours within a cycle.

Attempt 1: regular-Vt minimum switches
--------------------------------------

Every switch was a regular-Vt transmission gate of 0.42/0.15 um devices.
The worst signal was 91 to 97 mV at tt, 90 to 93 mV at ff_hot and 41 to 49 mV at fs_cold (three samples), but -106 to 27 mV at ss_cold, and the function pattern read three levels low there.
Near 0.81 V such a gate is about 870 kohm at ss_cold, so the cell's charge did not spread along the bitline within Signal.

Attempt 2: low-Vt switches
--------------------------

Both devices of every switch were low-Vt (0.42/0.15 um NMOS, 0.42/0.35 um PMOS), 48 kohm near mid-rail at ss_cold.
The worst signal was 71 to 82 mV at ss_cold and 93 to 99 mV at tt, but 11 to 33 mV at ff_hot and 34 to 39 mV at fs_cold.
The low-Vt PMOS leaks 245 nA at ff_hot with its gate and source at VDD, so every switch beside a line at VDD pulls its neighbour up.
Doubling the horizontal, vertical and isolation switches in this design grew the sub-bitline to 26 fF and lowered the fs_cold signal to 34 mV (nominal).

Attempt 3: low-Vt NMOS with a regular-Vt PMOS
---------------------------------------------

The NMOS stayed low-Vt and the PMOS became regular-Vt, with the horizontal switches' NMOS doubled to 0.84 um.
The nominal signal was 69 mV at tt, 58 mV at ss_cold, 62 mV at ff_hot, 65 mV at fs_cold and 52 mV at sf_hot, but the five samples at ss_cold spread from 21 to 67 mV.
Doubling the horizontal NMOS again, to 1.68 um, made ss_cold worse (25 to 35 mV over five samples).

Attempt 4: 0.84 um regular-Vt PMOS in every switch
--------------------------------------------------

The PMOS of every switch was doubled to 0.84 um, because the levels above VBLP pass mainly through it at ss_cold.
Over five samples the worst signal was 39.3 to 57.1 mV at ss_cold, 64.8 to 67.4 mV at tt, 57.7 to 60.3 mV at ff_hot, 57.2 to 59.7 mV at fs_cold and 48.4 to 49.9 mV at sf_hot, and the function pattern read every level right at every corner.
The complement outputs then got a wire equal to the read bus on Q, so that both output stages load the latch alike (for the trim).
In the CI run of that design the signal is 35.2 to 57.2 mV at ss_cold, 65.4 to 67.9 mV at tt, 57.4 to 60.4 mV at ff_hot, 55.7 to 58.9 mV at fs_cold and 47.8 to 50.0 mV at sf_hot.
This is the design as it stands.
The row stays on the pending list with the ss_cold figure.

Attempt 5: switch controls boosted to VPP
-----------------------------------------

The cause was first isolated with a DC sweep of one switch at ss_cold (kit's ss section, -40 C, 1.62 V, 10 mV across the gate).
The 0.84 um horizontal switch is 3.0, 32, 394, 167 and 39 kohm at 0.6, 0.8, 0.9, 1.0 and 1.1 V, and the 0.42 um generate switch 810 kohm at 0.9 V, because near VBLP + 0.1 V neither device has overdrive.
At tt the same switch peaks at 12 kohm.
In the signal bench at ss_cold a level-2 read of section L reached 0.99, 0.87 and 0.83 V on the L, C and R amplifiers, and C's own reference sat 20 to 50 mV above VBLP whenever C was read.
Doubling the Generate, Share and Signal windows (a 25-step cycle) raised the worst signal at ss_cold to 50.8 to 69.5 mV over the five samples but left C's reference at 0.852 V, so the windows alone did not remove the cause.

Every switch of the array was then given a thick-oxide nfet_g5v0d10v5 (0.42/0.5 um) whose gate swings to VPP, driven by a level-shifting driver, which is 6 to 17 kohm across the whole range at ss_cold.
The worst signal over five samples was 51.4 to 67.8 mV at ss_cold, but 40.8 to 44.2 mV at sf_hot and 29.1 to 38.7 mV at fs_cold (21-step cycle, scratch copy, schematic).
Turning ISO off a step before SWT and REF made sf_hot worse (32.9 to 39.2 mV).
A review of this change found the cause: the thick device's channel charge at VPP is 1.9 fC against 0.6 fC for the low-Vt one, the data and reference groups lose different numbers of switch halves at Split, and ISO's charge lowers the isolated amplifier nodes by some 90 mV, which cuts section L's trim range.
The change was not built.

Attempt 6: reference of section C generated from the rails, longer windows, split under precharge
-------------------------------------------------------------------------------------------------

Section C now generates VDD/2 like L and R, from VSS on T, VBLP on M and VDD on B, so its generate switches pass rails on two of the three lines.
With that change and a three-step Signal alone (22-step cycle) the worst signal at ss_cold was 40.8 to 58.3 mV; with two steps each of Generate and Share as well (24 steps) it was 61.0 to 67.2 mV, and C's reference stayed within 10 mV of VBLP (scratch copies, five samples, schematic, the six-cycle pattern).
The other pair of sub-bitlines then opens while PRE still holds every line, so that precharge absorbs its switches' channel charge, which a review had measured as up to 16.6 mV of differential error at sf_hot in the old order.
With all three, the worst signal was 52.2 to 71.8 mV at ss_cold and 64.7 to 65.3 mV at sf_hot (24-step cycle, six-cycle pattern).
This is the design as it stands, with Restore's sharing lengthened to two steps (25-step cycle) once the eight-cycle pattern, which also reads a true and a complement row of section R, showed level 2 restored 203 mV low in R at ss_cold; its figures at every corner are in the design review and the datasheet.

Attempt 7: reference cells written through a replica of the access device
-------------------------------------------------------------------------

With Share settled, section R's reference cells hold about 1.47 V at fs_cold in every cycle (signal bench, schematic, R's RW and GW cells probed), against a midpoint of about 1.35 V between the restored levels 2 and 3 (1.11 and 1.60 V, both lowered by the access device's clip of about 0.38 V).
The generate cells clip like data cells, but the sub-bitlines reach the full VDD and carry that charge into Share.
Before Share was lengthened the reference cells held about 1.40 V only because Share did not settle, so the level-3 margin against R's reference fell from 55.7 mV to 37.9 to 39.5 mV at fs_cold (five samples) once it did.
Taking the VDD of R's T and B and C's B generate lines through one nfet_g5v0d10v5 (4.2/0.7 um) with its gate at VPP, a replica of the access device, gave 62.9 to 72.3 mV at fs_cold and 74.8 to 78.8 mV at tt (two samples, scratch copy, schematic).
A review of the change found that R's reference then depends on the previous cycle (the replica only sources current, so generate cells left high charge the lines themselves: 51 mV of spread at the cell, about 17 mV of signal), that at ss_cold the shared device does not reach VDD within the two generate steps (5 to 7.5 mV of signal lost), and that the one-step trim cycle no longer sets the read's decision levels.
The change was not built; it needs generate cells returned to one level every cycle, a replica that settles at every corner, and a trim cycle with the read's Generate and Share.

What is left
------------

The switches' dead zone near VBLP + 0.1 V at ss_cold is not removed, only given more time.
A review of attempt 6 measured, without mismatch, that a level-2 read of section L still leaves C's amplifier at 51.5 mV after three Signal steps, rising to 66.5 mV after five and 74.5 mV after seven, with the sub-bitlines at 930, 896 and 883 mV at the end of Signal.
That equalization loss (at least 23 mV) is larger than the 15 mV budgeted for level and reference errors, and a fourth Signal step would take read access to about 28 ns against 30 ns.
The next attempt is boosted horizontal and vertical switches alone, with ISO and GEN left on VDD, ISO opened a step before SWT and REF, and the split order above.
At fs_cold the row is limited by the access device's clip through section R's reference, and attempt 7 is the step to finish there.

Where the row stands
--------------------

The CI run of commit 90e8c28, and again that of 1857bce, met the row at 42.1 mV (fs_cold, sample 1), so its pending row was removed, as sign-off requires of a row that no longer fails.
No attempt above made that change: the only circuit change since the run of f166f50, which missed the row at 38.8 mV (fs_cold, sample 5), is the width of the amplifier's tail fingers (0.42 to 0.64 um), made for the trim range.
The five fs_cold samples moved by -2.3 to +5.6 mV each between the two designs (``signal`` bench, fs_cold, five samples, each design on a scratch copy, schematic): 42.9, 45.9, 41.5, 51.2 and 38.8 mV before, 42.1, 45.6, 42.6, 48.9 and 44.4 mV after.
Without mismatch the two designs gave 47.4 and 49.9 mV at fs_cold (``signal`` bench, single runs), so the wider fingers add about 2.5 mV, likely through the larger drains on the tails, which the NMOS pair couples to the inputs before SAE (not isolated by a run); the changes of both signs and up to 5.6 mV per sample come on top of that, as the fixed seeds' draws change with the fingers too.
So the row is met on the five fixed seeds with 2.1 mV to spare, not for any draw, and the work of "What is left" stands: a run at review with another draw at ss_cold gave 25.2 to 75.0 mV, and the extracted section without mismatch gave 35.7 mV at ss_cold on the drawing before the wider fingers and 30.8 mV on that of commit 87bdddd (signoff/pending, section_layout).
Ten draws of the design of commit 3ebd95e (seeds 1 to 10, the first five being CI's) gave a worst signal of 42.1 to 50.2 mV at fs_cold and 56.3 to 70.2 mV at ss_cold (``signal`` bench, ``--samples 10``, schematic), so the five draws beyond CI's also meet the row there, with 4.3 mV to spare at fs_cold and 18.3 mV at ss_cold.
The margin at fs_cold stays thin, and the solver's default tolerance reads it 0.5 to 2.8 mV low (design notes, "Solver time of the column group").

On the extracted section
------------------------

Without mismatch at tt the signal bench gives 47.8 mV on the extracted section against 83.3 mV on the schematic (``signal`` bench, tt, ``--samples 0``, the drawing of commit 87bdddd extracted as a leaf of a scratch copy of signoff/mldram.toml, single runs).
The worst read is the same on both: cycle 7 reads a complement row of section R whose column T cell holds 0 V, against section L's reference for the boundary of levels 0 and 1.
Just before Signal every amplifier input sits within 2 mV of the schematic's value (0.893 to 0.897 V), so Precharge takes no part in the loss.
After Signal the data line sits 53.7 mV higher than on the schematic and the reference line 12.2 mV higher, so the margin falls from 89.4 to 47.8 mV.
Taken against the cell and the lines before Signal, the data group shares with an effective ratio of 0.251 against 0.316 on the schematic, and the reference group with 0.279 against 0.314, so the two groups no longer match as they do on the schematic.

The largest single cause found is coupling between the two inputs of each amplifier, which belong to the two groups: the drawn amplifier couples BLT to BLC by 1.13 fF and the precharge pair by 0.57 fF, 1.81 fF with the route (the blocks and the section extracted alone).
The same 1.81 fF put between the amplifier nodes of the schematic lowers the worst signal at tt from 83.3 to 74.1 mV (``signal`` bench, tt, ``--samples 0``, schematic with the three capacitors added), about a quarter of the loss.
Within the amplifier the two parallel metal 1 inputs make 0.44 fF of its 1.13 fF, each gate strip beside its own drain strip 0.31 fF, the neighbouring drain strips 0.16 fF and the crossings about 0.14 fF (nets split into labelled pieces and extracted again).
A grounded metal 1 shield between the latch rows, which needs 0.31 um more pitch, took the amplifier's share from 1.13 to 0.76 fF but added 0.34 fF to BLT and 0.41 fF to BLC, and lowered the transfer ratio to 0.219 at ff_hot; no shield fits between the precharge pair's straps without moving its VBLP contacts, so the change was not kept.
The rest comes from the longer line (the transfer ratio of column T in section R falls from 0.304 to 0.259 in the same runs), from the restored levels, and from the stored references: L's dummy cells hold 0.210 to 0.222 V against 0.248 to 0.255 V on the schematic (ideal 0.300 V), R's sit 5 to 12 mV higher, because the M units are 2.1 fF lighter than T and B in Share, which pulls VDD/6 down and 5VDD/6 up, and because the dummy rows' drawn word lines kick their cells harder when they close.
The dummy cells of the true rows (RW0, GW0) also end 6 to 14 mV below those of the complement rows in every section (C: -18.7 against -4.1 mV from the schematic), where the schematic holds them equal, so a true-row and a complement-row read see different references.

The next attempt on the drawing is therefore the amplifier's and the precharge pair's inputs kept apart, equal Share units on M, T and B, and the dummy rows drawn alike on both sides, together with the shorter line of doc/attempts/transfer_ratio.rst.

The words bench
---------------

The signal pattern puts level 0 and level 3 only beside levels 1 and 2, in column T.
The ``words`` bench reads that pattern and then a lone level 0 beside two level 3s and a lone level 3 beside two level 0s in every column, section and row (design notes, "Signal pattern that never read the worst words").

============ ================================ ====================================== ======================
Corner       Schematic, no mismatch (mV)      Schematic, five samples, worst (mV)    Extracted, no mismatch
============ ================================ ====================================== ======================
tt           68.3 (signal pattern's 84.4)     66.4                                   15.1 mV
ss_cold      51.7 (69.4)                      47.1                                   101 of 120 cells right,
                                                                                     worst margin -55.8 mV
ff_hot       65.8 (77.6)                      63.3                                   9.1 mV
fs_cold      49.2 (49.2)                      41.7                                   30.8 mV
sf_hot       57.7 (66.3)                      56.0                                   7.1 mV
============ ================================ ====================================== ======================

The schematic runs are ``make words`` (``signoff sim signoff/extra/words.toml words``) and, without mismatch, the same with ``--samples 0``; the extracted runs are ``make extracted``, the drawing of commit 87bdddd, whose GDS the present scripts repeat.
In parentheses is the worst margin of the bench's first eight cycles, the signal pattern itself.
Without mismatch the worst margin on the schematic is in a lone word at every corner but fs_cold, where the signal pattern's level 3 against section R's reference stays the least, and with mismatch the row is met at every corner.
On the extracted section the worst margins are all lone words': at tt, ff_hot and sf_hot a level 0 beside two level 3s against section L's reference (15.1 to 18.0 mV for the eight least at tt), and at ss_cold the level 3s of the words that hold a lone level 0, on true and complement rows, which section R's amplifier reads as level 2.
The signal pattern's own cycles give 47.4, 29.2, 42.1, 31.9 and 31.4 mV at tt, ss_cold, ff_hot, fs_cold and sf_hot in the same runs, close to the 47.8, 30.8 and 31.8 mV that the signal bench gave at tt, ss_cold and fs_cold on that drawing.

Runs with the amplifiers reset on GEN
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the amplifiers reset on GEN (0.84 um fingers) the runs were repeated on the schematic with mismatch (``make words`` with each corner's own run, five samples) and on the extracted drawing of that change without mismatch (``make extracted``).
The five schematic runs shared the machine with a CI run, and the bench's time limit cut off the runs marked below.

============ ========================================= ==========================================
Corner       Schematic, five samples, worst (mV)       Extracted, no mismatch
============ ========================================= ==========================================
tt           62.8, all 120 cells right in each         9.3 mV
ss_cold      -23.3 (sample 2, section R's amplifier    98 of 120 cells right, worst margin
             B), 47.6 at worst in samples 3 to 5, all  -112.9 mV
             120 cells right in samples 2 to 5;
             sample 1 cut off
ff_hot       all five cut off; 120 of 120 cells right  4.9 mV
             without mismatch
fs_cold      42.3 in samples 1, 3, 4 and 5; sample 3   21.9 mV
             read 118 of 120 cells right
sf_hot       53.7 in samples 1 to 4, all 120 cells     4.4 mV
             right
============ ========================================= ==========================================

The words bench holds every trim code at zero.
At ss_cold sample 2 the difference just before SAE was -23.3 mV on section R's amplifier B while that read was right, because the pair conducts before SAE and moves that difference along with the latch's own threshold (design notes, "Amplifier offsets at ss_cold in use").
