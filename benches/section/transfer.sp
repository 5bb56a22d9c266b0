transfer ratio of one sub-bitline of the drawn section
* a level-3 cell on BT0 shares with its sub-bitline and amplifier input alone, and the three-line ratio follows;
* node names are those of the extracted section, which signoff/section.toml always simulates

vdd vdd_src 0 {vdd}
rvdd vdd_src VDD 0.5
vpp vpp_src 0 {vpp}
rvpp vpp_src VPP 5
vblp vblp_src 0 {vdd/2}
rvblp vblp_src VBLP 20
vss VSS 0 0

* controls: GEN sets every line to VBLP and resets the amplifiers, PRE holds the lines while the
* amplifiers' tails rise as they do from PRE to Signal in a read, and WL0 then opens the cell; ISO
* joins the amplifier inputs throughout
vgen gen_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rgen gen_src GEN 100
vgenb genb_src 0 pwl(0 0 20n 0 20.1n {vdd})
rgenb genb_src GENB 100
viso iso_src 0 pwl(0 {vdd})
riso iso_src ISO 100
visob isob_src 0 0
risob isob_src ISOB 100
vpre pre_src 0 pwl(0 0 25n 0 25.1n {vdd} 60n {vdd} 60.1n 0)
rpre pre_src PRE 100
vpreb preb_src 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 60n 0 60.1n {vdd})
rpreb preb_src PREB 100
vwl wl_src 0 pwl(0 0 65n 0 65.5n {vpp})
rwl wl_src WL0 100

* off controls and idle inputs; the rows and switches that stay off are tied inside each copy
roff12 EQ VSS 100
ron5 EQB VDD 100
roff13 SAE VSS 100
ron6 SAPB VDD 100
roff14 WE VSS 100
rtrim trim VSS 1k

* two copies of the drawn section: in the first the cell on BT0 holds level 3, in the second VBLP, so
* the second line moves by the word line's kick alone and the difference of the two is the charge shared
.subckt slice WL0 GEN GENB ISO ISOB PRE PREB EQ EQB SAE SAPB WE trim VBLP VDD VSS
xsection WL0 WL1 WL2 WL3 RW0 RW1 GW0 GW1
+ GEN GENB REF0 REF0B REF1 REF1B SWT0 SWT0B SWT1 SWT1B ISO ISOB
+ PRE PREB EQ EQB SAE SAPB WE
+ VSS VSS VSS VSS VSS VSS qt qm qb
+ trim trim trim trim trim trim trim trim trim trim trim trim
+ VBLP VBLP VBLP
+ bt0 bt1 bm0 bm1 bb0 bb1 et0 et1 em0 em1 eb0 eb1
+ VDD VBLP VSS section
roff0 WL1 VSS 100
roff1 WL2 VSS 100
roff2 WL3 VSS 100
roff3 RW0 VSS 100
roff4 RW1 VSS 100
roff5 GW0 VSS 100
roff6 GW1 VSS 100
roff7 REF0 VSS 100
roff8 REF1 VSS 100
roff9 SWT0 VSS 100
roff10 SWT1 VSS 100
ron0 REF0B VDD 100
ron1 REF1B VDD 100
ron2 SWT0B VDD 100
ron3 SWT1B VDD 100
.ends slice

xshare WL0 GEN GENB ISO ISOB PRE PREB EQ EQB SAE SAPB WE trim VBLP VDD VSS slice
xkick WL0 GEN GENB ISO ISOB PRE PREB EQ EQB SAE SAPB WE trim VBLP VDD VSS slice
.ic v(xshare.xsection.xarray_st0t)={vdd} v(xkick.xsection.xarray_st0t)={vdd/2}

* cell capacitance: 10 fC into a lone plate
rprobe sn_cap 0 1T
iprobe 0 sn_cap pwl(0 0 1n 0 1.1n 1u 11n 1u 11.1n 0)
xcap_store sn_cap VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

.option num_threads=1
.tran 0.1n 85n
.meas tran cell_before find v(xshare.xsection.xarray_st0t) at=64.9n
.meas tran line_before find v(xshare.xsection.at0) at=64.9n
.meas tran line_after find v(xshare.xsection.at0) at=84.9n
.meas tran kick_cell_before find v(xkick.xsection.xarray_st0t) at=64.9n
.meas tran kick_before find v(xkick.xsection.at0) at=64.9n
.meas tran kick_after find v(xkick.xsection.at0) at=84.9n
.meas tran kick_mv param='(kick_after-kick_before)*1000'
.meas tran one_line_ratio param='((line_after-line_before)-(kick_after-kick_before))/((cell_before-line_before)-(kick_cell_before-kick_before))'
.meas tran vc_step find v(sn_cap) at=20n
.meas tran cell_ff param='10/vc_step'
.meas tran cbl_ff param='cell_ff*(1-one_line_ratio)/one_line_ratio'
.meas tran transfer_ratio param='cell_ff/(3*cbl_ff+cell_ff)'
.end
