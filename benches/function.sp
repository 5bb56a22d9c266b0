function pattern: all four levels on every sub-bitline, written and read back by the sequencer

.include $ROOT/benches/include/sequencer_cosim.spice
.include $ROOT/benches/include/column_group_bench.spice

xsequencer CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B
+ L_WL0 L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1
+ C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0 C_GW1
+ R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1
+ GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE WE
+ D_L_T D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B
+ CORRECT6 CORRECT5 CORRECT4 CORRECT3 CORRECT2 CORRECT1 CORRECT0 DONE CYCLE sequencer_function

.option num_threads=1
.tran 1n 6.03u
.save v(CORRECT6) v(CORRECT5) v(CORRECT4) v(CORRECT3) v(CORRECT2) v(CORRECT1) v(CORRECT0) v(DONE)

.meas tran done find v(DONE) at=6.02u
.meas tran bit6 find v(CORRECT6) at=6.02u
.meas tran bit5 find v(CORRECT5) at=6.02u
.meas tran bit4 find v(CORRECT4) at=6.02u
.meas tran bit3 find v(CORRECT3) at=6.02u
.meas tran bit2 find v(CORRECT2) at=6.02u
.meas tran bit1 find v(CORRECT1) at=6.02u
.meas tran bit0 find v(CORRECT0) at=6.02u
.meas tran correct_reads param='floor(done/vdd+0.5)*(64*floor(bit6/vdd+0.5)+32*floor(bit5/vdd+0.5)+16*floor(bit4/vdd+0.5)+8*floor(bit3/vdd+0.5)+4*floor(bit2/vdd+0.5)+2*floor(bit1/vdd+0.5)+floor(bit0/vdd+0.5))'
.end
