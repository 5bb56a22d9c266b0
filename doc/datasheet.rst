mldram datasheet
================

mldram is a multilevel 1T1C DRAM macro on SKY130 for a microwatt sensor hub. Each cell holds two
bits as one of four levels (0, 1/3, 2/3 and 1 of VDD), read with Birk's charge-sharing scheme:
dummy cells and switches make local references at 1/6, 1/2 and 5/6 of VDD, three trimmed sense
amplifiers compare a cell's shared charge with all three at once, and the thermometer code is
decoded to two bits.

Features
--------

- 9216 bits in eight banks of 16 column groups; a bank has 48 columns and 12 data rows.
- Two bits a cell, 30 fF MIM cell (cap_mim_m3_1) with a thick-oxide access device on a word line
  at VPP.
- 125 ns read-restore or write cycle at 200 MHz; read access 22.3 ns at ss_cold.
- Three local references made in every cycle by charge sharing, so no reference voltage is
  distributed.
- Full CMOS latch sense amplifiers with a 4-bit signed tail-finger trim each, set in production.
- One SystemVerilog sequencer (rtl/sequencer.sv), hardened by the stock OpenROAD flow at 200 MHz.
- A timed real-number SystemVerilog model of the whole macro (model/mldram.sv), characterised at
  each corner, with whole-array retention and level-error maps.

Block diagram
-------------

::

               clk  mode section row wdata            rdata  busy
                |    |     |      |    |                ^      ^
             +--v----v-----v------v----v----------------+------+--+
             |  sequencer: 25-step read/write cycle, trim cycle,   |
             |  thermometer code, complement rows                  |
             +---+----------------+----------------+--------^------+
                 | 24 word lines  | GEN REF SWT    | D x9   | Q x9
           +-----v-----+    +-----v-----+          |        |
           | wordline  |    | control   |          |        |
           | drivers   |    | drivers   |          |        |
           | (to VPP)  |    | (TG pairs)|          |        |
           +-----+-----+    +-----+-----+          |        |
                 |                |                |        |
    bitline  +---v----------------v----------------v--------+----+
    ---------| section L (VDD/6) | section C (VDD/2) | section R |
     SWT0/1  | 12 data, 6 dummy  | cells, 3 trimmed  | (5VDD/6)  |
             | amplifiers, 3 precharge pairs each    |           |
             +-------------------+-------------------+-----------+

A column group is three sections (L, C and R) along one bitline. Each section has three
sub-bitline pairs (columns T, M and B), four data rows, the dummy rows RW0, RW1, GW0 and GW1, and
three amplifiers. A row access activates one bank row of 48 cells.

Pins
----

=============== ========= =====================================================================
Pin             Direction Function
=============== ========= =====================================================================
clk             in        200 MHz clock, one cycle step a period
rst_n           in        asynchronous reset, low active; leaves PRE, EQ and ISO on
start           in        takes a command at a rising edge
mode[1:0]       in        0 read, 1 write, 2 trim
section[1:0]    in        0 L, 1 C, 2 R
row[1:0]        in        data row of the section; odd rows are complement rows
wdata[5:0]      in        levels of columns T (bits 1:0), M (3:2) and B (5:4)
rdata[5:0]      out       levels read, same order, valid from step 16 of the cycle
busy            out       high while a cycle runs
TRIM_s_x[3:0]   in        static trim code of amplifier x of section s (bit 3 sign, 2 to 0
                          magnitude)
VDD             supply    core supply, 1.62 to 1.98 V
VPP             supply    word line supply, 3.0 to 3.6 V
VBLP            supply    bitline precharge, VDD/2, from the chip
VSS             supply    ground
=============== ========= =====================================================================

A cycle is taken when ``start`` is high at a rising edge of ``clk`` and the sequencer is idle or
in the last step of a cycle, so cycles can follow back to back. A write cycle reads the old data
first and returns it on ``rdata``. The trim cycle takes 18 steps, changes GEN, PRE, EQ, ISO and SAE
on the same steps as a read, and its nine comparator outputs are read by the trim procedure.

Operating conditions
--------------------

============ ============ ============ ============
Quantity     Min          Typ          Max
============ ============ ============ ============
VDD          1.62 V       1.80 V       1.98 V
VPP          3.0 V        3.3 V        3.6 V
VBLP         VDD/2        VDD/2        VDD/2
Temperature  -40 C        27 C         85 C
Clock        --           200 MHz      200 MHz
============ ============ ============ ============

The corners of sign-off combine these as follows. In the kit's models fs has slow NMOS and fast
PMOS, and sf the reverse.

======== ======= ====== ===== ====== ========
Corner   Process VDD    VPP   Temp   Passives
======== ======= ====== ===== ====== ========
tt       tt      1.80   3.3   27     typical
ss_cold  ss      1.62   3.0   -40    high
ff_hot   ff      1.98   3.6   85     low
fs_cold  fs      1.98   3.0   -40    typical
sf_hot   sf      1.62   3.6   85     low
======== ======= ====== ===== ====== ========

Cycle timing
------------

One step is one clock period (5 ns). The diagram shows a read or write of a true (even) row, one
character a step (``#`` asserted). A complement row swaps SWT0 with SWT1, REF0 with REF1, RW0 with
RW1 and GW0 with GW1. Every hand-over between switches is break-before-make, a full step apart.
``rdata`` is sampled at the start of step 16.

::

    step                 0    5    10   15   20
    PRE, EQ              _______##_______________#
    ISO                  _______######____##_____#
    GEN                  _##______________________
    REF0                 ____####_________________
    REF1                 ____#########____________
    SWT0                 _______######_______###__
    SWT1                 _______#_________________
    every RW and GW row  _#####___________________
    RW1 (reference)      __________#####__________
    WL (addressed)       __________############___
    RW0, GW0 (balance)   _________________#####___
    SAE                  ______________#########__
    WE (write)           ________________##_______

=========== ===== ==================================================================
Phase       Steps Action
=========== ===== ==================================================================
Generate    0-2   every dummy row and sub-bitline to its VDC (L: VSS, VBLP, VSS; C: VSS,
                  VBLP, VDD; R: VDD, VBLP, VDD)
Share       3-5   REF0 and REF1 share each section to VDD/6, VDD/2 or 5VDD/6
Precharge   6-7   the dummy rows close, trapping the references; every line to VBLP
Split       8-9   true lines joined along the bitline, complement lines across the section
Signal      10-12 the cell shares over three true lines, each reference over three
                  complement lines
Isolate     13    SWT0, REF1 and ISO open
Sense       14-15 nine latches resolve
Write       16    WE forces the new code into the latches (write cycles)
Drive       17-18 every true line and its one cell at the code's rail
Restore     19-21 three equal units share to k/3 of VDD
Close       22-24 word line off, then SWT0 and the amplifiers, then PRE and ISO
=========== ===== ==================================================================

Characteristics
---------------

Every locked row of the specification, with the worst figure over the corners and fixed-seed
mismatch samples that it names. Figures marked schematic come from ``signoff run
signoff/mldram.toml`` on the blocks' schematics with the estimated wire, as run by ``.ci/run`` on
a clean clone of the commit that doc/cpu_time.rst names; model figures from the same run's ``model`` bench, whose
parameters are characterised on the schematic at each corner. The drawn section is not yet
simulated in this configuration (see Pending items).

.. list-table::
   :header-rows: 1
   :widths: 30 12 20 18 10

   * - Row
     - Limit
     - Worst figure
     - Where
     - Netlist
   * - Pattern written and read back (function_tt)
     - 72 reads
     - 72
     - tt
     - schematic
   * - The same at every corner (function_corners)
     - 72 reads
     - 72
     - all five corners
     - schematic
   * - Worst-level signal before sense (signal)
     - at least 40 mV
     - 43.3 mV
     - fs_cold, sample 2 of 5
     - schematic
   * - Amplifier offset after trim (offset_trimmed)
     - at most 4 mV
     - 2.98 mV
     - tt, 5 samples
     - schematic
   * - Offset after trim, after a trim cycle that decided high or low (offset_in_use)
     - at most 4 mV
     - 2.78 mV
     - tt, 5 samples
     - schematic
   * - Residual offset at the corner (offset_trimmed_corners, stretch)
     - 4 mV
     - 81.3 mV (missed)
     - ss_cold, 5 samples
     - schematic
   * - Offset before trim (offset_untrimmed, reported)
     - none
     - 13.7 to 94.4 mV
     - all corners, 5 samples
     - schematic
   * - Read access, word line to latched code (access)
     - at most 30 ns
     - 22.3 ns
     - ss_cold
     - schematic
   * - Top-level droop in 50 us, line at 0 V (droop)
     - at most 100 mV
     - 46.9 mV
     - ff_hot
     - schematic
   * - The same in 200 us (droop_200us, stretch)
     - 100 mV
     - 185 mV (missed)
     - ff_hot
     - schematic
   * - Read-restore cycle energy (energy)
     - at most 8 pJ
     - 5.37 pJ
     - tt
     - schematic
   * - Model against transistors, worst-level signal (model_signal)
     - at most 10 mV
     - 5.4 mV (model 71.6, transistors 77.0 mV)
     - ff_hot
     - model and schematic
   * - Self-checking sequencer bench around the model (logic_bench)
     - 0 failures
     - 0 of 360 checked reads and 374 cycles
     - Icarus
     - model, nominal
   * - Outputs unknown after reset (logic_reset)
     - 0
     - 0
     - Icarus
     - RTL
   * - Route and antenna violations (flow_violations)
     - 0
     - 0
     - stock flow, sky130hd
     - routed block
   * - Worst slack, slow library with 5% derate (flow_slack_slow)
     - at least 0 ns
     - 0.062 ns
     - ss, -40 C, 1.60 V
     - routed block
   * - Worst slack, fast library with 5% derate (flow_slack_fast)
     - at least 0 ns
     - 0.29 ns
     - ff, -40 C, 1.95 V
     - routed block
   * - Derate in both timing corners (flow_derate)
     - at least 5%
     - 5%
     - both libraries
     - routed block
   * - Drawn section area (section_area, stretch)
     - none
     - 3440.2 um2 (pending in this configuration)
     - ``signoff/section.toml``
     - drawn

Other figures
-------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 25 15

   * - Quantity
     - Value
     - Where
     - Netlist
   * - Cycle time, read or write
     - 125 ns
     - every corner
     - 
   * - of the cycle energy, core (cells, lines, amplifiers, VBLP at VDD)
     - 1.75 pJ
     - tt
     - schematic
   * - Idle supply current, column group
     - 0.41 uA
     - tt
     - schematic
   * - Worst-level signal, five samples
     - 81.3, 67.7, 75.8, 43.3, 65.8 mV
     - tt, ss_cold, ff_hot, fs_cold, sf_hot
     - schematic
   * - Worst-level signal without mismatch, model and transistors
     - 79.8/80.6, 79.7/77.9, 71.6/77.0, 57.1/52.2, 62.7/66.9 mV
     - tt, ss_cold, ff_hot, fs_cold, sf_hot
     - model, schematic
   * - Retention, worst cell of the array, line at its worst state (project row, at least 50 us)
     - 142 us
     - ff_hot
     - model
   * - 
     - 46 us
     - sf_hot (reported)
     - model
   * - Retention, worst cell, array idle (lines at VBLP)
     - 207 us at ff_hot, 65 us at sf_hot, 11.4 ms at tt
     - 
     - model
   * - Wrong reads over the array, every cell and level, with the schematic's parameters and
       trimmed residual offsets
     - 0
     - every corner
     - model
   * - Read access in the model, latch times taken with 30 fF on each input where the cycle's
       latch, once ISO has opened, drives only its own nodes (22.3 ns on the transistors)
     - 26.1 ns
     - ss_cold
     - model
   * - Trim LSB at 1.8 V and 27 C, sections L, C and R
     - 2.8-3.3, 4.0-5.1 and 4.1-5.8 mV
     - tt, 5 samples
     - schematic
   * - Cell capacitance
     - 30.1 fF, 25.5 fF at cap low
     - tt, ff_hot
     - schematic (model characterisation)
   * - Transfer ratio r_d (data group) and r_r (reference group), without the row's kick
     - 0.294 and 0.300
     - tt
     - schematic (model characterisation)
   * - 
     - 0.261 and 0.265
     - ff_hot (cap low)
     - schematic (model characterisation)
   * - Transfer ratio of a sub-bitline of the extracted section, without the word line's kick
     - 0.219 (0.243 tt, 0.273 ss_cold)
     - ff_hot, ``signoff/section.toml``
     - extracted
   * - Worst-level signal with the extreme neighbour words, extracted section, no mismatch
     - 9.3 mV (4.9 ff_hot, 21.9 fs_cold, 4.4 sf_hot); at ss_cold 98 of 120 cells read right
     - tt, ``words`` bench (``make extracted``)
     - extracted
   * - Worst-level signal with the extreme neighbour words, five samples
     - -23.3 mV at ss_cold sample 2, whose reads were all right (42.3 fs_cold, 53.7 sf_hot,
       62.8 tt; some samples and ff_hot cut off by the bench's time limit)
     - ``words`` bench (``make words``), doc/attempts/signal.rst
     - schematic
   * - Restored level error, worst level
     - 57 mV (level 3)
     - tt
     - schematic
   * - 
     - 390 mV (level 3)
     - fs_cold
     - schematic
   * - Word line rise and fall, full data row
     - 0.74 and 1.25 ns
     - fs, 1.62 V, 3.6 V
     - schematic

The signal row's worst case is at fs_cold, where the access device clips a VDD write by about
0.4 V and so lowers level 3 against section R's reference. The restored levels sit below k/3 of
VDD because the word line's fall couples into the storage node (see the design notes).

Model
-----

model/mldram.sv is a timed real-number model of the whole macro. The sequencer drives its column
group through the same controls as the transistors, and each control edge moves charge between
real-valued nodes: 18 sub-bitlines, 36 data cells, 18 dummy cells and nine amplifiers.

=============== ===========================================================================
Phase           Equation
=============== ===========================================================================
Generate, Share every dummy cell and line of a section at its VDC, shared through REF; the
                references are trapped at the ideal share (VDD/6, VDD/2, 5VDD/6) plus the
                injection that the characterisation measures
Signal          the cell and the column's three lines as a ladder of capacitors joined by the
                access device and the horizontal switches, each a conductance g(V), integrated
                in 0.1 ns steps; the reference likewise across the section through REF; each
                group then takes the row's measured kick at its level
Sense           each amplifier decides sign(V_BLT - V_BLC + offset) and resolves after its
                section's latch time
Drive, Restore  every line at its latch's rail, shared three ways; when the word line falls
                the cell holds k VDD/3 plus the measured restore error of level k
Between cycles  dV/dt = I(V, V_line) / Cs, with the storage node's signed net current
=============== ===========================================================================

The parameters at a corner are written by model/characterise.tcl from block simulations at that
corner, within the model bench's own run (cell capacitance, the two groups' transfer ratios, the
switches' g(V) at five voltages, the references, the kicks and restore errors in a read and two
writes of the column group, the storage node's net current at each level with the line at VBLP,
0 V and VDD, the word line delay, each section's latch time, and from eight mismatched instances
of the amplifier alone at each section's level the untrimmed spread, the trim step at 1.8 V and
27 C and each instance's shift to the corner). The bench prints every parameter with the deck
that made it.

The model's worst-level signal on the signal bench's pattern, without mismatch, is within 5.4 mV
of the transistors' at every corner. Single margins differ by up to about 15 mV. The references
of the transistors carry a shift that depends on the previous cycle's data, by up to 20 mV
between two writes, which one kick a section cannot follow, and at ss_cold the transistors'
data lines are still spread along the bitline (0.92, 0.85 and 0.82 V for a level 2 read) where
the model's ladder has settled, because the horizontal switch's conductance dips to 2.1 uS near
0.92 V between two of its five points.

.. figure:: plots/retention_map.png

   Retention of every cell of the array at ff_hot, the worst of its four levels to the reference
   on either side, each cell's channel leakage drawn from its access device's threshold spread
   (``model`` bench, ff_hot, parameters characterised on the schematic; plotted by
   ``tools/map_plot.py`` from the maps that the bench writes, ``make maps``).

.. figure:: plots/level_errors.png

   Worst read margin of every cell over its four levels at each corner, with every amplifier's
   residual offset after trim and every cell's capacitance drawn from a fixed seed (``model``
   bench at each corner, the same runs and plot script).

Retention is shortest at sf_hot, not at ff_hot: the channel leakage of the fast NMOS is as high
there and the references lie closer together at 1.62 V (46 us with the line held at its worst
state, 65 us with the array idle). The project's retention row is held at ff_hot, the droop
row's corner; sf_hot is reported. The amplifiers alone give a smaller untrimmed spread (11.5 mV in
section L at tt, eight instances) than the trim bench measures in place (up to 31.2 mV in 45 at tt), so
the level-error map is optimistic for section L wherever an offset would exceed the trim's range.
The map's Signal ladders leave out the kicks that the column group model adds when a row opens
(at ff_hot up to 37 mV on a level 3 data group and 33 mV on section R's reference), so its
margins leave out that part of the model's Signal equation. The column group model, which
model_signal compares with the transistors, adds them.

Trim
----

Each amplifier's 4-bit signed code is found in production by tools/trim.tcl, at 1.8 V and 27 C
on the part's own process. The trim cycle generates and shares the references, then holds REF0
and REF1 on with SWT off and turns RW0 and RW1 on, so both inputs of every amplifier sit at its
own section's decision level. The script fires the amplifiers, binary-searches all nine codes
together, measures both candidates of each search and keeps the one nearer zero, then measures
the residual of the chosen set again at the corner's own supply and temperature and the
untrimmed offset.

The amplifiers' tails and finger nodes are pulled to VSS while GEN is on, so every firing starts
from one state whatever the last decision or the time since it, and the trim cycle changes GEN,
PRE, EQ, ISO and SAE on a read's steps, so a code found there holds in a read. The residual at
1.8 V and 27 C is 2.3 to 3.0 mV at tt, and after a trim cycle that decided high or low the offset
at the same codes is 2.2 to 2.8 mV (row offset_in_use), the last decision moving it by 0.5 mV at
most. At the other corners, trimmed at 1.8 V and 27 C on their own process, the residual is 2.2
to 3.3 mV at sf_hot, 2.8 to 5.3 mV at fs_cold, 2.9 to 6.1 mV at ff_hot and 28.9 to 81.3 mV at
ss_cold (five samples each). A tail finger moves the offset in proportion to the NMOS pair's
overdrive, which changes with supply and temperature, so a code that cancels an offset at 1.8 V
and 27 C over- or under-corrects elsewhere. At ss_cold the pair already conducts when SAE rises,
so an offset taken just before SAE there moves with that conduction (signoff/pending, design
notes). The seven steps of section R (4.1 to 5.8 mV at tt) cover its largest untrimmed
offset of the five samples at tt, 31.2 mV, at code -6. The script runs at a relative tolerance of
1e-4, where its offsets agree with those at 3e-5 within 0.05 mV (design notes).

Area
----

The drawn section is 71.8 by 47.9 um (3440.2 um2, ``signoff run signoff/section.toml``): its cell
array is 29.3 by 47.4 um (1389.5 um2 for 12 data cells, which hold 24 bits, and 6 dummy cells),
each amplifier 15.66 by 36.38 um (569.7 um2) and each precharge pair 2.10 by 4.52 um. That is
143 um2 a bit for the section's 24 data bits, 58 of them in the array. A bank of 16 column groups
has 48 sections, so the macro's estimate from the drawn sections alone, before the word line and
control drivers and the sequencer, is 143 um2 a bit: 6.2 times the chip's 1 kbyte SRAM macro
(479.78 by 397.5 um, 23.3 um2 a bit) and 8.2 times its 2 kbyte macro (683.1 by 416.54 um,
17.4 um2 a bit). The sequencer, hardened once for the macro, is 108.35 by 108.35 um with
4727 um2 of cells.

Planted faults
--------------

Each is a patch under tests/faults that sign-off applies to a copy and that must make its row fail.

=========================== ======================================== ========================================
Fault                       Slip                                     Caught by
=========================== ======================================== ========================================
minimum_access_length       access device at 0.5 um instead of 0.7   droop row at ff_hot, and the model's
                                                                     retention row (23.4 us against 50)
storage_diffusion           storage diffusion ten times too large    not caught (listed miss): the droop
                                                                     falls to 45.7 mV
read_without_restore        a plain read closes its word line after  the sequencer testbench's step table,
                            Sense                                    and the logic bench (96 wrong reads)
precharge_pmos_width        layout: precharge PMOS drawn narrow      LVS of signoff/section.toml
section_trim_bits           layout: labels of two trim bits crossed  LVS of signoff/section.toml
=========================== ======================================== ========================================

Pending items
-------------

signoff/pending lists what is not met yet. The drawn section passes DRC and LVS, but its
sub-bitline is about 30 fF with its amplifier and precharge input against the 20.4 fF budget at
ff_hot, and the amplifier and precharge pair couple their two inputs by 1.81 fF, so this
configuration still simulates the schematic. With the drawing extracted in place of the schematic
the words bench's signal is 9.3 mV at tt and 21.9 mV at fs_cold, and at ss_cold it misreads
level 3 beside level 0s, so the extracted rows and the section's area in this configuration wait
for a new drawing. The storage-diffusion fault stays a listed
miss. At ss_cold the amplifiers' pair conducts before SAE, so neither the trimmed offset nor the
signal taken just before SAE bounds the read margin there (design notes).
The trim bench took at most about 2.1 CPU-minutes a sample in the CI run that doc/cpu_time.rst names, which shared the machine for its first half hour, against the plan's 1.5.

Figures
-------

.. figure:: plots/read_cycle.png

   Amplifier inputs of column T in the three sections during a read of level 3 on a true row
   and level 0 on a complement row of section R (``signal`` bench pattern, tt, schematic, no
   mismatch, plain ngspice run made by ``tools/plots.py`` on commit a87ff39).

.. figure:: plots/access_length.png

   Droop at ff_hot and write clip at fs_cold against the access device length (``make
   sweeps``, cell alone, schematic). The chosen length is 0.7 um.

.. figure:: plots/flow.png

   The sequencer placed and routed by the stock flow on sky130hd (build/flow from ``make flow``,
   drawn from its GDS by ``tools/flow_plot.py``).

.. figure:: plots/section.png

   Drawn section: the three amplifiers on the left, one a band, turned a quarter so that their
   inputs face east; the precharge pairs and the node trunks in the middle; the cell array on
   the right (build/layout/section/section.gds from ``make layout``, drawn by
   ``tools/layout_plot.py``).

.. figure:: plots/cell_array.png

   Drawn cell array of one section: six bands of three cells, staggered in two sub-rows a band,
   with the isolation and generate switches on the left and the horizontal and vertical switches
   on the right (build/layout/cell_array/cell_array.gds from ``make layout``, drawn by
   ``tools/layout_plot.py``).
