Design review
=============

The plan was reviewed against the specification before design, and a second reading of the
plan found one more case (rows 1 to 12). A review of the first landing found rows 13, 21 to
24 and 26, and each change to the architecture since then was reviewed before it was built by
a reviewer with no part in it, given the specification and the changed plan (rows 14 to 20 and
25). A third review, of the model, the logic bench, the flow and the drawn section's revised
budget, found rows 34 to 40. Each finding below is held by a run of this project. The results are those of ``signoff
run signoff/mldram.toml`` on the schematic in the CI run of commit 9eb04a7 (the section is not
assembled from its drawn blocks yet) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Covered by, and result
   * - 1
     - fatal
     - Droop of a top-level cell with its sub-bitline at 0 V, ff_hot. The budget was read as
       50 fA for 100 mV in 50 us on 25.1 fF, against about 80 fA of junction leakage.
     - The budget is 50 pA (2.51 fC in 50 us), so the row is within reach. The storage node
       is the smallest contacted diffusion, and the access device length (0.7 um) was chosen
       from a sweep of droop at ff_hot against clip at fs_cold (doc/sweeps/access_length.rst).
     - ``droop`` bench at ff_hot, which prints the junction and channel parts:
       46.9 mV in 50 us (limit 100 mV), met; 0.16 pA junction and 23.4 pA channel leakage
       with gmin at 1e-15 S (row 24). The 200 us stretch row is missed at 185 mV.
   * - 2
     - serious
     - Signal at sf_hot with a sub-bitline heavier than 15 fF.
     - Sub-bitline budgeted at 20 fF with switches, amplifier and wire. The write port and the
       output stage are minimum devices, equal on both nodes.
     - ``signal`` bench, which prints Cbl and r of column T: Cbl 22.3 fF and r 0.31 at tt,
       20.6 fF and 0.29 at sf_hot (cap low), with the plan's wire estimate. Row ``signal``:
       63.4 mV at sf_hot, met. The drawn blocks give 0.318 at ff_hot in signoff/section.toml.
   * - 3
     - serious
     - Top level at slow NMOS, 1.98 V, VPP 3.0 V, -40 C: the access device clips the level 3
       write, and the GW cells follow only part of the clip.
     - Corner fs_cold. No length of the access device meets the 0.2 V clip budget: the
       sweep gives 304 mV at 0.5 um and 408 mV at the chosen 0.7 um. The cost is carried
       by the level 3 signal against 5VDD/6.
     - ``signal`` bench at fs_cold and its readback of each restored level: 39.6 to 47.9 mV
       at fs_cold, missed in one of five samples (row 25). The level 3 cell comes back 389 mV
       low there, against 55 mV at tt.
   * - 4
     - serious
     - Level shifter at slow NMOS, fast PMOS, 1.62 V in and 3.6 V out.
     - Corners named by their devices. The word line driver has its own bench at fs_cold with
       VDD 1.62 V and VPP 3.6 V, at -40 C and 85 C.
     - Project rows ``wordline_rise_weak``, ``wordline_fall_weak``, ``wordline_high_weak``,
       ``wordline_low_weak`` and ``wordline_static_weak``: rise 0.74 ns and fall 1.25 ns (limit 2 ns), full VPP, at most 7.6e-5 uA of static current, all met.
   * - 5
     - serious
     - Output inverters on the latch nodes sit at mid-rail for most of the cycle, tens of pJ a
       cycle and mW idle.
     - The output stage is a NOR with SAPB, so Q and QB are held low and no output device
       conducts while the amplifier is off.
     - ``energy`` bench at tt, which also prints the idle supply current from a transient:
       4.77 pJ (limit 8 pJ), met, with VBLP counted at VDD (row 23); idle supply current 0.27 uA.
   * - 6
     - serious
     - A pattern whose every checked read follows a write passes a sequencer that skips
       restore after a plain read.
     - Pattern write A, read A, read A while writing B = 3 - A, read B (48 cycles).
       correct_reads counts the 72 pairs of sub-bitline and level whose every read was right.
     - Rows ``function_tt`` and ``function_corners``: 72 of 72 at every corner, met.
       The planted fault ``read_without_restore`` (restore skipped after a plain read) is
       caught by ``function_tt`` (54 of 72 under the fault in the CI run of commit 59b5d40),
       and now by the sequencer testbench's step table, to save CI time (row 20).
   * - 7
     - serious
     - ISO off and SWT0 on from one clock edge tie three active latches together in Restore.
     - Every hand-over is break-before-make, a full step apart. The sequencer closes or opens
       switches on an edge, never both, and in Close SWT0 and the amplifiers go off before PRE
       and ISO come on.
     - The sequencer testbench checks break-before-make on every edge (``reset`` bench, 213
       checks passed). The readback of each restored level at tt: level errors of 27, 29, 36 and 55 mV for levels 0 to 3.
   * - 8
     - serious
     - Trim with the pair equalized at VBLP while the amplifiers decide near the section's own
       level.
     - Trim cycle with REF0, REF1, RW0 and RW1 on and SWT off, a full CMOS latch with a low-Vt
       NMOS pair, and a code for each amplifier.
     - ``trim`` bench at every corner, which prints the LSB of each section: LSB at 1.8 V and 27 C of 2.0 to 2.5 mV in L, 3.9 to 5.0 mV in C and 4.4 to 6.0 mV in R (tt). Section L's range (about 16 mV) is short of the largest untrimmed offsets (up to 34 mV, row 21), and residuals at the other corners reach 15.0 mV at ss_cold (reported row).
   * - 9
     - serious
     - The CI budget: the longest benches alone exceeded it.
     - CI at most 200 CPU-minutes. The nine codes are searched together in one ngspice session
       a sample. Solver bypass, the analog truncation tolerance next to the bridges, and a sine
       clock without breakpoints halve the run time of the column group.
     - CPU time of every bench and corner from the CI run (doc/cpu_time.rst): 336.6
       CPU-minutes for the whole sign-off with its faults (CI run of commit 9eb04a7), against
       200, not met (row 20).
   * - 10
     - minor
     - Cell capacitance at cap low is 25.1 fF, not 26.7 fF.
     - Budgets use 25.1 fF.
     - ``droop`` and ``signal`` benches print the cell capacitance from a charge step:
       29.7 fF at tt and 25.1 fF at cap low.
   * - 11
     - minor
     - A write of 0 over 3 with RW1 still on leaves amplifier M's complement side with four
       times the load when ISO reconnects.
     - RW1 goes off in the second Sense step, once the latches have resolved, and WE is held
       through the first Drive step. The function pattern writes 0 over 3.
     - Rows ``function_tt`` and ``function_corners`` (as in 6).
   * - 12
     - serious
     - Trim cycle (second reading). The true inputs take their level from RW0 and the
       complement inputs from RW1 with nothing joining them, and the equalizer shares PRE, so
       the codes absorb bitline and dummy-cell mismatch (about 2.2 mV for 1 fF in section R).
     - The equalizer has its own control EQ. The trim cycle keeps EQ on while RW0 and RW1
       share and opens it one step before Isolate. The residual is measured as a known input
       difference from that equalized state, by a differential step through 1 fF on each input
       and the difference read just before SAE.
     - ``trim`` bench, row ``offset_trimmed``: 1.6 to 3.7 mV over five samples at tt, met.
   * - 13
     - serious
     - Signal at ss_cold (review of the first landing). Near VBLP + 0.1 V a switch of the
       array has a dead zone (394 kohm for the 0.84 um horizontal switch at 0.9 V, 810 kohm for
       a generate switch), so charge stops at the first horizontal switch and section C's
       reference keeps 20 to 50 mV of the previous cycle; 35.2 mV in one of five samples.
     - Section C generates VDD/2 from VSS, VBLP and VDD; Generate and Share take two steps each,
       Signal three and Restore's sharing two (25-step cycle); the other pair opens under
       precharge (row 15). The dead zone itself is not removed (row 17). Attempts in
       doc/attempts/signal.rst.
     - Row ``signal`` at every corner, five samples, with a true and a complement row of section
       R now read as well: 39.6 mV at fs_cold (sample 5, missed and pending), 47.4 mV at ss_cold, 63.4 at sf_hot, 75.2 at ff_hot and 79.9 at tt, the worst of five samples at each corner (CI run).
   * - 14
     - serious
     - Boosted switch controls (a change reviewed before it was built): a thick-oxide NMOS at VPP
       has 1.9 fC of channel charge against 0.6 fC, and a boosted ISO lowers the isolated
       amplifier nodes by about 90 mV, which cuts section L's trim leverage (LSB 1.93 to 1.13 mV
       on the amplifier alone at tt).
     - Not built; the switches stay on VDD. Signal with boosted switches over five samples was
       40.8 mV at sf_hot and 29.1 mV at fs_cold.
     - Recorded in doc/attempts/signal.rst (attempt 5); runs kept out of the project.
   * - 15
     - serious
     - Split in the old order: PRE opened first and the other pair a step later, so the data
       group lost REF halves and the reference group SWT halves, up to 16.6 mV of differential
       error at sf_hot (schematic, no mismatch, all lines at VBLP).
     - The other pair opens while PRE and EQ still hold the lines; PRE and EQ open a step later
       and the word line a step after that. The same case gives 1.7 mV.
     - Row ``signal`` at sf_hot: 63.4 to 64.7 mV over five samples (CI run; 47.8 mV before). The sequencer testbench checks the new step table
       and break-before-make on every edge (``reset`` bench).
   * - 16
     - serious
     - The changed cycle's table gave REF of the data side open through Signal, which would
       join all nine true sub-bitlines into one node on a read.
     - The table was wrong, not the sequencer: REF of the data side opens at Split and REF of
       the other side stays on to Isolate, as benches/logic/README.rst now gives it.
     - The sequencer testbench checks REF0 and REF1 against the row's parity in every step
       (``reset`` bench, 213 checks).
   * - 17
     - serious
     - Three Signal steps do not remove the equalization loss at ss_cold: without mismatch a
       level-2 read of L leaves C's amplifier at 51.5 mV after three steps and 74.5 mV after
       seven, with the lines at 930, 896 and 883 mV; at least 23 mV against the 15 mV budget.
     - Open. A fourth step would take read access near 28 ns of the 30 ns. The next attempt is
       boosted horizontal and vertical switches only, ISO and GEN on VDD, ISO opened a step
       before SWT and REF (doc/attempts/signal.rst).
     - Row ``signal`` at ss_cold: 47.4 to 57.2 mV over five samples (CI run; 35.2 mV before), with the plan's wire budget in the estimates.
   * - 18
     - minor
     - Section C's reference at ss_cold still depends on the previous cycle (the M line 156 mV
       above VBLP after Generate when its reference cell held level 3): about 5 mV at the
       amplifier.
     - Accepted within the 15 mV budget, not isolated by a bench of its own.
     - Row ``signal`` at ss_cold (as in 17).
   * - 19
     - minor
     - The trim cycle keeps one Generate and one Share step, so at ss_cold section C's trim
       level sits about 16 mV below the read's (2 to 3 mV at tt).
     - Recorded: the residuals at the other corners are measured with that level. The trim
       search runs at 1.8 V and 27 C, where the difference is about 1 mV at the amplifier.
     - ``trim`` bench, reported row ``offset_trimmed_corners``: residuals of 8.9 to 15.0 mV at ss_cold, 4.9 to 11.1 at ff_hot, 3.0 to 11.7 at fs_cold and 3.0 to 5.1 at sf_hot (CI run).
   * - 20
     - serious
     - CPU time of CI with the 24-step cycle and the eight-cycle signal pattern: about 209
       CPU-minutes by scaling, against 200.
     - The column-group benches use the KLU solver (half the time, worst signal at tt within
       0.9 mV). The sequencer fault is judged by the sequencer testbench instead of a rerun of
       the function pattern (12 CPU-minutes).
     - doc/cpu_time.rst from the CI run: 336.6 CPU-minutes for the whole sign-off, against 200; function 93.9, signal 84.6 and trim 155.4, so the budget is not met and stays open.
   * - 21
     - serious
     - Trim range of section L (review of the first landing): a tail-finger step of 2.1 to 2.5 mV
       at L's level gives about 16 mV of range against untrimmed offsets up to 34 mV, because at
       L's input level the PMOS pair makes the decision.
     - Open. A mirrored set of PMOS trim fingers on split PMOS sources flattened the step to 4.2
       to 5.5 mV in every section, but one sample's 35.6 mV offset kept 5.5 mV at code -7, so
       the amplifier keeps its NMOS trim (doc/attempts/trim.rst).
     - ``trim`` bench at tt, LSB of each section: 2.0 to 2.5 mV in L, 3.9 to 5.0 in C and 4.4 to 6.0 in R; row ``offset_trimmed``: 1.6 to 3.7 mV, met (CI run).
   * - 22
     - serious
     - A bisection window that does not bracket an amplifier's offset stopped the sample (ss_cold
       sample 3, R_T), so three corners had a sample not measured.
     - The window is doubled from its last probe on the side that no probe reached and searched
       again, up to three times; tests of tools/trim.tcl cover both sides and a miss.
     - ``trim`` bench at every corner: 25 of 25 samples measured, none needing a widened search, with the trim deck at a relative tolerance of 1e-4 (CI run of commit 1857bce); the earlier run at 1e-3 measured 24 of 25, four after a widened search, and stopped ff_hot sample 1 on a decision that reversed by 0.13 mV.
   * - 23
     - minor
     - Energy counted VBLP's charge at VDD/2, but a linear VBLP generator draws it from VDD.
     - Counted at VDD.
     - Row ``energy`` at tt: 4.77 pJ (limit 8 pJ), met, of which 1.63 pJ in the core; idle supply current 0.27 uA (CI run).
   * - 24
     - minor
     - The storage-diffusion fault lowered the droop (49.1 against 50.6 mV).
     - Cause shown: 3.9 pA of the 4.0 pA "junction" current was ngspice's gmin across two
       junctions; the storage diffusion leaks 0.14 pA (1.7 pA at ten times its area), and the
       larger diffusion's capacitance slows the droop more. The droop bench now sets gmin to
       1e-15 S. The fault stays as a listed miss.
     - ``droop`` bench at ff_hot: 46.9 mV in 50 us (limit 100 mV), met, with 0.16 pA in the junction and 23.4 pA through the channel; 185 mV in 200 us, the stretch row missed (CI run); the fault gives 45.7 mV against 46.9 mV (single runs).
   * - 25
     - serious
     - Level 3 against section R's reference at fs_cold. With Share settled the reference cells
       hold about 1.47 V, against a midpoint of the restored levels 2 and 3 of about 1.35 V,
       because the access device clips a VDD write by 0.38 V (budget 0.2 V) while the generate
       lines reach the full VDD.
     - Open. Generate through a replica of the access device gave 62.9 mV at fs_cold in two
       samples, but its review found a history dependence of about 17 mV and an unsettled
       replica at ss_cold, so it was not built (doc/attempts/signal.rst, attempt 7).
     - Row ``signal`` at fs_cold: 39.6 to 47.9 mV over five samples, missed in one (CI run); level 3 is restored 389 mV low there.
   * - 26
     - serious
     - Crossed corners: slow process at -40 C with 1.98 V and 3.0 V, slow at 85 C with 1.62 V,
       fast at 85 C with 1.62 V and 3.0 V, fast at -40 C with 1.98 V, passives high with fast
       transistors and low with slow ones.
     - Each block's shortest bench was run there once, outside CI (``make crossed``).
     - doc/crossed_corners.rst: every block met its rows at all six crossings (access 20.2 to 22.7 ns with the read right, trim residual at most 1.3 mV without mismatch, droop at most 36.9 mV in 50 us, word line edges at most 1.57 ns, control edges at most 0.33 ns and skew 75 ps); the 200 us droop stretch row is missed at the two hot fast crossings.
   * - 27
     - serious
     - The drawn sub-bitline is far above the plan's 20 fF: 29.5 to 31 fF with its amplifier and
       precharge pair, of which 16.3 fF are devices (array switches with ISO and SWT on 9.9 fF,
       amplifier input 6.2, precharge 1.4) and 13 to 14.5 fF drawn wire (array line 8.6,
       amplifier 3.8, precharge 1.6, route 0.8).
     - Open. A second drawing of the amplifier took its inputs from 5.1 to 3.8 fF; the array's
       floorplan holds its lines near 8 fF, and a third pass took 0.17 fF off
       (doc/attempts/transfer_ratio.rst). The amplifier and the precharge pair also couple their
       two inputs by 1.81 fF, which alone costs about 9 mV of signal at tt. Proposed: REF switches
       that join lines end to end, a smaller latch input, the two inputs kept apart.
     - ``transfer`` bench of signoff/section.toml, extracted section: 0.219 at ff_hot, 0.243 at tt, 0.273 at ss_cold against 0.29, pending; the same bench on the schematic without wire gives 16.3 fF. ``words`` bench without mismatch on the extracted section (``make extracted``): 9.3 mV at tt, 4.9 at ff_hot, 21.9 at fs_cold, 4.4 at sf_hot, and 98 of 120 cells right at ss_cold. The 1.81 fF put on the schematic takes the signal bench at tt from 83.3 to 74.1 mV (single runs).
   * - 28
     - serious
     - The transfer bench took the line's whole step when the word line opened the cell,
       which holds the word line's kick (46 mV from the devices alone, 64 mV drawn, at tt) as
       if it were shared charge, and so reported 0.32 at ff_hot where the capacitances give 0.22.
     - The bench runs a second copy with the cell at VBLP and takes the difference.
     - ``transfer`` bench, extracted section, three corners (single runs); the drawn data lines get about three times the kick of the reference lines through RW1.
   * - 29
     - serious
     - The trim step of one amplifier depends on the other amplifiers' codes, because every tail
       finger loads SAE when its switches join it to VSS. At ss_cold one amplifier's decision at
       the same code and input flipped when a neighbour's code alone changed, and searched
       candidates came out 14 to 17 mV off zero.
     - The script measures the chosen codes again, all together, and reports that residual at
       every corner. SAE now has four drivers a section, so its edge no longer waits on the
       fingers' load: at ss_cold every searched pair of candidates lies within one step of zero.
       The faster edge shortened L's trim step, which 0.42/1.0 um fingers restored (2.0 to
       2.2 mV in L, worst residual 2.72 mV at tt in two samples, at the simulator's default
       tolerance); the fingers were then widened to 0.64/1.0 um (row 33).
     - ``trim`` bench at ss_cold and tt, samples 1 and 2, single trim cycles of the same deck, and the finger lengths 0.6, 1.0 and 1.2 um on scratch copies (design notes, "Amplifiers that shift each other's trim through SAE" and "Trim step that fell with a faster SAE edge").
   * - 30
     - minor
     - The trim session started ngspice without sign-off's start-up file, so it ran in another
       compatibility mode, loaded in 32 s against 5 s and drew other mismatch samples than the
       benches that sign-off starts.
     - The session reads the start-up file.
     - ``trim`` bench log: "Compatibility modes selected: hs a"; tt load time measured both ways.
   * - 31
     - minor
     - A trim sample stopped because two readings of the input difference reversed by 0.13 mV;
       the readings carry up to 1 mV of solver noise at ss_cold.
     - The offset is taken from a straight line through every probe, with checks on its slope
       and on each reading's distance from it (tests/trim/run.tcl).
     - ``trim`` bench at ff_hot, samples 1 and 2: both measured (single run).
   * - 32
     - serious
     - The trim script's latch decisions moved with the simulator's tolerance: at the default
       1e-3 section R's untrimmed offsets were up to 5.7 mV from the converged ones, and every
       earlier trim figure was taken there.
     - The trim deck runs at 1e-4, where the offsets agree with those at 3e-5 within 0.05 mV,
       and its probes take restored slots of one trim cycle, which keeps the cost below that of
       whole cycles at 1e-3.
     - The script's untrimmed measurement on one deck at 1e-3, 3e-4, 1e-4 and 3e-5 (tt,
       sample 1); slots against fresh cycles (design notes, "Trim decisions that moved with the
       simulator's tolerance" and "Probe slots in the trim cycle"); ``trim`` bench at tt and
       ss_cold, samples 1 and 2.
   * - 33
     - serious
     - With converged trim figures, section L's range fell short of tt sample 5's 17.65 mV
       offset, and the residual row was missed at 6.92 mV.
     - Tail fingers 0.64/1.0 um, which give L seven steps of 2.3 to 2.7 mV.
     - ``trim`` bench at tt, five samples, on the changed design (worst residual 2.79 mV before
       the final CI run; design notes, "Trim range of section L on converged figures").
   * - 34
     - serious
     - Transfer ratio at ff_hot with Cs at 25.1 fF. The drawn line is devices and wire, so it
       falls only about 3% at cap low (29.5 fF at ff_hot against 30.4 fF at tt), and 0.29 needs at
       most 20.4 fF at ff_hot; a 24 fF line would give 0.264.
     - The line's budget is at most 20.4 fF at ff_hot; further ways to shed it are recorded
       (ISO's own devices, wider spacing, the amplifier on the pitch of its pair, small output
       gates and write port); the cell stays 30 fF. Open: this belongs to the drawn section.
     - ``transfer`` bench of signoff/section.toml: 0.221 at ff_hot, 0.245 at tt, 0.272 at ss_cold
       on the drawing of commit 87bdddd, pending. The signal row on the extracted section at
       sf_hot has not been run.
   * - 35
     - serious
     - Model against transistors at ss_cold: one time constant for Signal cannot serve, because
       a horizontal switch is 3 kohm at 0.6 V and about 400 kohm near 0.9 V.
     - Signal is a ladder of the cell and three lines joined by switches of conductance g(V),
       from five points a corner (VDD times 0.35, 0.45, 0.5, 0.55 and 0.65), interpolated in
       log g and integrated in 0.1 ns steps.
     - ``model`` bench at every corner: model_signal 1.7 mV at ss_cold, worst 5.4 mV at
       ff_hot (CI run of the commit that doc/cpu_time.rst names). At ss_cold single margins still differ by up to about
       15 mV, because the switch's dip near 0.92 V (2.1 uS) lies between two grid points
       (design notes, "Model against the transistors").
   * - 36
     - serious
     - Retention map at ff_hot, idle array: leakage taken with the line at 0 V holds a level-0
       cell still, but idle lines sit at VBLP, where the channel charges it.
     - The storage node's signed net current at each level with the line at VBLP, 0 V and VDD,
       integrated with its sign in closed form between the levels.
     - ``model`` bench: retention 140 us at ff_hot with the line at its worst state and 204 us
       idle; 46 and 65 us at sf_hot, which is the worse corner (reported). The retention map in
       the datasheet.
   * - 37
     - serious
     - Level-error map of section L: a kit matching figure is optimistic against 17.65 mV
       measured among 15 instances in place at tt, and rescaling the trim step alone misses the
       residual that codes found at 1.8 V and 27 C leave at ss_cold.
     - The untrimmed spread, the trim step and each instance's shift to the corner come from a
       fixed-seed mismatch run of the amplifier alone at each section's level (eight instances a
       level), and each of the array's 1152 amplifiers takes its code from its own draw.
     - ``model`` bench at every corner: no wrong read over the array. The amplifier alone gives
       3.5 mV of spread in section L at tt against about 8 mV in place, so the map is optimistic
       where an offset would pass the trim's range; recorded in the datasheet.
   * - 38
     - serious
     - CI budget: 238 CPU-minutes in the last recorded run, the trim alone 124.8 (about 5 a
       sample against 1.5); the model bench and the flow add more.
     - The model fault runs at one corner, and the flow takes about 4 CPU-minutes. A cheaper
       probe slot halved the trim's cost but misread two corners and was put back (design
       notes, "Cheaper trim probes that misread two corners"). The trim takes at most about
       2.1 CPU-minutes a sample in the last run.
     - doc/cpu_time.rst from the CI run of commit 0485954: 157.2 CPU-minutes in all on this
       machine, shared with five words bench runs for its first half hour.
   * - 39
     - minor
     - A planted circuit fault moves the model and the transistors alike, so model_signal
       cannot catch it.
     - The model's fault is judged by the project row on the model's own retention at ff_hot.
     - Fault minimum_access_length_model: retention 23.4 us against 50 (``signoff sim`` of the
       model bench on a patched copy, ff_hot), and in the CI run.
   * - 40
     - minor
     - One sequencer addresses one column group (6 data bits, 9 Q inputs), so March C- over a
       bank would touch only 36 cells.
     - March C- runs over the column group's 36 cells; the whole array's maps come from the
       model alone.
     - ``logic`` bench: 0 failures over 374 cycles and 360 checked reads; the planted
       read_without_restore gives 96 wrong reads.
   * - 41
     - serious
     - Codes set from rest barely moved the offset after a previous decision (23.4 mV in use
       at tt).
     - Resets on GEN, 0.84 um fingers and a trim cycle on a read's steps: 2.8 mV in use.
     - ``trim`` bench, tt, five samples; doc/attempts/offset_in_use.rst.
