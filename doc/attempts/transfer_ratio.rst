Transfer ratio of the drawn section
===================================

The section's own row in signoff/section.toml asks for a transfer ratio of at least 0.29 for three drawn sub-bitlines with their amplifier inputs, Cs/(3 Cbl + Cs), at tt, ss_cold and ff_hot.
That is a sub-bitline of about 24 fF with its amplifier and precharge input at tt.
Every figure below comes from the ``transfer`` bench of signoff/section.toml on the extracted section, or from Magic's capacitance-only extraction of one block, unless a run says otherwise.
The devices alone are 16.3 fF a line (the same bench on the section's schematic without wire), so the drawn wire has about 8 fF to spend.

Attempt 1: first drawing of the blocks
--------------------------------------

The first cell array carried 18.8 to 20.9 fF of wire a sub-bitline and the first amplifier 24 fF on each input.
Switches without guard rings of their own, wired on local interconnect and packed at the line ends, and cells in two staggered sub-rows brought the array to 6.5 fF on M and 8.5 to 8.8 fF on T and B, and a compact amplifier reached 5.1 fF (blocks extracted alone).

Attempt 2: second drawing of the amplifier, section assembled
-------------------------------------------------------------

The amplifier's latch nodes came down to 3.8 fF.
Assembled, a drawn sub-bitline with its amplifier and precharge pair was 29.5 to 31 fF, a ratio of 0.220 at ff_hot, 0.245 at tt and 0.271 at ss_cold.
The wire then split into 8.6 fF on the array's T and B lines, 3.8 fF in the amplifier, 1.6 fF through the precharge pair and 0.8 fF of route between the blocks.

Attempt 3: shorter trunks and narrower precharge straps
-------------------------------------------------------

ISO took the west switch slot next to the band centre, which ends the amplifier node trunks one slot pitch (1.74 um) sooner, and the precharge pair's bitline straps were narrowed from 0.26 to 0.14 um (1.59 to 1.47 fF a node).
This took 0.17 fF off each line: 0.2452 at tt (30.42 fF), 0.2723 at ss_cold and 0.2211 at ff_hot.
Measured on the array alone and not kept, because none helped: the REF climbs moved east of the control lines (T and B rise to 9.5 to 9.8 fF), the sub-bitline on metal 4 over the cells (T 9.1 fF, M 7.0 fF), the line 0.1 um nearer to or further from the plate sheet (no change), and the cell's bit line drop on metal 2 (0.03 fF less).
In the amplifier, latch rows 0.5 um further apart raised its nodes by 0.13 to 0.2 fF.

Where the row stands
--------------------

In Magic's extraction nearly every wire here costs 75 to 80 aF/um on whichever metal it runs, so only shorter wire helps.
Without the REF climbs (LVS broken, measurement only) T and B fall from 8.6 to 6.2 to 6.6 fF, so the climbs cost 2.1 to 2.4 fF, and the remaining array line, 22.4 um from spine to spine, is set by three cells on the MIM pitch.
With 16.3 fF of devices and about 12 fF of wire that this floorplan cannot shed, a line stays near 28 fF, a ratio of about 0.26 at tt.
The row stays pending at 0.221 (ff_hot).
Reaching 0.29 needs about 6.4 fF less a line at tt: a floorplan in which the REF switches join the lines end to end (about 2.2 fF on T and B), and a smaller latch input, which moves the amplifier's offset and the trim range with it.

The amplifier's input is 6.25 fF at VBLP with the latch off (small-signal run of the amplifier's schematic alone, tt).
Halving the NMOS pair's width takes 1.8 fF off it, halving the PMOS pair's 0.7 fF, the two output gates are 0.8 fF and the write port 0.3 fF.
The NMOS pair's area sets its mismatch, so halving it raises the untrimmed offsets by about 1.4 times, beyond the 17.6 mV that section L's seven steps reach.
The floorplan and the halved pairs together come to about 4.7 fF, short of the 6.4 fF, so the row also needs fewer or smaller switch terminals on each line.
