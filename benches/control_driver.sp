control driver with a full row of transmission gates
.param gate_count=96
.param wire_length=250
.param wire_cap_per_um=0.1f

* supplies
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 2
vvblp vblp_source 0 {vdd/2}
rvblp vblp_source bitline 100

* logic input, 100 ps edges from a 100 ohm source
vin in_source 0 pulse(0 {vdd} 2n 100p 100p 10n 20n)
rin in_source in 100

xdriver in out outb vdd 0 control_driver

* row load, the gates of every switch on one control pair
xgaten bitline out bitline 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m={gate_count}
xgatep bitline outb bitline vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m={gate_count}
* estimated wire
cwiretrue out 0 {wire_length*wire_cap_per_um}
cwirecomp outb 0 {wire_length*wire_cap_per_um}

.option num_threads=1
.tran 5p 22n

.control
save v(in) v(out) v(outb) v(vdd) vvdd#branch
run

meas tran supply find v(vdd) at=1.5n
let low = 0.1*supply
let middle = 0.5*supply
let high = 0.9*supply

meas tran out_rise trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1
meas tran out_fall trig v(out) val=$&high fall=1 targ v(out) val=$&low fall=1
meas tran outb_fall trig v(outb) val=$&high fall=1 targ v(outb) val=$&low fall=1
meas tran outb_rise trig v(outb) val=$&low rise=1 targ v(outb) val=$&high rise=1
meas tran on_skew trig v(out) val=$&middle rise=1 targ v(outb) val=$&middle fall=1
meas tran off_skew trig v(out) val=$&middle fall=1 targ v(outb) val=$&middle rise=1
meas tran delay trig v(in) val=$&middle rise=1 targ v(out) val=$&middle rise=1
meas tran charge integ vvdd#branch from=1.5n to=21.5n

let edge = out_rise
if out_fall > edge
  let edge = out_fall
end
if outb_rise > edge
  let edge = outb_rise
end
if outb_fall > edge
  let edge = outb_fall
end
let skew = abs(on_skew)
if abs(off_skew) > skew
  let skew = abs(off_skew)
end
let edge_ns = 1e9*edge
let skew_ps = 1e12*skew
let delay_ns = 1e9*delay
let cycle_pj = -1e12*charge*supply
print edge_ns skew_ps delay_ns cycle_pj
.endc

.end
