* supplies through their source impedances; the trim script alters the sources' values
v_vdd vdd_src 0 1.8
rvdd vdd_src VDD 0.5
cvdd VDD 0 200p
v_vpp vpp_src 0 3.3
rvpp vpp_src VPP 5
cvpp VPP 0 20p
v_vblp vblp_src 0 0.9
rvblp vblp_src VBLP 20
cvblp VBLP 0 10p
vss VSS 0 0

* the cycle's waves come from trim_rest.spice or trim_lead.spice
b_GEN GEN_src 0 v=v(gen_wave)*v(vdd_src)
r_GEN GEN_src GEN 100
b_REF0 REF0_src 0 v=v(ref_wave)*v(vdd_src)
r_REF0 REF0_src REF0 100
b_REF1 REF1_src 0 v=v(ref_wave)*v(vdd_src)
r_REF1 REF1_src REF1 100
b_SWT0 SWT0_src 0 v=v(swt_wave)*v(vdd_src)
r_SWT0 SWT0_src SWT0 100
b_SWT1 SWT1_src 0 v=v(swt_wave)*v(vdd_src)
r_SWT1 SWT1_src SWT1 100
b_ISO ISO_src 0 v=v(iso_wave)*v(vdd_src)
r_ISO ISO_src ISO 100
b_PRE PRE_src 0 v=v(pre_wave)*v(vdd_src)
r_PRE PRE_src PRE 100
b_EQ EQ_src 0 v=v(eq_wave)*v(vdd_src)
r_EQ EQ_src EQ 100
b_SAE SAE_src 0 v=v(sae_wave)*v(vdd_src)
r_SAE SAE_src SAE 100
b_L_RW0 L_RW0_src 0 v=v(rw_wave)*v(vdd_src)
r_L_RW0 L_RW0_src L_RW0 100
b_L_GW0 L_GW0_src 0 v=v(gw_wave)*v(vdd_src)
r_L_GW0 L_GW0_src L_GW0 100
b_L_RW1 L_RW1_src 0 v=v(rw_wave)*v(vdd_src)
r_L_RW1 L_RW1_src L_RW1 100
b_L_GW1 L_GW1_src 0 v=v(gw_wave)*v(vdd_src)
r_L_GW1 L_GW1_src L_GW1 100
b_C_RW0 C_RW0_src 0 v=v(rw_wave)*v(vdd_src)
r_C_RW0 C_RW0_src C_RW0 100
b_C_GW0 C_GW0_src 0 v=v(gw_wave)*v(vdd_src)
r_C_GW0 C_GW0_src C_GW0 100
b_C_RW1 C_RW1_src 0 v=v(rw_wave)*v(vdd_src)
r_C_RW1 C_RW1_src C_RW1 100
b_C_GW1 C_GW1_src 0 v=v(gw_wave)*v(vdd_src)
r_C_GW1 C_GW1_src C_GW1 100
b_R_RW0 R_RW0_src 0 v=v(rw_wave)*v(vdd_src)
r_R_RW0 R_RW0_src R_RW0 100
b_R_GW0 R_GW0_src 0 v=v(gw_wave)*v(vdd_src)
r_R_GW0 R_GW0_src R_GW0 100
b_R_RW1 R_RW1_src 0 v=v(rw_wave)*v(vdd_src)
r_R_RW1 R_RW1_src R_RW1 100
b_R_GW1 R_GW1_src 0 v=v(gw_wave)*v(vdd_src)
r_R_GW1 R_GW1_src R_GW1 100

* idle inputs
r_WE WE VSS 100
r_L_WL0 L_WL0 VSS 100
r_L_WL1 L_WL1 VSS 100
r_L_WL2 L_WL2 VSS 100
r_L_WL3 L_WL3 VSS 100
r_C_WL0 C_WL0 VSS 100
r_C_WL1 C_WL1 VSS 100
r_C_WL2 C_WL2 VSS 100
r_C_WL3 C_WL3 VSS 100
r_R_WL0 R_WL0 VSS 100
r_R_WL1 R_WL1 VSS 100
r_R_WL2 R_WL2 VSS 100
r_R_WL3 R_WL3 VSS 100
r_D_L_T D_L_T VSS 100
r_D_L_M D_L_M VSS 100
r_D_L_B D_L_B VSS 100
r_D_C_T D_C_T VSS 100
r_D_C_M D_C_M VSS 100
r_D_C_B D_C_B VSS 100
r_D_R_T D_R_T VSS 100
r_D_R_M D_R_M VSS 100
r_D_R_B D_R_B VSS 100

* trim pins, static levels through the register's output resistance
v_TRIM_L_T3 TRIM_L_T3_src 0 0
r_TRIM_L_T3 TRIM_L_T3_src TRIM_L_T3 1k
v_TRIM_L_T2 TRIM_L_T2_src 0 0
r_TRIM_L_T2 TRIM_L_T2_src TRIM_L_T2 1k
v_TRIM_L_T1 TRIM_L_T1_src 0 0
r_TRIM_L_T1 TRIM_L_T1_src TRIM_L_T1 1k
v_TRIM_L_T0 TRIM_L_T0_src 0 0
r_TRIM_L_T0 TRIM_L_T0_src TRIM_L_T0 1k
v_TRIM_L_M3 TRIM_L_M3_src 0 0
r_TRIM_L_M3 TRIM_L_M3_src TRIM_L_M3 1k
v_TRIM_L_M2 TRIM_L_M2_src 0 0
r_TRIM_L_M2 TRIM_L_M2_src TRIM_L_M2 1k
v_TRIM_L_M1 TRIM_L_M1_src 0 0
r_TRIM_L_M1 TRIM_L_M1_src TRIM_L_M1 1k
v_TRIM_L_M0 TRIM_L_M0_src 0 0
r_TRIM_L_M0 TRIM_L_M0_src TRIM_L_M0 1k
v_TRIM_L_B3 TRIM_L_B3_src 0 0
r_TRIM_L_B3 TRIM_L_B3_src TRIM_L_B3 1k
v_TRIM_L_B2 TRIM_L_B2_src 0 0
r_TRIM_L_B2 TRIM_L_B2_src TRIM_L_B2 1k
v_TRIM_L_B1 TRIM_L_B1_src 0 0
r_TRIM_L_B1 TRIM_L_B1_src TRIM_L_B1 1k
v_TRIM_L_B0 TRIM_L_B0_src 0 0
r_TRIM_L_B0 TRIM_L_B0_src TRIM_L_B0 1k
v_TRIM_C_T3 TRIM_C_T3_src 0 0
r_TRIM_C_T3 TRIM_C_T3_src TRIM_C_T3 1k
v_TRIM_C_T2 TRIM_C_T2_src 0 0
r_TRIM_C_T2 TRIM_C_T2_src TRIM_C_T2 1k
v_TRIM_C_T1 TRIM_C_T1_src 0 0
r_TRIM_C_T1 TRIM_C_T1_src TRIM_C_T1 1k
v_TRIM_C_T0 TRIM_C_T0_src 0 0
r_TRIM_C_T0 TRIM_C_T0_src TRIM_C_T0 1k
v_TRIM_C_M3 TRIM_C_M3_src 0 0
r_TRIM_C_M3 TRIM_C_M3_src TRIM_C_M3 1k
v_TRIM_C_M2 TRIM_C_M2_src 0 0
r_TRIM_C_M2 TRIM_C_M2_src TRIM_C_M2 1k
v_TRIM_C_M1 TRIM_C_M1_src 0 0
r_TRIM_C_M1 TRIM_C_M1_src TRIM_C_M1 1k
v_TRIM_C_M0 TRIM_C_M0_src 0 0
r_TRIM_C_M0 TRIM_C_M0_src TRIM_C_M0 1k
v_TRIM_C_B3 TRIM_C_B3_src 0 0
r_TRIM_C_B3 TRIM_C_B3_src TRIM_C_B3 1k
v_TRIM_C_B2 TRIM_C_B2_src 0 0
r_TRIM_C_B2 TRIM_C_B2_src TRIM_C_B2 1k
v_TRIM_C_B1 TRIM_C_B1_src 0 0
r_TRIM_C_B1 TRIM_C_B1_src TRIM_C_B1 1k
v_TRIM_C_B0 TRIM_C_B0_src 0 0
r_TRIM_C_B0 TRIM_C_B0_src TRIM_C_B0 1k
v_TRIM_R_T3 TRIM_R_T3_src 0 0
r_TRIM_R_T3 TRIM_R_T3_src TRIM_R_T3 1k
v_TRIM_R_T2 TRIM_R_T2_src 0 0
r_TRIM_R_T2 TRIM_R_T2_src TRIM_R_T2 1k
v_TRIM_R_T1 TRIM_R_T1_src 0 0
r_TRIM_R_T1 TRIM_R_T1_src TRIM_R_T1 1k
v_TRIM_R_T0 TRIM_R_T0_src 0 0
r_TRIM_R_T0 TRIM_R_T0_src TRIM_R_T0 1k
v_TRIM_R_M3 TRIM_R_M3_src 0 0
r_TRIM_R_M3 TRIM_R_M3_src TRIM_R_M3 1k
v_TRIM_R_M2 TRIM_R_M2_src 0 0
r_TRIM_R_M2 TRIM_R_M2_src TRIM_R_M2 1k
v_TRIM_R_M1 TRIM_R_M1_src 0 0
r_TRIM_R_M1 TRIM_R_M1_src TRIM_R_M1 1k
v_TRIM_R_M0 TRIM_R_M0_src 0 0
r_TRIM_R_M0 TRIM_R_M0_src TRIM_R_M0 1k
v_TRIM_R_B3 TRIM_R_B3_src 0 0
r_TRIM_R_B3 TRIM_R_B3_src TRIM_R_B3 1k
v_TRIM_R_B2 TRIM_R_B2_src 0 0
r_TRIM_R_B2 TRIM_R_B2_src TRIM_R_B2 1k
v_TRIM_R_B1 TRIM_R_B1_src 0 0
r_TRIM_R_B1 TRIM_R_B1_src TRIM_R_B1 1k
v_TRIM_R_B0 TRIM_R_B0_src 0 0
r_TRIM_R_B0 TRIM_R_B0_src TRIM_R_B0 1k

* bench only: a differential step through 1 fF onto the isolated amplifier nodes, 1.5 ns after Isolate
* and at the same point of every probe slot, of the amplitude that v_AMP_* holds above lead_base,
* which carries the lead cycle's step in use
v_AMP_L_T amp_L_T lead_base 0
b_STEPP_L_T stepp_L_T_src 0 v=v(amp_L_T)*v(step_gate)
r_STEPP_L_T stepp_L_T_src stepp_L_T 100
c_STEPP_L_T stepp_L_T xcolumn.xl.xsection.at0 1f
b_STEPN_L_T stepn_L_T_src 0 v=-v(amp_L_T)*v(step_gate)
r_STEPN_L_T stepn_L_T_src stepn_L_T 100
c_STEPN_L_T stepn_L_T xcolumn.xl.xsection.at1 1f
v_AMP_L_M amp_L_M lead_base 0
b_STEPP_L_M stepp_L_M_src 0 v=v(amp_L_M)*v(step_gate)
r_STEPP_L_M stepp_L_M_src stepp_L_M 100
c_STEPP_L_M stepp_L_M xcolumn.xl.xsection.am0 1f
b_STEPN_L_M stepn_L_M_src 0 v=-v(amp_L_M)*v(step_gate)
r_STEPN_L_M stepn_L_M_src stepn_L_M 100
c_STEPN_L_M stepn_L_M xcolumn.xl.xsection.am1 1f
v_AMP_L_B amp_L_B lead_base 0
b_STEPP_L_B stepp_L_B_src 0 v=v(amp_L_B)*v(step_gate)
r_STEPP_L_B stepp_L_B_src stepp_L_B 100
c_STEPP_L_B stepp_L_B xcolumn.xl.xsection.ab0 1f
b_STEPN_L_B stepn_L_B_src 0 v=-v(amp_L_B)*v(step_gate)
r_STEPN_L_B stepn_L_B_src stepn_L_B 100
c_STEPN_L_B stepn_L_B xcolumn.xl.xsection.ab1 1f
v_AMP_C_T amp_C_T lead_base 0
b_STEPP_C_T stepp_C_T_src 0 v=v(amp_C_T)*v(step_gate)
r_STEPP_C_T stepp_C_T_src stepp_C_T 100
c_STEPP_C_T stepp_C_T xcolumn.xc.xsection.at0 1f
b_STEPN_C_T stepn_C_T_src 0 v=-v(amp_C_T)*v(step_gate)
r_STEPN_C_T stepn_C_T_src stepn_C_T 100
c_STEPN_C_T stepn_C_T xcolumn.xc.xsection.at1 1f
v_AMP_C_M amp_C_M lead_base 0
b_STEPP_C_M stepp_C_M_src 0 v=v(amp_C_M)*v(step_gate)
r_STEPP_C_M stepp_C_M_src stepp_C_M 100
c_STEPP_C_M stepp_C_M xcolumn.xc.xsection.am0 1f
b_STEPN_C_M stepn_C_M_src 0 v=-v(amp_C_M)*v(step_gate)
r_STEPN_C_M stepn_C_M_src stepn_C_M 100
c_STEPN_C_M stepn_C_M xcolumn.xc.xsection.am1 1f
v_AMP_C_B amp_C_B lead_base 0
b_STEPP_C_B stepp_C_B_src 0 v=v(amp_C_B)*v(step_gate)
r_STEPP_C_B stepp_C_B_src stepp_C_B 100
c_STEPP_C_B stepp_C_B xcolumn.xc.xsection.ab0 1f
b_STEPN_C_B stepn_C_B_src 0 v=-v(amp_C_B)*v(step_gate)
r_STEPN_C_B stepn_C_B_src stepn_C_B 100
c_STEPN_C_B stepn_C_B xcolumn.xc.xsection.ab1 1f
v_AMP_R_T amp_R_T lead_base 0
b_STEPP_R_T stepp_R_T_src 0 v=v(amp_R_T)*v(step_gate)
r_STEPP_R_T stepp_R_T_src stepp_R_T 100
c_STEPP_R_T stepp_R_T xcolumn.xr.xsection.at0 1f
b_STEPN_R_T stepn_R_T_src 0 v=-v(amp_R_T)*v(step_gate)
r_STEPN_R_T stepn_R_T_src stepn_R_T 100
c_STEPN_R_T stepn_R_T xcolumn.xr.xsection.at1 1f
v_AMP_R_M amp_R_M lead_base 0
b_STEPP_R_M stepp_R_M_src 0 v=v(amp_R_M)*v(step_gate)
r_STEPP_R_M stepp_R_M_src stepp_R_M 100
c_STEPP_R_M stepp_R_M xcolumn.xr.xsection.am0 1f
b_STEPN_R_M stepn_R_M_src 0 v=-v(amp_R_M)*v(step_gate)
r_STEPN_R_M stepn_R_M_src stepn_R_M 100
c_STEPN_R_M stepn_R_M xcolumn.xr.xsection.am1 1f
v_AMP_R_B amp_R_B lead_base 0
b_STEPP_R_B stepp_R_B_src 0 v=v(amp_R_B)*v(step_gate)
r_STEPP_R_B stepp_R_B_src stepp_R_B 100
c_STEPP_R_B stepp_R_B xcolumn.xr.xsection.ab0 1f
b_STEPN_R_B stepn_R_B_src 0 v=-v(amp_R_B)*v(step_gate)
r_STEPN_R_B stepn_R_B_src stepn_R_B 100
c_STEPN_R_B stepn_R_B xcolumn.xr.xsection.ab1 1f

* the drivers' own supply branch shares VDD here
xcolumn L_WL0 L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1
+ C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0 C_GW1
+ R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1
+ GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE WE
+ D_L_T D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B
+ Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B
+ TRIM_L_T3 TRIM_L_T2 TRIM_L_T1 TRIM_L_T0 TRIM_L_M3 TRIM_L_M2 TRIM_L_M1 TRIM_L_M0 TRIM_L_B3 TRIM_L_B2 TRIM_L_B1 TRIM_L_B0
+ TRIM_C_T3 TRIM_C_T2 TRIM_C_T1 TRIM_C_T0 TRIM_C_M3 TRIM_C_M2 TRIM_C_M1 TRIM_C_M0 TRIM_C_B3 TRIM_C_B2 TRIM_C_B1 TRIM_C_B0
+ TRIM_R_T3 TRIM_R_T2 TRIM_R_T1 TRIM_R_T0 TRIM_R_M3 TRIM_R_M2 TRIM_R_M1 TRIM_R_M0 TRIM_R_B3 TRIM_R_B2 TRIM_R_B1 TRIM_R_B0
+ VDD VDD VPP VBLP VSS column_group
