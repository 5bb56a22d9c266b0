Design notes
============

Each entry is a failure met during design, with its cause and the fix.

Cell leakage budget read in the wrong unit
------------------------------------------

The leakage budget of the cell was first carried as 50 fA for 100 mV in 50 us on 25.1 fF.
The charge is 2.51 fC, so the current is 50 pA.
The droop bench at ff_hot measures 4.0 pA of junction leakage and 21.5 pA through the channel (``droop`` bench, ff_hot, schematic), which meets the 50 us row with a 0.7 um access device (50.6 mV).
The bench now prints both parts in pA, from the fall of floating storage nodes rather than from an operating point.

Top-level clip at fs_cold
-------------------------

The clip budget of 0.2 V is not met by any length of the access device (see the access device sweep).
At 0.7 um the level written at fs_cold is 408 mV below VDD.
Its cost falls on the level 3 signal against the 5VDD/6 reference in section R, which the signal bench measures at fs_cold.

Word line fall too slow
-----------------------

The first level shifter had long PMOS loads (l = 1 um) and pull-downs of w = 4 um.
The word line took 1.61 ns to fall at tt and 1.77 ns at ss_cold with a full data row, close to the 2 ns target, because the weak loads charged the output inverter's gate slowly.
The loads were shortened to 0.5 um and the pull-downs widened to 5 um, and the fall is now 1.04 to 1.30 ns at every corner (``wordline_driver`` bench, schematic).

Word lines shorted to the logic inputs
--------------------------------------

The first column group named each driver's output net after its input port in lower case (``wl0`` beside the port ``WL0``, ``gen`` beside ``GEN``).
SPICE names are not case sensitive, so every word line was tied to its logic input and rose only to VDD, and every switch control fought the bridge that drove its input.
Cells charged through an access device with 1.8 V on its gate, the sub-bitlines shared with r = 0.096, and the function pattern read levels 2 and 3 one step low.
The driven nets are now named ``wl0_line``, ``gen_line`` and so on, and the signal bench reads r = 0.344 and Cbl = 18.8 fF at tt.

Run time of the column group
----------------------------

The first co-simulated function run advanced about 1.8 ns of circuit time a second, which would have taken about 45 minutes a corner.
Three causes were found with ngspice's own accounting on 110 ns of the pattern.
The XSPICE bridges make ngspice cut its truncation tolerance from 7 to 1, which is now set back with ``xtrtol=7``.
Device bypass was off, and ``bypass=1`` halves the load time; the worst signal at tt moved by 0.9 mV with it (96.3 mV against 97.2 mV, plain ngspice).
The clock's trapezoid put four breakpoints in every period, each followed by a run of small steps, so the clock is now a sine through a 50 ohm source whose mid-crossings fall on the same instants.
The switch control drivers of the three sections are one instance with m = 3 on a shared net, because the three lines carry identical loads.
Together these bring the function pattern to about 10 CPU-minutes a corner.

Restored levels sit low
-----------------------

At tt every restored level is 40 to 50 mV below k/3 of VDD, level 0 included (``signal`` bench, tt, schematic).
The word line's fall from VPP couples through the access device's overlap and channel charge into the 30 fF storage node.
The references are trapped by the same kind of edge on the dummy rows but shared over three units with their sub-bitlines, so they stay near 1/6, 1/2 and 5/6 of VDD.
The worst signal at tt is still above 90 mV, so no fix is made in this cut.
The level errors are printed by the signal bench at every corner.

Trim step five times larger in section R
----------------------------------------

With regular-Vt devices and a narrow tail, the trim step grew about five times from section L (0.72 V inputs) to section R (1.08 V).
At section L's level the NMOS pair barely conducts, the PMOS pair makes the decision and the tail fingers have little effect.
A low-Vt NMOS pair and a 4 um tail brought the ratio to between 2 and 3: the trim bench at tt (schematic, five samples) measures LSBs of 1.8 to 2.3 mV in L, 3.8 to 5.7 mV in C and 4.8 to 5.7 mV in R.

High side of the latch left at 0.79 V
-------------------------------------

A weak PMOS pair (0.5/2 um) left the high side of the latch at 0.79 V, and the gated outputs read Q and QB both high.
The pair is now 1/0.5 um.

Trim rows driven in the wrong steps
-----------------------------------

The trim bench first drove the GW rows during the trim phase as well as the RW rows.
Section L's inputs were pulled to 0.51 V and section R's to 0.87 V, and L's trim did nothing.
Only RW0 and RW1 are on in the trim phase (steps 8 to 12), as in the sequencer.

Trim session reloading the models
---------------------------------

``alterparam`` with ``reset`` reloads the models in ngspice, about 70 s with the mismatch library.
The trim script changes only source values with ``alter`` and sets the temperature with ``option temp`` after any reset, because a reset restores ``.temp``.
A parameter named ``ln`` also clashed with ngspice's natural logarithm and was renamed.

Co-simulation of the sequencer
------------------------------

A second ivlng instance in one deck stops with "This VVP simulation has already run and can not be reused", because Icarus runs as one library in the process.
Every deck has one sequencer instance.

A single 52-bit output port hung ngspice inside the ivlng shim, which passes each port as one 32-bit word.
The co-simulated top module has three output ports in the same bit order.

With a 1 ns time unit, ivlng moved clock edges to whole nanoseconds.
The co-simulated top module uses 1 ps.

An asynchronous reset taken from a declaration at time 0 gave no negative edge in Icarus, so the outputs stayed unknown.
The drivers assert reset at 1 ps.

Read literally, the two-step Generate and Share phases put GEN, PRE and the dummy-row trap on the same edges as other switches.
GEN and the dummy rows now come on in step 1 and the rows go off in step 4, so every edge only opens or only closes switches.
This leaves single 5 ns windows for GEN, for PRE in step 5 and for sharing through SWT0 in step 17.

Switches too weak at mid-rail at ss_cold
----------------------------------------

With regular-Vt minimum transmission gates the function pattern read three levels low at ss_cold, and the signal bench gave -106 mV there (first full run, schematic).
At 1.62 V and -40 C with slow devices, a regular-Vt gate passing 0.81 V is about 870 kohm, because both devices are near their thresholds, so sharing along the bitline did not finish in the Signal phase.
Low-Vt devices on both sides brought this to 48 kohm and the signal at ss_cold to 79 mV (nominal run).

Dead zone of the switches near VBLP at ss_cold
----------------------------------------------

With the low-Vt NMOS switches the signal at ss_cold still spread from 35.2 to 57.2 mV over five samples (CI run).
A DC sweep of one switch at ss_cold shows why: near VBLP + 0.1 V neither device has overdrive, and the 0.84 um horizontal switch rises from 32 kohm at 0.8 V to 394 kohm at 0.9 V (810 kohm for a 0.42 um generate switch), against a 12 kohm peak at tt.
Charge shared along the bitline stopped at the first horizontal switch (a level-2 read of L left 0.99, 0.87 and 0.83 V on the L, C and R amplifiers), and section C's reference kept 20 to 50 mV of the previous cycle, because its generate switches had to pass VBLP itself and the reference cell had held a high level as a balance cell.
Section C now generates VDD/2 from VSS, VBLP and VDD as L and R do, Generate and Share last two steps each and Signal three (a 24-step cycle then, 25 once Restore got a second step, below).
The worst signal at ss_cold rose to 52.2 to 71.8 mV (six-cycle pattern, five samples, schematic).
The dead zone itself remains: a review run without mismatch still finds a level-2 read of L 51.5 mV at C's amplifier after three Signal steps and 74.5 mV after seven.

Channel charge of boosted switches
----------------------------------

Switch controls boosted to VPP on thick-oxide NMOS remove the dead zone (6 to 17 kohm at ss_cold) but were not built.
The thick device's channel at VPP holds 1.9 fC against 0.6 fC for the low-Vt one, so at Split, where the data and reference groups lose different numbers of switch halves, the signal fell to 40.8 mV at sf_hot and 29.1 mV at fs_cold, and the charge of ISO lowered the isolated amplifier nodes by about 90 mV, which cut section L's trim leverage.

Switch charge at Split
----------------------

In the old order PRE opened first and the other pair of sub-bitlines a step later, so the charge of the opening SWT and REF halves stayed on the lines.
The data group of a true-row read loses REF0 halves (one on T and B, two on M) and the reference group SWT1 halves (one in L, two in C), which a review measured as up to 16.6 mV of differential error at sf_hot.
The other pair now opens while PRE and EQ still hold every line at VBLP, and PRE opens a step later; the same measurement gives 1.7 mV.

Low-Vt PMOS leakage at ff_hot
-----------------------------

With low-Vt PMOS in the switches, the signal at ff_hot fell to between 11 and 33 mV over five samples (second full run, schematic), against 90 mV before.
A low-Vt PMOS (0.42/0.35 um) with its gate and source at VDD leaks 245 nA at ff_hot, against 1.8 nA for the regular-Vt one.
Such a switch sits beside every sub-bitline that a restore or a GEN to VDD holds at the rail, and it pulls its neighbours up within a cycle.
The switches now pair a low-Vt NMOS with a regular-Vt PMOS (150 kohm at mid-rail at ss_cold for minimum devices).
With a minimum PMOS the signal at ss_cold then spread from 21 to 67 mV over five samples, because the levels above VBLP pass mainly through the PMOS there, so the PMOS is 0.84 um in every switch.
The horizontal switches also have a 0.84 um NMOS, so that Signal shares along the bitline within its two steps.

Channel charge of wide switches
-------------------------------

Doubling both devices of the horizontal switches, with a 0.84/0.35 um low-Vt PMOS, cost 60 mV on every restored level 3 at tt.
When a switch turns on at a rail only one of its devices forms a channel, and that charge (about 3 fC for this PMOS) comes from the sub-bitline and its cell.
Only the NMOS of the horizontal switches is doubled now. Its smaller channel charge lifts the lines that hold level 0, which partly offsets the word line's kick.

Unequal loads on the amplifier outputs
--------------------------------------

Q carried the 5 fF read bus, and the trim bench added 2 fF more, while QB had only 1 fF.
With the final switches the trimmed residual at tt reached 6.9 mV, in two of five samples above 4 mV (``trim`` bench, tt).
The two gated output stages switch at different rates while the latch regenerates, so their kicks into the latch nodes differ.
QB now carries an equal 5 fF wire, the trim bench adds nothing to Q alone, and the residual at tt is 2.2 to 3.7 mV (CI run, five samples).
The same runs also changed how a near-metastable probe is decided (below), so the two effects were not separated.

Trim at the slow and hot corners
--------------------------------

The trim search runs at 1.8 V and 27 C on the corner's process, and a probe right at an amplifier's offset can leave the latch near its metastable point when Q is read ten nanoseconds after SAE.
The script first stopped on such a probe. It now decides it at half the supply like any other and reports it.
At ss_cold the residuals at the corner's own supply and temperature still reach 17.7 mV, the untrimmed offsets reach 34 mV against a range of about 16 mV in section L, and one sample each at ss_cold, ff_hot and sf_hot stops because a candidate code's offset falls outside its bisection window (CI run).
These rows are reported, not limits.
A window that misses the flip is now doubled from its last probe, on the side that no probe reached, and searched again, up to three times; in the CI run four samples needed it and all of them were measured.
One sample still stops: at ff_hot, sample 1, amplifier R_T decided high at a read difference of 4.29 mV after deciding low at 4.42 mV, a reversal of 0.13 mV against the 0.1 mV that the script allows for the solver's noise, so that sample's corner residual and untrimmed offset are not measured (CI run).

That stop was the reading, not the decision.
The bisection only ever narrows the step amplitude, so the decisions are ordered by construction, and what reversed was the input difference read just before SAE.
Read at one amplitude in four probes of the code search, R_T's equalized difference came out 0.87, 0.76, 0.76 and 0.70 mV, and at ff_hot's own supply and temperature R_M's readings lay up to 0.53 mV off a straight line through its six probes (``trim`` bench, ff_hot, samples 1 and 2, schematic).
The offset is now taken from a straight line fitted through every probe of an amplifier: its slope times the amplitude midway between the last probes on each side of the flip.
The script stops if the slope is not within a factor of two of the coupling ratio (a swapped or open step) or if a reading lies more than 1 mV, or 2% of the largest difference, off the line.
With that, both samples at ff_hot are measured: residuals at the corner of 4.38 and 10.8 mV, untrimmed offsets of 19.4 and 17.2 mV (``trim`` bench, ff_hot, samples 1 and 2, schematic).

Planted storage-diffusion fault not caught
------------------------------------------

A planted fault that gives the storage side of the access device ten times the smallest contacted diffusion was aimed at the droop row, but the droop at ff_hot came out 49.1 mV against 50.6 mV without it (CI run, ``faults`` check).
The junction replica of the droop bench put 4.0 pA of the 25 pA total in the junction, so a tenfold area should have added some 70 mV.

That 4.0 pA was the simulator's, not the junction's.
ngspice puts gmin (1e-12 S by default) across every junction, and the replica has two junctions at 1.95 V.
An operating point of one g5v0d10v5 device at ff_hot with both diffusions on a 1.95 V node and no channel (gate at 0 V) gives 3.92 pA with zero drawn area, 4.06 pA with the cell's storage diffusion (0.256 um2, 2.06 um) and 5.60 pA with ten times that area and perimeter.
The storage diffusion's own leakage is therefore 0.14 pA, the tenfold one 1.7 pA, and the droop is set by the channel.
The larger diffusion also adds junction capacitance to the storage node, which slows the droop by more than the extra 1.5 pA speeds it.
With gmin at 1e-15 S in the droop bench (ff_hot, schematic) the junction part reads 0.16 pA and the channel 23.4 pA, the droop is 46.9 mV, and the planted fault gives 45.7 mV.
A storage-diffusion slip of this size is therefore not visible in any droop figure of this cell.
The fault stays in the configuration as a listed miss, and a second circuit fault (the access device left at the kit's minimum length) is caught by the same row at 245 mV.

Restore of level 2 in section R at ss_cold
------------------------------------------

Once the signal pattern wrote section R, level 2 came back 203 mV low in R's column M at ss_cold (signal bench, three samples, the 24-step cycle), because Restore shared the three units through SWT0 for one step only, and the charge from L reached R through two switches in the dead zone near VBLP.
Restore now shares for two steps before the word line closes (25-step cycle), and the same error is 99 mV.

Drawn wire above the budget
---------------------------

The first drawn cell array carried 18.8 to 20.9 fF of wire a sub-bitline, and the first drawn amplifier 24 fF on each input, against the plan's 4 fF and 1.5 fF.
Switches without their own guard rings, wired on local interconnect and packed at the line ends, and cells staggered in two sub-rows brought the array to 6.5 fF on M and 8.5 to 8.8 fF on T and B; a compact amplifier reached 5.1 fF.
With those values in the schematic's estimates the function pattern misread one level at ss_cold (``function`` bench, ss_cold, schematic, cycle 15), so the schematic keeps the budget and the layout must come down to it.
T and B stay 2.2 fF heavier than M because of their REF climbs, which also tilts the references of L and R toward the rails.

With the section assembled and extracted, one drawn sub-bitline with its amplifier and precharge pair is 29.5 to 31 fF against the plan's 20 fF, a transfer ratio of 0.22 at ff_hot, 0.24 at tt and 0.27 at ss_cold against 0.29 (``transfer`` bench of signoff/section.toml, extracted).
The devices alone are 16.3 fF (the same bench on the section's schematic without wire), which at VBLP splits into 9.9 fF of array devices with ISO and SWT on, 6.2 fF of amplifier input and 1.4 fF of precharge pair (small-signal runs of the blocks' schematics at tt).
The drawn wire adds 13 to 14.5 fF: 8.6 fF on the array's T and B lines, 3.8 fF inside the amplifier after a second drawing (5.1 fF in the first), 1.6 fF through the precharge pair and 0.8 fF of route between the blocks.
Within the array's floorplan the line cannot fall much below 6 fF on M and 8 fF on T and B, because every REF connection spans one band pitch of metal 4.
The plan's budget is therefore missed by the devices and the floorplan together, not by one slip of drawing.
A sub-bitline near 20 fF needs single-device switches (two junctions and one channel where a transmission gate has four and two), a smaller latch input or one isolated from the line while charge is shared, and an array whose REF switches join lines end to end.
The section's row stays pending with these figures, and signoff/mldram.toml still simulates the schematic with the plan's estimates.

A pass on the drawing alone then took 0.17 fF off each line (transfer ratio 0.2452 at tt, 0.2723 at ss_cold, 0.2211 at ff_hot, ``transfer`` bench, extracted): ISO moved to the west slot next to the band centre, which shortens the node trunks by one slot pitch, and the precharge pair's bitline straps were narrowed to 0.14 um (1.59 to 1.47 fF a node).
In Magic's extraction nearly every wire here costs 75 to 80 aF/um on whichever metal it runs, so only shorter wire helps.
Measured on the array alone and not kept: without the REF climbs (LVS broken) T and B fall from 8.6 to 6.2 to 6.6 fF; climbs moved east of the control lines raise them to 9.5 to 9.8 fF; a sub-bitline on metal 4 over the cells raises T to 9.1 fF and M to 7.0 fF; moving the line 0.1 um toward or away from the plate sheet changes nothing; latch rows 0.5 um further apart raise the amplifier's nodes by 0.13 to 0.2 fF.
The remaining 6.4 fF a line at tt therefore needs the new floorplan and the smaller latch input above, not a tidier drawing of this one.

The drawn amplifier and precharge pair also couple each amplifier's two inputs, which carry the data and the reference groups while charge is shared, by 1.81 fF (1.13 fF in the amplifier, 0.57 fF in the precharge pair, blocks extracted alone).
The same coupling added to the schematic lowers the worst signal at tt from 83.3 to 74.1 mV (``signal`` bench, tt, without mismatch), about a quarter of what the extracted section loses (doc/attempts/signal.rst).
A grounded shield in the amplifier took its share to 0.76 fF but added more to each node than it saved, and none fits in the precharge pair, so the fix is left to the next drawing of both blocks, with the inputs apart from each other.

The bench that reported 0.32 at ff_hot before took the line's step when the word line opened the cell, which also holds the word line's kick through the access device and the wiring (46 mV of the step at tt from the devices alone, 64 mV drawn).
That kick does not depend on the stored level, so the bench now runs two copies of the section, one with the cell at level 3 and one at VBLP, and takes the difference.
The drawn data lines receive about three times the kick of the reference lines through RW1, which a read sees as an offset between data and reference.

Solver time of the column group
-------------------------------

The eight-cycle signal pattern took 447 s at tt against 217 s for the old six-cycle one (same load, nominal run): 38% more iterations and 49% more time an iteration, the latter from the added devices of the PMOS-trimmed amplifier that was tried then (doc/attempts/trim.rst).
ngspice's KLU solver halves the column group's run time on this matrix (210 s against 426 s for the same run), and the worst signal moved by 0.8 mV (79.8 against 80.6 mV), so the column-group benches now use it.

The function pattern at tt spends 71% of its time loading the devices' equations (5909 equations, 21514 accepted and 5450 rejected time points, 5.4 iterations a point, ``function`` bench with ``acct``, schematic).
A 10 times larger charge tolerance (``chgtol`` 1e-13) cut the iterations of the first 12 cycles by 34%, but the function pattern then read level 3 as level 2 in 17 of its 72 pairs at ss_cold and missed 2 at fs_cold, and the trim moved section R's offsets by up to 5 mV (trim, ss_cold, sample 1).
The relaxed time step control changes the answer, while a ten times smaller charge tolerance (1e-15) gave all 108 checked reads right at ss_cold, as the default does, so the benches keep the simulator's defaults.
On the same 12 cycles at tt, Gear integration took 22% more iterations, a larger maximum step and looser absolute voltage or current tolerances changed them by less than 2%, and a truncation factor of 10 or a relative tolerance of 2e-3 cut them by 15% and 24%; the last two loosen the same control and were not run further.
The clock node's 5 fF is one of the things that hold the time step down: without it the first 12 cycles took 13% fewer iterations, but the steps around the clock's edges grew and the logic's edges moved with them, so the access bench's word line crossed VPP/2 0.65 ns earlier at ss_cold (22.71 against 21.96 ns read access) and the signal at fs_cold fell by 0.3 to 1.9 mV in each of the five samples (``function`` bench at every corner, 72 of 72 reads; ``access`` and ``signal`` benches, schematic).
The capacitor stays.
The signal figures themselves are conservative at the default tolerance: at a relative tolerance of 1e-4 the first three fs_cold samples gave 42.6, 46.2 and 45.3 mV against 42.1, 45.6 and 42.6 mV in the CI run of commit 1857bce, and without the clock's capacitor 42.4, 45.8 and 44.6 mV, so the two benches agree within 0.8 mV once converged (``signal`` bench, fs_cold, samples 1 to 3, schematic).
The converged run of sample 1 took 306 s against 194 s in the CI run, which had the heavier load, so a converged signal bench would cost CI's budget more than half as much again, and the row is judged on figures up to 2.8 mV low.

Reference of section R above the restored levels at fs_cold
-----------------------------------------------------------

Once Share settled, section R's reference cells held about 1.47 V at fs_cold in every cycle, against a midpoint of about 1.35 V between the restored levels 2 and 3, and the signal fell from 55.7 mV to 37.9 mV there (signal bench, five samples, schematic).
The generate cells clip like data cells, but the sub-bitlines reach the full VDD through GEN and carry that charge into Share, while level 3 is restored 0.38 V low by the access device's clip.
The old figure held only because Share did not settle. Generating the reference through a replica of the access device was reviewed and not built (doc/attempts/signal.rst, attempt 7), so the row stays pending at fs_cold (39.6 mV in one of five samples in the CI run).

Trim range of section L
-----------------------

A mirrored PMOS trim on split PMOS sources made the trim step nearly equal in the three sections (4.2 to 5.5 mV at tt), but in one draw an amplifier's 35.6 mV offset kept 5.5 mV at the end of the range, because the step shrinks at large codes where the magnitude switches set the current.
The amplifier keeps its NMOS trim, which meets the residual row at tt, and the attempts are in doc/attempts/trim.rst.

Layout build that passed on a failed script
-------------------------------------------

Magic exits 0 after an error in a layout script, so a planted fault that broke a script left the previous GDS in place, and LVS passed on it.
The layout target now removes each block's GDS before the build and fails when it is not written again; it also makes its own build folders, which a clean clone lacks.


Trim deck in another compatibility mode
---------------------------------------

Sign-off starts every bench's ngspice with its own start-up file, which selects the HSPICE compatibility mode the kit needs and skips the model checks.
The trim script started its session with ``-n``, which ignores that file, so its deck loaded in 32 s against 5 s (the trim deck loaded both ways, tt), and its mismatch draws differ from those of the same seed under sign-off's file (six latch transistors drawn both ways gave other currents with the same spread).
The session now reads the start-up file.
The draws of a sample differ from those of the last CI run, so the trim figures of that run and the next are of different samples.

Amplifiers that shift each other's trim through SAE
---------------------------------------------------

At ss_cold, sample 1, the code search put section C's amplifier T at +6 and +7, yet both codes then measured offsets of +14 and +17 mV, and in sample 2 five amplifiers measured a larger offset at the lower candidate than at the upper one (``trim`` bench, ss_cold, samples 1 and 2, at 1.8 V and 27 C, schematic).
The decision of one amplifier depends on the codes of the others.
With the codes of the search's third step, C_T at +6 decided high, and with C_M's code alone moved from +6 to 0 it decided low (same deck and sample, single trim cycles).
Every tail finger has its gate on SAE, and a finger whose switches join it to VSS forms its channel when SAE rises, so the SAE line's load, and with it the edge that every latch sees, changes with the codes.
A finger's share of the tail current at the moment of decision depends on that edge, so the trim step of one amplifier moves with the others' codes, most at ss_cold where the edge is slowest.

The script searched and measured each candidate with every amplifier at its own candidate, so the chosen mixture of codes was never measured at 1.8 V and 27 C.
It now measures the chosen codes again, together, and reports that figure as the residual at every corner, tt included.
A finger switched on its drain side, with its source always on VSS, would load SAE alike at every code; drawn on a scratch copy of the schematic it was not kept, because the tail node's capacitance then depends on the sign bit.
The fix is a stiffer SAE line: four control drivers a section on it (``m=12`` in design/column_group.spice, against three), so that the edge no longer waits on the fingers' load.
With it every searched pair of candidates at ss_cold lies within one step of zero, in both samples (``trim`` bench, ss_cold, samples 1 and 2, schematic), where before two of them lay 14 to 17 mV off.
With the drivers and the fingers below, the energy row reads 4.85 pJ at tt (4.77 pJ in the last CI run) and access 23.5 ns at ss_cold (22.7 ns), single runs of ``energy`` at tt and ``access`` at ss_cold on the schematic.

Trim step that fell with a faster SAE edge
------------------------------------------

With SAE on four drivers, section L's trim step at 1.8 V and 27 C fell from 2.0 to 2.5 mV to about 2.0 mV with the 0.42/0.8 um fingers, and one amplifier of tt sample 1 (L_T, -14.6 mV untrimmed) ended at code +7 with -4.4 mV, over the 4 mV of the residual row.
Shorter fingers made it worse (0.42/0.6 um: 1.5 to 1.7 mV in L, -6.2 mV left on L_T), longer ones better, likely because the kit's threshold falls with length (0.603 V at 0.6 um and 0.577 V at 1.0 um, operating point at tt), which counts most where the overdrive is least, at L's input level; R's step held up to 1.0 um and fell at 1.2 um (``trim`` bench, tt, samples 1 and 2, schematic, each length on a scratch copy):

=========== ============ ============ ============ ===================
Finger      Step in L    Step in C    Step in R    Worst residual, tt
=========== ============ ============ ============ ===================
0.42/0.6    1.50-1.66    3.18-3.72    3.33-3.83    6.25 mV (L_T, +7)
0.42/1.0    1.97-2.17    3.33-3.87    3.50-3.76    2.72 mV (L_T, +7)
0.42/1.2    2.22-2.50    2.79-3.19    2.47-3.46    1.95 mV (R_T)
=========== ============ ============ ============ ===================

The fingers became 0.42/1.0 um (later 0.64/1.0 um, below), which keep R's range; section L's range stays short of its largest untrimmed offsets, as before (doc/attempts/trim.rst).
The table was taken at the simulator's default tolerance (see "Trim decisions that moved with the simulator's tolerance" below); at 1e-4 the chosen fingers gave 1.83 to 2.23 mV in L and a worst residual of 2.92 mV on the same samples.

Amplifier n-wells too close in the section
------------------------------------------

The longer fingers widened the amplifier from 14.82 to 15.66 um, and in the section, where the amplifiers sit one a band at a pitch of 15.7 um, their n-wells came 0.74 um apart against the 1.27 um of rule nwell.2a (KLayout and Magic, ``signoff run signoff/section.toml --only drc,lvs``).
The wells are all on VDD, so layout/section.tcl now joins them across the gaps, and DRC and LVS pass again.

Trim decisions that moved with the simulator's tolerance
--------------------------------------------------------

At the simulator's default relative tolerance (1e-3) the latch decisions of section R near their offsets moved with the time step.
With the codes at zero (tt, sample 1, the trim script's untrimmed measurement, single runs on one deck), R_T, R_M and R_B measured 3.67, 13.80 and 5.14 mV at 1e-3, 9.50, 6.59 and 8.04 mV at 3e-4, and 8.06 to 8.10 mV at both 1e-4 and 3e-5; at the last two settings all nine amplifiers agree within 0.05 mV, while at 1e-3 sections L and C were off by up to 1.6 mV.
Every trim figure before this change was taken at 1e-3, so the offsets of earlier CI runs carry errors of that size.
The trim deck now runs at 1e-4, and its figures are those of a converged solution.

The slow corner holds the same: the whole trim of ss_cold sample 2 at 3e-5 chose the nine codes of the CI run of commit 1857bce at 1e-4, and its 18 offsets agree within 0.05 mV except R_B's residual (-10.40 against -9.96 mV).
At 3e-4 the run took 31% less time (ss_cold sample 1) but chose other codes for three amplifiers of sample 2 and moved section R's figures by up to 6.4 mV at ss_cold and 4.4 mV at tt, so it cannot buy back CI time; nor can a ten times larger charge tolerance, which moved them by up to 5 mV (``trim`` bench, samples 1 and 2, schematic, single runs).

Probe slots in the trim cycle
-----------------------------

Each probe of the trim script was a whole trim cycle of 75 ns, of which the first 60 ns (generate, share, equalize and isolate) do not depend on the probe, and a sample took about 26 cycles.
One cycle a supply and temperature now serves all probes: after the cycle's own firing, SAE fires again every 16.5 ns, and before each firing every node on the amplifiers' side of Isolate (the two inputs, both tails, the PMOS source, the finger and sign nodes and the output stage's inner nodes, 15 an amplifier) is held for 1.8 ns through a 0.1 ohm switch at the value it had 0.1 ns before the cycle's own step, then released.
Held so, a slot repeats the cycle's own state: at 1e-4, slots with codes changed in between gave the nine decisions of fresh cycles at zero input and at a step of 1.7 to 3.9 mV, with input differences within 0.05 mV; with the finger and sign nodes left free, five of nine decisions at zero input and two at the step differed (tt, sample 1, single runs of the script's cycle).
At 1e-3 the slots differed from a fresh cycle by up to 1.3 mV, one more reason for the tighter tolerance.
The trim bench took 153 s of processor time a sample at tt, against 320 s for whole cycles at 1e-3 (two samples each, run two at a time).
A measure named like a node took that node's later points in a resumed run, so the script's measures are named apart from the nodes.

Trim range of section L on converged figures
--------------------------------------------

Once the trim deck ran at a tolerance where its decisions converge, tt sample 5's L_B measured 17.65 mV untrimmed and kept 6.92 mV at the end of its range, so the residual row, met in every earlier run at 1e-3, was missed (CI run of commit f166f50, ``trim`` bench, tt, schematic).
The fingers became 0.64/1.0 um (0.84/1.0 um since the resets on GEN, below), which widened every step by about half: 2.3 to 2.7 mV in L and 4.5 to 5.3 mV in R, and a worst residual of 2.79 mV over the five tt samples (doc/attempts/trim.rst, attempt 5).
The amplifier grew from 34.16 to 34.6 um and the section to 70.0 by 47.9 um; DRC and LVS pass, and the energy row reads 4.97 pJ at tt and access 22.0 ns at ss_cold (single runs, schematic).

Signal row met by other draws
-----------------------------

The signal row, missed at 38.8 mV at fs_cold in the CI run of f166f50, was met at 42.1 mV in the run of 90e8c28, whose only circuit change is the tail fingers' width.
Without mismatch the wider fingers gave 2.5 mV more at fs_cold (47.4 against 49.9 mV, single runs), while each fs_cold sample moved by -2.3 to +5.6 mV (doc/attempts/signal.rst), which reads as the fixed seeds' draws changing as well; the row is recorded as met on the fixed seeds with 2.1 mV to spare, not for any draw.

Cheaper trim probes that misread two corners
--------------------------------------------

The trim bench took 3.9 to 6.0 CPU-minutes a sample in the CI run of commit 46a6594, against 1.5
in the plan. Most points of a probe slot went to the restore, not to the decision: each 0.1 ohm
switch made the simulator close in on its threshold in femtosecond steps, SAE fell freely on its
loaded line and every alter in a paused run started small steps again.
A cheaper slot held every amplifier node, both outputs and the SAE driver through a conductance
of 1 S scaled by the restore wave, altered only changed sources and took fewer probes on the full
window's grid. It halved the cost (0.91 against 1.76 CPU-minutes a sample at tt, ``trim`` bench,
five samples, schematic) and kept the codes and figures of the 16 samples that it was compared on.
In the CI run of commit b67c508 it gave residuals of 12.85 mV in sf_hot sample 3 and 12.21 mV in
fs_cold sample 4, where the CI run of commit 46a6594 found at most 3.8 mV at either corner. The
present script, run again on sf_hot sample 3, chose the same codes and measured 1.64 mV: every
offset that the cheaper slot measured at that corner's supply and temperature came out about 1.4
times the present script's, while the search at 1.8 V and 27 C agreed. The present script was put back, and the trim's cost
stays open. The cheaper slot's other measurements are kept in the project's history (commit
fcd0df6).

Model parameters left at their defaults
---------------------------------------

The first model read its parameter file into SystemVerilog strings and matched the names with a
case statement on a string. Icarus compared them as zero-width vectors, so every name missed, the
model ran on its defaults and the signal pattern read every level as 0.
Names are now read into a vector, compared one by one, and the model stops unless the file gives
all 84 parameters that it uses.

References that did not settle in the model's Share
---------------------------------------------------

At ss_cold the vertical switch conducts about 1.2 uS near 0.9 V, so the model's integration of
Share through REF left section C's reference some 60 mV from its share within the two steps, and
the model read level 1 against it with 8 mV where the transistors have 79 mV.
The transistors' trapped level is what the characterisation measures in the cycle's own steps,
so the model now traps each reference at the ideal share plus that measured injection, as the
phase's equation reads, and no longer at its own unsettled value.

Restore characterised with the lines held
-----------------------------------------

The first restore deck wrote each level from lines held by GEN and gave -81, -65, -44 and -30 mV
at ff_hot for levels 0 to 3, against about -29, -30, -43 and -72 mV that the signal bench finds
in the cycle. The restore error is now taken from two writes of the column group with its latches
driving the lines through Drive and Restore, each after a full read cycle, because a cycle that
starts from the operating point reads its data nodes about 20 mV high while the amplifier tails
recharge from the lines: -22.5, -20.9, -42.3 and -68.5 mV at ff_hot (``model`` bench,
characterisation on the schematic).

Transfer ratio carrying the row's kick
--------------------------------------

A VDD cell shared into the data group gives r_d = 0.313 at tt, but that figure holds the word
line's kick of 16 to 25 mV, which as a ratio turns into about 35 mV of error on the other side
of VBLP. r_d and r_r are now taken from two cells on opposite sides of VBLP, where the kick
cancels (0.294 and 0.300 at tt), and the kick is a separate parameter at each data level and at
each section's reference level, read at the amplifier's nodes after Isolate.

Model against the transistors
-----------------------------

Without mismatch, the model's worst-level signal on the signal pattern is within 6.3 mV of the
transistors' at every corner (``model`` bench, all five corners, schematic). Single margins
differ by up to about 15 mV for two reasons that the model does not follow.
The transistors' references shift with the previous cycle's data: the two writes of the
characterisation give reference kicks 11 to 20 mV apart, and one kick a section leaves about
8 mV in the model's references.
At ss_cold the horizontal switch dips to 2.1 uS near 0.92 V, between the grid points at 0.891
and 1.053 V, where log interpolation still overstates it by up to 2.7 times, so the model's
ladder settles a level 2 read along the bitline (about 0.85 V at every amplifier) where the
transistors still hold 0.920, 0.853 and 0.816 V.

Retention shortest at sf_hot
----------------------------

The model finds the array's retention shortest at sf_hot, not at ff_hot where the droop row is
held: 46 us against 140 us with the line at its worst state (``model`` bench, schematic). The
fast NMOS leaks about as much at 85 C in both, but at 1.62 V the references lie 0.27 V from each
level against 0.33 V at 1.98 V. No row of the specification bears on the array's retention, so
this is reported and the project's row stays at the droop row's corner.

Trim step lost after a previous decision
----------------------------------------

Every trim figure was taken from the operating point, at the amplifiers' first firing, but in use an amplifier always has a read or trim cycle behind it.
At the codes found from rest, the offset after a trim cycle that decided high or low is 13.9 to 23.4 mV against 2.1 to 2.4 mV from rest (``trim`` bench with its lead cycle, tt, five samples, schematic).
For a code of either sign the other side's sign switch is off, so that side's finger network floats.
SAE's fall kicks it to about -0.3 V, where it stays, and when SAE rises again the off side's fingers draw charge from their tail into it, which cancels most of the extra tail current that the code adds on the other side.
The tails and the PMOS source also recover slowly from SAE's fall, so they sit at other levels after a firing than at rest, and the output stages' inner nodes keep the last decision.

An amplifier equalized at VBLP on EQ, with every finger node reset, met the row (1.9 to 3.1 mV in use), but it lost the pre-sense gain that the floating tails give and missed the signal row at ss_cold and fs_cold (28.0 and 36.8 mV).

Fix: eight minimum NMOS on GEN pull the tails and every finger node to VSS in steps 1 and 2 of each cycle, and the output stages' latch-gated PMOS sits on VDD.
Every firing then starts from one state, whatever the last decision or the time since it, and the tails still rise through the pair from PRE to SAE, so the pair conducts before SAE as the floating tails did.
At the codes found from rest the offset after a decision is 2.2 to 2.8 mV, its dependence on the last decision at most 0.5 mV (``trim`` bench, tt, five samples, schematic), and the signal row holds at every corner.
The reset state leaves the pair warmer at SAE than the old rest state, which cut section R's trim step from 4.5 to 5.3 mV to 3.4 to 4.0 mV and left one amplifier with a 31.2 mV untrimmed offset at 4.1 mV with code -7, so the tail fingers were widened from 0.64 to 0.84 um.
The attempts are in doc/attempts/offset_in_use.rst.

Trim codes that moved in a read's timing
----------------------------------------

With the amplifiers reset on GEN, their offset depends on when GEN, PRE, EQ, ISO and SAE change, because the tails rise from PRE to SAE and the inputs float once EQ opens.
The trim cycle dropped EQ two steps before SAE and ran GEN one step, where a read drops EQ five steps before SAE and runs GEN two, and the codes found in the trim cycle were up to 2.5 mV off in a read's timing (``trim`` bench with the measured cycle in a read's timing, tt, five samples, schematic).
The trim cycle now changes those five controls on a read's steps (18 steps), and the codes found from rest hold in use within 0.5 mV.

Transfer bench with the amplifiers reset
----------------------------------------

The section's transfer bench lowered GEN 5 ns before the cell opened, with the lines floating.
With the amplifiers reset on GEN, their tails then rose through the pair while the cell shared, took charge from the lines and gave 0.223 at tt against 0.243 with the resets deleted (``transfer`` bench, tt, extracted).
The bench now holds the lines with PRE for 35 ns after GEN, as a read does, before the word line rises, and gives 0.243 at tt.

Latch time with no rising loser
-------------------------------

With the output stages' latch-gated PMOS on VDD, section R's losing output at ss_cold never rose past 10% of the supply after SAE, so the latch deck's measure of its last fall through 10% found no crossing and stopped the model bench (CI run of commit 45b394c).
The deck now adds the supply to each losing output before the enable, so a loser that never rises counts as falling at the enable, and the model bench runs at every corner (``model`` bench, ss_cold, schematic).

Amplifier offsets at ss_cold in use
-----------------------------------

The trim bench gave residuals of 8.5 to 11.5 mV at ss_cold while the trim cycle ran on its own steps and every figure came from the amplifiers' first firing from the operating point, where the tails sit near their inputs less a threshold.
In use the tails rise from a low level while the inputs share, so the pair already conducts when SAE rises.
At the codes found at tt, and after a previous decision in a read's timing, the amplifier before the resets on GEN gave 34.8 to 84.3 mV at ss_cold and the present one 36.5 to 93.7 mV (``trim`` bench with its in-use measurement moved to the corner and a lead step of 166 mV, five samples, schematic, diagnostic runs not committed).
The largest are in section R, whose inputs give the pair the most overdrive.
These figures are input differences just before SAE, and the pair's conduction before SAE moves that difference too.
On the ``words`` bench at ss_cold, with every code at zero, samples 2 to 5 read all 120 cells right, although sample 2's worst-level signal just before SAE was -23.3 mV on section R's amplifier B (``words`` bench, ss_cold, schematic, sample 1 cut off by the bench's time limit).
So at ss_cold neither the offset nor the signal taken just before SAE bounds the read margin, and the words_signal row is missed there (signoff/pending).
The tails joined on GEN in place of the resets gave 20.2 to 45.1 mV untrimmed at ss_cold but 6.7 to 10.6 mV in use at tt, and PRE and EQ on from step 4, which gives the tails 50 ns to rise in place of 35 ns, gave 36.7 to 81.8 mV (``trim`` bench, ss_cold and tt, five samples, schematic).

Signal pattern that never read the worst words
----------------------------------------------

The signal bench reads level 0 and level 3 only in column T, beside levels 1 and 2, but a level's margin also depends on the levels of the other two columns of its row.
A level 0 in column T of section L's row 0, read by L's amplifier, has 86.8 mV beside levels 1 and 2 and 68.3 mV beside two level 3s on the schematic, and 48.1 against 17.2 mV on the extracted section (``words`` bench, tt, no mismatch).
The ``words`` bench (``make words``) therefore runs the signal pattern and then, in every section, a lone level 0 beside two level 3s in rows 0 and 1 and a lone level 3 beside two level 0s in rows 2 and 3, in each column in turn, each word read back in the next cycle.
Its 56 cycles take about 5.5 CPU-minutes a run, so it stays outside CI.
The results are in doc/attempts/signal.rst.
