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

* amplifiers
xsat AT0 AT1 SAE SAPB TRIM_T3 TRIM_T2 TRIM_T1 TRIM_T0 WE D_T DB_T Q_T QB_T VDD VSS sense_amp
xsam AM0 AM1 SAE SAPB TRIM_M3 TRIM_M2 TRIM_M1 TRIM_M0 WE D_M DB_M Q_M QB_M VDD VSS sense_amp
xsab AB0 AB1 SAE SAPB TRIM_B3 TRIM_B2 TRIM_B1 TRIM_B0 WE D_B DB_B Q_B QB_B VDD VSS sense_amp

* precharge and equalizers
xpt AT0 AT1 PRE PREB EQ EQB VBLP VDD VSS precharge
xpm AM0 AM1 PRE PREB EQ EQB VBLP VDD VSS precharge
xpb AB0 AB1 PRE PREB EQ EQB VBLP VDD VSS precharge

* the complement outputs carry a wire equal to the read bus on Q, so both output stages load the latch alike
cwqbt QB_T VSS 5f
cwqbm QB_M VSS 5f
cwqbb QB_B VSS 5f
.ends section
