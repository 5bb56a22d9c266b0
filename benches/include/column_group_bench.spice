* supplies, clock, trim codes and the column group, shared by the decks that run the sequencer

.include $ROOT/design/section.spice
.include $ROOT/design/column_group.spice

* the bridges would cut the truncation tolerance to 1 and triple the time points, so the analog default of 7 is kept
* bypass skips a device whose terminals moved less than the tolerances, which halves the run time;
* KLU halves it again on this matrix (worst signal at tt within 0.9 mV of the default solver)
.option xtrtol=7 bypass=1 klu

* supplies through their source impedances, with the chip's decoupling
vdd vdd_src 0 {vdd}
rvdd vdd_src VDD 0.5
cvdd VDD 0 200p
* row drivers (word line and switch control drivers) on their own branch of VDD, so a bench can take their share
vddr vddr_src 0 {vdd}
rvddr vddr_src VDDR 0.5
cvddr VDDR 0 200p
vpp vpp_src 0 {vpp}
rvpp vpp_src VPP 5
cvpp VPP 0 20p
vblp vblp_src 0 {vdd/2}
rvblp vblp_src VBLP 20
cvblp VBLP 0 10p
vss VSS 0 0

* 200 MHz clock from a 50 ohm driver, rising through VDD/2 at 2.55 ns and every 5 ns after.
* a sine has no corners, so the solver takes no breakpoint at each edge; only the logic sees the clock,
* through a threshold at VDD/2, so its 1.5 ns slope moves no edge of the core
vclk clk_src 0 sin({vdd/2} {vdd/2} 200meg 1.3n 0 -90)
rclk clk_src CLK 50
cclk CLK 0 5f

* trim codes held at zero through the register's output resistance
rtrim trim VSS 1k

xcolumn L_WL0 L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1
+ C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0 C_GW1
+ R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1
+ GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE WE
+ D_L_T D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B
+ Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B
+ trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim
+ VDD VDDR VPP VBLP VSS column_group
