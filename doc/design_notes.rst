Design notes
============

Each entry is a failure met during design, with its cause and the fix.

Cell leakage budget read in the wrong unit
------------------------------------------

The leakage budget of the cell was first carried as 50 fA for 100 mV in 50 us on 25.1 fF.
The charge is 2.51 fC, so the current is 50 pA.
The droop bench at ff_hot measures 9.6 pA of junction leakage and 19.6 pA through the channel (``droop`` bench, ff_hot, schematic), which meets the 50 us row with a 0.7 um access device.
The bench now prints both parts in pA, from the fall of floating storage nodes rather than from an operating point.

Top-level clip at fs_cold
-------------------------

The clip budget of 0.2 V is not met by any length of the access device (see the access device sweep).
At 0.7 um the level written at fs_cold is 408 mV below VDD.
Its cost falls on the level 3 signal against the 5VDD/6 reference in section R, which the signal bench measures at fs_cold.

Word line fall too slow
-----------------------

The first level shifter had long PMOS loads (l = 1 um) and pull-downs of w = 4 um.
The word line took 1.61 ns to fall at tt and 1.77 ns at ss_cold with a full data row, close to the 2 ns target, because the weak loads charged the output inverter's gate slowly.
The loads were shortened to 0.5 um and the pull-downs widened to 5 um, and the fall is now 1.04 to 1.30 ns at every corner (``wordline_driver`` bench, schematic).
