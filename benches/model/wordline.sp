wordline: word line driver delay and rise with a full data row
.include corner_blocks.spice

vdd vdd_src 0 {vdd}
rvdd vdd_src VDD 2
vpp vpp_src 0 {vpp}
rvpp vpp_src VPP 2
vblp vblp_src 0 {vdd/2}
rvblp vblp_src bitline 100
vss VSS 0 0

vin in_src 0 pwl(0 0 5n 0 5.2n {vdd} 25n {vdd} 25.2n 0)
rin in_src in 100
xdriver in wl VDD VPP VSS wordline_driver

* the word line driver bench's data row, 48 access gates over channels held at VBLP and 250 um of wire
xaccess bitline wl bitline VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.7 ad=0.256 as=0.256 pd=2.06 ps=2.06 m=48
cwire wl VSS 25f

.option num_threads=1
.save v(in) v(wl) v(VPP)

.control
tran 10p 20n
meas tran vpp_level find v(VPP) at=4n
meas tran input_top find v(in) at=15n
let input_half = 0.5*input_top
let wl_half = 0.5*vpp_level
let wl_low = 0.1*vpp_level
let wl_high = 0.9*vpp_level
meas tran delay trig v(in) val=$&input_half rise=1 targ v(wl) val=$&wl_half rise=1
meas tran rise trig v(wl) val=$&wl_low rise=1 targ v(wl) val=$&wl_high rise=1
.endc
.end
