.subckt wordline_driver IN WL VDD VPP VSS

* input complement
* 1.8 V inverter on VDD with a mid-rail trip point; it loads only one shifter gate of 7.5 fF
xinvn INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xinvp INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* shifter pull-downs
* the gates see only VDD, so at slow NMOS and 1.62 V each must still win against a fast PMOS
* load with 3.6 V of drive: 12 times its W/L, which switches down to 1.2 V of VDD at fs
xpdl SHB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=3.05 as=3.05 pd=11.22 ps=11.22
xpdr SH INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=3.05 as=3.05 pd=11.22 ps=11.22

* cross-coupled loads
* smallest device; a longer channel would leave SHB too slow to turn the output NMOS on,
* and that edge sets the wordline fall
xpul SHB SH VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.256 as=0.256 pd=2.06 ps=2.06
xpur SH SHB VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.256 as=0.256 pd=2.06 ps=2.06

* output inverter
* a data row is about 65 fF (38 fF of access gates and 25 fF of wire); this PMOS takes it
* to 90% of VPP about 0.6 ns after SHB falls
xoutp WL SHB VPP VPP sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.83 as=1.83 pd=7.22 ps=7.22
* half the PMOS width is enough for the fall, and it keeps the load on SHB small
xoutn WL SHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.915 as=0.915 pd=4.22 ps=4.22

.ends wordline_driver
