droop of a top-level cell with its sub-bitline at 0 V

vdd vdd_src 0 {vdd}
rvdd vdd_src VDD 1
vss VSS 0 0

* write VDD into the WL0 cell of column T, then hold the sub-bitline at 0 V
vbl bl_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
rbl bl_src bt0 100
vwl wl_src 0 pwl(0 {vpp} 2n {vpp} 3n 0)
rwl wl_src wl0 100

xarray wl0 VSS VSS VSS VSS VSS VSS VSS
+ VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD
+ VSS VSS VSS
+ bt0 bt1 bm0 bm1 bb0 bb1 et0 et1 em0 em1 eb0 eb1
+ at0 at1 am0 am1 ab0 ab1 VDD VSS cell_array

* junction part: the same storage diffusion and plate with no channel across the device, charged near VDD
xjct_access sn_jct VSS sn_jct VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.7 ad=0.256 as=0 pd=2.06 ps=0
xjct_store sn_jct VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
ijct 0 sn_jct pwl(0 0 10n 0 10.1n {vdd*25.1e-15/10n} 20n {vdd*25.1e-15/10n} 20.1n 0)

* cell capacitance: 10 fC into a lone plate
rprobe sn_cap 0 1T
iprobe 0 sn_cap pwl(0 0 100n 0 100.1n 1u 110n 1u 110.1n 0)
xcap_store sn_cap VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

.option num_threads=1
* the default gmin of 1e-12 S across each junction would add 1.95 pA at 1.95 V, twelve times the storage diffusion's own leakage
.option gmin=1e-15
.tran 100n 201u
.save v(xarray.st0t) v(sn_jct) v(sn_cap)

.meas tran v_start find v(xarray.st0t) at=1u
.meas tran v_50us find v(xarray.st0t) at=51u
.meas tran v_200us find v(xarray.st0t) at=201u
.meas tran droop_50us_mv param='(v_start-v_50us)*1000'
.meas tran droop_200us_mv param='(v_start-v_200us)*1000'
.meas tran vj_start find v(sn_jct) at=1u
.meas tran vj_50us find v(sn_jct) at=51u
.meas tran junction_mv param='(vj_start-vj_50us)*1000'
.meas tran channel_mv param='droop_50us_mv-junction_mv'
.meas tran vc_step find v(sn_cap) at=200n
.meas tran cell_ff param='10e-15/vc_step*1e15'
.meas tran junction_pa param='cell_ff*junction_mv/50'
.meas tran channel_pa param='cell_ff*channel_mv/50'
.end
