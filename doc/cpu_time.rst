CPU time of sign-off
====================

Written by tools/cpu_time.py from the .ci/run of commit 22b5f3a on a clean clone (8 cores, no other work on the machine).
The whole of .ci/run took 91.8 minutes of processor time (user and system, from the shell's
`times`) against the budget of 200 CPU-minutes.
Each simulation runs on one thread, so the time from a run's command to its last output bounds its CPU
time; with every core busy a run also waits for memory. These bounds, run by run, add up to 91.0 minutes.

======================================= ================================= ========
Bench                                   Run                               Minutes
======================================= ================================= ========
access                                  ss_cold                               0.21
access (all)                                                                  0.21
control_driver                          ff_hot                                0.01
control_driver                          fs_cold                               0.01
control_driver                          sf_hot                                0.01
control_driver                          ss_cold                               0.01
control_driver                          tt                                    0.01
control_driver (all)                                                          0.04
droop                                   ff_hot                                0.02
droop (all)                                                                   0.02
energy                                  tt                                    0.42
energy (all)                                                                  0.42
fault minimum_access_length             ff_hot                                0.02
fault minimum_access_length (all)                                             0.02
fault minimum_access_length_model       ff_hot                                1.86
fault minimum_access_length_model (all)                                       1.86
fault read_without_restore_model        tt                                    0.93
fault read_without_restore_model (all)                                        0.93
fault storage_diffusion                 ff_hot                                0.02
fault storage_diffusion (all)                                                 0.02
flow                                    tt                                    2.60
flow (all)                                                                    2.60
function                                ff_hot                                4.39
function                                fs_cold                               4.11
function                                sf_hot                                4.18
function                                ss_cold                               4.09
function                                tt                                    4.02
function (all)                                                               20.79
logic                                   tt                                    0.99
logic (all)                                                                   0.99
model                                   ff_hot                                1.93
model                                   fs_cold                               2.03
model                                   sf_hot                                1.74
model                                   ss_cold                               1.89
model                                   tt                                    1.87
model (all)                                                                   9.45
reset                                   tt                                    0.00
reset (all)                                                                   0.00
signal                                  ff_hot_sample_1                       0.65
signal                                  ff_hot_sample_2                       0.81
signal                                  ff_hot_sample_3                       0.89
signal                                  ff_hot_sample_4                       0.73
signal                                  ff_hot_sample_5                       0.85
signal                                  fs_cold_sample_1                      0.79
signal                                  fs_cold_sample_2                      0.81
signal                                  fs_cold_sample_3                      0.74
signal                                  fs_cold_sample_4                      0.72
signal                                  fs_cold_sample_5                      0.79
signal                                  sf_hot_sample_1                       0.62
signal                                  sf_hot_sample_2                       0.77
signal                                  sf_hot_sample_3                       0.76
signal                                  sf_hot_sample_4                       0.86
signal                                  sf_hot_sample_5                       0.79
signal                                  ss_cold_sample_1                      0.72
signal                                  ss_cold_sample_2                      0.69
signal                                  ss_cold_sample_3                      0.65
signal                                  ss_cold_sample_4                      0.65
signal                                  ss_cold_sample_5                      0.63
signal                                  tt_sample_1                           0.82
signal                                  tt_sample_2                           0.79
signal                                  tt_sample_3                           1.04
signal                                  tt_sample_4                           0.72
signal                                  tt_sample_5                           0.89
signal (all)                                                                 19.16
trim                                    ff_hot_sample_1                       1.15
trim                                    ff_hot_sample_2                       1.10
trim                                    ff_hot_sample_3                       1.20
trim                                    ff_hot_sample_4                       1.21
trim                                    ff_hot_sample_5                       1.13
trim                                    fs_cold_sample_1                      1.15
trim                                    fs_cold_sample_2                      1.09
trim                                    fs_cold_sample_3                      1.14
trim                                    fs_cold_sample_4                      1.19
trim                                    fs_cold_sample_5                      1.10
trim                                    sf_hot_sample_1                       0.98
trim                                    sf_hot_sample_2                       1.02
trim                                    sf_hot_sample_3                       1.08
trim                                    sf_hot_sample_4                       1.08
trim                                    sf_hot_sample_5                       1.16
trim                                    ss_cold_sample_1                      1.31
trim                                    ss_cold_sample_2                      1.24
trim                                    ss_cold_sample_3                      1.10
trim                                    ss_cold_sample_4                      1.21
trim                                    ss_cold_sample_5                      1.32
trim                                    tt_sample_1                           2.15
trim                                    tt_sample_2                           2.45
trim                                    tt_sample_3                           2.43
trim                                    tt_sample_4                           2.20
trim                                    tt_sample_5                           2.29
trim (all)                                                                   34.49
wordline_driver                         fs_cold_temp_-40_vdd_1.62_vpp_3.6     0.01
wordline_driver                         fs_cold_temp_85_vdd_1.62_vpp_3.6      0.01
wordline_driver                         tt                                    0.01
wordline_driver (all)                                                         0.03
======================================= ================================= ========
