* one section: cell array, three trimmed sense amplifiers, three precharge pairs

.subckt section WL0 WL1 WL2 WL3 RW0 RW1 GW0 GW1
+ GEN GENB REF0 REF0B REF1 REF1B SWT0 SWT0B SWT1 SWT1B ISO ISOB
+ PRE PREB EQ EQB SAE SAPB WE
+ D_T DB_T D_M DB_M D_B DB_B Q_T Q_M Q_B
+ TRIM_T3 TRIM_T2 TRIM_T1 TRIM_T0 TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 TRIM_B3 TRIM_B2 TRIM_B1 TRIM_B0
+ VDC_T VDC_M VDC_B
+ BT0 BT1 BM0 BM1 BB0 BB1 ET0 ET1 EM0 EM1 EB0 EB1
+ VDD VBLP VSS

xarray WL0 WL1 WL2 WL3 RW0 RW1 GW0 GW1
+ GEN GENB REF0 REF0B REF1 REF1B SWT0 SWT0B SWT1 SWT1B ISO ISOB
+ VDC_T VDC_M VDC_B
+ BT0 BT1 BM0 BM1 BB0 BB1 ET0 ET1 EM0 EM1 EB0 EB1
+ AT0 AT1 AM0 AM1 AB0 AB1 VDD VSS cell_array

* estimated wire until the section is drawn, at the plan's budget: 40 um of metal 1 a sub-bitline and
* 15 um to each amplifier. The drawn cell array carries 6.5 to 8.8 fF a line, and with that and 6 fF on
* each amplifier input the function pattern misread a level at ss_cold, so the layout must come down to this
cwt0 BT0 VSS 4f
cwt1 BT1 VSS 4f
cwm0 BM0 VSS 4f
cwm1 BM1 VSS 4f
cwb0 BB0 VSS 4f
cwb1 BB1 VSS 4f
cwat0 AT0 VSS 1.5f
cwat1 AT1 VSS 1.5f
cwam0 AM0 VSS 1.5f
cwam1 AM1 VSS 1.5f
cwab0 AB0 VSS 1.5f
cwab1 AB1 VSS 1.5f

* estimated wire: switch controls across the section, about 30 um each
cwgen GEN VSS 3f
cwgenb GENB VSS 3f
cwref0 REF0 VSS 3f
cwref0b REF0B VSS 3f
cwref1 REF1 VSS 3f
cwref1b REF1B VSS 3f
cwswt0 SWT0 VSS 3f
cwswt0b SWT0B VSS 3f
cwswt1 SWT1 VSS 3f
cwswt1b SWT1B VSS 3f
cwiso ISO VSS 3f
cwisob ISOB VSS 3f
* amplifiers
xsat AT0 AT1 SAE SAPB GEN TRIM_T3 TRIM_T2 TRIM_T1 TRIM_T0 WE D_T DB_T Q_T QB_T VDD VSS sense_amp
xsam AM0 AM1 SAE SAPB GEN TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 WE D_M DB_M Q_M QB_M VDD VSS sense_amp
xsab AB0 AB1 SAE SAPB GEN TRIM_B3 TRIM_B2 TRIM_B1 TRIM_B0 WE D_B DB_B Q_B QB_B VDD VSS sense_amp

* precharge and equalizers
xpt AT0 AT1 PRE PREB EQ EQB VBLP VDD VSS precharge
xpm AM0 AM1 PRE PREB EQ EQB VBLP VDD VSS precharge
xpb AB0 AB1 PRE PREB EQ EQB VBLP VDD VSS precharge

* the complement outputs carry a wire equal to the read bus on Q, so both output stages load the latch alike
cwqbt QB_T VSS 5f
cwqbm QB_M VSS 5f
cwqbb QB_B VSS 5f
.ends section
