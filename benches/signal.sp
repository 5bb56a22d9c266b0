signal: worst level against its generated reference, before the amplifiers are enabled

.include $ROOT/benches/include/sequencer_cosim.spice
.include $ROOT/benches/include/column_group_bench.spice

xsequencer CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B
+ L_WL0 L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1
+ C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0 C_GW1
+ R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1
+ GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE WE
+ D_L_T D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B
+ CORRECT6 CORRECT5 CORRECT4 CORRECT3 CORRECT2 CORRECT1 CORRECT0 DONE CYCLE sequencer_signal

* cell capacitance: 10 fC into a lone plate
rprobe sn_cap 0 1T
iprobe 0 sn_cap pwl(0 0 1n 0 1.1n 1u 11n 1u 11.1n 0)
xcap_store sn_cap VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

.option num_threads=1
.tran 1n 1010n

.include $ROOT/benches/include/signal_measures.spice

* transfer ratio of column T, read of the level 3 cell of section R row 0 (cycle 5)
.meas tran cell_before find v(xcolumn.xr.xsection.xarray.st0t) at=682.3n
.meas tran line_before find v(xcolumn.xr.xsection.at0) at=682.3n
.meas tran line_after find v(xcolumn.xr.xsection.at0) at=697.3n
.meas tran transfer_ratio param='(line_after-line_before)/(cell_before-line_before)'
.meas tran vc_step find v(sn_cap) at=20n
.meas tran cell_ff param='10/vc_step'
.meas tran cbl_ff param='cell_ff*(1-transfer_ratio)/(3*transfer_ratio)'
.meas tran done find v(DONE) at=1009n
* an unfinished pattern voids the figure
.meas tran worst_signal_mv param='done > vdd/2 ? worst_raw_mv : -1000'
.end
