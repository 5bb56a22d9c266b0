Design review
=============

The plan was reviewed against the specification before design, and a second reading of the
plan found one more case. Each finding below is held by a run of this project. The results
are those of ``signoff run signoff/mldram.toml`` on the schematic (the core is not drawn yet)
unless the row says otherwise.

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
       50.6 mV in 50 us (limit 100 mV), met; 4.0 pA junction and 21.5 pA channel leakage. The 200 us stretch row is missed at 199 mV.
   * - 2
     - serious
     - Signal at sf_hot with a sub-bitline heavier than 15 fF.
     - Sub-bitline budgeted at 20 fF with switches, amplifier and wire. The write port and the
       output stage are minimum devices, equal on both nodes.
     - ``signal`` bench, which prints Cbl and r of column T: Cbl 22.0 fF and r 0.31 at tt, 20.2 fF and 0.29 at sf_hot (cap low).
       Row ``signal``: 47.8 mV at sf_hot, met; the row is missed only at ss_cold (35.2 mV in one of five samples) and is pending.
   * - 3
     - serious
     - Top level at slow NMOS, 1.98 V, VPP 3.0 V, -40 C: the access device clips the level 3
       write, and the GW cells follow only part of the clip.
     - Corner fs_cold. No length of the access device meets the 0.2 V clip budget: the
       sweep gives 304 mV at 0.5 um and 408 mV at the chosen 0.7 um. The cost is carried
       by the level 3 signal against 5VDD/6.
     - ``signal`` bench at fs_cold and its readback of each restored level: 55.7 mV at fs_cold, met. The level 3 cell comes back 391 mV low there, against 55 mV at tt.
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
       4.50 pJ (limit 8 pJ), met; idle supply current 0.27 uA.
   * - 6
     - serious
     - A pattern whose every checked read follows a write passes a sequencer that skips
       restore after a plain read.
     - Pattern write A, read A, read A while writing B = 3 - A, read B (48 cycles).
       correct_reads counts the 72 pairs of sub-bitline and level whose every read was right.
     - Rows ``function_tt`` and ``function_corners``: 72 of 72 at every corner, met.
       The planted fault ``read_without_restore`` (restore skipped after a plain read) is
       caught by ``function_tt``: 54 of 72 under the fault in the CI run.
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
     - ``trim`` bench at every corner, which prints the LSB of each section: LSB at 1.8 V and 27 C of 2.1 to 2.5 mV in L, 4.3 to 5.3 mV in C and 4.7 to 5.9 mV in R (tt). Section L's range (about 16 mV) is short of the largest untrimmed offsets (up to 34 mV), and residuals at the other corners reach 17.7 mV at ss_cold (reported row).
   * - 9
     - serious
     - The CI budget: the longest benches alone exceeded it.
     - CI at most 200 CPU-minutes. The nine codes are searched together in one ngspice session
       a sample. Solver bypass, the analog truncation tolerance next to the bridges, and a sine
       clock without breakpoints halve the run time of the column group.
     - CPU time of every bench and corner from the CI run (doc/cpu_time.rst): 180 CPU-minutes for the whole sign-off with its faults (CI run of commit 59b5d40), against 200.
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
     - ``trim`` bench, row ``offset_trimmed``: 2.2 to 3.7 mV over five samples at tt, met.
