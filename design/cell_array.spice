* cell array of one section: 12 data cells, 6 dummy cells and the sub-bitline switches

.subckt dram_cell BL WL SN VSS lacc=0.7
* access device: thick oxide so the word line can sit at VPP and write a full VDD
* l=0.7 from the droop-against-clip sweep; storage side is the smallest contacted diffusion
xaccess BL WL SN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l={lacc} ad=0.256 as=0.256 pd=2.06 ps=2.06
* 3.7 um plate: 29.6 fF typical, 25.1 fF at cap low
xstore SN VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
.ends dram_cell

.subckt tgate A B EN ENB VDD VSS w=0.42
* w sets the nfet, which carries mid-rail levels; the pfet is 0.84 um throughout
* low-Vt nfet: at ss_cold and 1.62 V a regular-Vt gate passing 0.81 V is 870 kohm, with this nfet 150 kohm
* regular-Vt pfet, doubled for levels above VBLP at ss_cold: a low-Vt one leaks 245 nA at ff_hot with its gate and source at VDD
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xp A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends tgate

.subckt tgate_half A VDD VSS w=0.42
* dummy half: the junctions of one switch terminal, gates held off
xn A VSS A VSS sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15 ad={0.29*w} as={0.145*w} pd={2*w+0.58} ps={w+0.29}
xp A VDD A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.122 pd=2.26 ps=1.13
.ends tgate_half

.subckt cell_array WL0 WL1 WL2 WL3 RW0 RW1 GW0 GW1
+ GEN GENB REF0 REF0B REF1 REF1B SWT0 SWT0B SWT1 SWT1B ISO ISOB
+ VDC_T VDC_M VDC_B
+ BT0 BT1 BM0 BM1 BB0 BB1 ET0 ET1 EM0 EM1 EB0 EB1
+ AT0 AT1 AM0 AM1 AB0 AB1 VDD VSS

* data cells, even rows on true lines
xc0t BT0 WL0 st0t VSS dram_cell
xc0m BM0 WL0 sm0t VSS dram_cell
xc0b BB0 WL0 sb0t VSS dram_cell
xc2t BT0 WL2 st2t VSS dram_cell
xc2m BM0 WL2 sm2t VSS dram_cell
xc2b BB0 WL2 sb2t VSS dram_cell

* data cells, odd rows on complement lines
xc1t BT1 WL1 st1c VSS dram_cell
xc1m BM1 WL1 sm1c VSS dram_cell
xc1b BB1 WL1 sb1c VSS dram_cell
xc3t BT1 WL3 st3c VSS dram_cell
xc3m BM1 WL3 sm3c VSS dram_cell
xc3b BB1 WL3 sb3c VSS dram_cell

* reference cells on column M
xrw0 BM0 RW0 srw0 VSS dram_cell
xrw1 BM1 RW1 srw1 VSS dram_cell

* generate cells on columns T and B
xgw0t BT0 GW0 sgw0t VSS dram_cell
xgw0b BB0 GW0 sgw0b VSS dram_cell
xgw1t BT1 GW1 sgw1t VSS dram_cell
xgw1b BB1 GW1 sgw1b VSS dram_cell

* generate switches to the section's VDC
xgt0 BT0 VDC_T GEN GENB VDD VSS tgate
xgt1 BT1 VDC_T GEN GENB VDD VSS tgate
xgm0 BM0 VDC_M GEN GENB VDD VSS tgate
xgm1 BM1 VDC_M GEN GENB VDD VSS tgate
xgb0 BB0 VDC_B GEN GENB VDD VSS tgate
xgb1 BB1 VDC_B GEN GENB VDD VSS tgate

* vertical switches across the section: they share near the rails in L and R, where a minimum gate is strong
xr0tm BT0 BM0 REF0 REF0B VDD VSS tgate
xr0mb BM0 BB0 REF0 REF0B VDD VSS tgate
xr1tm BT1 BM1 REF1 REF1B VDD VSS tgate
xr1mb BM1 BB1 REF1 REF1B VDD VSS tgate
* column M carries two vertical switch terminals, so T and B get one dummy half each
xr0dt BT0 VDD VSS tgate_half
xr0db BB0 VDD VSS tgate_half
xr1dt BT1 VDD VSS tgate_half
xr1db BB1 VDD VSS tgate_half

* horizontal switches on the east side: the nfet doubled, because Signal shares near mid-rail through two of them
xst0 BT0 ET0 SWT0 SWT0B VDD VSS tgate w=0.84
xsm0 BM0 EM0 SWT0 SWT0B VDD VSS tgate w=0.84
xsb0 BB0 EB0 SWT0 SWT0B VDD VSS tgate w=0.84
xst1 BT1 ET1 SWT1 SWT1B VDD VSS tgate w=0.84
xsm1 BM1 EM1 SWT1 SWT1B VDD VSS tgate w=0.84
xsb1 BB1 EB1 SWT1 SWT1B VDD VSS tgate w=0.84

* isolation to the amplifier nodes: minimum, to keep the sub-bitline light; they pass rails in Drive
xit0 BT0 AT0 ISO ISOB VDD VSS tgate
xit1 BT1 AT1 ISO ISOB VDD VSS tgate
xim0 BM0 AM0 ISO ISOB VDD VSS tgate
xim1 BM1 AM1 ISO ISOB VDD VSS tgate
xib0 BB0 AB0 ISO ISOB VDD VSS tgate
xib1 BB1 AB1 ISO ISOB VDD VSS tgate

.ends cell_array
