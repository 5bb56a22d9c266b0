CPU time of sign-off
====================

Written by tools/cpu_time.py from the .ci/run of commit 3de92c7 on a clean clone (8 cores, no other work on the machine).
The whole of .ci/run took 165.8 minutes of processor time (user and system, from the shell's
`times`) against the budget of 200 CPU-minutes.
Each simulation runs on one thread, so the time from a run's command to its last output bounds its CPU
time; with every core busy a run also waits for memory. These bounds, run by run, add up to 165.0 minutes.

======================================= ================================= ========
Bench                                   Run                               Minutes
======================================= ================================= ========
access                                  ss_cold                               0.44
access (all)                                                                  0.44
control_driver                          ff_hot                                0.01
control_driver                          fs_cold                               0.01
control_driver                          sf_hot                                0.01
control_driver                          ss_cold                               0.01
control_driver                          tt                                    0.01
control_driver (all)                                                          0.06
droop                                   ff_hot                                0.03
droop (all)                                                                   0.03
energy                                  tt                                    0.92
energy (all)                                                                  0.92
fault minimum_access_length             ff_hot                                0.02
fault minimum_access_length (all)                                             0.02
fault minimum_access_length_model       ff_hot                                2.82
fault minimum_access_length_model (all)                                       2.82
fault read_without_restore_model        tt                                    1.29
fault read_without_restore_model (all)                                        1.29
fault storage_diffusion                 ff_hot                                0.02
fault storage_diffusion (all)                                                 0.02
flow                                    tt                                    3.94
flow (all)                                                                    3.94
function                                ff_hot                                8.78
function                                fs_cold                               8.10
function                                sf_hot                                6.82
function                                ss_cold                               7.41
function                                tt                                    7.91
function (all)                                                               39.03
logic                                   tt                                    1.64
logic (all)                                                                   1.64
model                                   ff_hot                                3.86
model                                   fs_cold                               3.93
model                                   sf_hot                                3.57
model                                   ss_cold                               3.92
model                                   tt                                    3.46
model (all)                                                                  18.74
reset                                   tt                                    0.00
reset (all)                                                                   0.00
signal                                  ff_hot_sample_1                       1.43
signal                                  ff_hot_sample_2                       1.59
signal                                  ff_hot_sample_3                       1.38
signal                                  ff_hot_sample_4                       1.51
signal                                  ff_hot_sample_5                       1.53
signal                                  fs_cold_sample_1                      1.59
signal                                  fs_cold_sample_2                      1.64
signal                                  fs_cold_sample_3                      1.58
signal                                  fs_cold_sample_4                      1.72
signal                                  fs_cold_sample_5                      1.75
signal                                  sf_hot_sample_1                       1.45
signal                                  sf_hot_sample_2                       1.56
signal                                  sf_hot_sample_3                       1.51
signal                                  sf_hot_sample_4                       1.59
signal                                  sf_hot_sample_5                       1.53
signal                                  ss_cold_sample_1                      1.37
signal                                  ss_cold_sample_2                      1.37
signal                                  ss_cold_sample_3                      1.43
signal                                  ss_cold_sample_4                      1.41
signal                                  ss_cold_sample_5                      1.37
signal                                  tt_sample_1                           1.50
signal                                  tt_sample_2                           1.50
signal                                  tt_sample_3                           1.52
signal                                  tt_sample_4                           1.34
signal                                  tt_sample_5                           1.35
signal (all)                                                                 37.52
trim                                    ff_hot_sample_1                       2.53
trim                                    ff_hot_sample_2                       2.35
trim                                    ff_hot_sample_3                       2.36
trim                                    ff_hot_sample_4                       1.99
trim                                    ff_hot_sample_5                       2.09
trim                                    fs_cold_sample_1                      2.22
trim                                    fs_cold_sample_2                      2.19
trim                                    fs_cold_sample_3                      1.99
trim                                    fs_cold_sample_4                      1.94
trim                                    fs_cold_sample_5                      2.16
trim                                    sf_hot_sample_1                       2.14
trim                                    sf_hot_sample_2                       2.41
trim                                    sf_hot_sample_3                       2.40
trim                                    sf_hot_sample_4                       2.51
trim                                    sf_hot_sample_5                       2.78
trim                                    ss_cold_sample_1                      2.73
trim                                    ss_cold_sample_2                      2.67
trim                                    ss_cold_sample_3                      2.45
trim                                    ss_cold_sample_4                      2.75
trim                                    ss_cold_sample_5                      2.75
trim                                    tt_sample_1                           2.25
trim                                    tt_sample_2                           2.28
trim                                    tt_sample_3                           2.14
trim                                    tt_sample_4                           2.33
trim                                    tt_sample_5                           2.13
trim (all)                                                                   58.53
wordline_driver                         fs_cold_temp_-40_vdd_1.62_vpp_3.6     0.01
wordline_driver                         fs_cold_temp_85_vdd_1.62_vpp_3.6      0.01
wordline_driver                         tt                                    0.01
wordline_driver (all)                                                         0.04
======================================= ================================= ========
