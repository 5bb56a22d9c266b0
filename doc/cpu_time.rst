CPU time of sign-off
====================

Written by tools/cpu_time.py from the .ci/run of commit 1857bce on a clean clone (8 cores; two other simulations at the lowest priority alongside from its 10th to its 45th minute).
The whole of .ci/run took 289.3 minutes of processor time (user and system, from the shell's
`times`) against the budget of 200 CPU-minutes.
Each simulation runs on one thread, so the time from a run's command to its last output bounds its CPU
time; with every core busy a run also waits for memory. These bounds, run by run, add up to 328.5 minutes.

================================= ================================= ========
Bench                             Run                               Minutes
================================= ================================= ========
access                            ss_cold                               1.11
access (all)                                                            1.11
control_driver                    ff_hot                                0.02
control_driver                    fs_cold                               0.03
control_driver                    sf_hot                                0.03
control_driver                    ss_cold                               0.03
control_driver                    tt                                    0.03
control_driver (all)                                                    0.13
droop                             ff_hot                                0.06
droop (all)                                                             0.06
energy                            tt                                    1.61
energy (all)                                                            1.61
fault minimum_access_length       ff_hot                                0.03
fault minimum_access_length (all)                                       0.03
fault storage_diffusion           ff_hot                                0.05
fault storage_diffusion (all)                                           0.05
function                          ff_hot                               21.33
function                          fs_cold                              21.47
function                          sf_hot                               20.05
function                          ss_cold                              20.04
function                          tt                                   20.53
function (all)                                                        103.43
reset                             tt                                    0.01
reset (all)                                                             0.01
signal                            ff_hot_sample_1                       3.46
signal                            ff_hot_sample_2                       3.64
signal                            ff_hot_sample_3                       3.79
signal                            ff_hot_sample_4                       3.81
signal                            ff_hot_sample_5                       3.79
signal                            fs_cold_sample_1                      3.45
signal                            fs_cold_sample_2                      3.66
signal                            fs_cold_sample_3                      3.53
signal                            fs_cold_sample_4                      3.45
signal                            fs_cold_sample_5                      3.64
signal                            sf_hot_sample_1                       3.13
signal                            sf_hot_sample_2                       2.99
signal                            sf_hot_sample_3                       3.21
signal                            sf_hot_sample_4                       3.36
signal                            sf_hot_sample_5                       3.39
signal                            ss_cold_sample_1                      2.95
signal                            ss_cold_sample_2                      3.80
signal                            ss_cold_sample_3                      3.91
signal                            ss_cold_sample_4                      3.72
signal                            ss_cold_sample_5                      3.26
signal                            tt_sample_1                           5.37
signal                            tt_sample_2                           5.35
signal                            tt_sample_3                           5.56
signal                            tt_sample_4                           3.35
signal                            tt_sample_5                           3.45
signal (all)                                                           92.99
trim                              ff_hot_sample_1                       4.89
trim                              ff_hot_sample_2                       4.98
trim                              ff_hot_sample_3                       4.94
trim                              ff_hot_sample_4                       4.95
trim                              ff_hot_sample_5                       4.77
trim                              fs_cold_sample_1                      5.29
trim                              fs_cold_sample_2                      5.15
trim                              fs_cold_sample_3                      5.26
trim                              fs_cold_sample_4                      5.34
trim                              fs_cold_sample_5                      5.33
trim                              sf_hot_sample_1                       5.27
trim                              sf_hot_sample_2                       5.00
trim                              sf_hot_sample_3                       4.94
trim                              sf_hot_sample_4                       4.51
trim                              sf_hot_sample_5                       4.46
trim                              ss_cold_sample_1                      5.98
trim                              ss_cold_sample_2                      5.77
trim                              ss_cold_sample_3                      6.05
trim                              ss_cold_sample_4                      6.00
trim                              ss_cold_sample_5                      5.67
trim                              tt_sample_1                           4.85
trim                              tt_sample_2                           4.85
trim                              tt_sample_3                           4.91
trim                              tt_sample_4                           4.86
trim                              tt_sample_5                           5.01
trim (all)                                                            129.02
wordline_driver                   fs_cold_temp_-40_vdd_1.62_vpp_3.6     0.02
wordline_driver                   fs_cold_temp_85_vdd_1.62_vpp_3.6      0.02
wordline_driver                   tt                                    0.03
wordline_driver (all)                                                   0.07
================================= ================================= ========
