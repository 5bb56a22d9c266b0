leakage spread: channel current of mismatched copies of the data cell with its storage node at 0 V
* the first seed option is the one that counts, so this one comes ahead of the corner's header
.option seed=11
.include corner_blocks.spice
.param MC_MM_SWITCH=1

vdd vdd_src 0 {vdd}
rvdd vdd_src VDD 0.5
vblp vblp_src 0 {vdd/2}
rvblp vblp_src VBLP 20
vss VSS 0 0
vwl wl_copies 0 0

* the copies, written by model/characterise.tcl, with every line at VBLP and every storage node held at 0 V
.include access_copies.spice

.option gmin=1e-15 num_threads=1

.control
set numdgt=10
op
print all
* junction part, with the access device's gate below its source
alter vwl dc = -0.4
op
echo @@ junction
print all
.endc
.end
