cell: storage node capacitance, switch and access conductance, storage node leakage
.include corner_blocks.spice

vdd vdd_src 0 {vdd}
rvdd vdd_src VDD 0.5
vpp vpp_src 0 {vpp}
rvpp vpp_src VPP 5
vblp vblp_src 0 {vdd/2}
rvblp vblp_src VBLP 20
vss VSS 0 0

* leakage array
* Every row is on the gate net and every switch is off. Lines T are at VBLP, M at VSS and B at VDD, and
* the storage nodes of rows WL0, WL2, WL1 and WL3 are held at levels 0, 1, 2 and 3.
vwl wl_leak 0 0
xleak wl_leak wl_leak wl_leak wl_leak wl_leak wl_leak wl_leak wl_leak
+ VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD VSS VDD
+ VBLP VBLP VBLP
+ VBLP VBLP VSS VSS VDD VDD VBLP VBLP VBLP VBLP VBLP VBLP
+ VBLP VBLP VBLP VBLP VBLP VBLP VDD VSS cell_array
vsn_0_vblp xleak.st0t 0 0
vsn_0_gnd xleak.sm0t 0 0
vsn_0_vdd xleak.sb0t 0 0
vsn_1_vblp xleak.st2t 0 {vdd/3}
vsn_1_gnd xleak.sm2t 0 {vdd/3}
vsn_1_vdd xleak.sb2t 0 {vdd/3}
vsn_2_vblp xleak.st1c 0 {2*vdd/3}
vsn_2_gnd xleak.sm1c 0 {2*vdd/3}
vsn_2_vdd xleak.sb1c 0 {2*vdd/3}
vsn_3_vblp xleak.st3c 0 {vdd}
vsn_3_gnd xleak.sm3c 0 {vdd}
vsn_3_vdd xleak.sb3c 0 {vdd}

* conductance array
* SWT1, REF0 and WL1 are on. The SWT1 gate of column T runs from BT1 to ET1, the REF0 gate from BT0 to
* BM0 and the WL1 cell of column B from BB1 to its storage node. BB0 sits at BM0's voltage and every
* other node at LEVEL, so no other gate carries current.
.subckt switch_array LEVEL HIGH SWT_LOW REF_LOW VDD VPP VSS
xarray VSS VPP VSS VSS VSS VSS VSS VSS
+ VSS VDD VDD VSS VSS VDD VSS VDD VDD VSS VSS VDD
+ LEVEL LEVEL LEVEL
+ HIGH HIGH REF_LOW LEVEL REF_LOW HIGH LEVEL SWT_LOW LEVEL LEVEL LEVEL LEVEL
+ LEVEL LEVEL LEVEL LEVEL LEVEL LEVEL VDD VSS cell_array
.ends switch_array

* conductance at 0.35, 0.45, 0.5, 0.55 and 0.65 of VDD, 10 mV across, measured on the low side
* the points crowd mid-rail, where both devices of a switch are weakest at ss_cold
vlevel_1 level_1 0 {0.35*vdd}
vlevel_2 level_2 0 {0.45*vdd}
vlevel_3 level_3 0 {0.5*vdd}
vlevel_4 level_4 0 {0.55*vdd}
vlevel_5 level_5 0 {0.65*vdd}
vhigh_1 high_1 0 {0.35*vdd+5m}
vhigh_2 high_2 0 {0.45*vdd+5m}
vhigh_3 high_3 0 {0.5*vdd+5m}
vhigh_4 high_4 0 {0.55*vdd+5m}
vhigh_5 high_5 0 {0.65*vdd+5m}
vlow_1 low_1 0 {0.35*vdd-5m}
vlow_2 low_2 0 {0.45*vdd-5m}
vlow_3 low_3 0 {0.5*vdd-5m}
vlow_4 low_4 0 {0.55*vdd-5m}
vlow_5 low_5 0 {0.65*vdd-5m}
xswitch_1 level_1 high_1 swt_1 ref_1 VDD VPP VSS switch_array
xswitch_2 level_2 high_2 swt_2 ref_2 VDD VPP VSS switch_array
xswitch_3 level_3 high_3 swt_3 ref_3 VDD VPP VSS switch_array
xswitch_4 level_4 high_4 swt_4 ref_4 VDD VPP VSS switch_array
xswitch_5 level_5 high_5 swt_5 ref_5 VDD VPP VSS switch_array
vswt_1 swt_1 low_1 0
vswt_2 swt_2 low_2 0
vswt_3 swt_3 low_3 0
vswt_4 swt_4 low_4 0
vswt_5 swt_5 low_5 0
vref_1 ref_1 low_1 0
vref_2 ref_2 low_2 0
vref_3 ref_3 low_3 0
vref_4 ref_4 low_4 0
vref_5 ref_5 low_5 0
vaccess_1 xswitch_1.xarray.sb1c low_1 0
vaccess_2 xswitch_2.xarray.sb1c low_2 0
vaccess_3 xswitch_3.xarray.sb1c low_3 0
vaccess_4 xswitch_4.xarray.sb1c low_4 0
vaccess_5 xswitch_5.xarray.sb1c low_5 0

* 10 fC into an idle cell on a line at mid-rail, from level 1
icap 0 xswitch_3.xarray.st2t pwl(0 0 1n 0 1.1n 1u 11n 1u 11.1n 0)
.ic v(xswitch_3.xarray.st2t)={vdd/3}

* the default gmin of 1e-12 S across each junction is as large as the leakage itself
.option gmin=1e-15 num_threads=1
.save v(xswitch_3.xarray.st2t)
.save i(vsn_0_vblp) i(vsn_0_gnd) i(vsn_0_vdd) i(vsn_1_vblp) i(vsn_1_gnd) i(vsn_1_vdd)
.save i(vsn_2_vblp) i(vsn_2_gnd) i(vsn_2_vdd) i(vsn_3_vblp) i(vsn_3_gnd) i(vsn_3_vdd)
.save v(high_1) v(high_2) v(high_3) v(high_4) v(high_5) v(low_1) v(low_2) v(low_3) v(low_4) v(low_5)
.save i(vswt_1) i(vswt_2) i(vswt_3) i(vswt_4) i(vswt_5) i(vref_1) i(vref_2) i(vref_3) i(vref_4) i(vref_5)
.save i(vaccess_1) i(vaccess_2) i(vaccess_3) i(vaccess_4) i(vaccess_5)

.control
set numdgt=10
tran 0.1n 12n
meas tran cap_before find v(xswitch_3.xarray.st2t) at=0.9n
meas tran cap_after find v(xswitch_3.xarray.st2t) at=12n

op
print i(vsn_0_vblp) i(vsn_0_gnd) i(vsn_0_vdd) i(vsn_1_vblp) i(vsn_1_gnd) i(vsn_1_vdd)
print i(vsn_2_vblp) i(vsn_2_gnd) i(vsn_2_vdd) i(vsn_3_vblp) i(vsn_3_gnd) i(vsn_3_vdd)
print v(high_1) v(high_2) v(high_3) v(high_4) v(high_5) v(low_1) v(low_2) v(low_3) v(low_4) v(low_5)
print i(vswt_1) i(vswt_2) i(vswt_3) i(vswt_4) i(vswt_5) i(vref_1) i(vref_2) i(vref_3) i(vref_4) i(vref_5)
print i(vaccess_1) i(vaccess_2) i(vaccess_3) i(vaccess_4) i(vaccess_5)

* junction part, with the access device's gate below its source
alter vwl dc = -0.4
op
echo @@ junction
print i(vsn_0_vblp) i(vsn_0_gnd) i(vsn_0_vdd) i(vsn_1_vblp) i(vsn_1_gnd) i(vsn_1_vdd)
print i(vsn_2_vblp) i(vsn_2_gnd) i(vsn_2_vdd) i(vsn_3_vblp) i(vsn_3_gnd) i(vsn_3_vdd)
.endc
.end
