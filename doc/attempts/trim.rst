Trim range of section L
=======================

Each amplifier must be trimmable over its untrimmed offset with margin, in every section, while the trimmed residual at tt stays within 4 mV.
The tail-finger trim acts on the NMOS pair, whose overdrive at section L's input level (about 0.72 V at tt) is half of that at R's, so L's step is 2.1 to 2.5 mV and its range about 16 mV, against untrimmed offsets up to 28 mV at tt and 34 mV over all corners (CI run of the previous design, five samples).
The figures below are from the ``trim`` bench at tt over its five fixed-seed samples, schematic, each on a scratch copy of the design named.

Attempt 1: PMOS fingers beside a shared enable
----------------------------------------------

The PMOS pair's sources were split, each with a 1/0.15 um enable, and a mirrored set of PMOS fingers (0.42/2 um units) on the same code was added, so that the trim also acts on the pair that decides at L's level.
The step became 2.4 to 2.8 mV in L, 4.6 to 5.4 mV in C and 4.7 to 6.1 mV in R, and the residual 2.1 to 2.5 mV: a finger that narrow moves a strong enable's source too little.

Attempt 2: narrower enables, shorter fingers
--------------------------------------------

With 0.5/0.15 um enables and 0.42/0.5 um PMOS fingers the step was flat, 4.6 to 5.0 mV in L, 4.2 to 5.2 mV in C and 5.0 to 5.5 mV in R (0.42/0.8 um NMOS fingers), and the residual 2.3 to 2.8 mV in four samples; the fifth stopped on a bisection window that missed, which the widened search now measures.
Written with one device per finger weight (the layout draws unit fingers), the same design drew other mismatch: one amplifier (R_M, sample 1) had 35.6 mV untrimmed and kept 5.5 mV at code -7, so the row was missed.
Larger enables (1/0.3 um) gave 4.9 mV for the same amplifier, and 0.42/0.25 um PMOS fingers 7.1 mV with steps of 3.4 to 5.6 mV: at the ends of the range the step shrinks, because the magnitude switches, not the fingers, set the current.

Attempt 3: the design as it stands
----------------------------------

The amplifier keeps its NMOS-only trim, whose residual at tt meets the row (``offset_trimmed``), with L's range short of the largest untrimmed offsets.
A trim that reaches 40 mV in every section with steps of at most 7 mV needs the PMOS set of attempt 2 with magnitude switches sized for the full code, and then a new drawn amplifier; the compact layout drawn for attempt 2 (21.7 by 41.1 um, 5.1 fF on each input) is not committed, because it no longer matches the schematic.

Attempt 4: a stiffer SAE edge and longer fingers
------------------------------------------------

SAE was put on four drivers a section, against three, so that one amplifier's decision no longer moves with its neighbours' codes (design notes, "Amplifiers that shift each other's trim through SAE").
The faster edge shortened section L's step to about 2.0 mV with the 0.42/0.8 um fingers, and tt sample 1's L_T (-14.6 mV untrimmed) kept -4.4 mV at code +7.
The finger length was then swept on scratch copies (``trim`` bench, tt, samples 1 and 2, schematic): 0.42/0.6 um gave 1.50 to 1.66 mV in L and a worst residual of 6.25 mV; 0.42/1.0 um 1.97 to 2.17 mV in L, 3.50 to 3.76 mV in R and 2.72 mV; 0.42/1.2 um 2.22 to 2.50 mV in L but 2.47 to 3.46 mV in R, with R_B of sample 2 at the end of its range.
The design keeps 0.42/1.0 um. L's range, 7 steps of about 2 mV, still falls short of the largest untrimmed offsets; at ss_cold the same two samples left 10.9 mV at 1.62 V and -40 C with the codes found at 1.8 V and 27 C (``trim`` bench, ss_cold, samples 1 and 2).
These figures were taken at the simulator's default tolerance of 1e-3, before the trim deck moved to 1e-4 (design notes, "Trim decisions that moved with the simulator's tolerance"); at 1e-4 the same two samples of the 0.42/1.0 um design gave steps of 1.83 to 2.23 mV in L, 3.33 to 3.34 mV in C and 3.65 to 3.67 mV in R, and a worst residual of 2.92 mV (``trim`` bench, tt, samples 1 and 2, schematic).

Attempt 5: wider fingers, on converged figures
----------------------------------------------

With the trim deck at 1e-4, the CI run of commit f166f50 measured tt sample 5's L_B at 17.65 mV untrimmed, kept 6.92 mV of it at code -7 and missed the residual row, which the earlier runs at 1e-3 had shown met (``trim`` bench, tt, five samples, schematic).
Wider fingers were tried on scratch copies (``trim`` bench, tt, five samples, schematic): 0.55/1.0 um gave 2.1 to 2.5 mV in L and left sample 5's L_B at 4.25 mV; 0.64/1.0 um gave 2.3 to 2.7 mV in L, 4.3 to 4.8 mV in C and 4.5 to 5.3 mV in R, and a worst residual of 2.79 mV over the five samples, L_B of sample 5 ending at 2.40 mV.
The design takes 0.64/1.0 um fingers. L's range, 7 steps of 2.3 to 2.7 mV, covers the largest untrimmed offset of the five samples at tt; over all corners, where the search still runs at 1.8 V and 27 C, it remains the first limit of the trim.
