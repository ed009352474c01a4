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
xmatch rf_in_p_match rf_in_n_match mp_match mn_match pvs_match
xqaf mp_qaf mn_qaf ip_qaf in_qaf qp_qaf qn_qaf vbp_qaf vss_qaf pvs_qaf
xcore rf_out_p rf_out_n vdd_core vss_core vbyp ip in qp qn ei_p ei_n eq_p eq_n
+ bi_p bi_n si bq_p bq_n sq pvs_core
xtail ei_p ei_n eq_p eq_n vbn vss pvs_tail

* Place the match and filter inductors
* They stay lumped outside the drawn blocks and land on the ports: the match's shunt arm across
* its outputs, and each filter RL arm from the filter's input to its I output.
xl_match mp mn ind_q15 l=1.75n
xl_ip mp ip ind_q15 l=0.84n
xl_in mn in ind_q15 l=0.84n

* Add the match and filter wiring resistance
* From layout/match.py and layout/qaf.py at 27 C, each port's tab and, at the I outputs, the via
* stack up from the resistor head. The filter's inner nets (the straps from each resistor to the
* bypass and to its Q cap) stay in the block at 0.22 ohm each, equal in every arm.
rw_rf_in_p_match_m rf_in_p rf_in_p_match {0.0060*wire_metal} tc1=3.5m
rw_rf_in_n_match_m rf_in_n rf_in_n_match {0.0060*wire_metal} tc1=3.5m
rw_mp_match_m mp mp_match {0.0275*wire_metal} tc1=3.5m
rw_mn_match_m mn mn_match {0.0275*wire_metal} tc1=3.5m
rw_mp_qaf_m mp mp_qaf {0.0264*wire_metal} tc1=3.5m
rw_mn_qaf_m mn mn_qaf {0.0264*wire_metal} tc1=3.5m
rw_ip_qaf_m ip ip_qafm {0.0995*wire_metal} tc1=3.5m
rw_ip_qaf_c ip_qafm ip_qaf {0.1154*wire_cut} tc1=3.5m
rw_in_qaf_m in in_qafm {0.0995*wire_metal} tc1=3.5m
rw_in_qaf_c in_qafm in_qaf {0.1154*wire_cut} tc1=3.5m
rw_qp_qaf_m qp qp_qaf {0.0087*wire_metal} tc1=3.5m
rw_qn_qaf_m qn qn_qaf {0.0087*wire_metal} tc1=3.5m
rw_vbp_qaf_m vbp vbp_qaf {0.0129*wire_metal} tc1=3.5m
rw_vss_qaf_m vss vss_qaf {0.0440*wire_metal} tc1=3.5m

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
xw_ip ip vss cparasitic c=4f
xw_in in vss cparasitic c=4f
xw_qp qp vss cparasitic c=4f
xw_qn qn vss cparasitic c=4f
* Load the output routing
xw_op rf_out_p vss cparasitic c=10f
xw_on rf_out_n vss cparasitic c=10f

* Route the base nets from the base networks to the core
* About 300 um of 1 um lower metal each at 1 nH/mm, with its capacitance at the core end.
* Extraction gives no inductance, so the estimate stands here for the stability bench.
lw_bip bi_p_f bi_p 0.3n
lw_bin bi_n_f bi_n 0.3n
lw_si si_f si 0.3n
lw_bqp bq_p_f bq_p 0.3n
lw_bqn bq_n_f bq_n 0.3n
lw_sq sq_f sq 0.3n
xw_bip bi_p vss cparasitic c=5f
xw_bin bi_n vss cparasitic c=5f
xw_si si vss cparasitic c=5f
xw_bqp bq_p vss cparasitic c=5f
xw_bqn bq_n vss cparasitic c=5f
xw_sq sq vss cparasitic c=5f

* Strap the core's supplies and bypass return
* The core's vdd and vss straps reach the macro's decoupling over about 100 um of wide top
* metal. The bypass rail meets the core's vdd at the core's edge over about 50 um, which
* stands for the path from each base through its bypass to the core's decoupling.
lw_vdd vdd_core vdd 0.1n
lw_vss vss_core vss 0.1n
lw_byp byp_damp vdd_core 0.05n

* Damp the bypass return
* 10 ohm of rppd (20 um x 0.5 um) where the rail meets vdd. Without it the return's inductance
* and the six bypass caps form a loop that the quad and steal devices, as emitter followers into
* the X nodes, drive into a 67 GHz oscillation on the extracted core at code 0. Each net's own
* RF current is differential and cancels on the rail, so the resistor carries common mode only.
xrbyp vbyp byp_damp vss rppd w=20u l=0.5u
* Emitter straps to the tail block
xw_eip ei_p vss cparasitic c=3f
xw_ein ei_n vss cparasitic c=3f
xw_eqp eq_p vss cparasitic c=3f
xw_eqn eq_n vss cparasitic c=3f
.ends pvs_top
