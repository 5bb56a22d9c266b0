* trim cycle controls, in steps of 5 ns from 5 ns: GEN 1 to 2, rows 1 to 5, REF0 and REF1 4 to 12,
* SWT0 and SWT1 7 to 8, ISO 7 to 12, PRE and EQ 7 to 8, RW0 and RW1 again 10 to 14, SAE 14 to 15;
* one-volt waves are scaled to the supply, so that a changed VDD needs no new waves.
* Probe slots: after the cycle's own SAE the bench fires SAE again every 16.5 ns; before each
* firing, the restore wave (1.8 ns) holds every node on the amplifiers' side of Isolate at its
* value 1.4 ns after Isolate, through elements that tools/trim.tcl adds, so that one cycle
* serves several probes
v_gen_wave gen_wave 0 pwl(0 0 10n 0 10.1n 1 20n 1 20.1n 0)
v_rw_wave rw_wave 0 pwl(0 0 10n 0 10.1n 1 35n 1 35.1n 0 55n 0 55.1n 1 80n 1 80.1n 0)
v_gw_wave gw_wave 0 pwl(0 0 10n 0 10.1n 1 35n 1 35.1n 0)
v_ref_wave ref_wave 0 pwl(0 0 25n 0 25.1n 1 70n 1 70.1n 0)
v_swt_wave swt_wave 0 pwl(0 0 40n 0 40.1n 1 50n 1 50.1n 0)
v_iso_wave iso_wave 0 pwl(0 1 5n 1 5.1n 0 40n 0 40.1n 1 70n 1 70.1n 0)
v_pre_wave pre_wave 0 pwl(0 1 5n 1 5.1n 0 40n 0 40.1n 1 50n 1 50.1n 0)
v_eq_wave eq_wave 0 pwl(0 1 5n 1 5.1n 0 40n 0 40.1n 1 50n 1 50.1n 0)
v_sae_wave sae_wave 0 pulse(0 1 75n 0.1n 0.1n 9.9n 16.5n)

* the probes' step and restore, and no lead step
v_step_gate step_gate 0 pulse(0 1 71.5n 0.1n 0.1n 14.4n 16.5n)
v_restore restore 0 pulse(0 1 85.9n 0.1n 0.1n 1.8n 16.5n)
v_lead_base lead_base 0 0
