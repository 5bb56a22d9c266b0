CPU time of sign-off
====================

Written by tools/cpu_time.py from the .ci/run of this project on a clean clone of commit 59b5d40 (8 cores, 33.9 minutes of wall time, 173 CPU-minutes of user time in all).
Each simulation runs on one thread, so the time from a run's command to its last output is its CPU time.
The whole check took 179.8 CPU-minutes against the budget of 200.

================================= ================================= ========
Bench                             Run                               Minutes
================================= ================================= ========
access                            ss_cold                               0.71
access (all)                                                            0.71
control_driver                    ff_hot                                0.01
control_driver                    fs_cold                               0.01
control_driver                    sf_hot                                0.01
control_driver                    ss_cold                               0.01
control_driver                    tt                                    0.01
control_driver (all)                                                    0.04
droop                             ff_hot                                0.02
droop (all)                                                             0.02
energy                            tt                                    0.85
energy (all)                                                            0.85
fault minimum_access_length       ff_hot                                0.03
fault minimum_access_length (all)                                       0.03
fault read_without_restore        tt                                   11.92
fault read_without_restore (all)                                       11.92
fault storage_diffusion           ff_hot                                0.03
fault storage_diffusion (all)                                           0.03
function                          ff_hot                               11.52
function                          fs_cold                              11.31
function                          sf_hot                               10.97
function                          ss_cold                              10.22
function                          tt                                   10.55
function (all)                                                         54.58
reset                             tt                                    0.00
reset (all)                                                             0.00
signal                            ff_hot_sample_1                       1.52
signal                            ff_hot_sample_2                       1.39
signal                            ff_hot_sample_3                       2.21
signal                            ff_hot_sample_4                       2.18
signal                            ff_hot_sample_5                       2.17
signal                            fs_cold_sample_1                      1.68
signal                            fs_cold_sample_2                      1.75
signal                            fs_cold_sample_3                      1.68
signal                            fs_cold_sample_4                      1.63
signal                            fs_cold_sample_5                      1.33
signal                            sf_hot_sample_1                       1.23
signal                            sf_hot_sample_2                       1.02
signal                            sf_hot_sample_3                       1.24
signal                            sf_hot_sample_4                       1.33
signal                            sf_hot_sample_5                       1.15
signal                            ss_cold_sample_1                      1.58
signal                            ss_cold_sample_2                      1.56
signal                            ss_cold_sample_3                      1.62
signal                            ss_cold_sample_4                      1.57
signal                            ss_cold_sample_5                      1.44
signal                            tt_sample_1                           1.54
signal                            tt_sample_2                           1.48
signal                            tt_sample_3                           1.40
signal                            tt_sample_4                           1.72
signal                            tt_sample_5                           1.77
signal (all)                                                           39.17
trim                              ff_hot_sample_1                       3.30
trim                              ff_hot_sample_2                       3.22
trim                              ff_hot_sample_3                       1.62
trim                              ff_hot_sample_4                       3.14
trim                              ff_hot_sample_5                       3.56
trim                              fs_cold_sample_1                      3.40
trim                              fs_cold_sample_2                      3.28
trim                              fs_cold_sample_3                      3.90
trim                              fs_cold_sample_4                      3.70
trim                              fs_cold_sample_5                      3.76
trim                              sf_hot_sample_1                       3.57
trim                              sf_hot_sample_2                       3.50
trim                              sf_hot_sample_3                       3.25
trim                              sf_hot_sample_4                       2.15
trim                              sf_hot_sample_5                       3.17
trim                              ss_cold_sample_1                      3.02
trim                              ss_cold_sample_2                      3.05
trim                              ss_cold_sample_3                      1.22
trim                              ss_cold_sample_4                      2.96
trim                              ss_cold_sample_5                      3.08
trim                              tt_sample_1                           2.24
trim                              tt_sample_2                           2.08
trim                              tt_sample_3                           2.00
trim                              tt_sample_4                           2.06
trim                              tt_sample_5                           2.22
trim (all)                                                             72.46
wordline_driver                   fs_cold_temp_-40_vdd_1.62_vpp_3.6     0.01
wordline_driver                   fs_cold_temp_85_vdd_1.62_vpp_3.6      0.01
wordline_driver                   tt                                    0.01
wordline_driver (all)                                                   0.03
================================= ================================= ========
