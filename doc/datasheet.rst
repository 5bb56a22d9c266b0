mldram datasheet
================

mldram stores two bits in each 1T1C cell as one of four levels and reads them with Birk's
charge-sharing scheme. A bank has 16 column groups of 48 columns and 12 data rows (1152 bits),
and the macro has eight banks (9216 bits). One row access activates the 48 cells of one bank
row. This datasheet describes the column group, which is the circuit that is simulated and
signed off. Every figure below is from ``signoff run signoff/mldram.toml`` on the schematic
(the drawn section's sub-bitline is over the plan's budget, so that configuration still
simulates the schematic), at the corner named, unless stated otherwise.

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

VBLP and VPP come from the chip. The corners of sign-off combine these as follows.

======== ======= ====== ===== ====== ========
Corner   Process VDD    VPP   Temp   Passives
======== ======= ====== ===== ====== ========
tt       tt      1.80   3.3   27     typical
ss_cold  ss      1.62   3.0   -40    high
ff_hot   ff      1.98   3.6   85     low
fs_cold  fs      1.98   3.0   -40    typical
sf_hot   sf      1.62   3.6   85     low
======== ======= ====== ===== ====== ========

In the kit's models fs has slow NMOS and fast PMOS, and sf the reverse.

Interface
---------

The sequencer (rtl/sequencer.sv) is the macro's logic port. A cycle is taken when ``start``
is high at a rising edge of ``clk`` and the sequencer is idle or in the last step of a cycle.

=========== ========= ========================================================================
Port        Direction Function
=========== ========= ========================================================================
clk         in        200 MHz clock, one cycle step a period
rst_n       in        asynchronous reset, low active; leaves PRE, EQ and ISO on
start       in        takes a command at a rising edge
mode[1:0]   in        0 read, 1 write, 2 trim
section[1:0] in       0 L, 1 C, 2 R
row[1:0]    in        data row of the section; odd rows are complement rows
wdata[5:0]  in        levels of columns T (bits 1:0), M (3:2) and B (5:4)
rdata[5:0]  out       levels read, same order, valid from step 16 of the cycle
busy        out       high while a cycle runs
=========== ========= ========================================================================

A read or write cycle takes 25 steps (125 ns). A write cycle reads the old data first and
returns it on ``rdata``. The trim cycle takes 16 steps, and its nine comparator outputs are
read by the trim procedure. The trim codes are static inputs of the core (TRIM3 sign, TRIM2
to TRIM0 magnitude), one code an amplifier.

Characteristics
---------------

Worst values over the corners and samples named; ``signoff run`` on the schematic, as run by
``.ci/run`` on a clean clone of commit 46a6594.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Where
     - Limit
   * - Read access, word line to latched code
     - 22.0 ns
     - ss_cold
     - 30 ns
   * - Cycle time, read or write
     - 125 ns
     - every corner
     - 
   * - Read-restore energy, column group with its share of the row drivers
     - 4.97 pJ
     - tt
     - 8 pJ
   * - of which core (cells, lines, amplifiers, VBLP at VDD)
     - 1.75 pJ
     - tt
     - 
   * - Idle supply current, column group
     - 0.41 uA
     - tt
     - 
   * - Worst-level signal before sense
     - 82.5 mV
     - tt, 5 samples
     - 40 mV
   * - 
     - 56.3 mV
     - ss_cold, 5 samples
     - 40 mV
   * - 
     - 76.9 mV
     - ff_hot, 5 samples
     - 40 mV
   * - 
     - 42.1 mV
     - fs_cold, 5 samples
     - 40 mV
   * - 
     - 64.9 mV
     - sf_hot, 5 samples
     - 40 mV
   * - Sense amplifier offset after trim
     - 2.4 mV
     - tt, 5 samples
     - 4 mV
   * - Sense amplifier offset before trim
     - 9.2 to 21.9 mV
     - all corners
     - 
   * - Trim LSB at 1.8 V and 27 C, sections L, C and R
     - 2.3-2.7, 3.6-5.0 and 4.6-5.2 mV
     - tt, 5 samples
     - 
   * - Droop of a stored VDD in 50 us
     - 46.9 mV
     - ff_hot
     - 100 mV
   * - Droop of a stored VDD in 200 us
     - 185 mV
     - ff_hot
     - 100 mV (stretch)
   * - Cell capacitance
     - 29.7 fF
     - tt
     - 
   * - 
     - 25.1 fF
     - cap low (ff_hot, sf_hot)
     - 
   * - Sub-bitline capacitance (Cbl), schematic with the plan's wire estimate
     - 22.7 fF
     - tt
     - 
   * - Transfer ratio r
     - 0.30
     - tt
     - 
   * - Transfer ratio of a sub-bitline of the extracted section, without the word line's kick
     - 0.221 (0.245 tt, 0.272 ss_cold)
     - ff_hot (cap low), ``signoff/section.toml``
     - 0.29 (plan)
   * - Worst-level signal, extracted section, no mismatch
     - 47.8, 30.8 and 31.8 mV
     - tt, ss_cold and fs_cold, single runs of ``signoff sim`` on the drawing of commit 87bdddd
     - 40 mV
   * - Restored level error, worst level
     - 57 mV (level 3)
     - tt
     - 
   * - 
     - 390 mV (level 3)
     - fs_cold
     - 
   * - Word line rise and fall, full data row
     - 0.74 and 1.25 ns
     - fs, 1.62 V, 3.6 V
     - 2 ns

The trim codes are found at 1.8 V and 27 C on each corner's process, as production trim would
find them, and the residual is then measured at the corner's own supply and temperature: 1.6 to
3.8 mV at sf_hot, 2.7 to 3.7 mV at fs_cold, 3.4 to 5.6 mV at ff_hot and 8.5 to 11.5 mV at
ss_cold (CI run, five samples each). A tail finger moves the offset in proportion to the NMOS
pair's overdrive, which changes with supply and temperature, so a code that cancels an offset at
1.8 V and 27 C over- or under-corrects elsewhere, most at 1.62 V and -40 C, where the overdrive is
least. Section L's range (7 steps of 2.3 to 2.7 mV at tt) covers the largest untrimmed offset of
the five samples at tt; doc/attempts/trim.rst records the attempts to widen it. The trim figures
are those of a converged solution (the script runs at a relative tolerance of 1e-4; see the
design notes).

The restored levels sit below k/3 of VDD because the word line's fall couples into the storage
node, and at fs_cold because the access device clips a VDD write by about 0.4 V (see the
design notes). The signal row's worst case is at fs_cold (42.1 mV in one of five samples), where
that clip lowers level 3 against section R's reference.

Figures
-------

.. figure:: plots/read_cycle.png

   Amplifier inputs of column T in the three sections during a read of level 3 on a true row
   and level 0 on a complement row of section R (``signal`` bench pattern, tt, schematic, no
   mismatch, plain ngspice run made by ``tools/plots.py`` on commit a87ff39).

.. figure:: plots/access_length.png

   Droop at ff_hot and write clip at fs_cold against the access device length (``make
   sweeps``, cell alone, schematic). The chosen length is 0.7 um.

Area
----

The drawn section is 70.0 by 47.9 um (3354.9 um2, ``signoff run signoff/section.toml``): its cell
array is 29.3 by 47.4 um (1389.5 um2 for 12 data cells, which hold 24 bits, and 6 dummy cells),
each amplifier 15.66 by 34.6 um (541.8 um2) and each precharge pair 2.10 by 4.52 um. That is
140 um2 a bit for the section's 24 data bits, 58 of them in the array. A bank of 16 column groups
has 48 sections, so the macro's estimate from the drawn sections alone, before the word line and
control drivers and the sequencer, is 140 um2 a bit: 6.0 times the chip's 1 kbyte SRAM macro
(23.3 um2 a bit) and 8.0 times its 2 kbyte macro (17.4 um2 a bit).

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
