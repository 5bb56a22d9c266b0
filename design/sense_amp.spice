* trimmed cross-coupled sense amplifier

.subckt sense_amp BLT BLC SAE SAPB GEN TRIM3 TRIM2 TRIM1 TRIM0 WE D DB Q QB VDD VSS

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

* tail fingers, one instance each: a unit of 0.84/1.0 against the 4/0.15 tail is 2.7 to 3.6 mV at
* section L and 4.2 to 5.8 mV at R (trim bench, tt, five samples), so R's seven steps reach its largest
* untrimmed offset of those samples, 31.2 mV; at 0.64 wide R's steps were 3.4 to 4.0 mV and left that
* amplifier 4.1 mV at code -7. The length holds the threshold low for L's small overdrive
xft0a st SAE ft0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xft1a st SAE ft1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xft1b st SAE ft1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xft2a st SAE ft2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xft2b st SAE ft2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xft2c st SAE ft2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xft2d st SAE ft2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfc0a sc SAE fc0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfc1a sc SAE fc1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfc1b sc SAE fc1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfc2a sc SAE fc2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfc2b sc SAE fc2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfc2c sc SAE fc2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfc2d sc SAE fc2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1.0 ad=0.244 as=0.244 pd=2.26 ps=2.26

* write port: minimum nfets, about four times the restoring pmos, so a resolved latch flips
xwt BLT WE D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xwc BLC WE DB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* outputs: Q is nor(BLC, SAPB) and QB nor(BLT, SAPB), minimum devices on both nodes
* SAPB high opens the pull-up and grounds the output, so nothing conducts while the latch inputs sit mid-rail.
* The latch-gated pmos sits on VDD, so its inner node idles at VDD whatever the last decision
xqpe Q SAPB qm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqp qm BLC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqn Q BLC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqg Q SAPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbpe QB SAPB bm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp bm BLT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbn QB BLT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbg QB SAPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* resets on GEN: the tails and every finger node go to VSS early in each cycle, so every firing starts
* from one state whatever the last decision or the time since it. The tails then rise through the pair
* from PRE to SAE, which keeps the pair conducting before SAE. Without the resets the fingers of the side
* that a code leaves off kept the charge of SAE's last fall and took back most of the code's step
xrst st GEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrsc sc GEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt0 ft0 GEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt1 ft1 GEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrt2 ft2 GEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrc0 fc0 GEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrc1 fc1 GEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrc2 fc2 GEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sense_amp
