access device length: droop at ff_hot against top-level clip at fs_cold
* run by tools/sweeps/access_length.sh, which sets the corner and the length
.param lacc=0.8
.include design/cell_array.spice
.option num_threads=1

* clip: write VDD through WL at VPP for the 10 ns of Drive, then read the stored level
vbl bl 0 pwl(0 0 1n 0 1.1n {vdd})
vwl wl 0 pwl(0 0 1n 0 1.2n {vpp} 11n {vpp} 12n 0)
xclip bl wl sn_clip 0 dram_cell lacc={lacc}

* droop: floating cell at VDD, sub-bitline and word line at 0 V
vz z 0 0
xdroop z z sn_droop 0 dram_cell lacc={lacc}
.ic v(sn_droop)={vdd}

.tran 100n 200u uic
.meas tran v_written find v(sn_clip) at=20n
.meas tran v0 find v(sn_droop) at=1u
.meas tran v50 find v(sn_droop) at=51u
.meas tran v200 find v(sn_droop) at=200u
.meas tran clip_mv param='(vdd-v_written)*1000'
.meas tran droop50_mv param='(v0-v50)*1000'
.meas tran droop200_mv param='(v0-v200)*1000'
.end
