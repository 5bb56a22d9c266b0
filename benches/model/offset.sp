offset: input offset of mismatched sense amplifiers at each section's decision level
* the first seed option is the one that counts, so this one comes ahead of the corner's header
.option seed=7
.include corner_blocks.spice
.include $ROOT/design/column_group.spice
.param MC_MM_SWITCH=1

* the script alters the supply, and the levels, controls and trim pins follow it
vdd vdd_src 0 1.8
rvdd vdd_src VDD 0.5
cvdd VDD 0 200p
vss VSS 0 0

* decision levels VBLP + 0.3 (Vref - VBLP) of sections L, C and R
blevel_l level_l_src 0 v=0.4*v(vdd_src)
rlevel_l level_l_src level_l 20
clevel_l level_l 0 10p
blevel_c level_c_src 0 v=0.5*v(vdd_src)
rlevel_c level_c_src level_c 20
clevel_c level_c 0 10p
blevel_r level_r_src 0 v=0.6*v(vdd_src)
rlevel_r level_r_src level_r 20
clevel_r level_r 0 10p

* GEN resets the amplifiers until 3 ns, then PRE and EQ hold the inputs at the level for 35 ns, as from
* PRE to SAE in a read; PRE and EQ off at 38.5 ns, the input step at 39 ns and SAE at 40 ns, as waves of
* one volt scaled to the supply
vgen_wave gen_wave 0 pwl(0 1 3n 1 3.2n 0)
vpre_wave pre_wave 0 pwl(0 1 38.5n 1 38.7n 0)
vstep_wave step_wave 0 pwl(0 0 39n 0 39.2n 1)
vsae_wave sae_wave 0 pwl(0 0 40n 0 40.2n 1)
bgen gen_src 0 v=v(gen_wave)*v(vdd_src)
rgen gen_src GEN 100
bpre pre_src 0 v=v(pre_wave)*v(vdd_src)
rpre pre_src pre_in 100
xdpre pre_in PRE PREB VDD VSS control_driver m=2
xdeq pre_in EQ EQB VDD VSS control_driver m=2
bsae sae_src 0 v=v(sae_wave)*v(vdd_src)
rsae sae_src sae_in 100

* trim pins, one code for every amplifier, through the register's output resistance
vtrim3 trim3_src 0 0
rtrim3 trim3_src TRIM3 1k
vtrim2 trim2_src 0 0
rtrim2 trim2_src TRIM2 1k
vtrim1 trim1_src 0 0
rtrim1 trim1_src TRIM1 1k
vtrim0 trim0_src 0 0
rtrim0 trim0_src TRIM0 1k
roff OFF VSS 100

* temperature probe
isense 0 sense 1u
xsense sense sense VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the amplifiers, written by model/characterise.tcl with a section's share of SAE drivers and row load
* for every three of them, a precharge pair on each, and the bench's input step through 1 fF on each input
.include amplifiers.spice

* the idle latches' floating tails defeat Newton's method at the operating point, which then needs
* gmin stepping after 100 iterations, so every probe starts with gmin stepping
.option num_threads=1 klu noopiter
.end
