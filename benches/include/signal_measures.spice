* measures of the signal bench, written by tools/signal_measures.tcl; edit that script, not this file

.meas tran e0_t_v find v(xcolumn.xl.xsection.xarray.st0t) at=1.123e-07
.meas tran e0_t param='(e0_t_v-0*vdd/3)*1000'
.meas tran e0_m_v find v(xcolumn.xl.xsection.xarray.sm0t) at=1.123e-07
.meas tran e0_m param='(e0_m_v-1*vdd/3)*1000'
.meas tran e0_b_v find v(xcolumn.xl.xsection.xarray.sb0t) at=1.123e-07
.meas tran e0_b param='(e0_b_v-2*vdd/3)*1000'
.meas tran e1_t_v find v(xcolumn.xc.xsection.xarray.st3c) at=2.173e-07
.meas tran e1_t param='(e1_t_v-3*vdd/3)*1000'
.meas tran e1_m_v find v(xcolumn.xc.xsection.xarray.sm3c) at=2.173e-07
.meas tran e1_m param='(e1_m_v-2*vdd/3)*1000'
.meas tran e1_b_v find v(xcolumn.xc.xsection.xarray.sb3c) at=2.173e-07
.meas tran e1_b param='(e1_b_v-1*vdd/3)*1000'
.meas tran m2_lt_c find v(xcolumn.xl.xsection.at0) at=2.724e-07
.meas tran m2_lt_r find v(xcolumn.xl.xsection.at1) at=2.724e-07
.meas tran m2_lt param='-1*(m2_lt_c-m2_lt_r)*1000'
.meas tran m2_ct_c find v(xcolumn.xc.xsection.at0) at=2.724e-07
.meas tran m2_ct_r find v(xcolumn.xc.xsection.at1) at=2.724e-07
.meas tran m2_ct param='-1*(m2_ct_c-m2_ct_r)*1000'
.meas tran m2_rt_c find v(xcolumn.xr.xsection.at0) at=2.724e-07
.meas tran m2_rt_r find v(xcolumn.xr.xsection.at1) at=2.724e-07
.meas tran m2_rt param='-1*(m2_rt_c-m2_rt_r)*1000'
.meas tran m2_lm_c find v(xcolumn.xl.xsection.am0) at=2.724e-07
.meas tran m2_lm_r find v(xcolumn.xl.xsection.am1) at=2.724e-07
.meas tran m2_lm param='1*(m2_lm_c-m2_lm_r)*1000'
.meas tran m2_cm_c find v(xcolumn.xc.xsection.am0) at=2.724e-07
.meas tran m2_cm_r find v(xcolumn.xc.xsection.am1) at=2.724e-07
.meas tran m2_cm param='-1*(m2_cm_c-m2_cm_r)*1000'
.meas tran m2_rm_c find v(xcolumn.xr.xsection.am0) at=2.724e-07
.meas tran m2_rm_r find v(xcolumn.xr.xsection.am1) at=2.724e-07
.meas tran m2_rm param='-1*(m2_rm_c-m2_rm_r)*1000'
.meas tran m2_lb_c find v(xcolumn.xl.xsection.ab0) at=2.724e-07
.meas tran m2_lb_r find v(xcolumn.xl.xsection.ab1) at=2.724e-07
.meas tran m2_lb param='1*(m2_lb_c-m2_lb_r)*1000'
.meas tran m2_cb_c find v(xcolumn.xc.xsection.ab0) at=2.724e-07
.meas tran m2_cb_r find v(xcolumn.xc.xsection.ab1) at=2.724e-07
.meas tran m2_cb param='1*(m2_cb_c-m2_cb_r)*1000'
.meas tran m2_rb_c find v(xcolumn.xr.xsection.ab0) at=2.724e-07
.meas tran m2_rb_r find v(xcolumn.xr.xsection.ab1) at=2.724e-07
.meas tran m2_rb param='-1*(m2_rb_c-m2_rb_r)*1000'
.meas tran e2_t_v find v(xcolumn.xl.xsection.xarray.st0t) at=3.223e-07
.meas tran e2_t param='(e2_t_v-3*vdd/3)*1000'
.meas tran e2_m_v find v(xcolumn.xl.xsection.xarray.sm0t) at=3.223e-07
.meas tran e2_m param='(e2_m_v-2*vdd/3)*1000'
.meas tran e2_b_v find v(xcolumn.xl.xsection.xarray.sb0t) at=3.223e-07
.meas tran e2_b param='(e2_b_v-1*vdd/3)*1000'
.meas tran m3_lt_c find v(xcolumn.xl.xsection.at1) at=3.773e-07
.meas tran m3_lt_r find v(xcolumn.xl.xsection.at0) at=3.773e-07
.meas tran m3_lt param='1*(m3_lt_c-m3_lt_r)*1000'
.meas tran m3_ct_c find v(xcolumn.xc.xsection.at1) at=3.773e-07
.meas tran m3_ct_r find v(xcolumn.xc.xsection.at0) at=3.773e-07
.meas tran m3_ct param='1*(m3_ct_c-m3_ct_r)*1000'
.meas tran m3_rt_c find v(xcolumn.xr.xsection.at1) at=3.773e-07
.meas tran m3_rt_r find v(xcolumn.xr.xsection.at0) at=3.773e-07
.meas tran m3_rt param='1*(m3_rt_c-m3_rt_r)*1000'
.meas tran m3_lm_c find v(xcolumn.xl.xsection.am1) at=3.773e-07
.meas tran m3_lm_r find v(xcolumn.xl.xsection.am0) at=3.773e-07
.meas tran m3_lm param='1*(m3_lm_c-m3_lm_r)*1000'
.meas tran m3_cm_c find v(xcolumn.xc.xsection.am1) at=3.773e-07
.meas tran m3_cm_r find v(xcolumn.xc.xsection.am0) at=3.773e-07
.meas tran m3_cm param='1*(m3_cm_c-m3_cm_r)*1000'
.meas tran m3_rm_c find v(xcolumn.xr.xsection.am1) at=3.773e-07
.meas tran m3_rm_r find v(xcolumn.xr.xsection.am0) at=3.773e-07
.meas tran m3_rm param='-1*(m3_rm_c-m3_rm_r)*1000'
.meas tran m3_lb_c find v(xcolumn.xl.xsection.ab1) at=3.773e-07
.meas tran m3_lb_r find v(xcolumn.xl.xsection.ab0) at=3.773e-07
.meas tran m3_lb param='1*(m3_lb_c-m3_lb_r)*1000'
.meas tran m3_cb_c find v(xcolumn.xc.xsection.ab1) at=3.773e-07
.meas tran m3_cb_r find v(xcolumn.xc.xsection.ab0) at=3.773e-07
.meas tran m3_cb param='-1*(m3_cb_c-m3_cb_r)*1000'
.meas tran m3_rb_c find v(xcolumn.xr.xsection.ab1) at=3.773e-07
.meas tran m3_rb_r find v(xcolumn.xr.xsection.ab0) at=3.773e-07
.meas tran m3_rb param='-1*(m3_rb_c-m3_rb_r)*1000'
.meas tran e3_t_v find v(xcolumn.xc.xsection.xarray.st3c) at=4.273e-07
.meas tran e3_t param='(e3_t_v-0*vdd/3)*1000'
.meas tran e3_m_v find v(xcolumn.xc.xsection.xarray.sm3c) at=4.273e-07
.meas tran e3_m param='(e3_m_v-1*vdd/3)*1000'
.meas tran e3_b_v find v(xcolumn.xc.xsection.xarray.sb3c) at=4.273e-07
.meas tran e3_b param='(e3_b_v-2*vdd/3)*1000'
.meas tran m4_lt_c find v(xcolumn.xl.xsection.at0) at=4.823e-07
.meas tran m4_lt_r find v(xcolumn.xl.xsection.at1) at=4.823e-07
.meas tran m4_lt param='1*(m4_lt_c-m4_lt_r)*1000'
.meas tran m4_ct_c find v(xcolumn.xc.xsection.at0) at=4.823e-07
.meas tran m4_ct_r find v(xcolumn.xc.xsection.at1) at=4.823e-07
.meas tran m4_ct param='1*(m4_ct_c-m4_ct_r)*1000'
.meas tran m4_rt_c find v(xcolumn.xr.xsection.at0) at=4.823e-07
.meas tran m4_rt_r find v(xcolumn.xr.xsection.at1) at=4.823e-07
.meas tran m4_rt param='1*(m4_rt_c-m4_rt_r)*1000'
.meas tran m4_lm_c find v(xcolumn.xl.xsection.am0) at=4.823e-07
.meas tran m4_lm_r find v(xcolumn.xl.xsection.am1) at=4.823e-07
.meas tran m4_lm param='1*(m4_lm_c-m4_lm_r)*1000'
.meas tran m4_cm_c find v(xcolumn.xc.xsection.am0) at=4.823e-07
.meas tran m4_cm_r find v(xcolumn.xc.xsection.am1) at=4.823e-07
.meas tran m4_cm param='1*(m4_cm_c-m4_cm_r)*1000'
.meas tran m4_rm_c find v(xcolumn.xr.xsection.am0) at=4.823e-07
.meas tran m4_rm_r find v(xcolumn.xr.xsection.am1) at=4.823e-07
.meas tran m4_rm param='-1*(m4_rm_c-m4_rm_r)*1000'
.meas tran m4_lb_c find v(xcolumn.xl.xsection.ab0) at=4.823e-07
.meas tran m4_lb_r find v(xcolumn.xl.xsection.ab1) at=4.823e-07
.meas tran m4_lb param='1*(m4_lb_c-m4_lb_r)*1000'
.meas tran m4_cb_c find v(xcolumn.xc.xsection.ab0) at=4.823e-07
.meas tran m4_cb_r find v(xcolumn.xc.xsection.ab1) at=4.823e-07
.meas tran m4_cb param='-1*(m4_cb_c-m4_cb_r)*1000'
.meas tran m4_rb_c find v(xcolumn.xr.xsection.ab0) at=4.823e-07
.meas tran m4_rb_r find v(xcolumn.xr.xsection.ab1) at=4.823e-07
.meas tran m4_rb param='-1*(m4_rb_c-m4_rb_r)*1000'
.meas tran m5_lt_c find v(xcolumn.xl.xsection.at1) at=5.874e-07
.meas tran m5_lt_r find v(xcolumn.xl.xsection.at0) at=5.874e-07
.meas tran m5_lt param='-1*(m5_lt_c-m5_lt_r)*1000'
.meas tran m5_ct_c find v(xcolumn.xc.xsection.at1) at=5.874e-07
.meas tran m5_ct_r find v(xcolumn.xc.xsection.at0) at=5.874e-07
.meas tran m5_ct param='-1*(m5_ct_c-m5_ct_r)*1000'
.meas tran m5_rt_c find v(xcolumn.xr.xsection.at1) at=5.874e-07
.meas tran m5_rt_r find v(xcolumn.xr.xsection.at0) at=5.874e-07
.meas tran m5_rt param='-1*(m5_rt_c-m5_rt_r)*1000'
.meas tran m5_lm_c find v(xcolumn.xl.xsection.am1) at=5.874e-07
.meas tran m5_lm_r find v(xcolumn.xl.xsection.am0) at=5.874e-07
.meas tran m5_lm param='1*(m5_lm_c-m5_lm_r)*1000'
.meas tran m5_cm_c find v(xcolumn.xc.xsection.am1) at=5.874e-07
.meas tran m5_cm_r find v(xcolumn.xc.xsection.am0) at=5.874e-07
.meas tran m5_cm param='-1*(m5_cm_c-m5_cm_r)*1000'
.meas tran m5_rm_c find v(xcolumn.xr.xsection.am1) at=5.874e-07
.meas tran m5_rm_r find v(xcolumn.xr.xsection.am0) at=5.874e-07
.meas tran m5_rm param='-1*(m5_rm_c-m5_rm_r)*1000'
.meas tran m5_lb_c find v(xcolumn.xl.xsection.ab1) at=5.874e-07
.meas tran m5_lb_r find v(xcolumn.xl.xsection.ab0) at=5.874e-07
.meas tran m5_lb param='1*(m5_lb_c-m5_lb_r)*1000'
.meas tran m5_cb_c find v(xcolumn.xc.xsection.ab1) at=5.874e-07
.meas tran m5_cb_r find v(xcolumn.xc.xsection.ab0) at=5.874e-07
.meas tran m5_cb param='1*(m5_cb_c-m5_cb_r)*1000'
.meas tran m5_rb_c find v(xcolumn.xr.xsection.ab1) at=5.874e-07
.meas tran m5_rb_r find v(xcolumn.xr.xsection.ab0) at=5.874e-07
.meas tran m5_rb param='-1*(m5_rb_c-m5_rb_r)*1000'

.meas tran worst_raw_mv param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(m2_lt,m2_ct),m2_rt),m2_lm),m2_cm),m2_rm),m2_lb),m2_cb),m2_rb),m3_lt),m3_ct),m3_rt),m3_lm),m3_cm),m3_rm),m3_lb),m3_cb),m3_rb),m4_lt),m4_ct),m4_rt),m4_lm),m4_cm),m4_rm),m4_lb),m4_cb),m4_rb),m5_lt),m5_ct),m5_rt),m5_lm),m5_cm),m5_rm),m5_lb),m5_cb),m5_rb)'
.meas tran level0_error_mv param='max(abs(e0_t),abs(e3_t))'
.meas tran level1_error_mv param='max(max(max(abs(e0_m),abs(e1_b)),abs(e2_b)),abs(e3_m))'
.meas tran level2_error_mv param='max(max(max(abs(e0_b),abs(e1_m)),abs(e2_m)),abs(e3_b))'
.meas tran level3_error_mv param='max(abs(e1_t),abs(e2_t))'
