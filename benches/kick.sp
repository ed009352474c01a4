Pohvim kick bench: ringing of the quad and steal base nets and the X nodes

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

* Sign 0, code 0 or 63 on both branches
.param code_level=0
vsign sign 0 0
vcode code 0 {code_level*vddd}
xdrive sign_i ci5 ci4 ci3 ci2 ci1 ci0 sign_q cq5 cq4 cq3 cq2 cq1 cq0 sign code pvs_drive

* Kick every net at 0.5 ns, 2 mA for 20 ps
* Every net is kicked on its own node, because a differential kick would miss the common-mode
* ring. The two quad nets of a branch and the two X nodes take opposite signs, so their
* difference is kicked too.
ikbip 0 xtop.bi_p pulse(0 2m 0.5n 1p 1p 19p)
ikbin 0 xtop.bi_n pulse(0 -2m 0.5n 1p 1p 19p)
iksi 0 xtop.si pulse(0 2m 0.5n 1p 1p 19p)
ikbqp 0 xtop.bq_p pulse(0 -2m 0.5n 1p 1p 19p)
ikbqn 0 xtop.bq_n pulse(0 2m 0.5n 1p 1p 19p)
iksq 0 xtop.sq pulse(0 -2m 0.5n 1p 1p 19p)
ikxip 0 xtop.xcore.xi_p pulse(0 2m 0.5n 1p 1p 19p)
ikxin 0 xtop.xcore.xi_n pulse(0 -2m 0.5n 1p 1p 19p)
ikxqp 0 xtop.xcore.xq_p pulse(0 2m 0.5n 1p 1p 19p)
ikxqn 0 xtop.xcore.xq_n pulse(0 -2m 0.5n 1p 1p 19p)

.save v(xtop.bi_p) v(xtop.bi_n) v(xtop.si) v(xtop.bq_p) v(xtop.bq_n) v(xtop.sq)
+ v(xtop.xcore.xi_p) v(xtop.xcore.xi_n) v(xtop.xcore.xq_p) v(xtop.xcore.xq_n)

* Integrate trapezoidally with a 2 ps ceiling. Gear damps a 25 GHz ring to a twentieth
* over 6 ns and would pass an oscillating net.
.option method=trap
* Skip the direct Newton start, which the kit's HBT self-heating fails at every operating point
.option noopiter

.control
set wr_singlescale

* Run code 0 from its own operating point
tran 2p 10.8n 0 2p
wrdata kick_code0.txt v(xtop.bi_p) v(xtop.bi_n) v(xtop.si) v(xtop.bq_p) v(xtop.bq_n) v(xtop.sq)
+ v(xtop.xcore.xi_p) v(xtop.xcore.xi_n) v(xtop.xcore.xq_p) v(xtop.xcore.xq_n)
destroy all

* Run code 63 from its own operating point
alterparam code_level=1
reset
tran 2p 10.8n 0 2p
wrdata kick_code63.txt v(xtop.bi_p) v(xtop.bi_n) v(xtop.si) v(xtop.bq_p) v(xtop.bq_n) v(xtop.sq)
+ v(xtop.xcore.xi_p) v(xtop.xcore.xi_n) v(xtop.xcore.xq_p) v(xtop.xcore.xq_n)
.endc

.end
