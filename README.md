# mldram: multilevel 1T1C DRAM macro on SKY130

mldram is a scratch-buffer DRAM for a microwatt sensor hub that stores two bits in each
1T1C cell as one of four levels (0, 1/3, 2/3 and 1 of VDD). It reads with Birk's
charge-sharing scheme (described in Design, Implementation and Testing of a Multilevel DRAM
with Adjustable Cell Capacity, Section 2.4.3): dummy cells and switches make local
references at 1/6, 1/2 and 5/6 of VDD, three sense amplifiers compare a cell's shared
charge with all three at once, and their thermometer code is decoded to two bits. Restore shorts three sub-bitlines that the
amplifiers have driven to the code's rails, so the cell gets back k/3 of VDD. Each sense
amplifier has a 4-bit signed tail-finger trim, found in production by `tools/trim.tcl`.

The critical circuit is one column group: three sections (L, C and R) along one bitline,
each with 12 data cells, 6 dummy cells and three trimmed amplifiers, their 24 word line
drivers and the switch control drivers. The rest of the bank row is a load on every word
line and control line. A SystemVerilog sequencer runs the read, write and trim cycles; in the
benches it runs inside ngspice through d_cosim and Icarus, and drives the core through the
control and word line drivers.

```
              clk  mode section row wdata            rdata  busy
               |    |     |      |    |                ^      ^
            +--v----v-----v------v----v----------------+------+--+
            |  sequencer (rtl/sequencer.sv): 25-step read/write  |
            |  cycle, trim cycle, thermometer code, complement   |
            |  rows, break-before-make on every hand-over        |
            +---+----------------+----------------+--------^-----+
                | 24 word lines  | GEN REF SWT    | D x9   | Q x9
          +-----v-----+    +-----v-----+          |        |
          | wordline  |    | control   |          |        |
          | driver    |    | driver    |          |        |
          | (to VPP)  |    | (TG pairs)|          |        |
          +-----+-----+    +-----+-----+          |        |
                |                |                |        |
   bitline  +---v----------------v----------------v--------+----+
   ---------| section L (VDD/6) | section C (VDD/2) | section R |
    SWT0/1  | cell_array        | cell_array        | (5VDD/6)  |
            | 3 x sense_amp     | 3 x sense_amp     |           |
            | 3 x precharge     | 3 x precharge     |           |
            +-------------------+-------------------+-----------+
```

## Blocks

| Block | File | Contents |
|---|---|---|
| cell_array | design/cell_array.spice | 18 cells (nfet_g5v0d10v5, 0.42/0.7 um, and a 3.7 um cap_mim_m3_1), transmission gates for GEN, REF0/1, SWT0/1 and ISO, dummy switch halves so every sub-bitline carries the same junctions |
| sense_amp | design/sense_amp.spice | full CMOS latch with a low-Vt NMOS pair, split NMOS tails, seven trim fingers a side in weights 1, 2 and 4 chosen by the sign bit, tails and fingers reset to VSS on GEN, write port and SAE-gated outputs |
| precharge | design/precharge.spice | transmission gates to VBLP on PRE and an equalizer on its own control EQ |
| wordline_driver | design/wordline_driver.spice | cross-coupled g5v0d10v5 level shifter and output inverter on VPP |
| control_driver | design/control_driver.spice | inverter chains making the true and complement control of a switch line |
| section | design/section.spice | cell_array, three sense_amp and three precharge |
| column_group | design/column_group.spice | three sections with their VDC wiring, 24 word line drivers, the control and data drivers, and the row loads |
| sequencer | rtl/sequencer.sv | read, write and trim cycles, thermometer encode and decode, complement-row inversion |
| model | model/mldram.sv | timed real-number model of the macro: the column group's charge on real-valued nodes driven by the sequencer's controls, and the whole array's retention and level-error maps |
| characterisation | model/characterise.tcl, benches/model/ | block simulations at a corner that write the model's parameter file |
| sequencer flow | flow/ | stock OpenROAD flow configuration, constraints and timing script for sky130hd at 200 MHz |
| cell_array layout | layout/cell_array.tcl | Magic Tcl placing the kit's device generators: cells staggered in two sub-rows a band, switches packed at the sub-bitline ends |
| precharge layout | layout/precharge.tcl | the same for one precharge and equalizer pair, its two lines mirror images |
| sense_amp layout | layout/sense_amp.tcl | the latch pairs interdigitated with dummies at their ends, the trim fingers and resets mirrored on the two sides, 15.66 by 36.38 um |
| section layout | layout/section.tcl | the drawn cell array, three amplifiers and three precharge pairs, their nodes routed as mirror images about each band, every port labelled on metal, 71.8 by 47.9 um |

Ports of the column group, its cycle table and the trim cycle are given in
benches/logic/README.rst, and the design reasons in doc/. The section is drawn and passes DRC and
LVS, but its extracted sub-bitline is about 30 fF against the plan's 20 fF, so every row of
signoff/mldram.toml still runs on the schematic, with the wire that design/section.spice
estimates (see signoff/pending).

## Results

Every figure is the worst over the corners and fixed-seed mismatch samples that the row
names, from `signoff run signoff/mldram.toml` as run by `.ci/run` on a clean clone of the commit that
doc/cpu_time.rst names. Analog rows run on the schematic (the drawn section is not yet within its sub-bitline
budget), model rows on the model characterised on the schematic at each corner, and the flow
rows on the routed sequencer. The specification's limits are those of
signoff/mldram.limits.toml.

| Row | Limit | Result | Bench, corner | Status |
|---|---|---|---|---|
| function_tt | 72 reads | 72 | function, tt | met |
| function_corners | 72 reads | 72 at every corner | function, all five | met on the schematic, missed on the drawn section (pending) |
| signal | at least 40 mV | 43.3 mV (ss_cold 67.7, sf_hot 65.8, ff_hot 75.8, tt 81.3) | signal, fs_cold sample 2 | met on the schematic, missed on the drawn section (pending) |
| offset_trimmed | at most 4 mV | 2.98 mV (sample 1) | trim, tt | met |
| offset_in_use | at most 4 mV | 2.78 mV (sample 3) | trim, tt, after a trim cycle that decided high or low | met |
| offset_trimmed_corners (reported) | 4 mV | 81.3 mV ss_cold, 6.1 ff_hot, 5.3 fs_cold, 3.3 sf_hot | trim | reported (ss_cold in signoff/pending) |
| offset_untrimmed (reported) | none | 13.7 to 94.4 mV | trim, all corners | reported |
| access | at most 30 ns | 22.3 ns | access, ss_cold | met |
| droop | at most 100 mV | 46.9 mV | droop, ff_hot | met |
| droop_200us (stretch) | at most 100 mV | 185 mV | droop, ff_hot | missed |
| energy | at most 8 pJ | 5.37 pJ | energy, tt | met |
| model_signal | at most 10 mV | 5.4 mV (tt 0.8, ss_cold 1.7, fs_cold 4.9, sf_hot 4.2) | model, ff_hot | met |
| logic_bench | 0 failures | 0 (360 checked reads, 374 cycles) | logic (Icarus, model at nominal parameters) | met |
| logic_reset | 0 | 0 | reset (Icarus) | met |
| flow_violations | 0 | 0 | flow, sky130hd | met |
| flow_slack_slow | at least 0 ns | 0.062 ns | flow, ss -40 C 1.60 V, 5% derate | met |
| flow_slack_fast | at least 0 ns | 0.29 ns | flow, ff -40 C 1.95 V, 5% derate | met |
| flow_derate | at least 5% | 5% | flow | met |
| section_area (stretch) | none | 3440.2 um2 in signoff/section.toml, 143 um2 a bit against 23.3 and 17.4 um2 a bit for the chip's 1 and 2 kbyte SRAM macros | | pending in this configuration |

The model (model/mldram.sv) is characterised at each corner by model/characterise.tcl within the
`model` bench, which then runs it on the signal bench's pattern and over the whole array and runs
the same pattern on the transistors. Its worst-level signal without mismatch is 79.8, 79.7, 71.6,
57.1 and 62.7 mV at tt, ss_cold, ff_hot, fs_cold and sf_hot against 80.6, 77.9, 77.0, 52.2 and
66.9 mV on the transistors. Over the whole array (9216 bits, every amplifier's residual offset
and every cell's capacitance drawn) no read is wrong at any corner, and the worst cell's
retention with its line held at the rail that drains it fastest is 142 us at ff_hot (project
row, at least 50 us) and 46 us at sf_hot. The logic bench runs March C- with the data pairs 0
and 3 and 1 and 2, the test chip's functional order, complement rows, back-to-back cycles, a
reset in mid-cycle and a break-before-make check at every clock edge around the sequencer and
the model. The sequencer routes on sky130hd in 108.35 by 108.35 um (doc/plots/flow.png).

signoff/section.toml judges the drawn section (71.8 by 47.9 um, 3440.2 um2, 143 um2 a bit):
DRC, LVS and extraction pass for the section and its three blocks, and both planted layout faults
are caught. Its row, the transfer ratio of a sub-bitline of the extracted section without the word
line's kick, is 0.219 at ff_hot, 0.243 at tt and 0.273 at ss_cold against the plan's 0.29, and
stays pending: the drawn sub-bitline is about 30 fF against the plan's 20 fF
(doc/attempts/transfer_ratio.rst), and the amplifier and precharge pair couple their two inputs
by 1.81 fF. With the section extracted in place of its schematic (single runs of `signoff sim`
without mismatch, on the drawing of commit 87bdddd with the amplifier before the resets on GEN),
the function pattern read 65 of 72 at ss_cold and 70 at fs_cold, and access was 24.0 ns at ss_cold.
The words bench, the signal pattern followed by every level 0 beside two level 3s and every level 3
beside two level 0s, gives a worst-level signal on the present drawing of 9.3 mV at tt, 4.9 mV at
ff_hot, 21.9 mV at fs_cold and 4.4 mV at sf_hot, and at ss_cold reads 98 of its 120 cells right
(`make extracted`, no mismatch), so the drawn section misses the signal row at every corner. On the
schematic with mismatch the same bench gives 62.8 mV at tt, 42.3 mV at fs_cold and 53.7 mV at
sf_hot, but -23.3 mV at ss_cold in one sample, whose reads were all right (`make words`, some
samples cut off by the bench's time limit; doc/attempts/signal.rst and signoff/pending).
signoff/mldram.toml keeps the schematic until the drawn section meets its budget
(doc/attempts/signal.rst).

Project rows hold the word line driver at its weakest case (fs, VDD 1.62 V, VPP 3.6 V, -40 C
and 85 C: rise 0.74 ns, fall 1.25 ns against 2 ns, full VPP, no static current) and the switch
control drivers (edges 0.33 ns, skew 75 ps at ss_cold). The transfer ratio of a sub-bitline is
0.30 at tt (Cbl 22.7 fF with switches, amplifier and estimated wire), the energy's idle supply
current is 0.41 uA, and the trim LSB at 1.8 V and 27 C is 2.8 to 3.3 mV in section L, 4.0 to
5.1 mV in C and 4.1 to 5.8 mV in R (tt). The trim figures are those of a converged solution
(relative tolerance 1e-4); the runs before commit cc52f34 took them at the simulator's default
and carried errors of up to 5.7 mV. The whole CI run took 157.2 CPU-minutes by the shell's `times` (doc/cpu_time.rst, a run that shared the machine with five words bench runs for its first half hour), within the 200 CPU-minutes that a 2-core machine needs to stay inside CI's 120 minutes. From command to last output the trim's 25 runs took 52.2 minutes, at most about 2.1 CPU-minutes a sample against the plan's 1.5, with the trim cycle at a read's 18 steps. Looser solver tolerances were measured and not used, because
they change the function pattern's reads and the trim's offsets (doc/design_notes.rst).
Design failures and their fixes are in doc/design_notes.rst, the review findings in
doc/design_review.rst, the datasheet in doc/datasheet.rst, the signal and trim attempts in
doc/attempts/, and the crossed corners in doc/crossed_corners.rst.

## Sign-off

The project needs the machine's `signoff` command. It judges every row of the
specification, locked in signoff/mldram.limits.toml, from the benches listed in
signoff/mldram.toml, at the corners tt, ss_cold, ff_hot, fs_cold and sf_hot with the
fixed-seed mismatch samples that the rows ask for. Only a run whose last line reads
SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet are listed with
their reasons in signoff/pending, which CI prints; while that list is not empty the verdict is
SIGNOFF OPEN at best. signoff/section.toml (kind analog, corners tt, ss_cold and ff_hot, not
locked) judges the drawn section and its blocks: DRC in the kit's KLayout deck and Magic's
rules, LVS with Magic and netgen, their extraction, two planted layout faults, and one row, the
transfer ratio of a sub-bitline of the extracted section. signoff/extra/crossed.toml adds the crossed corners to the project's benches
for `make crossed`. signoff/extra/words.toml holds the words bench's rows for `make words`,
and signoff/extra/extracted.toml puts the drawn section, extracted, in place of its blocks' schematics
for `make extracted`. CI runs none of the three.

## Use

Both commands do their own set-up on a fresh machine of this kind (they install the Debian
packages that the flow uses and check for the tools and the PDK that come with it).

```
bash tools/demo.sh    # the function pattern at typical, printing every write and read
bash .ci/run          # the tests: logic build, tests of the measurement code, signoff run, pending list
```

While designing, one bench runs at one corner with `make BENCH CORNER=NAME` (for example
`make signal CORNER=fs_cold`), which calls `signoff sim`. `make sweeps` repeats the access
device sweep and `make crossed` the crossed corners, both outside CI.

| Make target | What it does |
|---|---|
| logic | compiles the sequencer, its bench drivers for d_cosim and the logic bench around the model into build/logic |
| model | compiles the model's signal-pattern bench into build/model |
| layout | runs the layout scripts in Magic and writes each block's GDS into build/layout/BLOCK/ |
| function, signal, trim, access, droop, energy, wordline_driver | one bench at CORNER (default tt) |
| tests | tests of tools/trim.tcl, tools/signal_measures.tcl, model/bench.tcl, model/characterise.tcl and tools/cpu_time.py, and the sequencer testbench in Icarus |
| signoff | `signoff run signoff/mldram.toml` |
| sweeps | access device length against droop and clip |
| crossed | each block's shortest bench at the crossed corners, into doc/crossed_corners.txt |
| words | the words bench (the signal pattern with every level 0 beside two level 3s and every level 3 beside two level 0s) at every corner over its rows' samples, into build/words |
| extracted | the words bench on the drawn section, extracted, at every corner without mismatch (EXTRACTED_RUNS), into build/extracted |
| maps | the model bench at every corner into build/maps, and its maps plotted into doc/plots (needs matplotlib) |
| flow | the sequencer through the stock OpenROAD flow and its timing (flow/run.sh) |
| ci | `bash .ci/run` |
