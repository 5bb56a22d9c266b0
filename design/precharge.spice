* precharge to VBLP and equalizer of one amplifier pair

.subckt precharge BLT BLC PRE PREB EQ EQB VBLP VDD VSS
* transmission gates with a low-Vt nfet and a 0.84 um regular-Vt pfet, as in the array's switches
xnt BLT PRE VBLP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpt BLT PREB VBLP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnc BLC PRE VBLP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc BLC PREB VBLP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* equalizer on its own control, so the trim cycle can join a pair at the section's level
xne BLT EQ BLC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpe BLT EQB BLC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends precharge
