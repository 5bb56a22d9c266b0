CPU time of sign-off
====================

Written by tools/cpu_time.py from the .ci/run of commit 0485954 on a clean clone (8 cores, sharing the machine with five runs of the words bench for its first 30 minutes).
The whole of .ci/run took 157.2 minutes of processor time (user and system, from the shell's
`times`) against the budget of 200 CPU-minutes.
Each simulation runs on one thread, so the time from a run's command to its last output bounds its CPU
time; with every core busy a run also waits for memory. These bounds, run by run, add up to 385.6 minutes.

======================================= ================================= ========
Bench                                   Run                               Minutes
======================================= ================================= ========
access                                  ss_cold                               0.27
access (all)                                                                  0.27
control_driver                          ff_hot                                0.01
control_driver                          fs_cold                               0.01
control_driver                          sf_hot                                0.01
control_driver                          ss_cold                               0.01
control_driver                          tt                                    0.01
control_driver (all)                                                          0.05
droop                                   ff_hot                                0.01
droop (all)                                                                   0.01
energy                                  tt                                    0.52
energy (all)                                                                  0.52
fault minimum_access_length             ff_hot                                0.03
fault minimum_access_length (all)                                             0.03
fault minimum_access_length_model       ff_hot                                2.48
fault minimum_access_length_model (all)                                       2.48
fault read_without_restore_model        tt                                    0.96
fault read_without_restore_model (all)                                        0.96
fault storage_diffusion                 ff_hot                                0.03
fault storage_diffusion (all)                                                 0.03
flow                                    tt                                    2.95
flow (all)                                                                    2.95
function                                ff_hot                               37.44
function                                fs_cold                              37.81
function                                sf_hot                               36.75
function                                ss_cold                              37.00
function                                tt                                   37.34
function (all)                                                              186.34
logic                                   tt                                    1.16
logic (all)                                                                   1.16
model                                   ff_hot                                3.07
model                                   fs_cold                               3.19
model                                   sf_hot                                3.07
model                                   ss_cold                               3.06
model                                   tt                                    2.61
model (all)                                                                  15.00
reset                                   tt                                    0.00
reset (all)                                                                   0.00
signal                                  ff_hot_sample_1                       5.29
signal                                  ff_hot_sample_2                       5.23
signal                                  ff_hot_sample_3                       1.45
signal                                  ff_hot_sample_4                       1.29
signal                                  ff_hot_sample_5                       1.23
signal                                  fs_cold_sample_1                      1.28
signal                                  fs_cold_sample_2                      1.23
signal                                  fs_cold_sample_3                      1.46
signal                                  fs_cold_sample_4                      1.38
signal                                  fs_cold_sample_5                      1.41
signal                                  sf_hot_sample_1                       1.31
signal                                  sf_hot_sample_2                       1.29
signal                                  sf_hot_sample_3                       1.15
signal                                  sf_hot_sample_4                       1.10
signal                                  sf_hot_sample_5                       1.14
signal                                  ss_cold_sample_1                      6.35
signal                                  ss_cold_sample_2                      6.68
signal                                  ss_cold_sample_3                      6.70
signal                                  ss_cold_sample_4                      6.81
signal                                  ss_cold_sample_5                      5.45
signal                                  tt_sample_1                          17.03
signal                                  tt_sample_2                          16.68
signal                                  tt_sample_3                          16.86
signal                                  tt_sample_4                           7.06
signal                                  tt_sample_5                           6.77
signal (all)                                                                123.61
trim                                    ff_hot_sample_1                       1.59
trim                                    ff_hot_sample_2                       1.97
trim                                    ff_hot_sample_3                       1.63
trim                                    ff_hot_sample_4                       1.76
trim                                    ff_hot_sample_5                       1.72
trim                                    fs_cold_sample_1                      1.89
trim                                    fs_cold_sample_2                      1.72
trim                                    fs_cold_sample_3                      1.68
trim                                    fs_cold_sample_4                      1.86
trim                                    fs_cold_sample_5                      1.66
trim                                    sf_hot_sample_1                       1.60
trim                                    sf_hot_sample_2                       1.50
trim                                    sf_hot_sample_3                       1.55
trim                                    sf_hot_sample_4                       1.66
trim                                    sf_hot_sample_5                       1.52
trim                                    ss_cold_sample_1                      2.60
trim                                    ss_cold_sample_2                      2.74
trim                                    ss_cold_sample_3                      2.71
trim                                    ss_cold_sample_4                      2.84
trim                                    ss_cold_sample_5                      2.10
trim                                    tt_sample_1                           2.85
trim                                    tt_sample_2                           2.82
trim                                    tt_sample_3                           2.95
trim                                    tt_sample_4                           2.58
trim                                    tt_sample_5                           2.69
trim (all)                                                                   52.20
wordline_driver                         fs_cold_temp_-40_vdd_1.62_vpp_3.6     0.01
wordline_driver                         fs_cold_temp_85_vdd_1.62_vpp_3.6      0.01
wordline_driver                         tt                                    0.01
wordline_driver (all)                                                         0.04
======================================= ================================= ========
