Pohvim match bench: differential S11 over the band at the code extremes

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

* Drive the input from 100 ohm with a 1 V differential EMF
vsp src_p 0 dc 0 ac 0.5
vsn src_n 0 dc 0 ac 0.5 180
rsp src_p rf_in_p 50
rsn src_n rf_in_n 50

* Place the macro and its load
xtop rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 vddd iref
+ sign_i ci5 ci4 ci3 ci2 ci1 ci0 sign_q cq5 cq4 cq3 cq2 cq1 cq0 pvs_top
xfix rf_out_p rf_out_n vdd 0 iref pvs_fixture

* Select each sign and code level, 0 or vddd, from a control source
vselect_sign select_sign 0 0
vselect_code select_code 0 0
bsign sign 0 v=v(vddd)*v(select_sign)
bcode code 0 v=v(vddd)*v(select_code)
xdrive sign_i ci5 ci4 ci3 ci2 ci1 ci0 sign_q cq5 cq4 cq3 cq2 cq1 cq0 sign code pvs_drive

.save v(rf_in_p) v(rf_in_n)

.control
set worst = -1000

* Sweep the band in each state, codes 0 and 63 with both signs
foreach code 0 63
  foreach sign 0 1
    let level = $code / 63
    alter vselect_code dc = $&level
    alter vselect_sign dc = $sign
    ac lin 25 17.8g 20.2g
    let s11 = db(2 * (v(rf_in_p) - v(rf_in_n)) - 1)
    let highest = vecmax(s11)
    echo "code $code sign $sign: highest S11 $&highest dB"
    if highest > $worst
      set worst = $&highest
    end
    destroy all
  end
end

* Print the highest over every state
echo "s11_db = $worst"
.endc

.end
