CPU time of sign-off
====================

Written by tools/cpu_time.py from the .ci/run of commit 1a3279f on a clean clone (8 cores, no other work on the machine).
The whole of .ci/run took 157.5 minutes of processor time (user and system, from the shell's
`times`) against the budget of 200 CPU-minutes.
Each simulation runs on one thread, so the time from a run's command to its last output bounds its CPU
time; with every core busy a run also waits for memory. These bounds, run by run, add up to 156.4 minutes.

======================================= ================================= ========
Bench                                   Run                               Minutes
======================================= ================================= ========
access                                  ss_cold                               0.33
access (all)                                                                  0.33
control_driver                          ff_hot                                0.01
control_driver                          fs_cold                               0.01
control_driver                          sf_hot                                0.01
control_driver                          ss_cold                               0.01
control_driver                          tt                                    0.01
control_driver (all)                                                          0.05
droop                                   ff_hot                                0.02
droop (all)                                                                   0.02
energy                                  tt                                    0.68
energy (all)                                                                  0.68
fault minimum_access_length             ff_hot                                0.03
fault minimum_access_length (all)                                             0.03
fault minimum_access_length_model       ff_hot                                3.28
fault minimum_access_length_model (all)                                       3.28
fault read_without_restore_model        tt                                    1.48
fault read_without_restore_model (all)                                        1.48
fault storage_diffusion                 ff_hot                                0.02
fault storage_diffusion (all)                                                 0.02
flow                                    tt                                    2.92
flow (all)                                                                    2.92
function                                ff_hot                                8.57
function                                fs_cold                               8.84
function                                sf_hot                                7.93
function                                ss_cold                               8.11
function                                tt                                    8.28
function (all)                                                               41.74
logic                                   tt                                    1.16
logic (all)                                                                   1.16
model                                   ff_hot                                2.72
model                                   fs_cold                               2.74
model                                   sf_hot                                2.65
model                                   ss_cold                               2.71
model                                   tt                                    2.39
model (all)                                                                  13.22
reset                                   tt                                    0.00
reset (all)                                                                   0.00
signal                                  ff_hot_sample_1                       1.82
signal                                  ff_hot_sample_2                       1.89
signal                                  ff_hot_sample_3                       1.84
signal                                  ff_hot_sample_4                       1.85
signal                                  ff_hot_sample_5                       1.77
signal                                  fs_cold_sample_1                      1.48
signal                                  fs_cold_sample_2                      1.39
signal                                  fs_cold_sample_3                      1.28
signal                                  fs_cold_sample_4                      1.41
signal                                  fs_cold_sample_5                      1.60
signal                                  sf_hot_sample_1                       1.28
signal                                  sf_hot_sample_2                       1.42
signal                                  sf_hot_sample_3                       1.35
signal                                  sf_hot_sample_4                       1.47
signal                                  sf_hot_sample_5                       1.47
signal                                  ss_cold_sample_1                      1.24
signal                                  ss_cold_sample_2                      1.36
signal                                  ss_cold_sample_3                      1.38
signal                                  ss_cold_sample_4                      1.40
signal                                  ss_cold_sample_5                      1.54
signal                                  tt_sample_1                           1.40
signal                                  tt_sample_2                           1.32
signal                                  tt_sample_3                           1.62
signal                                  tt_sample_4                           1.47
signal                                  tt_sample_5                           1.58
signal (all)                                                                 37.63
trim                                    ff_hot_sample_1                       2.10
trim                                    ff_hot_sample_2                       2.10
trim                                    ff_hot_sample_3                       2.21
trim                                    ff_hot_sample_4                       2.03
trim                                    ff_hot_sample_5                       2.01
trim                                    fs_cold_sample_1                      2.24
trim                                    fs_cold_sample_2                      2.11
trim                                    fs_cold_sample_3                      1.92
trim                                    fs_cold_sample_4                      2.02
trim                                    fs_cold_sample_5                      2.23
trim                                    sf_hot_sample_1                       2.04
trim                                    sf_hot_sample_2                       2.00
trim                                    sf_hot_sample_3                       1.85
trim                                    sf_hot_sample_4                       2.06
trim                                    sf_hot_sample_5                       2.20
trim                                    ss_cold_sample_1                      2.52
trim                                    ss_cold_sample_2                      2.37
trim                                    ss_cold_sample_3                      2.13
trim                                    ss_cold_sample_4                      2.54
trim                                    ss_cold_sample_5                      2.34
trim                                    tt_sample_1                           2.10
trim                                    tt_sample_2                           2.23
trim                                    tt_sample_3                           2.16
trim                                    tt_sample_4                           2.15
trim                                    tt_sample_5                           2.20
trim (all)                                                                   53.85
wordline_driver                         fs_cold_temp_-40_vdd_1.62_vpp_3.6     0.01
wordline_driver                         fs_cold_temp_85_vdd_1.62_vpp_3.6      0.01
wordline_driver                         tt                                    0.01
wordline_driver (all)                                                         0.03
======================================= ================================= ========
