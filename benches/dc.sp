Pohvim dc bench: HBT VCE and tail sink headroom at the code extremes

.include analog/pvs_top.spice
.include benches/pvs_fixture.spice
.include benches/pvs_drive.spice

* Supply the macro
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* Terminate the input in 100 ohm
rsp rf_in_p 0 50
rsn rf_in_n 0 50

* Place the macro and its load
xtop rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 vddd iref
+ sign_i ci5 ci4 ci3 ci2 ci1 ci0 sign_q cq5 cq4 cq3 cq2 cq1 cq0 pvs_top
xfix rf_out_p rf_out_n vdd 0 iref pvs_fixture

* Codes 0 then 63, each with sign 0 then 1
vsign sign 0 pwl(0 0 40n 0 40.05n {vddd} 60n {vddd} 60.05n 0 80n 0 80.05n {vddd})
vcode code 0 pwl(0 0 60n 0 60.05n {vddd})
xdrive sign_i ci5 ci4 ci3 ci2 ci1 ci0 sign_q cq5 cq4 cq3 cq2 cq1 cq0 sign code pvs_drive

.save v(vdd) v(xtop.xbias.clamp) v(xtop.vdd_core) v(xtop.out_p) v(xtop.out_n)
+ v(xtop.xcore.xi_p) v(xtop.xcore.xi_n) v(xtop.xcore.xq_p) v(xtop.xcore.xq_n)
+ v(xtop.ei_p) v(xtop.ei_n) v(xtop.eq_p) v(xtop.eq_n)
+ v(xtop.xtail.tail_i) v(xtop.xtail.tail_q)
+ v(xtop.vbc) v(xtop.vbn) v(xtop.xbias.rep) v(xtop.xbias.tail) v(xtop.xbias.vbe)
+ @n.xtop.xtail.xmti.nsg13_hv_nmos[vdss] @n.xtop.xtail.xmtq.nsg13_hv_nmos[vdss]

* Current source and cascode nodes
.save v(xtop.bi_n_f) v(xtop.bi_p_f) v(xtop.bq_n_f) v(xtop.bq_p_f) v(xtop.si_f) v(xtop.sq_f) v(xtop.vbp)
+ v(xtop.xbase_i.onn) v(xtop.xbase_i.onp) v(xtop.xbase_i.sg) v(xtop.xbase_q.onn) v(xtop.xbase_q.onp)
+ v(xtop.xbase_q.sg) v(xtop.xbias.lsg) v(xtop.xbias.vpg) v(xtop.xbias.zin) v(xtop.xbias.zp)
+ v(xtop.xdac_i.cd0) v(xtop.xdac_i.cd5) v(xtop.xdac_i.co0) v(xtop.xdac_i.co5) v(xtop.xdac_i.d0)
+ v(xtop.xdac_i.d5) v(xtop.xdac_i.s0a) v(xtop.xdac_i.s5a) v(xtop.xdac_q.cd0) v(xtop.xdac_q.cd5)
+ v(xtop.xdac_q.co0) v(xtop.xdac_q.co5) v(xtop.xdac_q.d0) v(xtop.xdac_q.d5) v(xtop.xdac_q.s0a)
+ v(xtop.xdac_q.s5a) @n.xtop.xbase_i.xmonp.nsg13_hv_nmos[vdss]
+ @n.xtop.xbase_i.xmonp_c.nsg13_hv_nmos[vdss] @n.xtop.xbase_i.xmonn.nsg13_hv_nmos[vdss]
+ @n.xtop.xbase_i.xmonn_c.nsg13_hv_nmos[vdss] @n.xtop.xbase_i.xmsg.nsg13_hv_nmos[vdss]
+ @n.xtop.xbase_q.xmonp.nsg13_hv_nmos[vdss] @n.xtop.xbase_q.xmonp_c.nsg13_hv_nmos[vdss]
+ @n.xtop.xbase_q.xmonn.nsg13_hv_nmos[vdss] @n.xtop.xbase_q.xmonn_c.nsg13_hv_nmos[vdss]
+ @n.xtop.xbase_q.xmsg.nsg13_hv_nmos[vdss] @n.xtop.xdac_i.xs0a.nsg13_hv_nmos[vdss]
+ @n.xtop.xdac_i.xk0o.nsg13_hv_nmos[vdss] @n.xtop.xdac_i.xk0d.nsg13_hv_nmos[vdss]
+ @n.xtop.xdac_i.xs5a.nsg13_hv_nmos[vdss] @n.xtop.xdac_i.xk5o.nsg13_hv_nmos[vdss]
+ @n.xtop.xdac_i.xk5d.nsg13_hv_nmos[vdss] @n.xtop.xdac_q.xs0a.nsg13_hv_nmos[vdss]
+ @n.xtop.xdac_q.xk0o.nsg13_hv_nmos[vdss] @n.xtop.xdac_q.xk0d.nsg13_hv_nmos[vdss]
+ @n.xtop.xdac_q.xs5a.nsg13_hv_nmos[vdss] @n.xtop.xdac_q.xk5o.nsg13_hv_nmos[vdss]
+ @n.xtop.xdac_q.xk5d.nsg13_hv_nmos[vdss] @n.xtop.xbias.xmsin.nsg13_hv_nmos[vdss]
+ @n.xtop.xbias.xmcin.nsg13_hv_nmos[vdss] @n.xtop.xbias.xmsp.nsg13_hv_nmos[vdss]
+ @n.xtop.xbias.xmcp.nsg13_hv_nmos[vdss] @n.xtop.xbias.xmlsn.nsg13_hv_nmos[vdss]
+ @n.xtop.xbias.xmpa.nsg13_hv_pmos[vdss] @n.xtop.xbias.xmpb.nsg13_hv_pmos[vdss]
+ @n.xtop.xbias.xmpf.nsg13_hv_pmos[vdss]

* Skip the direct Newton start, which the kit's HBT self-heating fails at every operating point
.option noopiter

.control
tran 20p 100n
linearize

* VCE of every HBT: pairs, quads, steal devices, bias replicas
let vce_qip = v(xtop.xcore.xi_p) - v(xtop.ei_p)
let vce_qin = v(xtop.xcore.xi_n) - v(xtop.ei_n)
let vce_qi1 = v(xtop.out_p) - v(xtop.xcore.xi_p)
let vce_qi2 = v(xtop.out_n) - v(xtop.xcore.xi_p)
let vce_qi3 = v(xtop.out_n) - v(xtop.xcore.xi_n)
let vce_qi4 = v(xtop.out_p) - v(xtop.xcore.xi_n)
let vce_qis1 = v(xtop.vdd_core) - v(xtop.xcore.xi_p)
let vce_qis2 = v(xtop.vdd_core) - v(xtop.xcore.xi_n)
let vce_qqp = v(xtop.xcore.xq_p) - v(xtop.eq_p)
let vce_qqn = v(xtop.xcore.xq_n) - v(xtop.eq_n)
let vce_qq1 = v(xtop.out_p) - v(xtop.xcore.xq_p)
let vce_qq2 = v(xtop.out_n) - v(xtop.xcore.xq_p)
let vce_qq3 = v(xtop.out_n) - v(xtop.xcore.xq_n)
let vce_qq4 = v(xtop.out_p) - v(xtop.xcore.xq_n)
let vce_qqs1 = v(xtop.vdd_core) - v(xtop.xcore.xq_p)
let vce_qqs2 = v(xtop.vdd_core) - v(xtop.xcore.xq_n)
let vce_qclamp = v(xtop.xbias.clamp) - v(xtop.vbn)
let vce_qrep = v(xtop.xbias.rep) - v(xtop.xbias.tail)
let vce_qbe = v(xtop.xbias.vbe)

* Tail sinks: drain voltage and saturation voltage
let vds_ti = v(xtop.xtail.tail_i)
let vdsat_ti = @n.xtop.xtail.xmti.nsg13_hv_nmos[vdss]
let vds_tq = v(xtop.xtail.tail_q)
let vdsat_tq = @n.xtop.xtail.xmtq.nsg13_hv_nmos[vdss]

set wr_singlescale
wrdata dc_out.txt vce_qip vce_qin vce_qi1 vce_qi2 vce_qi3 vce_qi4 vce_qis1 vce_qis2
+ vce_qqp vce_qqn vce_qq1 vce_qq2 vce_qq3 vce_qq4 vce_qqs1 vce_qqs2
+ vce_qclamp vce_qrep vce_qbe
+ vds_ti vdsat_ti vds_tq vdsat_tq

* Headroom of every current source and cascode: VDS less Vdsat, where it conducts
let margin_tail_i_all = abs(v(xtop.xtail.tail_i)) - abs(@n.xtop.xtail.xmti.nsg13_hv_nmos[vdss])
let margin_tail_q_all = abs(v(xtop.xtail.tail_q)) - abs(@n.xtop.xtail.xmtq.nsg13_hv_nmos[vdss])
let margin_onp_i_all = abs(v(xtop.xbase_i.onp)) - abs(@n.xtop.xbase_i.xmonp.nsg13_hv_nmos[vdss])
let margin_onp_c_i_all = abs(v(xtop.bi_p_f)-v(xtop.xbase_i.onp)) - abs(@n.xtop.xbase_i.xmonp_c.nsg13_hv_nmos[vdss])
let margin_onn_i_all = abs(v(xtop.xbase_i.onn)) - abs(@n.xtop.xbase_i.xmonn.nsg13_hv_nmos[vdss])
let margin_onn_c_i_all = abs(v(xtop.bi_n_f)-v(xtop.xbase_i.onn)) - abs(@n.xtop.xbase_i.xmonn_c.nsg13_hv_nmos[vdss])
let margin_sign_i_all = abs(v(xtop.xbase_i.sg)) - abs(@n.xtop.xbase_i.xmsg.nsg13_hv_nmos[vdss])
let margin_onp_q_all = abs(v(xtop.xbase_q.onp)) - abs(@n.xtop.xbase_q.xmonp.nsg13_hv_nmos[vdss])
let margin_onp_c_q_all = abs(v(xtop.bq_p_f)-v(xtop.xbase_q.onp)) - abs(@n.xtop.xbase_q.xmonp_c.nsg13_hv_nmos[vdss])
let margin_onn_q_all = abs(v(xtop.xbase_q.onn)) - abs(@n.xtop.xbase_q.xmonn.nsg13_hv_nmos[vdss])
let margin_onn_c_q_all = abs(v(xtop.bq_n_f)-v(xtop.xbase_q.onn)) - abs(@n.xtop.xbase_q.xmonn_c.nsg13_hv_nmos[vdss])
let margin_sign_q_all = abs(v(xtop.xbase_q.sg)) - abs(@n.xtop.xbase_q.xmsg.nsg13_hv_nmos[vdss])
let margin_sink0_i_all = abs(v(xtop.xdac_i.d0)-v(xtop.xdac_i.s0a)) - abs(@n.xtop.xdac_i.xs0a.nsg13_hv_nmos[vdss])
let margin_cas0o_i_c63 = abs(v(xtop.si_f)-v(xtop.xdac_i.co0)) - abs(@n.xtop.xdac_i.xk0o.nsg13_hv_nmos[vdss])
let margin_cas0d_i_c0 = abs(v(vdd)-v(xtop.xdac_i.cd0)) - abs(@n.xtop.xdac_i.xk0d.nsg13_hv_nmos[vdss])
let margin_sink5_i_all = abs(v(xtop.xdac_i.d5)-v(xtop.xdac_i.s5a)) - abs(@n.xtop.xdac_i.xs5a.nsg13_hv_nmos[vdss])
let margin_cas5o_i_c63 = abs(v(xtop.si_f)-v(xtop.xdac_i.co5)) - abs(@n.xtop.xdac_i.xk5o.nsg13_hv_nmos[vdss])
let margin_cas5d_i_c0 = abs(v(vdd)-v(xtop.xdac_i.cd5)) - abs(@n.xtop.xdac_i.xk5d.nsg13_hv_nmos[vdss])
let margin_sink0_q_all = abs(v(xtop.xdac_q.d0)-v(xtop.xdac_q.s0a)) - abs(@n.xtop.xdac_q.xs0a.nsg13_hv_nmos[vdss])
let margin_cas0o_q_c63 = abs(v(xtop.sq_f)-v(xtop.xdac_q.co0)) - abs(@n.xtop.xdac_q.xk0o.nsg13_hv_nmos[vdss])
let margin_cas0d_q_c0 = abs(v(vdd)-v(xtop.xdac_q.cd0)) - abs(@n.xtop.xdac_q.xk0d.nsg13_hv_nmos[vdss])
let margin_sink5_q_all = abs(v(xtop.xdac_q.d5)-v(xtop.xdac_q.s5a)) - abs(@n.xtop.xdac_q.xs5a.nsg13_hv_nmos[vdss])
let margin_cas5o_q_c63 = abs(v(xtop.sq_f)-v(xtop.xdac_q.co5)) - abs(@n.xtop.xdac_q.xk5o.nsg13_hv_nmos[vdss])
let margin_cas5d_q_c0 = abs(v(vdd)-v(xtop.xdac_q.cd5)) - abs(@n.xtop.xdac_q.xk5d.nsg13_hv_nmos[vdss])
let margin_bias_sin_all = abs(v(xtop.xbias.zin)) - abs(@n.xtop.xbias.xmsin.nsg13_hv_nmos[vdss])
let margin_bias_cin_all = abs(v(xtop.vbn)-v(xtop.xbias.zin)) - abs(@n.xtop.xbias.xmcin.nsg13_hv_nmos[vdss])
let margin_bias_sp_all = abs(v(xtop.xbias.zp)) - abs(@n.xtop.xbias.xmsp.nsg13_hv_nmos[vdss])
let margin_bias_cp_all = abs(v(xtop.xbias.vpg)-v(xtop.xbias.zp)) - abs(@n.xtop.xbias.xmcp.nsg13_hv_nmos[vdss])
let margin_bias_lsn_all = abs(v(xtop.xbias.lsg)) - abs(@n.xtop.xbias.xmlsn.nsg13_hv_nmos[vdss])
let margin_bias_pa_all = abs(v(vdd)-v(xtop.xbias.rep)) - abs(@n.xtop.xbias.xmpa.nsg13_hv_pmos[vdss])
let margin_bias_pb_all = abs(v(vdd)-v(xtop.xbias.vbe)) - abs(@n.xtop.xbias.xmpb.nsg13_hv_pmos[vdss])
let margin_bias_pf_all = abs(v(vdd)-v(xtop.vbp)) - abs(@n.xtop.xbias.xmpf.nsg13_hv_pmos[vdss])
set wr_vecnames
wrdata margin_out.txt margin_tail_i_all margin_tail_q_all margin_onp_i_all margin_onp_c_i_all margin_onn_i_all margin_onn_c_i_all margin_sign_i_all margin_onp_q_all margin_onp_c_q_all margin_onn_q_all margin_onn_c_q_all margin_sign_q_all margin_sink0_i_all margin_cas0o_i_c63 margin_cas0d_i_c0 margin_sink5_i_all margin_cas5o_i_c63 margin_cas5d_i_c0 margin_sink0_q_all margin_cas0o_q_c63 margin_cas0d_q_c0 margin_sink5_q_all margin_cas5o_q_c63 margin_cas5d_q_c0 margin_bias_sin_all margin_bias_cin_all margin_bias_sp_all margin_bias_cp_all margin_bias_lsn_all margin_bias_pa_all margin_bias_pb_all margin_bias_pf_all
unset wr_vecnames
.endc

.end
