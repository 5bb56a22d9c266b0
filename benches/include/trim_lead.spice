* the trim cycle of trim_rest.spice run twice, 80 ns apart: a lead cycle whose amplifiers all decide
* on the lead step, closed as the sequencer closes a trim cycle (SAE off in step 14, PRE, EQ and ISO
* on in step 15), then the measured cycle and its probe slots, so that every probe starts from the
* state that a previous decision leaves
v_gen_wave gen_wave 0 pwl(0 0 10n 0 10.1n 1 15n 1 15.1n 0 90n 0 90.1n 1 95n 1 95.1n 0)
v_rw_wave rw_wave 0 pwl(0 0 10n 0 10.1n 1 25n 1 25.1n 0 45n 0 45.1n 1 70n 1 70.1n 0
+ 90n 0 90.1n 1 105n 1 105.1n 0 125n 0 125.1n 1 150n 1 150.1n 0)
v_gw_wave gw_wave 0 pwl(0 0 10n 0 10.1n 1 25n 1 25.1n 0 90n 0 90.1n 1 105n 1 105.1n 0)
v_ref_wave ref_wave 0 pwl(0 0 20n 0 20.1n 1 60n 1 60.1n 0 100n 0 100.1n 1 140n 1 140.1n 0)
v_swt_wave swt_wave 0 pwl(0 0 30n 0 30.1n 1 40n 1 40.1n 0 110n 0 110.1n 1 120n 1 120.1n 0)
v_iso_wave iso_wave 0 pwl(0 1 5n 1 5.1n 0 30n 0 30.1n 1 60n 1 60.1n 0
+ 80n 0 80.1n 1 85n 1 85.1n 0 110n 0 110.1n 1 140n 1 140.1n 0)
v_pre_wave pre_wave 0 pwl(0 1 5n 1 5.1n 0 30n 0 30.1n 1 35n 1 35.1n 0
+ 80n 0 80.1n 1 85n 1 85.1n 0 110n 0 110.1n 1 115n 1 115.1n 0)
v_eq_wave eq_wave 0 pwl(0 1 5n 1 5.1n 0 30n 0 30.1n 1 55n 1 55.1n 0
+ 80n 0 80.1n 1 85n 1 85.1n 0 110n 0 110.1n 1 135n 1 135.1n 0)
* the lead cycle's firing and step, then the slots' waves repeated from the measured cycle on
v_sae_wave sae_wave 0 pwl(0 0 65n 0 65.1n 1 75n 1 75.1n 0 145n 0 145.1n 1 155n 1 155.1n 0 161.5n 0) r=145n
v_step_gate step_gate 0 pwl(0 0 61.5n 0 61.6n 1 76n 1 76.1n 0 141.5n 0 141.6n 1 156n 1 156.1n 0 158n 0) r=141.5n
v_restore restore 0 pulse(0 1 155.9n 0.1n 0.1n 1.8n 16.5n)

* the lead step on every amplifier, of the gain that tools/trim.tcl sets in volts; it adds to the
* first probe's amplitude, which is far smaller
v_lead_gate lead_gate 0 pwl(0 0 61.5n 0 61.6n 1 76n 1 76.1n 0)
e_lead_base lead_base 0 lead_gate 0 0
