CPU time of sign-off
====================

Written by tools/cpu_time.py from the .ci/run of commit 46a6594 on a clean clone (8 cores, no other work on the machine).
The whole of .ci/run took 238.2 minutes of processor time (user and system, from the shell's
`times`) against the budget of 200 CPU-minutes.
Each simulation runs on one thread, so the time from a run's command to its last output bounds its CPU
time; with every core busy a run also waits for memory. These bounds, run by run, add up to 251.8 minutes.

================================= ================================= ========
Bench                             Run                               Minutes
================================= ================================= ========
access                            ss_cold                               0.90
access (all)                                                            0.90
control_driver                    ff_hot                                0.02
control_driver                    fs_cold                               0.02
control_driver                    sf_hot                                0.02
control_driver                    ss_cold                               0.02
control_driver                    tt                                    0.02
control_driver (all)                                                    0.11
droop                             ff_hot                                0.05
droop (all)                                                             0.05
energy                            tt                                    1.50
energy (all)                                                            1.50
fault minimum_access_length       ff_hot                                0.04
fault minimum_access_length (all)                                       0.04
fault storage_diffusion           ff_hot                                0.04
fault storage_diffusion (all)                                           0.04
function                          ff_hot                               12.66
function                          fs_cold                              12.98
function                          sf_hot                               11.94
function                          ss_cold                              12.22
function                          tt                                   13.20
function (all)                                                         62.99
reset                             tt                                    0.01
reset (all)                                                             0.01
signal                            ff_hot_sample_1                       2.46
signal                            ff_hot_sample_2                       2.42
signal                            ff_hot_sample_3                       2.37
signal                            ff_hot_sample_4                       2.26
signal                            ff_hot_sample_5                       2.25
signal                            fs_cold_sample_1                      1.93
signal                            fs_cold_sample_2                      2.42
signal                            fs_cold_sample_3                      2.42
signal                            fs_cold_sample_4                      2.22
signal                            fs_cold_sample_5                      2.09
signal                            sf_hot_sample_1                       2.53
signal                            sf_hot_sample_2                       3.13
signal                            sf_hot_sample_3                       2.72
signal                            sf_hot_sample_4                       2.87
signal                            sf_hot_sample_5                       3.51
signal                            ss_cold_sample_1                      2.36
signal                            ss_cold_sample_2                      2.16
signal                            ss_cold_sample_3                      2.20
signal                            ss_cold_sample_4                      2.55
signal                            ss_cold_sample_5                      2.06
signal                            tt_sample_1                           2.31
signal                            tt_sample_2                           2.52
signal                            tt_sample_3                           2.36
signal                            tt_sample_4                           2.68
signal                            tt_sample_5                           2.50
signal (all)                                                           61.30
trim                              ff_hot_sample_1                       4.67
trim                              ff_hot_sample_2                       4.63
trim                              ff_hot_sample_3                       4.58
trim                              ff_hot_sample_4                       4.65
trim                              ff_hot_sample_5                       4.73
trim                              fs_cold_sample_1                      4.91
trim                              fs_cold_sample_2                      4.94
trim                              fs_cold_sample_3                      5.10
trim                              fs_cold_sample_4                      4.89
trim                              fs_cold_sample_5                      5.03
trim                              sf_hot_sample_1                       4.80
trim                              sf_hot_sample_2                       4.73
trim                              sf_hot_sample_3                       4.60
trim                              sf_hot_sample_4                       4.41
trim                              sf_hot_sample_5                       3.90
trim                              ss_cold_sample_1                      5.96
trim                              ss_cold_sample_2                      5.66
trim                              ss_cold_sample_3                      5.37
trim                              ss_cold_sample_4                      5.37
trim                              ss_cold_sample_5                      5.32
trim                              tt_sample_1                           5.20
trim                              tt_sample_2                           5.33
trim                              tt_sample_3                           5.46
trim                              tt_sample_4                           5.58
trim                              tt_sample_5                           5.00
trim (all)                                                            124.84
wordline_driver                   fs_cold_temp_-40_vdd_1.62_vpp_3.6     0.02
wordline_driver                   fs_cold_temp_85_vdd_1.62_vpp_3.6      0.02
wordline_driver                   tt                                    0.02
wordline_driver (all)                                                   0.06
================================= ================================= ========
