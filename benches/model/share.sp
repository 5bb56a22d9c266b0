share: transfer ratios, trapped references, kicks and restored levels, on the column group
.include corner_blocks.spice
.include $ROOT/design/section.spice
.include $ROOT/design/column_group.spice

vdd vdd_src 0 {vdd}
rvdd vdd_src VDD 0.5
cvdd VDD 0 200p
vddr vddr_src 0 {vdd}
rvddr vddr_src VDDR 0.5
cvddr VDDR 0 200p
vpp vpp_src 0 {vpp}
rvpp vpp_src VPP 5
cvpp VPP 0 20p
vblp vblp_src 0 {vdd/2}
rvblp vblp_src VBLP 20
cvblp VBLP 0 10p
vss VSS 0 0

* Three cycles back to back, 5 ns a step:
* - a read of row WL0 of section R, steps 0 to 10 from 5 ns with Signal held for 100 ns, then steps 13
*   to 24 from 155 ns
* - a write of row WL0 of section C, step 0 at 215 ns
* - a write of row WL2 of section R, step 0 at 340 ns
* The writes follow a cycle because the amplifiers' tails, left at VSS when SAE falls, recharge from
* the lines through the latch pair for the whole next cycle: a first cycle after the operating point
* read the data nodes up to 20 mV higher at tt.
vpre pre_src 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0 210n 0 210.2n {vdd}
+ 215n {vdd} 215.2n 0 250n 0 250.2n {vdd} 260n {vdd} 260.2n 0 335n 0 335.2n {vdd} 340n {vdd} 340.2n 0
+ 375n 0 375.2n {vdd} 385n {vdd} 385.2n 0)
rpre pre_src PRE 100
veq eq_src 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0 210n 0 210.2n {vdd}
+ 215n {vdd} 215.2n 0 250n 0 250.2n {vdd} 260n {vdd} 260.2n 0 335n 0 335.2n {vdd} 340n {vdd} 340.2n 0
+ 375n 0 375.2n {vdd} 385n {vdd} 385.2n 0)
req eq_src EQ 100
viso iso_src 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 40n 0 40.2n {vdd} 155n {vdd} 155.2n 0 175n 0 175.2n {vdd}
+ 185n {vdd} 185.2n 0 210n 0 210.2n {vdd} 215n {vdd} 215.2n 0 250n 0 250.2n {vdd} 280n {vdd} 280.2n 0
+ 300n 0 300.2n {vdd} 310n {vdd} 310.2n 0 335n 0 335.2n {vdd} 340n {vdd} 340.2n 0 375n 0 375.2n {vdd}
+ 405n {vdd} 405.2n 0 425n 0 425.2n {vdd} 435n {vdd} 435.2n 0)
riso iso_src ISO 100
vgen gen_src 0 pwl(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 220n 0 220.2n {vdd} 230n {vdd} 230.2n 0
+ 345n 0 345.2n {vdd} 355n {vdd} 355.2n 0)
rgen gen_src GEN 100
vref0 ref0_src 0 pwl(0 0 25n 0 25.2n {vdd} 45n {vdd} 45.2n 0 235n 0 235.2n {vdd} 255n {vdd} 255.2n 0
+ 360n 0 360.2n {vdd} 380n {vdd} 380.2n 0)
rref0 ref0_src REF0 100
vref1 ref1_src 0 pwl(0 0 25n 0 25.2n {vdd} 155n {vdd} 155.2n 0 235n 0 235.2n {vdd} 280n {vdd} 280.2n 0
+ 360n 0 360.2n {vdd} 405n {vdd} 405.2n 0)
rref1 ref1_src REF1 100
vswt0 swt0_src 0 pwl(0 0 40n 0 40.2n {vdd} 155n {vdd} 155.2n 0 190n 0 190.2n {vdd} 205n {vdd} 205.2n 0
+ 250n 0 250.2n {vdd} 280n {vdd} 280.2n 0 315n 0 315.2n {vdd} 330n {vdd} 330.2n 0 375n 0 375.2n {vdd}
+ 405n {vdd} 405.2n 0 440n 0 440.2n {vdd} 455n {vdd} 455.2n 0)
rswt0 swt0_src SWT0 100
vswt1 swt1_src 0 pwl(0 0 40n 0 40.2n {vdd} 45n {vdd} 45.2n 0 250n 0 250.2n {vdd} 255n {vdd} 255.2n 0
+ 375n 0 375.2n {vdd} 380n {vdd} 380.2n 0)
rswt1 swt1_src SWT1 100
vsae sae_src 0 pwl(0 0 160n 0 160.2n {vdd} 205n {vdd} 205.2n 0 285n 0 285.2n {vdd} 330n {vdd} 330.2n 0
+ 410n 0 410.2n {vdd} 455n {vdd} 455.2n 0)
rsae sae_src SAE 100
vwe we_src 0 pwl(0 0 295n 0 295.2n {vdd} 305n {vdd} 305.2n 0 420n 0 420.2n {vdd} 430n {vdd} 430.2n 0)
rwe we_src WE 100

* rows: the addressed word lines, RW1 of every section, the balance rows RW0 and GW0 of the two other
* sections in Drive and Restore, and GW1, which is on only in Generate and Share
vwl wl_src 0 pwl(0 0 55n 0 55.2n {vdd} 200n {vdd} 200.2n 0)
rwl wl_src R_WL0 100
vcwl0 cwl0_src 0 pwl(0 0 265n 0 265.2n {vdd} 325n {vdd} 325.2n 0)
rcwl0 cwl0_src C_WL0 100
vrwl2 rwl2_src 0 pwl(0 0 390n 0 390.2n {vdd} 450n {vdd} 450.2n 0)
rrwl2 rwl2_src R_WL2 100
vrw1 rw1_src 0 pwl(0 0 10n 0 10.2n {vdd} 35n {vdd} 35.2n 0 55n 0 55.2n {vdd} 165n {vdd} 165.2n 0
+ 220n 0 220.2n {vdd} 245n {vdd} 245.2n 0 265n 0 265.2n {vdd} 290n {vdd} 290.2n 0 345n 0 345.2n {vdd}
+ 370n {vdd} 370.2n 0 390n 0 390.2n {vdd} 415n {vdd} 415.2n 0)
rlrw1 rw1_src L_RW1 100
rcrw1 rw1_src C_RW1 100
rrrw1 rw1_src R_RW1 100
vlbalance lbalance_src 0 pwl(0 0 10n 0 10.2n {vdd} 35n {vdd} 35.2n 0 175n 0 175.2n {vdd}
+ 200n {vdd} 200.2n 0 220n 0 220.2n {vdd} 245n {vdd} 245.2n 0 300n 0 300.2n {vdd} 325n {vdd} 325.2n 0
+ 345n 0 345.2n {vdd} 370n {vdd} 370.2n 0 425n 0 425.2n {vdd} 450n {vdd} 450.2n 0)
rlrw0 lbalance_src L_RW0 100
rlgw0 lbalance_src L_GW0 100
vcbalance cbalance_src 0 pwl(0 0 10n 0 10.2n {vdd} 35n {vdd} 35.2n 0 175n 0 175.2n {vdd}
+ 200n {vdd} 200.2n 0 220n 0 220.2n {vdd} 245n {vdd} 245.2n 0 345n 0 345.2n {vdd} 370n {vdd} 370.2n 0
+ 425n 0 425.2n {vdd} 450n {vdd} 450.2n 0)
rcrw0 cbalance_src C_RW0 100
rcgw0 cbalance_src C_GW0 100
vrbalance rbalance_src 0 pwl(0 0 10n 0 10.2n {vdd} 35n {vdd} 35.2n 0 220n 0 220.2n {vdd}
+ 245n {vdd} 245.2n 0 300n 0 300.2n {vdd} 325n {vdd} 325.2n 0 345n 0 345.2n {vdd} 370n {vdd} 370.2n 0)
rrrw0 rbalance_src R_RW0 100
rrgw0 rbalance_src R_GW0 100
vrows rows_src 0 pwl(0 0 10n 0 10.2n {vdd} 35n {vdd} 35.2n 0 220n 0 220.2n {vdd} 245n {vdd} 245.2n 0
+ 345n 0 345.2n {vdd} 370n {vdd} 370.2n 0)
rlgw1 rows_src L_GW1 100
rcgw1 rows_src C_GW1 100
rrgw1 rows_src R_GW1 100

* write data: T=3, M=2 and B=1 in the first write, T=0, M=1 and B=2 in the second
vd_first d_first_src 0 pwl(0 0 295n 0 295.2n {vdd} 305n {vdd} 305.2n 0)
vd_second d_second_src 0 pwl(0 0 420n 0 420.2n {vdd} 430n {vdd} 430.2n 0)
vd_both d_both_src 0 pwl(0 0 295n 0 295.2n {vdd} 305n {vdd} 305.2n 0 420n 0 420.2n {vdd}
+ 430n {vdd} 430.2n 0)
rdlt d_first_src D_L_T 100
rdct d_first_src D_C_T 100
rdrt d_first_src D_R_T 100
rdlm d_both_src D_L_M 100
rdcm d_first_src D_C_M 100
rdrm D_R_M VSS 100
rdlb d_both_src D_L_B 100
rdcb d_second_src D_C_B 100
rdrb D_R_B VSS 100

* idle inputs
roff_lwl0 L_WL0 VSS 100
roff_lwl1 L_WL1 VSS 100
roff_lwl2 L_WL2 VSS 100
roff_lwl3 L_WL3 VSS 100
roff_cwl1 C_WL1 VSS 100
roff_cwl2 C_WL2 VSS 100
roff_cwl3 C_WL3 VSS 100
roff_rwl1 R_WL1 VSS 100
roff_rwl3 R_WL3 VSS 100
rtrim trim VSS 1k

xcolumn L_WL0 L_WL1 L_WL2 L_WL3 L_RW0 L_RW1 L_GW0 L_GW1
+ C_WL0 C_WL1 C_WL2 C_WL3 C_RW0 C_RW1 C_GW0 C_GW1
+ R_WL0 R_WL1 R_WL2 R_WL3 R_RW0 R_RW1 R_GW0 R_GW1
+ GEN REF0 REF1 SWT0 SWT1 ISO PRE EQ SAE WE
+ D_L_T D_L_M D_L_B D_C_T D_C_M D_C_B D_R_T D_R_M D_R_B
+ Q_L_T Q_L_M Q_L_B Q_C_T Q_C_M Q_C_B Q_R_T Q_R_M Q_R_B
+ trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim
+ VDD VDDR VPP VBLP VSS column_group

* the read row's cells of columns T and M hold VDD and 0 from the start, so that the word line's kick,
* the same in both, drops out of their difference
.ic v(xcolumn.xr.xsection.xarray.st0t)={vdd} v(xcolumn.xr.xsection.xarray.sm0t)=0
* the written rows hold T=0, M=1 and B=2 (WL0) and T=3, M=2 and B=1 (WL2)
.ic v(xcolumn.xc.xsection.xarray.st0t)=0 v(xcolumn.xc.xsection.xarray.sm0t)={vdd/3}
+ v(xcolumn.xc.xsection.xarray.sb0t)={2*vdd/3}
.ic v(xcolumn.xr.xsection.xarray.st2t)={vdd} v(xcolumn.xr.xsection.xarray.sm2t)={2*vdd/3}
+ v(xcolumn.xr.xsection.xarray.sb2t)={vdd/3}

.option num_threads=1 klu
.save v(VPP) v(xcolumn.xc.wl0_line) v(xcolumn.xr.wl2_line)
.save v(xcolumn.xl.xsection.xarray.srw0) v(xcolumn.xl.xsection.xarray.srw1)
.save v(xcolumn.xc.xsection.xarray.srw0) v(xcolumn.xc.xsection.xarray.srw1)
.save v(xcolumn.xr.xsection.xarray.srw0) v(xcolumn.xr.xsection.xarray.srw1)
.save v(xcolumn.xr.xsection.xarray.st0t) v(xcolumn.xr.xsection.xarray.sm0t)
.save v(xcolumn.xc.xsection.xarray.st0t) v(xcolumn.xc.xsection.xarray.sm0t) v(xcolumn.xc.xsection.xarray.sb0t)
.save v(xcolumn.xr.xsection.xarray.st2t) v(xcolumn.xr.xsection.xarray.sm2t) v(xcolumn.xr.xsection.xarray.sb2t)
.save v(xcolumn.xl.xsection.at0) v(xcolumn.xl.xsection.am0) v(xcolumn.xl.xsection.ab0)
.save v(xcolumn.xc.xsection.at0) v(xcolumn.xc.xsection.am0) v(xcolumn.xc.xsection.ab0)
.save v(xcolumn.xr.xsection.at0) v(xcolumn.xr.xsection.am0) v(xcolumn.xr.xsection.ab0)
.save v(xcolumn.xl.xsection.at1) v(xcolumn.xl.xsection.am1) v(xcolumn.xl.xsection.ab1)
.save v(xcolumn.xc.xsection.at1) v(xcolumn.xc.xsection.am1) v(xcolumn.xc.xsection.ab1)
.save v(xcolumn.xr.xsection.at1) v(xcolumn.xr.xsection.am1) v(xcolumn.xr.xsection.ab1)

.control
tran 1n 460n
* references, trapped since step 6 and read at the end of step 7
meas tran ref_l_t find v(xcolumn.xl.xsection.xarray.srw0) at=44.9n
meas tran ref_l_c find v(xcolumn.xl.xsection.xarray.srw1) at=44.9n
meas tran ref_c_t find v(xcolumn.xc.xsection.xarray.srw0) at=44.9n
meas tran ref_c_c find v(xcolumn.xc.xsection.xarray.srw1) at=44.9n
meas tran ref_r_t find v(xcolumn.xr.xsection.xarray.srw0) at=44.9n
meas tran ref_r_c find v(xcolumn.xr.xsection.xarray.srw1) at=44.9n

* data group, row WL0 of section R through the amplifier nodes of columns T and M, read 50, 75 and
* 100 ns into Signal because the lines drift through the idle amplifiers and the script takes that out
meas tran data_t_cell find v(xcolumn.xr.xsection.xarray.st0t) at=54.9n
meas tran data_t_before find v(xcolumn.xr.xsection.at0) at=54.9n
meas tran data_t_50 find v(xcolumn.xr.xsection.at0) at=105n
meas tran data_t_75 find v(xcolumn.xr.xsection.at0) at=130n
meas tran data_t_100 find v(xcolumn.xr.xsection.at0) at=155n
meas tran data_m_cell find v(xcolumn.xr.xsection.xarray.sm0t) at=54.9n
meas tran data_m_before find v(xcolumn.xr.xsection.am0) at=54.9n
meas tran data_m_50 find v(xcolumn.xr.xsection.am0) at=105n
meas tran data_m_75 find v(xcolumn.xr.xsection.am0) at=130n
meas tran data_m_100 find v(xcolumn.xr.xsection.am0) at=155n
meas tran data_t_far find v(xcolumn.xl.xsection.at0) at=155n

* reference group, the RW1 cells of sections R and L at their generated 5VDD/6 and VDD/6 through
* column M's amplifier nodes
meas tran reference_r_cell find v(xcolumn.xr.xsection.xarray.srw1) at=54.9n
meas tran reference_r_before find v(xcolumn.xr.xsection.am1) at=54.9n
meas tran reference_r_50 find v(xcolumn.xr.xsection.am1) at=105n
meas tran reference_r_75 find v(xcolumn.xr.xsection.am1) at=130n
meas tran reference_r_100 find v(xcolumn.xr.xsection.am1) at=155n
meas tran reference_l_cell find v(xcolumn.xl.xsection.xarray.srw1) at=54.9n
meas tran reference_l_before find v(xcolumn.xl.xsection.am1) at=54.9n
meas tran reference_l_50 find v(xcolumn.xl.xsection.am1) at=105n
meas tran reference_l_75 find v(xcolumn.xl.xsection.am1) at=130n
meas tran reference_l_100 find v(xcolumn.xl.xsection.am1) at=155n

* writes: cells and dummies just before their rows rise
meas tran first_cell_t find v(xcolumn.xc.xsection.xarray.st0t) at=264.9n
meas tran first_cell_m find v(xcolumn.xc.xsection.xarray.sm0t) at=264.9n
meas tran first_cell_b find v(xcolumn.xc.xsection.xarray.sb0t) at=264.9n
meas tran first_dummy_l find v(xcolumn.xl.xsection.xarray.srw1) at=264.9n
meas tran first_dummy_c find v(xcolumn.xc.xsection.xarray.srw1) at=264.9n
meas tran first_dummy_r find v(xcolumn.xr.xsection.xarray.srw1) at=264.9n
meas tran second_cell_t find v(xcolumn.xr.xsection.xarray.st2t) at=389.9n
meas tran second_cell_m find v(xcolumn.xr.xsection.xarray.sm2t) at=389.9n
meas tran second_cell_b find v(xcolumn.xr.xsection.xarray.sb2t) at=389.9n
meas tran second_dummy_l find v(xcolumn.xl.xsection.xarray.srw1) at=389.9n
meas tran second_dummy_c find v(xcolumn.xc.xsection.xarray.srw1) at=389.9n
meas tran second_dummy_r find v(xcolumn.xr.xsection.xarray.srw1) at=389.9n

* writes: amplifier inputs 0.2 ns before SAE, data on the true side and reference on the complement side
meas tran first_data_l_t find v(xcolumn.xl.xsection.at0) at=284.8n
meas tran first_data_l_m find v(xcolumn.xl.xsection.am0) at=284.8n
meas tran first_data_l_b find v(xcolumn.xl.xsection.ab0) at=284.8n
meas tran first_data_c_t find v(xcolumn.xc.xsection.at0) at=284.8n
meas tran first_data_c_m find v(xcolumn.xc.xsection.am0) at=284.8n
meas tran first_data_c_b find v(xcolumn.xc.xsection.ab0) at=284.8n
meas tran first_data_r_t find v(xcolumn.xr.xsection.at0) at=284.8n
meas tran first_data_r_m find v(xcolumn.xr.xsection.am0) at=284.8n
meas tran first_data_r_b find v(xcolumn.xr.xsection.ab0) at=284.8n
meas tran first_reference_l_t find v(xcolumn.xl.xsection.at1) at=284.8n
meas tran first_reference_l_m find v(xcolumn.xl.xsection.am1) at=284.8n
meas tran first_reference_l_b find v(xcolumn.xl.xsection.ab1) at=284.8n
meas tran first_reference_c_t find v(xcolumn.xc.xsection.at1) at=284.8n
meas tran first_reference_c_m find v(xcolumn.xc.xsection.am1) at=284.8n
meas tran first_reference_c_b find v(xcolumn.xc.xsection.ab1) at=284.8n
meas tran first_reference_r_t find v(xcolumn.xr.xsection.at1) at=284.8n
meas tran first_reference_r_m find v(xcolumn.xr.xsection.am1) at=284.8n
meas tran first_reference_r_b find v(xcolumn.xr.xsection.ab1) at=284.8n
meas tran second_data_l_t find v(xcolumn.xl.xsection.at0) at=409.8n
meas tran second_data_l_m find v(xcolumn.xl.xsection.am0) at=409.8n
meas tran second_data_l_b find v(xcolumn.xl.xsection.ab0) at=409.8n
meas tran second_data_c_t find v(xcolumn.xc.xsection.at0) at=409.8n
meas tran second_data_c_m find v(xcolumn.xc.xsection.am0) at=409.8n
meas tran second_data_c_b find v(xcolumn.xc.xsection.ab0) at=409.8n
meas tran second_data_r_t find v(xcolumn.xr.xsection.at0) at=409.8n
meas tran second_data_r_m find v(xcolumn.xr.xsection.am0) at=409.8n
meas tran second_data_r_b find v(xcolumn.xr.xsection.ab0) at=409.8n
meas tran second_reference_l_t find v(xcolumn.xl.xsection.at1) at=409.8n
meas tran second_reference_l_m find v(xcolumn.xl.xsection.am1) at=409.8n
meas tran second_reference_l_b find v(xcolumn.xl.xsection.ab1) at=409.8n
meas tran second_reference_c_t find v(xcolumn.xc.xsection.at1) at=409.8n
meas tran second_reference_c_m find v(xcolumn.xc.xsection.am1) at=409.8n
meas tran second_reference_c_b find v(xcolumn.xc.xsection.ab1) at=409.8n
meas tran second_reference_r_t find v(xcolumn.xr.xsection.at1) at=409.8n
meas tran second_reference_r_m find v(xcolumn.xr.xsection.am1) at=409.8n
meas tran second_reference_r_b find v(xcolumn.xr.xsection.ab1) at=409.8n

* writes: cells 5 ns after the word line is below 10% of VPP
meas tran vpp_level find v(VPP) at=1n
let low_level = 0.1*vpp_level
meas tran first_low when v(xcolumn.xc.wl0_line)=$&low_level fall=1
meas tran second_low when v(xcolumn.xr.wl2_line)=$&low_level fall=1
let first_read = first_low + 5n
let second_read = second_low + 5n
meas tran first_restore_t find v(xcolumn.xc.xsection.xarray.st0t) at=$&first_read
meas tran first_restore_m find v(xcolumn.xc.xsection.xarray.sm0t) at=$&first_read
meas tran first_restore_b find v(xcolumn.xc.xsection.xarray.sb0t) at=$&first_read
meas tran second_restore_t find v(xcolumn.xr.xsection.xarray.st2t) at=$&second_read
meas tran second_restore_m find v(xcolumn.xr.xsection.xarray.sm2t) at=$&second_read
meas tran second_restore_b find v(xcolumn.xr.xsection.xarray.sb2t) at=$&second_read
.endc
.end
