* the trim cycle of trim_rest.spice run twice, 90 ns apart: a lead cycle whose amplifiers all decide
* on the lead step, closed as the sequencer closes a trim cycle (SAE off in step 16, PRE, EQ and ISO
* on in step 17), then the measured cycle and its probe slots, so that every probe starts from the
* state that a previous decision leaves
v_gen_wave gen_wave 0 pwl(0 0 10n 0 10.1n 1 20n 1 20.1n 0 100n 0 100.1n 1 110n 1 110.1n 0)
v_rw_wave rw_wave 0 pwl(0 0 10n 0 10.1n 1 35n 1 35.1n 0 55n 0 55.1n 1 80n 1 80.1n 0
+ 100n 0 100.1n 1 125n 1 125.1n 0 145n 0 145.1n 1 170n 1 170.1n 0)
v_gw_wave gw_wave 0 pwl(0 0 10n 0 10.1n 1 35n 1 35.1n 0 100n 0 100.1n 1 125n 1 125.1n 0)
v_ref_wave ref_wave 0 pwl(0 0 25n 0 25.1n 1 70n 1 70.1n 0 115n 0 115.1n 1 160n 1 160.1n 0)
v_swt_wave swt_wave 0 pwl(0 0 40n 0 40.1n 1 50n 1 50.1n 0 130n 0 130.1n 1 140n 1 140.1n 0)
v_iso_wave iso_wave 0 pwl(0 1 5n 1 5.1n 0 40n 0 40.1n 1 70n 1 70.1n 0
+ 90n 0 90.1n 1 95n 1 95.1n 0 130n 0 130.1n 1 160n 1 160.1n 0)
v_pre_wave pre_wave 0 pwl(0 1 5n 1 5.1n 0 40n 0 40.1n 1 50n 1 50.1n 0
+ 90n 0 90.1n 1 95n 1 95.1n 0 130n 0 130.1n 1 140n 1 140.1n 0)
v_eq_wave eq_wave 0 pwl(0 1 5n 1 5.1n 0 40n 0 40.1n 1 50n 1 50.1n 0
+ 90n 0 90.1n 1 95n 1 95.1n 0 130n 0 130.1n 1 140n 1 140.1n 0)
* the lead cycle's firing and step, then the slots' waves repeated from the measured cycle on
v_sae_wave sae_wave 0 pwl(0 0 75n 0 75.1n 1 85n 1 85.1n 0 165n 0 165.1n 1 175n 1 175.1n 0 181.5n 0) r=165n
v_step_gate step_gate 0 pwl(0 0 71.5n 0 71.6n 1 86n 1 86.1n 0 161.5n 0 161.6n 1 176n 1 176.1n 0 178n 0) r=161.5n
v_restore restore 0 pulse(0 1 175.9n 0.1n 0.1n 1.8n 16.5n)

* the lead step on every amplifier, of the gain that tools/trim.tcl sets in volts; it adds to the
* first probe's amplitude, which is far smaller
v_lead_gate lead_gate 0 pwl(0 0 71.5n 0 71.6n 1 86n 1 86.1n 0)
e_lead_base lead_base 0 lead_gate 0 0
