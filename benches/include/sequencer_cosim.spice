* co-simulated sequencer with its bridges, one subcircuit a pattern

.subckt sequencer_function CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B L_WL0
+ L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1 C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0 C_GW1
+ R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1 GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE WE
+ D_L_T D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B CORRECT6 CORRECT5 CORRECT4 CORRECT3
+ CORRECT2 CORRECT1 CORRECT0 DONE CYCLE
abridge_in [ CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B ]
+ [ d_CLK d_Q_L_T d_Q_L_M d_Q_L_B d_Q_C_T d_Q_C_M d_Q_C_B d_Q_R_T d_Q_R_M d_Q_R_B ]
+ sequencer_threshold
alogic [ d_CLK d_Q_L_T d_Q_L_M d_Q_L_B d_Q_C_T d_Q_C_M d_Q_C_B d_Q_R_T d_Q_R_M d_Q_R_B ]
+ [ d_L_WL0 d_L_WL1 d_L_WL2 d_L_WL3 d_L_RW0 d_L_RW1 d_L_GW0 d_L_GW1 d_C_WL0 d_C_WL1 d_C_WL2
+ d_C_WL3 d_C_RW0 d_C_RW1 d_C_GW0 d_C_GW1 d_R_WL0 d_R_WL1 d_R_WL2 d_R_WL3 d_R_RW0 d_R_RW1
+ d_R_GW0 d_R_GW1 d_GEN d_REF0 d_REF1 d_SWT0 d_SWT1 d_ISO d_PRE d_EQ d_SAE d_WE d_D_L_T d_D_L_M
+ d_D_L_B d_D_C_T d_D_C_M d_D_C_B d_D_R_T d_D_R_M d_D_R_B d_CORRECT6 d_CORRECT5 d_CORRECT4
+ d_CORRECT3 d_CORRECT2 d_CORRECT1 d_CORRECT0 d_DONE d_CYCLE ] sequencer_program
abridge_out [ d_L_WL0 d_L_WL1 d_L_WL2 d_L_WL3 d_L_RW0 d_L_RW1 d_L_GW0 d_L_GW1 d_C_WL0 d_C_WL1
+ d_C_WL2 d_C_WL3 d_C_RW0 d_C_RW1 d_C_GW0 d_C_GW1 d_R_WL0 d_R_WL1 d_R_WL2 d_R_WL3 d_R_RW0
+ d_R_RW1 d_R_GW0 d_R_GW1 d_GEN d_REF0 d_REF1 d_SWT0 d_SWT1 d_ISO d_PRE d_EQ d_SAE d_WE d_D_L_T
+ d_D_L_M d_D_L_B d_D_C_T d_D_C_M d_D_C_B d_D_R_T d_D_R_M d_D_R_B d_CORRECT6 d_CORRECT5
+ d_CORRECT4 d_CORRECT3 d_CORRECT2 d_CORRECT1 d_CORRECT0 d_DONE d_CYCLE ]
+ [ L_WL0 L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1 C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0
+ C_GW1 R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1 GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE
+ WE D_L_T D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B CORRECT6 CORRECT5 CORRECT4 CORRECT3
+ CORRECT2 CORRECT1 CORRECT0 DONE CYCLE ] sequencer_level
.model sequencer_program d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/function.vvp"]
.model sequencer_threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends sequencer_function

.subckt sequencer_signal CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B L_WL0 L_WL1
+ L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1 C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0 C_GW1 R_WL0
+ R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1 GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE WE D_L_T
+ D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B CORRECT6 CORRECT5 CORRECT4 CORRECT3 CORRECT2
+ CORRECT1 CORRECT0 DONE CYCLE
abridge_in [ CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B ]
+ [ d_CLK d_Q_L_T d_Q_L_M d_Q_L_B d_Q_C_T d_Q_C_M d_Q_C_B d_Q_R_T d_Q_R_M d_Q_R_B ]
+ sequencer_threshold
alogic [ d_CLK d_Q_L_T d_Q_L_M d_Q_L_B d_Q_C_T d_Q_C_M d_Q_C_B d_Q_R_T d_Q_R_M d_Q_R_B ]
+ [ d_L_WL0 d_L_WL1 d_L_WL2 d_L_WL3 d_L_RW0 d_L_RW1 d_L_GW0 d_L_GW1 d_C_WL0 d_C_WL1 d_C_WL2
+ d_C_WL3 d_C_RW0 d_C_RW1 d_C_GW0 d_C_GW1 d_R_WL0 d_R_WL1 d_R_WL2 d_R_WL3 d_R_RW0 d_R_RW1
+ d_R_GW0 d_R_GW1 d_GEN d_REF0 d_REF1 d_SWT0 d_SWT1 d_ISO d_PRE d_EQ d_SAE d_WE d_D_L_T d_D_L_M
+ d_D_L_B d_D_C_T d_D_C_M d_D_C_B d_D_R_T d_D_R_M d_D_R_B d_CORRECT6 d_CORRECT5 d_CORRECT4
+ d_CORRECT3 d_CORRECT2 d_CORRECT1 d_CORRECT0 d_DONE d_CYCLE ] sequencer_program
abridge_out [ d_L_WL0 d_L_WL1 d_L_WL2 d_L_WL3 d_L_RW0 d_L_RW1 d_L_GW0 d_L_GW1 d_C_WL0 d_C_WL1
+ d_C_WL2 d_C_WL3 d_C_RW0 d_C_RW1 d_C_GW0 d_C_GW1 d_R_WL0 d_R_WL1 d_R_WL2 d_R_WL3 d_R_RW0
+ d_R_RW1 d_R_GW0 d_R_GW1 d_GEN d_REF0 d_REF1 d_SWT0 d_SWT1 d_ISO d_PRE d_EQ d_SAE d_WE d_D_L_T
+ d_D_L_M d_D_L_B d_D_C_T d_D_C_M d_D_C_B d_D_R_T d_D_R_M d_D_R_B d_CORRECT6 d_CORRECT5
+ d_CORRECT4 d_CORRECT3 d_CORRECT2 d_CORRECT1 d_CORRECT0 d_DONE d_CYCLE ]
+ [ L_WL0 L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1 C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0
+ C_GW1 R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1 GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE
+ WE D_L_T D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B CORRECT6 CORRECT5 CORRECT4 CORRECT3
+ CORRECT2 CORRECT1 CORRECT0 DONE CYCLE ] sequencer_level
.model sequencer_program d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/signal.vvp"]
.model sequencer_threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends sequencer_signal

.subckt sequencer_words CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B L_WL0 L_WL1
+ L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1 C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0 C_GW1 R_WL0
+ R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1 GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE WE D_L_T
+ D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B CORRECT6 CORRECT5 CORRECT4 CORRECT3 CORRECT2
+ CORRECT1 CORRECT0 DONE CYCLE
abridge_in [ CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B ]
+ [ d_CLK d_Q_L_T d_Q_L_M d_Q_L_B d_Q_C_T d_Q_C_M d_Q_C_B d_Q_R_T d_Q_R_M d_Q_R_B ]
+ sequencer_threshold
alogic [ d_CLK d_Q_L_T d_Q_L_M d_Q_L_B d_Q_C_T d_Q_C_M d_Q_C_B d_Q_R_T d_Q_R_M d_Q_R_B ]
+ [ d_L_WL0 d_L_WL1 d_L_WL2 d_L_WL3 d_L_RW0 d_L_RW1 d_L_GW0 d_L_GW1 d_C_WL0 d_C_WL1 d_C_WL2
+ d_C_WL3 d_C_RW0 d_C_RW1 d_C_GW0 d_C_GW1 d_R_WL0 d_R_WL1 d_R_WL2 d_R_WL3 d_R_RW0 d_R_RW1
+ d_R_GW0 d_R_GW1 d_GEN d_REF0 d_REF1 d_SWT0 d_SWT1 d_ISO d_PRE d_EQ d_SAE d_WE d_D_L_T d_D_L_M
+ d_D_L_B d_D_C_T d_D_C_M d_D_C_B d_D_R_T d_D_R_M d_D_R_B d_CORRECT6 d_CORRECT5 d_CORRECT4
+ d_CORRECT3 d_CORRECT2 d_CORRECT1 d_CORRECT0 d_DONE d_CYCLE ] sequencer_program
abridge_out [ d_L_WL0 d_L_WL1 d_L_WL2 d_L_WL3 d_L_RW0 d_L_RW1 d_L_GW0 d_L_GW1 d_C_WL0 d_C_WL1
+ d_C_WL2 d_C_WL3 d_C_RW0 d_C_RW1 d_C_GW0 d_C_GW1 d_R_WL0 d_R_WL1 d_R_WL2 d_R_WL3 d_R_RW0
+ d_R_RW1 d_R_GW0 d_R_GW1 d_GEN d_REF0 d_REF1 d_SWT0 d_SWT1 d_ISO d_PRE d_EQ d_SAE d_WE d_D_L_T
+ d_D_L_M d_D_L_B d_D_C_T d_D_C_M d_D_C_B d_D_R_T d_D_R_M d_D_R_B d_CORRECT6 d_CORRECT5
+ d_CORRECT4 d_CORRECT3 d_CORRECT2 d_CORRECT1 d_CORRECT0 d_DONE d_CYCLE ]
+ [ L_WL0 L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1 C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0
+ C_GW1 R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1 GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE
+ WE D_L_T D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B CORRECT6 CORRECT5 CORRECT4 CORRECT3
+ CORRECT2 CORRECT1 CORRECT0 DONE CYCLE ] sequencer_level
.model sequencer_program d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/words.vvp"]
.model sequencer_threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends sequencer_words

.subckt sequencer_access CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B L_WL0 L_WL1
+ L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1 C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0 C_GW1 R_WL0
+ R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1 GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE WE D_L_T
+ D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B CORRECT6 CORRECT5 CORRECT4 CORRECT3 CORRECT2
+ CORRECT1 CORRECT0 DONE CYCLE
abridge_in [ CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B ]
+ [ d_CLK d_Q_L_T d_Q_L_M d_Q_L_B d_Q_C_T d_Q_C_M d_Q_C_B d_Q_R_T d_Q_R_M d_Q_R_B ]
+ sequencer_threshold
alogic [ d_CLK d_Q_L_T d_Q_L_M d_Q_L_B d_Q_C_T d_Q_C_M d_Q_C_B d_Q_R_T d_Q_R_M d_Q_R_B ]
+ [ d_L_WL0 d_L_WL1 d_L_WL2 d_L_WL3 d_L_RW0 d_L_RW1 d_L_GW0 d_L_GW1 d_C_WL0 d_C_WL1 d_C_WL2
+ d_C_WL3 d_C_RW0 d_C_RW1 d_C_GW0 d_C_GW1 d_R_WL0 d_R_WL1 d_R_WL2 d_R_WL3 d_R_RW0 d_R_RW1
+ d_R_GW0 d_R_GW1 d_GEN d_REF0 d_REF1 d_SWT0 d_SWT1 d_ISO d_PRE d_EQ d_SAE d_WE d_D_L_T d_D_L_M
+ d_D_L_B d_D_C_T d_D_C_M d_D_C_B d_D_R_T d_D_R_M d_D_R_B d_CORRECT6 d_CORRECT5 d_CORRECT4
+ d_CORRECT3 d_CORRECT2 d_CORRECT1 d_CORRECT0 d_DONE d_CYCLE ] sequencer_program
abridge_out [ d_L_WL0 d_L_WL1 d_L_WL2 d_L_WL3 d_L_RW0 d_L_RW1 d_L_GW0 d_L_GW1 d_C_WL0 d_C_WL1
+ d_C_WL2 d_C_WL3 d_C_RW0 d_C_RW1 d_C_GW0 d_C_GW1 d_R_WL0 d_R_WL1 d_R_WL2 d_R_WL3 d_R_RW0
+ d_R_RW1 d_R_GW0 d_R_GW1 d_GEN d_REF0 d_REF1 d_SWT0 d_SWT1 d_ISO d_PRE d_EQ d_SAE d_WE d_D_L_T
+ d_D_L_M d_D_L_B d_D_C_T d_D_C_M d_D_C_B d_D_R_T d_D_R_M d_D_R_B d_CORRECT6 d_CORRECT5
+ d_CORRECT4 d_CORRECT3 d_CORRECT2 d_CORRECT1 d_CORRECT0 d_DONE d_CYCLE ]
+ [ L_WL0 L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1 C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0
+ C_GW1 R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1 GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE
+ WE D_L_T D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B CORRECT6 CORRECT5 CORRECT4 CORRECT3
+ CORRECT2 CORRECT1 CORRECT0 DONE CYCLE ] sequencer_level
.model sequencer_program d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/access.vvp"]
.model sequencer_threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends sequencer_access

.subckt sequencer_energy CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B L_WL0 L_WL1
+ L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1 C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0 C_GW1 R_WL0
+ R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1 GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE WE D_L_T
+ D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B CORRECT6 CORRECT5 CORRECT4 CORRECT3 CORRECT2
+ CORRECT1 CORRECT0 DONE CYCLE
abridge_in [ CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B ]
+ [ d_CLK d_Q_L_T d_Q_L_M d_Q_L_B d_Q_C_T d_Q_C_M d_Q_C_B d_Q_R_T d_Q_R_M d_Q_R_B ]
+ sequencer_threshold
alogic [ d_CLK d_Q_L_T d_Q_L_M d_Q_L_B d_Q_C_T d_Q_C_M d_Q_C_B d_Q_R_T d_Q_R_M d_Q_R_B ]
+ [ d_L_WL0 d_L_WL1 d_L_WL2 d_L_WL3 d_L_RW0 d_L_RW1 d_L_GW0 d_L_GW1 d_C_WL0 d_C_WL1 d_C_WL2
+ d_C_WL3 d_C_RW0 d_C_RW1 d_C_GW0 d_C_GW1 d_R_WL0 d_R_WL1 d_R_WL2 d_R_WL3 d_R_RW0 d_R_RW1
+ d_R_GW0 d_R_GW1 d_GEN d_REF0 d_REF1 d_SWT0 d_SWT1 d_ISO d_PRE d_EQ d_SAE d_WE d_D_L_T d_D_L_M
+ d_D_L_B d_D_C_T d_D_C_M d_D_C_B d_D_R_T d_D_R_M d_D_R_B d_CORRECT6 d_CORRECT5 d_CORRECT4
+ d_CORRECT3 d_CORRECT2 d_CORRECT1 d_CORRECT0 d_DONE d_CYCLE ] sequencer_program
abridge_out [ d_L_WL0 d_L_WL1 d_L_WL2 d_L_WL3 d_L_RW0 d_L_RW1 d_L_GW0 d_L_GW1 d_C_WL0 d_C_WL1
+ d_C_WL2 d_C_WL3 d_C_RW0 d_C_RW1 d_C_GW0 d_C_GW1 d_R_WL0 d_R_WL1 d_R_WL2 d_R_WL3 d_R_RW0
+ d_R_RW1 d_R_GW0 d_R_GW1 d_GEN d_REF0 d_REF1 d_SWT0 d_SWT1 d_ISO d_PRE d_EQ d_SAE d_WE d_D_L_T
+ d_D_L_M d_D_L_B d_D_C_T d_D_C_M d_D_C_B d_D_R_T d_D_R_M d_D_R_B d_CORRECT6 d_CORRECT5
+ d_CORRECT4 d_CORRECT3 d_CORRECT2 d_CORRECT1 d_CORRECT0 d_DONE d_CYCLE ]
+ [ L_WL0 L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1 C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0
+ C_GW1 R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1 GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE
+ WE D_L_T D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B CORRECT6 CORRECT5 CORRECT4 CORRECT3
+ CORRECT2 CORRECT1 CORRECT0 DONE CYCLE ] sequencer_level
.model sequencer_program d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/energy.vvp"]
.model sequencer_threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends sequencer_energy

.subckt sequencer_trim CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B L_WL0 L_WL1
+ L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1 C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0 C_GW1 R_WL0
+ R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1 GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE WE D_L_T
+ D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B CORRECT6 CORRECT5 CORRECT4 CORRECT3 CORRECT2
+ CORRECT1 CORRECT0 DONE CYCLE
abridge_in [ CLK Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B ]
+ [ d_CLK d_Q_L_T d_Q_L_M d_Q_L_B d_Q_C_T d_Q_C_M d_Q_C_B d_Q_R_T d_Q_R_M d_Q_R_B ]
+ sequencer_threshold
alogic [ d_CLK d_Q_L_T d_Q_L_M d_Q_L_B d_Q_C_T d_Q_C_M d_Q_C_B d_Q_R_T d_Q_R_M d_Q_R_B ]
+ [ d_L_WL0 d_L_WL1 d_L_WL2 d_L_WL3 d_L_RW0 d_L_RW1 d_L_GW0 d_L_GW1 d_C_WL0 d_C_WL1 d_C_WL2
+ d_C_WL3 d_C_RW0 d_C_RW1 d_C_GW0 d_C_GW1 d_R_WL0 d_R_WL1 d_R_WL2 d_R_WL3 d_R_RW0 d_R_RW1
+ d_R_GW0 d_R_GW1 d_GEN d_REF0 d_REF1 d_SWT0 d_SWT1 d_ISO d_PRE d_EQ d_SAE d_WE d_D_L_T d_D_L_M
+ d_D_L_B d_D_C_T d_D_C_M d_D_C_B d_D_R_T d_D_R_M d_D_R_B d_CORRECT6 d_CORRECT5 d_CORRECT4
+ d_CORRECT3 d_CORRECT2 d_CORRECT1 d_CORRECT0 d_DONE d_CYCLE ] sequencer_program
abridge_out [ d_L_WL0 d_L_WL1 d_L_WL2 d_L_WL3 d_L_RW0 d_L_RW1 d_L_GW0 d_L_GW1 d_C_WL0 d_C_WL1
+ d_C_WL2 d_C_WL3 d_C_RW0 d_C_RW1 d_C_GW0 d_C_GW1 d_R_WL0 d_R_WL1 d_R_WL2 d_R_WL3 d_R_RW0
+ d_R_RW1 d_R_GW0 d_R_GW1 d_GEN d_REF0 d_REF1 d_SWT0 d_SWT1 d_ISO d_PRE d_EQ d_SAE d_WE d_D_L_T
+ d_D_L_M d_D_L_B d_D_C_T d_D_C_M d_D_C_B d_D_R_T d_D_R_M d_D_R_B d_CORRECT6 d_CORRECT5
+ d_CORRECT4 d_CORRECT3 d_CORRECT2 d_CORRECT1 d_CORRECT0 d_DONE d_CYCLE ]
+ [ L_WL0 L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1 C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0
+ C_GW1 R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1 GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE
+ WE D_L_T D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B CORRECT6 CORRECT5 CORRECT4 CORRECT3
+ CORRECT2 CORRECT1 CORRECT0 DONE CYCLE ] sequencer_level
.model sequencer_program d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim.vvp"]
.model sequencer_threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends sequencer_trim
