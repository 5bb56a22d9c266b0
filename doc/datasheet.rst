mldram datasheet
================

mldram stores two bits in each 1T1C cell as one of four levels and reads them with Birk's
charge-sharing scheme. A bank has 16 column groups of 48 columns and 12 data rows (1152 bits),
and the macro has eight banks (9216 bits). One row access activates the 48 cells of one bank
row. This datasheet describes the column group, which is the circuit that is simulated and
signed off. Every figure below is from ``signoff run signoff/mldram.toml`` on the schematic
(the section is not assembled from its drawn blocks yet), at the corner named, unless stated
otherwise.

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
``.ci/run``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Where
     - Limit
   * - Read access, word line to latched code
     - 18.0 ns
     - ss_cold
     - 30 ns
   * - Cycle time, read or write
     - 105 ns
     - every corner
     - 
   * - Read-restore energy, column group with its share of the row drivers
     - 4.50 pJ
     - tt
     - 8 pJ
   * - of which core (cells, lines, amplifiers, VBLP)
     - 1.36 pJ
     - tt
     - 
   * - Idle supply current, column group
     - 0.27 uA
     - tt
     - 
   * - Worst-level signal before sense
     - 65.4 mV
     - tt, 5 samples
     - 40 mV
   * - 
     - 35.2 mV
     - ss_cold, 5 samples
     - 40 mV
   * - 
     - 57.4 mV
     - ff_hot, 5 samples
     - 40 mV
   * - 
     - 55.7 mV
     - fs_cold, 5 samples
     - 40 mV
   * - 
     - 47.8 mV
     - sf_hot, 5 samples
     - 40 mV
   * - Sense amplifier offset after trim
     - 3.7 mV
     - tt, 5 samples
     - 4 mV
   * - Sense amplifier offset before trim
     - 12.0 to 33.8 mV
     - all corners
     - 
   * - Trim LSB at 1.8 V and 27 C, sections L, C and R
     - 2.1-2.5, 4.3-5.3 and 4.7-5.9 mV
     - tt, 5 samples
     - 
   * - Droop of a stored VDD in 50 us
     - 50.6 mV
     - ff_hot
     - 100 mV
   * - Droop of a stored VDD in 200 us
     - 199 mV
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
   * - Sub-bitline capacitance (Cbl)
     - 22.0 fF
     - tt
     - 
   * - Transfer ratio r
     - 0.31
     - tt
     - 
   * - Restored level error, worst level
     - 55 mV (level 3)
     - tt
     - 
   * - 
     - 391 mV (level 3)
     - fs_cold
     - 
   * - Word line rise and fall, full data row
     - 0.74 and 1.25 ns
     - fs, 1.62 V, 3.6 V
     - 2 ns

The restored levels sit below k/3 of VDD because the word line's fall couples into the storage
node, and at fs_cold because the access device clips a VDD write by about 0.4 V (see the
design notes). The signal row is missed at ss_cold (one of five samples below 40 mV) and stays on the
pending list.

Figures
-------

.. figure:: plots/read_cycle.png

   Amplifier inputs of column T in the three sections during a read of level 3 on a true row
   and level 0 on a complement row (``signal`` bench pattern, tt, schematic, no mismatch,
   plain ngspice run made by ``tools/plots.py``).

.. figure:: plots/access_length.png

   Droop at ff_hot and write clip at fs_cold against the access device length (``make
   sweeps``, cell alone, schematic). The chosen length is 0.7 um.

Area
----

The section is not drawn yet, so no area is given. The chip's SRAM macros take 23.3 um2 a bit
(1 kbyte) and 17.4 um2 a bit (2 kbyte).
