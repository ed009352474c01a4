Pohvim core bench: VCE of every core HBT at the code extremes

.include analog/pvs_top.spice
.include analog/pvs_match.spice
.include analog/pvs_qaf.spice
.include analog/pvs_core.spice
.include analog/pvs_tail.spice
.include analog/pvs_base.spice
.include analog/pvs_dac.spice
.include analog/pvs_bias.spice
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

* Codes 0 then 63, each with sign 0 then 1, 8 ns a state after 10 ns of start
vsign sign 0 pwl(0 0 10n 0 10.05n {vddd} 18n {vddd} 18.05n 0 26n 0 26.05n {vddd})
vcode code 0 pwl(0 0 18n 0 18.05n {vddd})
xdrive sign_i ci5 ci4 ci3 ci2 ci1 ci0 sign_q cq5 cq4 cq3 cq2 cq1 cq0 sign code pvs_drive

.save v(xtop.vdd_core) v(xtop.out_p) v(xtop.out_n)
+ v(xtop.xcore.xi_p) v(xtop.xcore.xi_n) v(xtop.xcore.xq_p) v(xtop.xcore.xq_n)
+ v(xtop.ei_p) v(xtop.ei_n) v(xtop.eq_p) v(xtop.eq_n)

* Skip the direct Newton start, which the kit's HBT self-heating fails at every operating point
.option noopiter

.control
tran 0.1n 34n

* Collector to emitter of the pairs, quads and steal devices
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

* Print each state as its mean over the last nanosecond
foreach start 9n 17n 25n 33n
  echo "state from $start"
  let window = (time ge $start) * (time le $start + 1n)
  foreach device qip qin qi1 qi2 qi3 qi4 qis1 qis2 qqp qqn qq1 qq2 qq3 qq4 qqs1 qqs2
    let value = mean(vce_{$device} * window) / mean(window)
    echo "vce_v = $&value"
  end
end
.endc

.end
