* measures of the signal bench, written by tools/signal_measures.tcl; edit that script, not this file

.meas tran e0_t_v find v(xcolumn.xl.xsection.xarray.st0t) at=1.324e-07
.meas tran e0_t param='(e0_t_v-0*vdd/3)*1000'
.meas tran e0_m_v find v(xcolumn.xl.xsection.xarray.sm0t) at=1.324e-07
.meas tran e0_m param='(e0_m_v-1*vdd/3)*1000'
.meas tran e0_b_v find v(xcolumn.xl.xsection.xarray.sb0t) at=1.324e-07
.meas tran e0_b param='(e0_b_v-2*vdd/3)*1000'
.meas tran e1_t_v find v(xcolumn.xr.xsection.xarray.st0t) at=2.573e-07
.meas tran e1_t param='(e1_t_v-3*vdd/3)*1000'
.meas tran e1_m_v find v(xcolumn.xr.xsection.xarray.sm0t) at=2.573e-07
.meas tran e1_m param='(e1_m_v-2*vdd/3)*1000'
.meas tran e1_b_v find v(xcolumn.xr.xsection.xarray.sb0t) at=2.573e-07
.meas tran e1_b param='(e1_b_v-1*vdd/3)*1000'
.meas tran e2_t_v find v(xcolumn.xc.xsection.xarray.st3c) at=3.823e-07
.meas tran e2_t param='(e2_t_v-3*vdd/3)*1000'
.meas tran e2_m_v find v(xcolumn.xc.xsection.xarray.sm3c) at=3.823e-07
.meas tran e2_m param='(e2_m_v-2*vdd/3)*1000'
.meas tran e2_b_v find v(xcolumn.xc.xsection.xarray.sb3c) at=3.823e-07
.meas tran e2_b param='(e2_b_v-1*vdd/3)*1000'
.meas tran e3_t_v find v(xcolumn.xr.xsection.xarray.st1c) at=5.074e-07
.meas tran e3_t param='(e3_t_v-0*vdd/3)*1000'
.meas tran e3_m_v find v(xcolumn.xr.xsection.xarray.sm1c) at=5.074e-07
.meas tran e3_m param='(e3_m_v-1*vdd/3)*1000'
.meas tran e3_b_v find v(xcolumn.xr.xsection.xarray.sb1c) at=5.074e-07
.meas tran e3_b param='(e3_b_v-2*vdd/3)*1000'
.meas tran m4_lt_c find v(xcolumn.xl.xsection.at0) at=5.773e-07
.meas tran m4_lt_r find v(xcolumn.xl.xsection.at1) at=5.773e-07
.meas tran m4_lt param='-1*(m4_lt_c-m4_lt_r)*1000'
.meas tran m4_ct_c find v(xcolumn.xc.xsection.at0) at=5.773e-07
.meas tran m4_ct_r find v(xcolumn.xc.xsection.at1) at=5.773e-07
.meas tran m4_ct param='-1*(m4_ct_c-m4_ct_r)*1000'
.meas tran m4_rt_c find v(xcolumn.xr.xsection.at0) at=5.773e-07
.meas tran m4_rt_r find v(xcolumn.xr.xsection.at1) at=5.773e-07
.meas tran m4_rt param='-1*(m4_rt_c-m4_rt_r)*1000'
.meas tran m4_lm_c find v(xcolumn.xl.xsection.am0) at=5.773e-07
.meas tran m4_lm_r find v(xcolumn.xl.xsection.am1) at=5.773e-07
.meas tran m4_lm param='1*(m4_lm_c-m4_lm_r)*1000'
.meas tran m4_cm_c find v(xcolumn.xc.xsection.am0) at=5.773e-07
.meas tran m4_cm_r find v(xcolumn.xc.xsection.am1) at=5.773e-07
.meas tran m4_cm param='-1*(m4_cm_c-m4_cm_r)*1000'
.meas tran m4_rm_c find v(xcolumn.xr.xsection.am0) at=5.773e-07
.meas tran m4_rm_r find v(xcolumn.xr.xsection.am1) at=5.773e-07
.meas tran m4_rm param='-1*(m4_rm_c-m4_rm_r)*1000'
.meas tran m4_lb_c find v(xcolumn.xl.xsection.ab0) at=5.773e-07
.meas tran m4_lb_r find v(xcolumn.xl.xsection.ab1) at=5.773e-07
.meas tran m4_lb param='1*(m4_lb_c-m4_lb_r)*1000'
.meas tran m4_cb_c find v(xcolumn.xc.xsection.ab0) at=5.773e-07
.meas tran m4_cb_r find v(xcolumn.xc.xsection.ab1) at=5.773e-07
.meas tran m4_cb param='1*(m4_cb_c-m4_cb_r)*1000'
.meas tran m4_rb_c find v(xcolumn.xr.xsection.ab0) at=5.773e-07
.meas tran m4_rb_r find v(xcolumn.xr.xsection.ab1) at=5.773e-07
.meas tran m4_rb param='-1*(m4_rb_c-m4_rb_r)*1000'
.meas tran e4_t_v find v(xcolumn.xl.xsection.xarray.st0t) at=6.323e-07
.meas tran e4_t param='(e4_t_v-3*vdd/3)*1000'
.meas tran e4_m_v find v(xcolumn.xl.xsection.xarray.sm0t) at=6.323e-07
.meas tran e4_m param='(e4_m_v-2*vdd/3)*1000'
.meas tran e4_b_v find v(xcolumn.xl.xsection.xarray.sb0t) at=6.323e-07
.meas tran e4_b param='(e4_b_v-1*vdd/3)*1000'
.meas tran m5_lt_c find v(xcolumn.xl.xsection.at0) at=7.023e-07
.meas tran m5_lt_r find v(xcolumn.xl.xsection.at1) at=7.023e-07
.meas tran m5_lt param='1*(m5_lt_c-m5_lt_r)*1000'
.meas tran m5_ct_c find v(xcolumn.xc.xsection.at0) at=7.023e-07
.meas tran m5_ct_r find v(xcolumn.xc.xsection.at1) at=7.023e-07
.meas tran m5_ct param='1*(m5_ct_c-m5_ct_r)*1000'
.meas tran m5_rt_c find v(xcolumn.xr.xsection.at0) at=7.023e-07
.meas tran m5_rt_r find v(xcolumn.xr.xsection.at1) at=7.023e-07
.meas tran m5_rt param='1*(m5_rt_c-m5_rt_r)*1000'
.meas tran m5_lm_c find v(xcolumn.xl.xsection.am0) at=7.023e-07
.meas tran m5_lm_r find v(xcolumn.xl.xsection.am1) at=7.023e-07
.meas tran m5_lm param='1*(m5_lm_c-m5_lm_r)*1000'
.meas tran m5_cm_c find v(xcolumn.xc.xsection.am0) at=7.023e-07
.meas tran m5_cm_r find v(xcolumn.xc.xsection.am1) at=7.023e-07
.meas tran m5_cm param='1*(m5_cm_c-m5_cm_r)*1000'
.meas tran m5_rm_c find v(xcolumn.xr.xsection.am0) at=7.023e-07
.meas tran m5_rm_r find v(xcolumn.xr.xsection.am1) at=7.023e-07
.meas tran m5_rm param='-1*(m5_rm_c-m5_rm_r)*1000'
.meas tran m5_lb_c find v(xcolumn.xl.xsection.ab0) at=7.023e-07
.meas tran m5_lb_r find v(xcolumn.xl.xsection.ab1) at=7.023e-07
.meas tran m5_lb param='1*(m5_lb_c-m5_lb_r)*1000'
.meas tran m5_cb_c find v(xcolumn.xc.xsection.ab0) at=7.023e-07
.meas tran m5_cb_r find v(xcolumn.xc.xsection.ab1) at=7.023e-07
.meas tran m5_cb param='-1*(m5_cb_c-m5_cb_r)*1000'
.meas tran m5_rb_c find v(xcolumn.xr.xsection.ab0) at=7.023e-07
.meas tran m5_rb_r find v(xcolumn.xr.xsection.ab1) at=7.023e-07
.meas tran m5_rb param='-1*(m5_rb_c-m5_rb_r)*1000'
.meas tran m6_lt_c find v(xcolumn.xl.xsection.at1) at=8.274e-07
.meas tran m6_lt_r find v(xcolumn.xl.xsection.at0) at=8.274e-07
.meas tran m6_lt param='1*(m6_lt_c-m6_lt_r)*1000'
.meas tran m6_ct_c find v(xcolumn.xc.xsection.at1) at=8.274e-07
.meas tran m6_ct_r find v(xcolumn.xc.xsection.at0) at=8.274e-07
.meas tran m6_ct param='1*(m6_ct_c-m6_ct_r)*1000'
.meas tran m6_rt_c find v(xcolumn.xr.xsection.at1) at=8.274e-07
.meas tran m6_rt_r find v(xcolumn.xr.xsection.at0) at=8.274e-07
.meas tran m6_rt param='1*(m6_rt_c-m6_rt_r)*1000'
.meas tran m6_lm_c find v(xcolumn.xl.xsection.am1) at=8.274e-07
.meas tran m6_lm_r find v(xcolumn.xl.xsection.am0) at=8.274e-07
.meas tran m6_lm param='1*(m6_lm_c-m6_lm_r)*1000'
.meas tran m6_cm_c find v(xcolumn.xc.xsection.am1) at=8.274e-07
.meas tran m6_cm_r find v(xcolumn.xc.xsection.am0) at=8.274e-07
.meas tran m6_cm param='1*(m6_cm_c-m6_cm_r)*1000'
.meas tran m6_rm_c find v(xcolumn.xr.xsection.am1) at=8.274e-07
.meas tran m6_rm_r find v(xcolumn.xr.xsection.am0) at=8.274e-07
.meas tran m6_rm param='-1*(m6_rm_c-m6_rm_r)*1000'
.meas tran m6_lb_c find v(xcolumn.xl.xsection.ab1) at=8.274e-07
.meas tran m6_lb_r find v(xcolumn.xl.xsection.ab0) at=8.274e-07
.meas tran m6_lb param='1*(m6_lb_c-m6_lb_r)*1000'
.meas tran m6_cb_c find v(xcolumn.xc.xsection.ab1) at=8.274e-07
.meas tran m6_cb_r find v(xcolumn.xc.xsection.ab0) at=8.274e-07
.meas tran m6_cb param='-1*(m6_cb_c-m6_cb_r)*1000'
.meas tran m6_rb_c find v(xcolumn.xr.xsection.ab1) at=8.274e-07
.meas tran m6_rb_r find v(xcolumn.xr.xsection.ab0) at=8.274e-07
.meas tran m6_rb param='-1*(m6_rb_c-m6_rb_r)*1000'
.meas tran e6_t_v find v(xcolumn.xc.xsection.xarray.st3c) at=8.824e-07
.meas tran e6_t param='(e6_t_v-0*vdd/3)*1000'
.meas tran e6_m_v find v(xcolumn.xc.xsection.xarray.sm3c) at=8.824e-07
.meas tran e6_m param='(e6_m_v-1*vdd/3)*1000'
.meas tran e6_b_v find v(xcolumn.xc.xsection.xarray.sb3c) at=8.824e-07
.meas tran e6_b param='(e6_b_v-2*vdd/3)*1000'
.meas tran m7_lt_c find v(xcolumn.xl.xsection.at1) at=9.523e-07
.meas tran m7_lt_r find v(xcolumn.xl.xsection.at0) at=9.523e-07
.meas tran m7_lt param='-1*(m7_lt_c-m7_lt_r)*1000'
.meas tran m7_ct_c find v(xcolumn.xc.xsection.at1) at=9.523e-07
.meas tran m7_ct_r find v(xcolumn.xc.xsection.at0) at=9.523e-07
.meas tran m7_ct param='-1*(m7_ct_c-m7_ct_r)*1000'
.meas tran m7_rt_c find v(xcolumn.xr.xsection.at1) at=9.523e-07
.meas tran m7_rt_r find v(xcolumn.xr.xsection.at0) at=9.523e-07
.meas tran m7_rt param='-1*(m7_rt_c-m7_rt_r)*1000'
.meas tran m7_lm_c find v(xcolumn.xl.xsection.am1) at=9.523e-07
.meas tran m7_lm_r find v(xcolumn.xl.xsection.am0) at=9.523e-07
.meas tran m7_lm param='1*(m7_lm_c-m7_lm_r)*1000'
.meas tran m7_cm_c find v(xcolumn.xc.xsection.am1) at=9.523e-07
.meas tran m7_cm_r find v(xcolumn.xc.xsection.am0) at=9.523e-07
.meas tran m7_cm param='-1*(m7_cm_c-m7_cm_r)*1000'
.meas tran m7_rm_c find v(xcolumn.xr.xsection.am1) at=9.523e-07
.meas tran m7_rm_r find v(xcolumn.xr.xsection.am0) at=9.523e-07
.meas tran m7_rm param='-1*(m7_rm_c-m7_rm_r)*1000'
.meas tran m7_lb_c find v(xcolumn.xl.xsection.ab1) at=9.523e-07
.meas tran m7_lb_r find v(xcolumn.xl.xsection.ab0) at=9.523e-07
.meas tran m7_lb param='1*(m7_lb_c-m7_lb_r)*1000'
.meas tran m7_cb_c find v(xcolumn.xc.xsection.ab1) at=9.523e-07
.meas tran m7_cb_r find v(xcolumn.xc.xsection.ab0) at=9.523e-07
.meas tran m7_cb param='1*(m7_cb_c-m7_cb_r)*1000'
.meas tran m7_rb_c find v(xcolumn.xr.xsection.ab1) at=9.523e-07
.meas tran m7_rb_r find v(xcolumn.xr.xsection.ab0) at=9.523e-07
.meas tran m7_rb param='-1*(m7_rb_c-m7_rb_r)*1000'

.meas tran worst_raw_mv param='min(min(min(min(min(m4_lt,m4_ct),min(m4_rt,m4_lm)),min(min(m4_cm,m4_rm),min(m4_lb,min(m4_cb,m4_rb)))),min(min(min(m5_lt,m5_ct),min(m5_rt,m5_lm)),min(min(m5_cm,m5_rm),min(m5_lb,min(m5_cb,m5_rb))))),min(min(min(min(m6_lt,m6_ct),min(m6_rt,m6_lm)),min(min(m6_cm,m6_rm),min(m6_lb,min(m6_cb,m6_rb)))),min(min(min(m7_lt,m7_ct),min(m7_rt,m7_lm)),min(min(m7_cm,m7_rm),min(m7_lb,min(m7_cb,m7_rb))))))'
.meas tran level0_error_mv param='max(abs(e0_t),max(abs(e3_t),abs(e6_t)))'
.meas tran level1_error_mv param='max(max(abs(e0_m),max(abs(e1_b),abs(e2_b))),max(abs(e3_m),max(abs(e4_b),abs(e6_m))))'
.meas tran level2_error_mv param='max(max(abs(e0_b),max(abs(e1_m),abs(e2_m))),max(abs(e3_b),max(abs(e4_m),abs(e6_b))))'
.meas tran level3_error_mv param='max(abs(e1_t),max(abs(e2_t),abs(e4_t)))'
