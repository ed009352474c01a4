* Pohvim macro top level

.subckt pvs_top rf_in_p rf_in_n rf_out_p rf_out_n vdd vss vddd iref
+ sign_i ci5 ci4 ci3 ci2 ci1 ci0 sign_q cq5 cq4 cq3 cq2 cq1 cq0

* Scale the wiring resistance with the res corner
* The kit has no metal corner, so the rppd sheet of the res corner (234, 260 or 286 ohm) picks
* the minimum, typical or maximum metal and via resistance of the process specification. The
* layout scripts give each wire's metal and via parts at 27 C, and each wire resistor carries
* the thin metals' 3500 ppm/K.
.param wire_metal = {rsh_rppd > 273 ? 103/88 : rsh_rppd < 247 ? 73/88 : 1}
.param wire_cut = {rsh_rppd > 273 ? 20/9 : rsh_rppd < 247 ? 5/9 : 1}

* Wire the RF path
xmatch rf_in_p rf_in_n mp mn pvs_match
xqaf mp mn ip_w in_w qp_w qn_w vbp vss pvs_qaf
xcore out_p out_n vdd_core vss_core vbyp ip in qp qn ei_p ei_n eq_p eq_n
+ bi_p bi_n si bq_p bq_n sq pvs_core
xtail ei_p_w ei_n_w eq_p_w eq_n_w vbn vss pvs_tail

* Reach the core's devices through its own tracks
* Each port's metal and cuts at 27 C from layout/core.py, apart so that the res corner scales each.
* The tracks along the core's rows and its X nodes stay inside the core, under 0.5 ohm a net.
rw_out_p_m rf_out_p out_p_wm {0.359*wire_metal} tc1=3.5m
rw_out_p_c out_p_wm out_p {1.025*wire_cut} tc1=3.5m
rw_out_n_m rf_out_n out_n_wm {0.360*wire_metal} tc1=3.5m
rw_out_n_c out_n_wm out_n {1.025*wire_cut} tc1=3.5m
rw_vdd_m vdd_core_w vdd_wm {0.434*wire_metal} tc1=3.5m
rw_vdd_c vdd_wm vdd_core {0.337*wire_cut} tc1=3.5m
rw_vss_m vss_core_w vss_wm {0.651*wire_metal} tc1=3.5m
rw_vss_c vss_wm vss_core {0.308*wire_cut} tc1=3.5m
rw_vbyp_m vbyp_w vbyp_wm {0.046*wire_metal} tc1=3.5m
rw_vbyp_c vbyp_wm vbyp {0.010*wire_cut} tc1=3.5m
rw_ip_m ip_w ip_wm {0.154*wire_metal} tc1=3.5m
rw_ip_c ip_wm ip {0.250*wire_cut} tc1=3.5m
rw_in_m in_w in_wm {0.254*wire_metal} tc1=3.5m
rw_in_c in_wm in {0.426*wire_cut} tc1=3.5m
rw_qp_m qp_w qp_wm {0.154*wire_metal} tc1=3.5m
rw_qp_c qp_wm qp {0.250*wire_cut} tc1=3.5m
rw_qn_m qn_w qn_wm {0.254*wire_metal} tc1=3.5m
rw_qn_c qn_wm qn {0.426*wire_cut} tc1=3.5m
rw_ei_p_m ei_p_w ei_p_wm {0.095*wire_metal} tc1=3.5m
rw_ei_p_c ei_p_wm ei_p {0.175*wire_cut} tc1=3.5m
rw_ei_n_m ei_n_w ei_n_wm {0.122*wire_metal} tc1=3.5m
rw_ei_n_c ei_n_wm ei_n {0.253*wire_cut} tc1=3.5m
rw_eq_p_m eq_p_w eq_p_wm {0.095*wire_metal} tc1=3.5m
rw_eq_p_c eq_p_wm eq_p {0.175*wire_cut} tc1=3.5m
rw_eq_n_m eq_n_w eq_n_wm {0.122*wire_metal} tc1=3.5m
rw_eq_n_c eq_n_wm eq_n {0.253*wire_cut} tc1=3.5m
rw_bi_p_m bi_p_w bi_p_wm {0.241*wire_metal} tc1=3.5m
rw_bi_p_c bi_p_wm bi_p {0.512*wire_cut} tc1=3.5m
rw_bi_n_m bi_n_w bi_n_wm {0.243*wire_metal} tc1=3.5m
rw_bi_n_c bi_n_wm bi_n {0.838*wire_cut} tc1=3.5m
rw_si_m si_w si_wm {0.456*wire_metal} tc1=3.5m
rw_si_c si_wm si {0.527*wire_cut} tc1=3.5m
rw_bq_p_m bq_p_w bq_p_wm {0.241*wire_metal} tc1=3.5m
rw_bq_p_c bq_p_wm bq_p {0.512*wire_cut} tc1=3.5m
rw_bq_n_m bq_n_w bq_n_wm {0.243*wire_metal} tc1=3.5m
rw_bq_n_c bq_n_wm bq_n {0.838*wire_cut} tc1=3.5m
rw_sq_m sq_w sq_wm {0.456*wire_metal} tc1=3.5m
rw_sq_c sq_wm sq {0.527*wire_cut} tc1=3.5m

* Control gain and sign, one set a branch
xbase_i vdd vss vddd sign_i si_f bi_p_f bi_n_f vbn vbc pvs_base
xbase_q vdd vss vddd sign_q sq_f bq_p_f bq_n_f vbn vbc pvs_base
xdac_i si_f vdd vss vddd ci5 ci4 ci3 ci2 ci1 ci0 vbn vbc pvs_dac
xdac_q sq_f vdd vss vddd cq5 cq4 cq3 cq2 cq1 cq0 vbn vbc pvs_dac

* Bias every block
xbias iref vdd vss vbn vbc vbp pvs_bias

* Decouple vdd
* The steal collectors dump RF current into vdd, so it is bypassed here. Four 40 um squares
* (9.6 pF) hold vdd under 1 ohm at 19 GHz and damp the core's straps.
xdecap vdd vss cap_cmim w=40u l=40u m=4

* Load the wires with their estimates
* RF wiring between the match, filter and core, about 50 um of top metal each
xw_mp mp vss cparasitic c=6f
xw_mn mn vss cparasitic c=6f
xw_ip ip_w vss cparasitic c=4f
xw_in in_w vss cparasitic c=4f
xw_qp qp_w vss cparasitic c=4f
xw_qn qn_w vss cparasitic c=4f
* Load the output routing
xw_op rf_out_p vss cparasitic c=10f
xw_on rf_out_n vss cparasitic c=10f

* Route the base nets from the base networks to the core
* About 300 um of 1 um lower metal each at 1 nH/mm, with its capacitance at the core end.
* Extraction gives no inductance, so the estimate stands here for the stability bench.
lw_bip bi_p_f bi_p_w 0.3n
lw_bin bi_n_f bi_n_w 0.3n
lw_si si_f si_w 0.3n
lw_bqp bq_p_f bq_p_w 0.3n
lw_bqn bq_n_f bq_n_w 0.3n
lw_sq sq_f sq_w 0.3n
xw_bip bi_p_w vss cparasitic c=5f
xw_bin bi_n_w vss cparasitic c=5f
xw_si si_w vss cparasitic c=5f
xw_bqp bq_p_w vss cparasitic c=5f
xw_bqn bq_n_w vss cparasitic c=5f
xw_sq sq_w vss cparasitic c=5f

* Strap the core's supplies and bypass return
* The core's vdd and vss straps reach the macro's decoupling over about 100 um of wide top
* metal. The bypass rail meets the core's vdd at the core's edge over about 50 um, which
* stands for the path from each base through its bypass to the core's decoupling.
lw_vdd vdd_core_w vdd 0.1n
lw_vss vss_core_w vss 0.1n
lw_byp byp_damp vdd_core_w 0.05n

* Damp the bypass return
* 10 ohm of rppd (20 um x 0.5 um) where the rail meets vdd. Without it the return's inductance
* and the six bypass caps form a loop that the quad and steal devices, as emitter followers into
* the X nodes, drive into a 67 GHz oscillation on the extracted core at code 0. Each net's own
* RF current is differential and cancels on the rail, so the resistor carries common mode only.
xrbyp vbyp_w byp_damp vss rppd w=20u l=0.5u
* Emitter straps to the tail block
xw_eip ei_p_w vss cparasitic c=3f
xw_ein ei_n_w vss cparasitic c=3f
xw_eqp eq_p_w vss cparasitic c=3f
xw_eqn eq_n_w vss cparasitic c=3f
.ends pvs_top
