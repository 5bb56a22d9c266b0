* trimmed cross-coupled sense amplifier

.subckt sense_amp BLT BLC SAE SAPB TRIM3 TRIM2 TRIM1 TRIM0 WE D DB Q QB VDD VSS

* latch pair: low-Vt so that section L's inputs (0.65 V at 1.62 V, -40 C) still give overdrive, 1 um2 for about 5 mV sigma
xnt BLT BLC st VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc BLC BLT sc VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* restoring pair: W/L of 2 restores the high side within a step and keeps the sub-bitline load low
xpt BLT BLC sp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc BLC BLT sp VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pmos enable: shared, well above the pair's need
xpe sp SAPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* split tails: wide so the sources sit near VSS, which keeps the trim step nearly flat across the section levels
xtt st SAE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtc sc SAE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim sign: TRIM3 low (code +n) adds n fingers under the BLT side, which raises the
* input offset (the BLT minus BLC difference at which the decision flips) by about n steps
xsip s3b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsin s3b TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sign switches: wide, so they add little to the finger resistance
xzt zt s3b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzc zc TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* magnitude switches: width follows the weight
xmt0 ft0 TRIM0 zt VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmt1 ft1 TRIM1 zt VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmt2 ft2 TRIM2 zt VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmc0 fc0 TRIM0 zc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc1 fc1 TRIM1 zc VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmc2 fc2 TRIM2 zc VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* tail fingers, one instance each: a unit of 0.64/1.0 against the 4/0.15 tail is 2.3 to 2.7 mV at
* section L and 4.5 to 5.3 mV at R with SAE on its four-driver edge (tt, converged trim), so L's
* seven steps reach the 17.6 mV of the largest untrimmed offset at tt (0.42 wide kept 6.9 mV of
* it at code -7, 0.55 kept 4.3 mV); the length holds the threshold low for L's small overdrive
* (0.603 V at 0.6 um, 0.577 V at 1.0 um, tt)
xft0a st SAE ft0 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=1.0 ad=0.186 as=0.186 pd=1.86 ps=1.86
xft1a st SAE ft1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=1.0 ad=0.186 as=0.186 pd=1.86 ps=1.86
xft1b st SAE ft1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=1.0 ad=0.186 as=0.186 pd=1.86 ps=1.86
xft2a st SAE ft2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=1.0 ad=0.186 as=0.186 pd=1.86 ps=1.86
xft2b st SAE ft2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=1.0 ad=0.186 as=0.186 pd=1.86 ps=1.86
xft2c st SAE ft2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=1.0 ad=0.186 as=0.186 pd=1.86 ps=1.86
xft2d st SAE ft2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=1.0 ad=0.186 as=0.186 pd=1.86 ps=1.86
xfc0a sc SAE fc0 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=1.0 ad=0.186 as=0.186 pd=1.86 ps=1.86
xfc1a sc SAE fc1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=1.0 ad=0.186 as=0.186 pd=1.86 ps=1.86
xfc1b sc SAE fc1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=1.0 ad=0.186 as=0.186 pd=1.86 ps=1.86
xfc2a sc SAE fc2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=1.0 ad=0.186 as=0.186 pd=1.86 ps=1.86
xfc2b sc SAE fc2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=1.0 ad=0.186 as=0.186 pd=1.86 ps=1.86
xfc2c sc SAE fc2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=1.0 ad=0.186 as=0.186 pd=1.86 ps=1.86
xfc2d sc SAE fc2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=1.0 ad=0.186 as=0.186 pd=1.86 ps=1.86

* write port: minimum nfets, about four times the restoring pmos, so a resolved latch flips
xwt BLT WE D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwc BLC WE DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* outputs: Q is nor(BLC, SAPB) and QB nor(BLT, SAPB), minimum devices on both nodes
* SAPB high opens the pull-up and grounds the output, so nothing conducts while the latch inputs sit mid-rail
xqpe qm SAPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqp Q BLC qm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqn Q BLC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqg Q SAPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbpe bm SAPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp QB BLT bm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn QB BLT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbg QB SAPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sense_amp
