access: word line at half VPP to the last of the nine latch outputs at 90% of its swing, in the read (cycle 1)
.include $ROOT/benches/include/sequencer_cosim.spice
.include $ROOT/benches/include/column_group_bench.spice

xsequencer CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B
+ L_WL0 L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1
+ C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0 C_GW1
+ R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1
+ GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE WE
+ D_L_T D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B
+ CORRECT6 CORRECT5 CORRECT4 CORRECT3 CORRECT2 CORRECT1 CORRECT0 DONE CYCLE sequencer_access

.option num_threads=1
.tran 1n 265n
.save v(xcolumn.xc.wl0_line) v(DONE) v(CORRECT0) v(CORRECT1)
.save v(Q_L_T)
.meas tran t_lt trig v(xcolumn.xc.wl0_line) val='vpp/2' rise=1 td=125n targ v(Q_L_T) val='0.9*vdd' rise=1 td=125n
.save v(xcolumn.xl.xsection.qb_m)
.meas tran t_lm trig v(xcolumn.xc.wl0_line) val='vpp/2' rise=1 td=125n targ v(xcolumn.xl.xsection.qb_m) val='0.9*vdd' rise=1 td=125n
.save v(Q_L_B)
.meas tran t_lb trig v(xcolumn.xc.wl0_line) val='vpp/2' rise=1 td=125n targ v(Q_L_B) val='0.9*vdd' rise=1 td=125n
.save v(Q_C_T)
.meas tran t_ct trig v(xcolumn.xc.wl0_line) val='vpp/2' rise=1 td=125n targ v(Q_C_T) val='0.9*vdd' rise=1 td=125n
.save v(xcolumn.xc.xsection.qb_m)
.meas tran t_cm trig v(xcolumn.xc.wl0_line) val='vpp/2' rise=1 td=125n targ v(xcolumn.xc.xsection.qb_m) val='0.9*vdd' rise=1 td=125n
.save v(Q_C_B)
.meas tran t_cb trig v(xcolumn.xc.wl0_line) val='vpp/2' rise=1 td=125n targ v(Q_C_B) val='0.9*vdd' rise=1 td=125n
.save v(Q_R_T)
.meas tran t_rt trig v(xcolumn.xc.wl0_line) val='vpp/2' rise=1 td=125n targ v(Q_R_T) val='0.9*vdd' rise=1 td=125n
.save v(xcolumn.xr.xsection.qb_m)
.meas tran t_rm trig v(xcolumn.xc.wl0_line) val='vpp/2' rise=1 td=125n targ v(xcolumn.xr.xsection.qb_m) val='0.9*vdd' rise=1 td=125n
.save v(xcolumn.xr.xsection.qb_b)
.meas tran t_rb trig v(xcolumn.xc.wl0_line) val='vpp/2' rise=1 td=125n targ v(xcolumn.xr.xsection.qb_b) val='0.9*vdd' rise=1 td=125n
.meas tran read_raw_ns param='max(max(max(max(max(max(max(max(t_lt,t_lm),t_lb),t_ct),t_cm),t_cb),t_rt),t_rm),t_rb)*1e9'
* the one read must be right (correct = 1), and the pattern finished
.meas tran done find v(DONE) at=262n
.meas tran right0 find v(CORRECT0) at=262n
.meas tran read_ns param='done > vdd/2 && right0 > vdd/2 ? read_raw_ns : 1000'
.end
