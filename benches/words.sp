words: the signal pattern, then every level 0 beside two level 3s and every level 3 beside two level 0s

.include $ROOT/benches/include/sequencer_cosim.spice
.include $ROOT/benches/include/column_group_bench.spice

xsequencer CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B
+ L_WL0 L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1
+ C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0 C_GW1
+ R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1
+ GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE WE
+ D_L_T D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B
+ CORRECT6 CORRECT5 CORRECT4 CORRECT3 CORRECT2 CORRECT1 CORRECT0 DONE CYCLE sequencer_words

.option num_threads=1
.tran 1n 7010n

.include $ROOT/benches/include/words_measures.spice

* cells read right, of 120 (40 checked reads of three cells)
.meas tran c0 find v(CORRECT0) at=7009n
.meas tran c1 find v(CORRECT1) at=7009n
.meas tran c2 find v(CORRECT2) at=7009n
.meas tran c3 find v(CORRECT3) at=7009n
.meas tran c4 find v(CORRECT4) at=7009n
.meas tran c5 find v(CORRECT5) at=7009n
.meas tran c6 find v(CORRECT6) at=7009n
.meas tran right_cells param='(c0 > vdd/2 ? 1 : 0)+(c1 > vdd/2 ? 2 : 0)+(c2 > vdd/2 ? 4 : 0)+(c3 > vdd/2 ? 8 : 0)+(c4 > vdd/2 ? 16 : 0)+(c5 > vdd/2 ? 32 : 0)+(c6 > vdd/2 ? 64 : 0)'
.meas tran done find v(DONE) at=7009n
* an unfinished pattern voids the figure
.meas tran worst_signal_mv param='done > vdd/2 ? worst_raw_mv : -1000'
.end
