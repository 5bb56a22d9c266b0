wordline driver with a full data row
.param access_length=0.7
.param row_devices=48
.param wire_length=250
.param wire_cap_per_um=0.1f

* supplies
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 2
vvpp vpp_source 0 {vpp}
rvpp vpp_source vpp 2
vvblp vblp_source 0 {vdd/2}
rvblp vblp_source bitline 100

* logic input, 100 ps edges from a 100 ohm source
vin in_source 0 pulse(0 {vdd} 5n 100p 100p 20n 100n)
rin in_source in 100

xdriver in wl vdd vpp 0 wordline_driver

* row load
* drain and source sit on the bitline at VBLP, so the channel inverts as it would under a cell
xaccess bitline wl bitline 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l={access_length} ad=0.256 as=0.256 pd=2.06 ps=2.06 m={row_devices}
* estimated wire
cwire wl 0 {wire_length*wire_cap_per_um}

.option num_threads=1
.tran 10p 45n

.control
save v(in) v(wl) v(vpp) vvpp#branch
run

meas tran vpp_level find v(vpp) at=4n
let rise_level = 0.9*vpp_level
let fall_level = 0.1*vpp_level
meas tran input_top find v(in) at=24n
let input_level = 0.5*input_top
meas tran rise_time trig v(in) val=$&input_level rise=1 targ v(wl) val=$&rise_level rise=1
meas tran fall_time trig v(in) val=$&input_level fall=1 targ v(wl) val=$&fall_level fall=1
meas tran wl_high find v(wl) at=24n
meas tran vpp_high find v(vpp) at=24n
meas tran wl_low find v(wl) at=44n
meas tran current_high avg vvpp#branch from=20n to=24n
meas tran current_low avg vvpp#branch from=40n to=44n

let rise_ns = rise_time*1e9
let fall_ns = fall_time*1e9
let high_margin_mv = (vpp_high - wl_high)*1e3
let low_margin_mv = wl_low*1e3
let static_ua = -1e6*current_high
if -1e6*current_low > static_ua
  let static_ua = -1e6*current_low
end
print rise_ns fall_ns high_margin_mv low_margin_mv static_ua
.endc

.end
