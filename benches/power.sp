Pohvim power bench: supply power in a settled state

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

* Every code bit set, sign 0
vsign sign 0 0
vcode code 0 {vddd}
xdrive sign_i ci5 ci4 ci3 ci2 ci1 ci0 sign_q cq5 cq4 cq3 cq2 cq1 cq0 sign code pvs_drive

* Skip the direct Newton start, which the kit's HBT self-heating fails at every operating point
.option noopiter

.save i(vvdd) i(vvddd)
.tran 20p 60n
.meas tran idd avg i(vvdd) from=50n to=60n
.meas tran iddd avg i(vvddd) from=50n to=60n
.meas tran analog_power_mw param='-1e3*(vdd*idd + vddd*iddd)'

.end
