energy: one read-restore cycle of the column group, with its share of the row drivers, and the idle current

.include $ROOT/benches/include/sequencer_cosim.spice
.include $ROOT/benches/include/column_group_bench.spice

xsequencer CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B
+ L_WL0 L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1
+ C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0 C_GW1
+ R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1
+ GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE WE
+ D_L_T D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B
+ CORRECT6 CORRECT5 CORRECT4 CORRECT3 CORRECT2 CORRECT1 CORRECT0 DONE CYCLE sequencer_energy

.option num_threads=1
.tran 1n 560n
.save i(vdd) i(vddr) i(vpp) i(vblp) v(DONE) v(CORRECT0) v(CORRECT1)

* the last of three reads of section C row 0 (cycle 3)
* VBLP's charge is counted at VDD, because a linear VBLP generator draws it from VDD
.param cycle_start=382.5n cycle_end=507.5n
.meas tran charge_vdd integ i(vdd) from=cycle_start to=cycle_end
.meas tran charge_vddr integ i(vddr) from=cycle_start to=cycle_end
.meas tran charge_vpp integ i(vpp) from=cycle_start to=cycle_end
.meas tran charge_vblp integ i(vblp) from=cycle_start to=cycle_end
.meas tran core_pj param='-(charge_vdd+charge_vblp)*vdd*1e12'
.meas tran row_drivers_pj param='-(charge_vddr*vdd+charge_vpp*vpp)*1e12'
* the row drivers serve the 16 column groups of the bank row
.meas tran cycle_pj param='core_pj+row_drivers_pj/16'

* idle: the sequencer holds PRE, EQ and ISO once the pattern is done
.meas tran idle_vdd avg i(vdd) from=530n to=560n
.meas tran idle_vddr avg i(vddr) from=530n to=560n
.meas tran idle_vpp avg i(vpp) from=530n to=560n
.meas tran idle_vblp avg i(vblp) from=530n to=560n
.meas tran idle_ua param='-(idle_vdd+idle_vddr+idle_vpp+idle_vblp)*1e6'

.meas tran done find v(DONE) at=520n
.meas tran right find v(CORRECT0) at=520n
.end
