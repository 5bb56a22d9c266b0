CPU time of sign-off
====================

Written by tools/cpu_time.py from the .ci/run of this project on a clean clone of commit 9eb04a7 (8 cores, one other simulation at low priority alongside for the first 45 minutes).
Each simulation runs on one thread, so the time from a run's command to its last output is its CPU time.
The whole check took 336.6 CPU-minutes against the budget of 200.

================================= ================================= ========
Bench                             Run                               Minutes
================================= ================================= ========
access                            ss_cold                               0.88
access (all)                                                            0.88
control_driver                    ff_hot                                0.02
control_driver                    fs_cold                               0.02
control_driver                    sf_hot                                0.02
control_driver                    ss_cold                               0.02
control_driver                    tt                                    0.02
control_driver (all)                                                    0.09
droop                             ff_hot                                0.04
droop (all)                                                             0.04
energy                            tt                                    1.56
energy (all)                                                            1.56
fault minimum_access_length       ff_hot                                0.03
fault minimum_access_length (all)                                       0.03
fault storage_diffusion           ff_hot                                0.05
fault storage_diffusion (all)                                           0.05
function                          ff_hot                               19.14
function                          fs_cold                              19.92
function                          sf_hot                               17.37
function                          ss_cold                              18.39
function                          tt                                   19.05
function (all)                                                         93.87
reset                             tt                                    0.01
reset (all)                                                             0.01
signal                            ff_hot_sample_1                       3.53
signal                            ff_hot_sample_2                       3.48
signal                            ff_hot_sample_3                       3.59
signal                            ff_hot_sample_4                       3.56
signal                            ff_hot_sample_5                       3.57
signal                            fs_cold_sample_1                      3.29
signal                            fs_cold_sample_2                      3.24
signal                            fs_cold_sample_3                      3.28
signal                            fs_cold_sample_4                      3.05
signal                            fs_cold_sample_5                      3.46
signal                            sf_hot_sample_1                       2.99
signal                            sf_hot_sample_2                       2.80
signal                            sf_hot_sample_3                       2.89
signal                            sf_hot_sample_4                       3.01
signal                            sf_hot_sample_5                       2.85
signal                            ss_cold_sample_1                      3.15
signal                            ss_cold_sample_2                      2.32
signal                            ss_cold_sample_3                      2.54
signal                            ss_cold_sample_4                      2.62
signal                            ss_cold_sample_5                      3.10
signal                            tt_sample_1                           5.20
signal                            tt_sample_2                           4.72
signal                            tt_sample_3                           4.85
signal                            tt_sample_4                           3.78
signal                            tt_sample_5                           3.71
signal (all)                                                           84.57
trim                              ff_hot_sample_1                       2.57
trim                              ff_hot_sample_2                       6.09
trim                              ff_hot_sample_3                       7.10
trim                              ff_hot_sample_4                       6.01
trim                              ff_hot_sample_5                       6.03
trim                              fs_cold_sample_1                      6.15
trim                              fs_cold_sample_2                      7.00
trim                              fs_cold_sample_3                      6.75
trim                              fs_cold_sample_4                      6.81
trim                              fs_cold_sample_5                      6.84
trim                              sf_hot_sample_1                       6.44
trim                              sf_hot_sample_2                       6.43
trim                              sf_hot_sample_3                       6.19
trim                              sf_hot_sample_4                       6.40
trim                              sf_hot_sample_5                       5.51
trim                              ss_cold_sample_1                      6.70
trim                              ss_cold_sample_2                      9.04
trim                              ss_cold_sample_3                      6.27
trim                              ss_cold_sample_4                      5.98
trim                              ss_cold_sample_5                      7.35
trim                              tt_sample_1                           5.72
trim                              tt_sample_2                           5.66
trim                              tt_sample_3                           5.54
trim                              tt_sample_4                           5.44
trim                              tt_sample_5                           5.42
trim (all)                                                            155.44
wordline_driver                   fs_cold_temp_-40_vdd_1.62_vpp_3.6     0.02
wordline_driver                   fs_cold_temp_85_vdd_1.62_vpp_3.6      0.01
wordline_driver                   tt                                    0.02
wordline_driver (all)                                                   0.05
================================= ================================= ========
