* Vector-sum core

.subckt pvs_core out_p out_n vdd vss vbyp ip in qp qn ei_p ei_n eq_p eq_n bi_p bi_n si bq_p bq_n sq

* Amplify I, pair current fixed in every state
* Nx = 8 runs 0.22 mA per Nx (gm/IC 35, ft 160 GHz) and keeps rb low for noise
xqip xi_p ip ei_p vss npn13G2 Nx=8
xqin xi_n in ei_n vss npn13G2 Nx=8

* Steer I to the outputs by sign
* Nx = 4 runs 0.44 mA per Nx at full share (gm/IC 32, ft 230 GHz) and adds the least collector load
xqi1 out_p bi_p xi_p vss npn13G2 Nx=4
xqi2 out_n bi_n xi_p vss npn13G2 Nx=4
xqi3 out_n bi_p xi_n vss npn13G2 Nx=4
xqi4 out_p bi_n xi_n vss npn13G2 Nx=4

* Dump the unused I share into vdd
* Nx = 4 like the quad, so the split follows the base difference alone
xqis1 vdd si xi_p vss npn13G2 Nx=4
xqis2 vdd si xi_n vss npn13G2 Nx=4

* Amplify Q, pair current fixed in every state
xqqp xq_p qp eq_p vss npn13G2 Nx=8
xqqn xq_n qn eq_n vss npn13G2 Nx=8

* Steer Q to the outputs by sign
xqq1 out_p bq_p xq_p vss npn13G2 Nx=4
xqq2 out_n bq_n xq_p vss npn13G2 Nx=4
xqq3 out_n bq_p xq_n vss npn13G2 Nx=4
xqq4 out_p bq_n xq_n vss npn13G2 Nx=4

* Dump the unused Q share into vdd
xqqs1 vdd sq xq_p vss npn13G2 Nx=4
xqqs2 vdd sq xq_n vss npn13G2 Nx=4

* Bypass each base net at its bases
* The quad and steal devices are common-base stages whose bases look negative near 25 GHz, so
* the loop from each base through its bypass to the emitters must stay inside the core.
* 0.3 pF (14.1 um square) is 28 ohm at 19 GHz. The bottom plates share the vbyp rail, which
* meets vdd at the core's edge through a damping resistor in the macro.
xcbip bi_p vbyp cap_cmim w=14.1u l=14.1u
xcbin bi_n vbyp cap_cmim w=14.1u l=14.1u
xcsi si vbyp cap_cmim w=14.1u l=14.1u
xcbqp bq_p vbyp cap_cmim w=14.1u l=14.1u
xcbqn bq_n vbyp cap_cmim w=14.1u l=14.1u
xcsq sq vbyp cap_cmim w=14.1u l=14.1u

* Decouple the core's own supply
* Two 25 um squares, about 1.9 pF, close the bypass loops without the macro's straps
xcdec1 vdd vss cap_cmim w=25u l=25u
xcdec2 vdd vss cap_cmim w=25u l=25u

.ends pvs_core
