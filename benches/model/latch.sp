latch: resolve time of the sense amplifier at each section's decision level, 20 mV apart
.include corner_blocks.spice
.include $ROOT/design/column_group.spice

vdd vdd_src 0 {vdd}
rvdd vdd_src VDD 0.5
cvdd VDD 0 200p
vss VSS 0 0

* SAE and SAPB from a section's share of the row, four drivers with the row's gates and wire
vsae sae_src 0 pwl(0 0 2n 0 2.2n {vdd})
rsae sae_src sae_in 100
xdsae sae_in SAE SAPB VDD VSS control_driver m=4
xlsae SAE SAPB VDD VSS row_load_ctl
rtrim trim VSS 1k
roff OFF VSS 100

* one amplifier a section, BLT 20 mV above BLC around VBLP + 0.3 (Vref - VBLP), each input on 30 fF,
* GEN held off so that the tails start from their operating point
xamp_l tl cl SAE SAPB OFF trim trim trim trim OFF OFF OFF ql qbl VDD VSS sense_amp
xamp_c tc cc SAE SAPB OFF trim trim trim trim OFF OFF OFF qc qbc VDD VSS sense_amp
xamp_r tr cr SAE SAPB OFF trim trim trim trim OFF OFF OFF qr qbr VDD VSS sense_amp
ctl tl VSS 30f
ccl cl VSS 30f
ctc tc VSS 30f
ccc cc VSS 30f
ctr tr VSS 30f
ccr cr VSS 30f
.ic v(tl)={0.4*vdd+0.01} v(cl)={0.4*vdd-0.01} v(tc)={0.5*vdd+0.01} v(cc)={0.5*vdd-0.01}
.ic v(tr)={0.6*vdd+0.01} v(cr)={0.6*vdd-0.01}

.option num_threads=1
.save v(SAE) v(ql) v(qbl) v(qc) v(qbc) v(qr) v(qbr) v(VDD)

.control
tran 10p 12n
meas tran supply find v(VDD) at=1n
let half = 0.5*supply
let high = 0.9*supply
let low = 0.1*supply
meas tran enable when v(SAE)=$&half rise=1
* the enable pulls both outputs up at first; the loser falls back once its input rises, so the latch
* has resolved when the winner last crosses 90% and the loser last crosses 10% of the supply. A loser
* held above 10% until the enable counts as falling there, because a fast latch keeps it below 10%
let qbl_held = v(qbl) + supply*(time lt enable)
let qbc_held = v(qbc) + supply*(time lt enable)
let qbr_held = v(qbr) + supply*(time lt enable)
meas tran q_l when v(ql)=$&high rise=last
meas tran q_c when v(qc)=$&high rise=last
meas tran q_r when v(qr)=$&high rise=last
meas tran qb_l when qbl_held=$&low fall=last
meas tran qb_c when qbc_held=$&low fall=last
meas tran qb_r when qbr_held=$&low fall=last
meas tran q_l_end find v(ql) at=12n
meas tran q_c_end find v(qc) at=12n
meas tran q_r_end find v(qr) at=12n
meas tran qb_l_end find v(qbl) at=12n
meas tran qb_c_end find v(qbc) at=12n
meas tran qb_r_end find v(qbr) at=12n
.endc
.end
