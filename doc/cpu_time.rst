CPU time of sign-off
====================

Written by tools/cpu_time.py from the first .ci/run of this project on a clean clone (commit 4f6cd2c, 8 cores, 31.5 minutes of wall time, 166 CPU-minutes of user time in all).
Each simulation runs on one thread, so the time from a run's command to its last output is its CPU time.
The whole check took 175.4 CPU-minutes against the budget of 200.

================================ ================================= ========
Bench                            Run                               Minutes
================================ ================================= ========
access                           ss_cold                               0.63
access (all)                                                           0.63
control_driver                   ff_hot                                0.01
control_driver                   fs_cold                               0.01
control_driver                   sf_hot                                0.01
control_driver                   ss_cold                               0.01
control_driver                   tt                                    0.01
control_driver (all)                                                   0.06
droop                            ff_hot                                0.03
droop (all)                                                            0.03
energy                           tt                                    0.92
energy (all)                                                           0.92
fault read_without_restore       tt                                    9.93
fault read_without_restore (all)                                       9.93
fault storage_diffusion          ff_hot                                0.02
fault storage_diffusion (all)                                          0.02
function                         ff_hot                               11.05
function                         fs_cold                              10.98
function                         sf_hot                               10.23
function                         ss_cold                              10.35
function                         tt                                   10.21
function (all)                                                        52.82
reset                            tt                                    0.00
reset (all)                                                            0.00
signal                           ff_hot_sample_1                       1.38
signal                           ff_hot_sample_2                       1.34
signal                           ff_hot_sample_3                       1.55
signal                           ff_hot_sample_4                       1.90
signal                           ff_hot_sample_5                       1.56
signal                           fs_cold_sample_1                      1.65
signal                           fs_cold_sample_2                      1.69
signal                           fs_cold_sample_3                      1.58
signal                           fs_cold_sample_4                      1.34
signal                           fs_cold_sample_5                      1.45
signal                           sf_hot_sample_1                       1.25
signal                           sf_hot_sample_2                       1.29
signal                           sf_hot_sample_3                       1.37
signal                           sf_hot_sample_4                       1.23
signal                           sf_hot_sample_5                       1.36
signal                           ss_cold_sample_1                      1.40
signal                           ss_cold_sample_2                      1.36
signal                           ss_cold_sample_3                      1.38
signal                           ss_cold_sample_4                      1.37
signal                           ss_cold_sample_5                      1.12
signal                           tt_sample_1                           1.93
signal                           tt_sample_2                           2.11
signal                           tt_sample_3                           2.02
signal                           tt_sample_4                           1.86
signal                           tt_sample_5                           1.63
signal (all)                                                          38.13
trim                             ff_hot_sample_1                       3.08
trim                             ff_hot_sample_2                       3.33
trim                             ff_hot_sample_3                       1.34
trim                             ff_hot_sample_4                       3.15
trim                             ff_hot_sample_5                       3.00
trim                             fs_cold_sample_1                      3.17
trim                             fs_cold_sample_2                      3.35
trim                             fs_cold_sample_3                      3.14
trim                             fs_cold_sample_4                      3.67
trim                             fs_cold_sample_5                      3.58
trim                             sf_hot_sample_1                       3.49
trim                             sf_hot_sample_2                       3.43
trim                             sf_hot_sample_3                       3.41
trim                             sf_hot_sample_4                       2.19
trim                             sf_hot_sample_5                       2.88
trim                             ss_cold_sample_1                      3.17
trim                             ss_cold_sample_2                      3.15
trim                             ss_cold_sample_3                      1.54
trim                             ss_cold_sample_4                      3.10
trim                             ss_cold_sample_5                      2.95
trim                             tt_sample_1                           2.60
trim                             tt_sample_2                           2.29
trim                             tt_sample_3                           2.76
trim                             tt_sample_4                           2.49
trim                             tt_sample_5                           2.57
trim (all)                                                            72.84
wordline_driver                  fs_cold_temp_-40_vdd_1.62_vpp_3.6     0.01
wordline_driver                  fs_cold_temp_85_vdd_1.62_vpp_3.6      0.01
wordline_driver                  tt                                    0.01
wordline_driver (all)                                                  0.03
================================ ================================= ========
