* Pohvim macro top level

.subckt pvs_top rf_in_p rf_in_n rf_out_p rf_out_n vdd vss vddd iref
+ sign_i ci5 ci4 ci3 ci2 ci1 ci0 sign_q cq5 cq4 cq3 cq2 cq1 cq0

* Scale the wiring resistance with the res corner
* The kit has no metal corner, so the rppd sheet of the res corner (234, 260 or 286 ohm) picks
* the minimum, typical or maximum metal and via resistance of the process specification. The
* layout scripts give each wire's metal and via parts at 27 C, and each wire resistor carries
* the thin metals' 3500 ppm/K. Every cut takes the thin vias' spread, which overstates the top
* vias' share at wcs.
.param wire_metal = {rsh_rppd > 273 ? 103/88 : rsh_rppd < 247 ? 73/88 : 1}
.param wire_cut = {rsh_rppd > 273 ? 20/9 : rsh_rppd < 247 ? 5/9 : 1}

* Wire the RF path
xmatch match_in_p match_in_n match_out_p match_out_n pvs_match
xqaf qaf_in_p qaf_in_n qaf_i_p qaf_i_n qaf_q_p qaf_q_n qaf_vbp qaf_vss pvs_qaf
xcore out_p out_n vdd_core vss_core vbyp ip in qp qn ei_p ei_n eq_p eq_n
+ bi_p bi_n si bq_p bq_n sq pvs_core
xtail ei_p_t ei_n_t eq_p_t eq_n_t vbn vss pvs_tail

* Place the inductors
* They are lumped outside the drawn blocks: the match's shunt arm across the match outputs, and
* each filter RL arm from the match output to the filter's I output.
xl_match shunt_p shunt_n ind_q15 l=1.75n
xl_ip arm_ip arm_op ind_q15 l=0.35n
xl_in arm_in arm_on ind_q15 l=0.35n

* Reach the match and filter through their own tabs
* Each port's metal and cuts at 27 C from layout/match.py and layout/qaf.py, with the via stack up
* from the resistor head at the I outputs. The filter's inner nets stay in the block at 0.22 ohm.
rw_match_in_p_m match_in_p_w match_in_p {0.0060*wire_metal} tc1=3.5m
rw_match_in_n_m match_in_n_w match_in_n {0.0060*wire_metal} tc1=3.5m
rw_match_out_p_m mp match_out_p {0.0275*wire_metal} tc1=3.5m
rw_match_out_n_m mn match_out_n {0.0275*wire_metal} tc1=3.5m
rw_qaf_in_p_m qaf_in_p_w qaf_in_p {0.0264*wire_metal} tc1=3.5m
rw_qaf_in_n_m qaf_in_n_w qaf_in_n {0.0264*wire_metal} tc1=3.5m
rw_qaf_i_p_m ip_f qaf_i_p_m {0.0995*wire_metal} tc1=3.5m
rw_qaf_i_p_c qaf_i_p_m qaf_i_p {0.1154*wire_cut} tc1=3.5m
rw_qaf_i_n_m in_f qaf_i_n_m {0.0995*wire_metal} tc1=3.5m
rw_qaf_i_n_c qaf_i_n_m qaf_i_n {0.1154*wire_cut} tc1=3.5m
rw_qaf_q_p_m qp_f qaf_q_p {0.0087*wire_metal} tc1=3.5m
rw_qaf_q_n_m qn_f qaf_q_n {0.0087*wire_metal} tc1=3.5m
rw_qaf_vbp_m vbp qaf_vbp {0.0129*wire_metal} tc1=3.5m
rw_qaf_vss_m vss qaf_vss {0.0440*wire_metal} tc1=3.5m

* Reach the core's devices through its own tracks
* Each port's metal and cuts at 27 C from layout/core.py. The tracks along the core's rows and
* its X nodes stay inside the core, under 0.5 ohm a net.
rw_out_p_m out_p_w out_p_wm {0.359*wire_metal} tc1=3.5m
rw_out_p_c out_p_wm out_p {1.025*wire_cut} tc1=3.5m
rw_out_n_m out_n_w out_n_wm {0.360*wire_metal} tc1=3.5m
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

* Route the RF path between the blocks
* Each wire's length comes from the floorplan in layout/floorplan.py, with the real ports of the
* drawn blocks: its metal at 27 C, 1 nH/mm, and its capacitance split between its two ends. The
* two wires of a differential pair are routed at one length.
rb_in_p rf_in_p in_p_r {0.0635*wire_metal} tc1=3.5m
lb_in_p in_p_r match_in_p_w 0.035n
xcb_in_p_a rf_in_p vss cparasitic c=1.30f
xcb_in_p_b match_in_p_w vss cparasitic c=1.30f
rb_in_n rf_in_n in_n_r {0.0635*wire_metal} tc1=3.5m
lb_in_n in_n_r match_in_n_w 0.035n
xcb_in_n_a rf_in_n vss cparasitic c=1.30f
xcb_in_n_b match_in_n_w vss cparasitic c=1.30f
rb_mp_qaf mp mp_qaf_r {0.4194*wire_metal} tc1=3.5m
lb_mp_qaf mp_qaf_r qaf_in_p_w 0.093n
xcb_mp_qaf_a mp vss cparasitic c=3.69f
xcb_mp_qaf_b qaf_in_p_w vss cparasitic c=3.69f
rb_mn_qaf mn mn_qaf_r {0.4194*wire_metal} tc1=3.5m
lb_mn_qaf mn_qaf_r qaf_in_n_w 0.093n
xcb_mn_qaf_a mn vss cparasitic c=3.69f
xcb_mn_qaf_b qaf_in_n_w vss cparasitic c=3.69f
rb_mp_shunt mp mp_shunt_r {0.2822*wire_metal} tc1=3.5m
lb_mp_shunt mp_shunt_r shunt_p 0.063n
xcb_mp_shunt_a mp vss cparasitic c=2.49f
xcb_mp_shunt_b shunt_p vss cparasitic c=2.49f
rb_mn_shunt mn mn_shunt_r {0.2822*wire_metal} tc1=3.5m
lb_mn_shunt mn_shunt_r shunt_n 0.063n
xcb_mn_shunt_a mn vss cparasitic c=2.49f
xcb_mn_shunt_b shunt_n vss cparasitic c=2.49f
rb_mp_arm mp mp_arm_r {0.4789*wire_metal} tc1=3.5m
lb_mp_arm mp_arm_r arm_ip 0.261n
xcb_mp_arm_a mp vss cparasitic c=9.79f
xcb_mp_arm_b arm_ip vss cparasitic c=9.79f
rb_mn_arm mn mn_arm_r {0.4789*wire_metal} tc1=3.5m
lb_mn_arm mn_arm_r arm_in 0.261n
xcb_mn_arm_a mn vss cparasitic c=9.79f
xcb_mn_arm_b arm_in vss cparasitic c=9.79f
rb_ip_arm arm_op ip_arm_r {0.0981*wire_metal} tc1=3.5m
lb_ip_arm ip_arm_r ip_f 0.054n
xcb_ip_arm_a arm_op vss cparasitic c=2.01f
xcb_ip_arm_b ip_f vss cparasitic c=2.01f
rb_in_arm arm_on in_arm_r {0.0981*wire_metal} tc1=3.5m
lb_in_arm in_arm_r in_f 0.054n
xcb_in_arm_a arm_on vss cparasitic c=2.01f
xcb_in_arm_b in_f vss cparasitic c=2.01f
rb_ip_core ip_f ip_core_r {0.2955*wire_metal} tc1=3.5m
lb_ip_core ip_core_r ip_w 0.066n
xcb_ip_core_a ip_f vss cparasitic c=2.60f
xcb_ip_core_b ip_w vss cparasitic c=2.60f
rb_in_core in_f in_core_r {0.2955*wire_metal} tc1=3.5m
lb_in_core in_core_r in_w 0.066n
xcb_in_core_a in_f vss cparasitic c=2.60f
xcb_in_core_b in_w vss cparasitic c=2.60f
rb_qp_core qp_f qp_core_r {0.2730*wire_metal} tc1=3.5m
lb_qp_core qp_core_r qp_w 0.061n
xcb_qp_core_a qp_f vss cparasitic c=2.40f
xcb_qp_core_b qp_w vss cparasitic c=2.40f
rb_qn_core qn_f qn_core_r {0.2730*wire_metal} tc1=3.5m
lb_qn_core qn_core_r qn_w 0.061n
xcb_qn_core_a qn_f vss cparasitic c=2.40f
xcb_qn_core_b qn_w vss cparasitic c=2.40f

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

* Route the base nets from the base networks to the core
* About 300 um of 3 um TopMetal1 each. Extraction gives no inductance, so the estimate stands
* here for the stability bench.
rb_bi_p bi_p_f bi_p_r {1.8000*wire_metal} tc1=3.5m
lb_bi_p bi_p_r bi_p_w 0.300n
xcb_bi_p_a bi_p_f vss cparasitic c=10.82f
xcb_bi_p_b bi_p_w vss cparasitic c=10.82f
rb_bi_n bi_n_f bi_n_r {1.8000*wire_metal} tc1=3.5m
lb_bi_n bi_n_r bi_n_w 0.300n
xcb_bi_n_a bi_n_f vss cparasitic c=10.82f
xcb_bi_n_b bi_n_w vss cparasitic c=10.82f
rb_si si_f si_r {1.8000*wire_metal} tc1=3.5m
lb_si si_r si_w 0.300n
xcb_si_a si_f vss cparasitic c=10.82f
xcb_si_b si_w vss cparasitic c=10.82f
rb_bq_p bq_p_f bq_p_r {1.8000*wire_metal} tc1=3.5m
lb_bq_p bq_p_r bq_p_w 0.300n
xcb_bq_p_a bq_p_f vss cparasitic c=10.82f
xcb_bq_p_b bq_p_w vss cparasitic c=10.82f
rb_bq_n bq_n_f bq_n_r {1.8000*wire_metal} tc1=3.5m
lb_bq_n bq_n_r bq_n_w 0.300n
xcb_bq_n_a bq_n_f vss cparasitic c=10.82f
xcb_bq_n_b bq_n_w vss cparasitic c=10.82f
rb_sq sq_f sq_r {1.8000*wire_metal} tc1=3.5m
lb_sq sq_r sq_w 0.300n
xcb_sq_a sq_f vss cparasitic c=10.82f
xcb_sq_b sq_w vss cparasitic c=10.82f

* Route the emitters to the tail's degeneration at the core's edge
rb_ei_p ei_p_t ei_p_r {0.0275*wire_metal} tc1=3.5m
lb_ei_p ei_p_r ei_p_w 0.020n
xcb_ei_p_a ei_p_t vss cparasitic c=0.83f
xcb_ei_p_b ei_p_w vss cparasitic c=0.83f
rb_ei_n ei_n_t ei_n_r {0.0275*wire_metal} tc1=3.5m
lb_ei_n ei_n_r ei_n_w 0.020n
xcb_ei_n_a ei_n_t vss cparasitic c=0.83f
xcb_ei_n_b ei_n_w vss cparasitic c=0.83f
rb_eq_p eq_p_t eq_p_r {0.0275*wire_metal} tc1=3.5m
lb_eq_p eq_p_r eq_p_w 0.020n
xcb_eq_p_a eq_p_t vss cparasitic c=0.83f
xcb_eq_p_b eq_p_w vss cparasitic c=0.83f
rb_eq_n eq_n_t eq_n_r {0.0275*wire_metal} tc1=3.5m
lb_eq_n eq_n_r eq_n_w 0.020n
xcb_eq_n_a eq_n_t vss cparasitic c=0.83f
xcb_eq_n_b eq_n_w vss cparasitic c=0.83f

* Strap the core's supplies and bypass return
* The core's vdd and vss straps reach the macro's decoupling over about 100 um of wide top
* metal. The bypass rail meets the core's vdd at the core's edge over about 50 um, which
* stands for the path from each base through its bypass to the core's decoupling.
rb_vdd vdd vdd_r {0.0550*wire_metal} tc1=3.5m
lb_vdd vdd_r vdd_core_w 0.100n
xcb_vdd_a vdd vss cparasitic c=6.06f
xcb_vdd_b vdd_core_w vss cparasitic c=6.06f
rb_vss vss vss_r {0.0550*wire_metal} tc1=3.5m
lb_vss vss_r vss_core_w 0.100n
xcb_vss_a vss vss cparasitic c=6.06f
xcb_vss_b vss_core_w vss cparasitic c=6.06f
rb_vbyp byp_damp vbyp_r {0.1800*wire_metal} tc1=3.5m
lb_vbyp vbyp_r vdd_core_w 0.050n
xcb_vbyp_a byp_damp vss cparasitic c=2.15f
xcb_vbyp_b vdd_core_w vss cparasitic c=2.15f

* Damp the bypass return
* 10 ohm of rppd (20 um x 0.5 um) where the rail meets vdd. Without it the return's inductance
* and the six bypass caps form a loop that the quad and steal devices, as emitter followers into
* the X nodes, drive into a 67 GHz oscillation on the extracted core at code 0. Each net's own
* RF current is differential and cancels on the rail, so the resistor carries common mode only.
xrbyp vbyp_w byp_damp vss rppd w=20u l=0.5u

* Route the outputs to the macro's pins
rb_out_p rf_out_p out_p_r {0.1320*wire_metal} tc1=3.5m
lb_out_p out_p_r out_p_w 0.060n
xcb_out_p_a rf_out_p vss cparasitic c=2.12f
xcb_out_p_b out_p_w vss cparasitic c=2.12f
rb_out_n rf_out_n out_n_r {0.1320*wire_metal} tc1=3.5m
lb_out_n out_n_r out_n_w 0.060n
xcb_out_n_a rf_out_n vss cparasitic c=2.12f
xcb_out_n_b out_n_w vss cparasitic c=2.12f
.ends pvs_top
