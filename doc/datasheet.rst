mldram datasheet
================

mldram stores two bits in each 1T1C cell as one of four levels and reads them with Birk's
charge-sharing scheme. A bank has 16 column groups of 48 columns and 12 data rows (1152 bits),
and the macro has eight banks (9216 bits). One row access activates the 48 cells of one bank
row. This datasheet describes the column group, which is the circuit that is simulated and
signed off. Every figure below is from ``signoff run signoff/mldram.toml`` on the schematic
(the core is not drawn yet), at the corner named, unless stated otherwise.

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
rdata[5:0]  out       levels read, same order, valid from step 13 of the cycle
busy        out       high while a cycle runs
=========== ========= ========================================================================

A read or write cycle takes 21 steps (105 ns). A write cycle reads the old data first and
returns it on ``rdata``. The trim cycle takes 16 steps, and its nine comparator outputs are
read by the trim procedure. The trim codes are static inputs of the core (TRIM3 sign, TRIM2
to TRIM0 magnitude), one code an amplifier.

Characteristics
---------------

CHARACTERISTICS_TABLE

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
