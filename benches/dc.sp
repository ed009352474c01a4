Pohvim dc bench: HBT VCE and tail sink headroom at the code extremes

.include analog/pvs_top.spice
.include benches/pvs_fixture.spice
.include benches/pvs_drive.spice

* Supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* Quiet 100 ohm source
rsp rf_in_p 0 50
rsn rf_in_n 0 50

* Macro and load
xtop rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 vddd iref
+ sign_i ci5 ci4 ci3 ci2 ci1 ci0 sign_q cq5 cq4 cq3 cq2 cq1 cq0 pvs_top
xfix rf_out_p rf_out_n vdd 0 iref pvs_fixture

* Codes 0 then 63, each with sign 0 then 1
vsign sign 0 pwl(0 0 40n 0 40.05n {vddd} 60n {vddd} 60.05n 0 80n 0 80.05n {vddd})
vcode code 0 pwl(0 0 60n 0 60.05n {vddd})
xdrive sign_i ci5 ci4 ci3 ci2 ci1 ci0 sign_q cq5 cq4 cq3 cq2 cq1 cq0 sign code pvs_drive

.save v(vdd) v(rf_out_p) v(rf_out_n)
+ v(xtop.xcore.xi_p) v(xtop.xcore.xi_n) v(xtop.xcore.xq_p) v(xtop.xcore.xq_n)
+ v(xtop.ei_p) v(xtop.ei_n) v(xtop.eq_p) v(xtop.eq_n)
+ v(xtop.xtail.tail_i) v(xtop.xtail.tail_q)
+ v(xtop.vbc) v(xtop.vbn) v(xtop.xbias.rep) v(xtop.xbias.tail) v(xtop.xbias.vbe)
+ @n.xtop.xtail.xmti.nsg13_hv_nmos[vdss] @n.xtop.xtail.xmtq.nsg13_hv_nmos[vdss]

.control
tran 20p 100n
linearize

* VCE of every HBT: pairs, quads, steal devices, bias replicas
let vce_qip = v(xtop.xcore.xi_p) - v(xtop.ei_p)
let vce_qin = v(xtop.xcore.xi_n) - v(xtop.ei_n)
let vce_qi1 = v(rf_out_p) - v(xtop.xcore.xi_p)
let vce_qi2 = v(rf_out_n) - v(xtop.xcore.xi_p)
let vce_qi3 = v(rf_out_n) - v(xtop.xcore.xi_n)
let vce_qi4 = v(rf_out_p) - v(xtop.xcore.xi_n)
let vce_qis1 = v(vdd) - v(xtop.xcore.xi_p)
let vce_qis2 = v(vdd) - v(xtop.xcore.xi_n)
let vce_qqp = v(xtop.xcore.xq_p) - v(xtop.eq_p)
let vce_qqn = v(xtop.xcore.xq_n) - v(xtop.eq_n)
let vce_qq1 = v(rf_out_p) - v(xtop.xcore.xq_p)
let vce_qq2 = v(rf_out_n) - v(xtop.xcore.xq_p)
let vce_qq3 = v(rf_out_n) - v(xtop.xcore.xq_n)
let vce_qq4 = v(rf_out_p) - v(xtop.xcore.xq_n)
let vce_qqs1 = v(vdd) - v(xtop.xcore.xq_p)
let vce_qqs2 = v(vdd) - v(xtop.xcore.xq_n)
let vce_qclamp = v(xtop.vbc) - v(xtop.vbn)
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
.endc

.end
