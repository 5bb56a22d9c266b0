* column group: sections L, C and R on one bitline, their drivers, and the rest of the row as load

.subckt row_load_wl WL VSS cells=45
* access gates of the other column groups on this row, and 250 um of word line
xgate VSS WL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.7 ad=0.256 as=0.256 pd=2.06 ps=2.06 m={cells}
cwire WL VSS 25f
.ends row_load_wl

.subckt row_load_ctl EN ENB VDD VSS w=0.42
* gates of the 15 other sections on this row (six switches each, of the width w), and 250 um of wire a line
xgn VSS EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} m=90
xgp VDD ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=90
cwen EN VSS 25f
cwenb ENB VSS 25f
.ends row_load_ctl

.subckt section_row WL0 WL1 WL2 WL3 RW0 RW1 GW0 GW1
+ gen genb ref0 ref0b ref1 ref1b swt0 swt0b swt1 swt1b iso isob pre preb eq eqb sae sapb we
+ D_T D_M D_B Q_T Q_M Q_B
+ TRIM_T3 TRIM_T2 TRIM_T1 TRIM_T0 TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 TRIM_B3 TRIM_B2 TRIM_B1 TRIM_B0
+ VDC_T VDC_M VDC_B BT0 BT1 BM0 BM1 BB0 BB1 ET0 ET1 EM0 EM1 EB0 EB1 VDD VDDR VPP VBLP VSS

* word line drivers; data rows carry 48 cells of the bank row, RW rows 16, GW rows 32
xdwl0 WL0 wl0_line VDDR VPP VSS wordline_driver
xdwl1 WL1 wl1_line VDDR VPP VSS wordline_driver
xdwl2 WL2 wl2_line VDDR VPP VSS wordline_driver
xdwl3 WL3 wl3_line VDDR VPP VSS wordline_driver
xdrw0 RW0 rw0_line VDDR VPP VSS wordline_driver
xdrw1 RW1 rw1_line VDDR VPP VSS wordline_driver
xdgw0 GW0 gw0_line VDDR VPP VSS wordline_driver
xdgw1 GW1 gw1_line VDDR VPP VSS wordline_driver
xlwl0 wl0_line VSS row_load_wl cells=45
xlwl1 wl1_line VSS row_load_wl cells=45
xlwl2 wl2_line VSS row_load_wl cells=45
xlwl3 wl3_line VSS row_load_wl cells=45
xlrw0 rw0_line VSS row_load_wl cells=15
xlrw1 rw1_line VSS row_load_wl cells=15
xlgw0 gw0_line VSS row_load_wl cells=30
xlgw1 gw1_line VSS row_load_wl cells=30

* write data, one pair an amplifier
xddt D_T dt dbt VDD VSS control_driver
xddm D_M dm dbm VDD VSS control_driver
xddb D_B db dbb VDD VSS control_driver

xsection wl0_line wl1_line wl2_line wl3_line rw0_line rw1_line gw0_line gw1_line
+ gen genb ref0 ref0b ref1 ref1b swt0 swt0b swt1 swt1b iso isob
+ pre preb eq eqb sae sapb we
+ dt dbt dm dbm db dbb Q_T Q_M Q_B
+ TRIM_T3 TRIM_T2 TRIM_T1 TRIM_T0 TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 TRIM_B3 TRIM_B2 TRIM_B1 TRIM_B0
+ VDC_T VDC_M VDC_B BT0 BT1 BM0 BM1 BB0 BB1 ET0 ET1 EM0 EM1 EB0 EB1
+ VDD VBLP VSS section
.ends section_row

.subckt column_group
+ L_WL0 L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1
+ C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0 C_GW1
+ R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1
+ GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE WE
+ D_L_T D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B
+ Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B
+ TRIM_L_T3 TRIM_L_T2 TRIM_L_T1 TRIM_L_T0 TRIM_L_M3 TRIM_L_M2 TRIM_L_M1 TRIM_L_M0
+ TRIM_L_B3 TRIM_L_B2 TRIM_L_B1 TRIM_L_B0
+ TRIM_C_T3 TRIM_C_T2 TRIM_C_T1 TRIM_C_T0 TRIM_C_M3 TRIM_C_M2 TRIM_C_M1 TRIM_C_M0
+ TRIM_C_B3 TRIM_C_B2 TRIM_C_B1 TRIM_C_B0
+ TRIM_R_T3 TRIM_R_T2 TRIM_R_T1 TRIM_R_T0 TRIM_R_M3 TRIM_R_M2 TRIM_R_M1 TRIM_R_M0
+ TRIM_R_B3 TRIM_R_B2 TRIM_R_B1 TRIM_R_B0
+ VDD VDDR VPP VBLP VSS

* switch and amplifier controls of the three sections: each section has its own driver and row line,
* and the three carry identical loads, so one instance with m=3 stands for them on a shared net
xdgen GEN gen_line genb_line VDDR VSS control_driver m=3
xdref0 REF0 ref0_line ref0b_line VDDR VSS control_driver m=3
xdref1 REF1 ref1_line ref1b_line VDDR VSS control_driver m=3
xdswt0 SWT0 swt0_line swt0b_line VDDR VSS control_driver m=3
xdswt1 SWT1 swt1_line swt1b_line VDDR VSS control_driver m=3
xdiso ISO iso_line isob_line VDDR VSS control_driver m=3
xdpre PRE pre_line preb_line VDDR VSS control_driver m=3
xdeq EQ eq_line eqb_line VDDR VSS control_driver m=3
* four drivers a section on the amplifier enables: a tail finger loads SAE only when its switches join
* it to VSS, so SAE's edge moves with every trim code on the row, and a slow edge changes how much a
* finger counts at the decision; at m=3 one amplifier's decision at ss_cold turned with a neighbour's code
xdsae SAE sae_line sapb_line VDDR VSS control_driver m=12
xdwe WE we_line web_line VDDR VSS control_driver m=3
xlgen gen_line genb_line VDD VSS row_load_ctl m=3
xlref0 ref0_line ref0b_line VDD VSS row_load_ctl m=3
xlref1 ref1_line ref1b_line VDD VSS row_load_ctl m=3
xlswt0 swt0_line swt0b_line VDD VSS row_load_ctl m=3 w=0.84
xlswt1 swt1_line swt1b_line VDD VSS row_load_ctl m=3 w=0.84
xliso iso_line isob_line VDD VSS row_load_ctl m=3
xlpre pre_line preb_line VDD VSS row_load_ctl m=3
xleq eq_line eqb_line VDD VSS row_load_ctl m=3
* the amplifier enables and the write enable also run along the row; their tail and write-port gates are lumped as switch gates
xlsae sae_line sapb_line VDD VSS row_load_ctl m=3
xlwe we_line web_line VDD VSS row_load_ctl m=3

* section L: generates VDD/6
xl L_WL0 L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1
+ gen_line genb_line ref0_line ref0b_line ref1_line ref1b_line swt0_line swt0b_line swt1_line swt1b_line iso_line isob_line pre_line preb_line eq_line eqb_line sae_line sapb_line we_line
+ D_L_T D_L_M D_L_B Q_L_T Q_L_M Q_L_B
+ TRIM_L_T3 TRIM_L_T2 TRIM_L_T1 TRIM_L_T0 TRIM_L_M3 TRIM_L_M2 TRIM_L_M1 TRIM_L_M0
+ TRIM_L_B3 TRIM_L_B2 TRIM_L_B1 TRIM_L_B0
+ VSS VBLP VSS lt0 lt1 lm0 lm1 lb0 lb1 ct0 ct1 cm0 cm1 cb0 cb1 VDD VDDR VPP VBLP VSS section_row

* section C: generates VDD/2 from VSS, VBLP and VDD, like L and R, so that its generate switches
* pass rails on T and B and a dead-zone residue on M is divided by three in Share
xc C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0 C_GW1
+ gen_line genb_line ref0_line ref0b_line ref1_line ref1b_line swt0_line swt0b_line swt1_line swt1b_line iso_line isob_line pre_line preb_line eq_line eqb_line sae_line sapb_line we_line
+ D_C_T D_C_M D_C_B Q_C_T Q_C_M Q_C_B
+ TRIM_C_T3 TRIM_C_T2 TRIM_C_T1 TRIM_C_T0 TRIM_C_M3 TRIM_C_M2 TRIM_C_M1 TRIM_C_M0
+ TRIM_C_B3 TRIM_C_B2 TRIM_C_B1 TRIM_C_B0
+ VSS VBLP VDD ct0 ct1 cm0 cm1 cb0 cb1 rt0 rt1 rm0 rm1 rb0 rb1 VDD VDDR VPP VBLP VSS section_row

* section R: generates 5VDD/6
xr R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1
+ gen_line genb_line ref0_line ref0b_line ref1_line ref1b_line swt0_line swt0b_line swt1_line swt1b_line iso_line isob_line pre_line preb_line eq_line eqb_line sae_line sapb_line we_line
+ D_R_T D_R_M D_R_B Q_R_T Q_R_M Q_R_B
+ TRIM_R_T3 TRIM_R_T2 TRIM_R_T1 TRIM_R_T0 TRIM_R_M3 TRIM_R_M2 TRIM_R_M1 TRIM_R_M0
+ TRIM_R_B3 TRIM_R_B2 TRIM_R_B1 TRIM_R_B0
+ VDD VBLP VDD rt0 rt1 rm0 rm1 rb0 rb1 et0 et1 em0 em1 eb0 eb1 VDD VDDR VPP VBLP VSS section_row

* bitline ends: section L has no west neighbour, so each of its sub-bitlines gets the missing switch terminal
xedt0 lt0 VDD VSS tgate_half w=0.84
xedt1 lt1 VDD VSS tgate_half w=0.84
xedm0 lm0 VDD VSS tgate_half w=0.84
xedm1 lm1 VDD VSS tgate_half w=0.84
xedb0 lb0 VDD VSS tgate_half w=0.84
xedb1 lb1 VDD VSS tgate_half w=0.84

* estimated wire: read bus to the sequencer
cwqlt Q_L_T VSS 5f
cwqlm Q_L_M VSS 5f
cwqlb Q_L_B VSS 5f
cwqct Q_C_T VSS 5f
cwqcm Q_C_M VSS 5f
cwqcb Q_C_B VSS 5f
cwqrt Q_R_T VSS 5f
cwqrm Q_R_M VSS 5f
cwqrb Q_R_B VSS 5f
.ends column_group
