Signal row
==========

The signal row asks for 40 mV between the worst level and its generated reference, before the amplifiers are enabled, in five fixed-seed mismatch samples at every corner.
It is missed at ss_cold, by 4.8 mV in one of the five samples of the last run (35.2 mV), and met at the other four corners.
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

What is left
------------

The spread between samples at ss_cold is about 18 mV, against 2.6 mV at tt.
It is probably the switches' own mismatch, through their channel charge on the isolated amplifier nodes, which grows as their overdrive shrinks, but no run has isolated it yet.
Wider isolation switches or a switch control above VDD would be the next attempts.
