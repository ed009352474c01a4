Pohvim function bench: eight states through the decoder at 19 GHz

.include analog/pvs_top.spice
.include benches/pvs_fixture.spice

* Supply the macro
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* 19 GHz drive, 100 ohm differential source
vsp src_p 0 sin(0 10m 19e9)
vsn src_n 0 sin(0 -10m 19e9)
rsp src_p rf_in_p 50
rsn src_n rf_in_n 50

* Place the macro and its load
xtop rf_in_p rf_in_n rf_out_p rf_out_n vdd 0 vddd iref
+ sign_i ci5 ci4 ci3 ci2 ci1 ci0 sign_q cq5 cq4 cq3 cq2 cq1 cq0 pvs_top
xfix rf_out_p rf_out_n vdd 0 iref pvs_fixture

* Clock 100 MHz with 50 ps edges, reset pulse, apply held high
vclk clk 0 pulse(0 {vddd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 {vddd} 1n {vddd} 1.05n 0 2n 0 2.05n {vddd})
vapply apply 0 {vddd}
vlow low 0 0

* States 2 6 21 28 37 46 57 61, one a clock, the first taken at the 5 ns edge
vst5 st5 0 pwl(0 0 36n 0 36.05n {vddd})
vst4 st4 0 pwl(0 0 16n 0 16.05n {vddd} 36n {vddd} 36.05n 0 56n 0 56.05n {vddd})
vst3 st3 0 pwl(0 0 26n 0 26.05n {vddd} 36n {vddd} 36.05n 0 46n 0 46.05n {vddd})
vst2 st2 0 pwl(0 0 6n 0 6.05n {vddd} 56n {vddd} 56.05n 0 66n 0 66.05n {vddd})
vst1 st1 0 pwl(0 {vddd} 16n {vddd} 16.05n 0 46n 0 46.05n {vddd} 56n {vddd} 56.05n 0)
vst0 st0 0 pwl(0 0 16n 0 16.05n {vddd} 26n {vddd} 26.05n 0 36n 0 36.05n {vddd} 46n {vddd} 46.05n 0 56n 0 56.05n {vddd})

* Decoder in Icarus, inputs in port order
adin [clk rst_n low low low low low low low low low low low low low low low low low low low low low
+ st5 st4 st3 st2 st1 st0 apply]
+ [d_clk d_rst_n d_wr_en d_wa5 d_wa4 d_wa3 d_wa2 d_wa1 d_wa0
+ d_wd13 d_wd12 d_wd11 d_wd10 d_wd9 d_wd8 d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0
+ d_st5 d_st4 d_st3 d_st2 d_st1 d_st0 d_apply] to_logic
adec [d_clk d_rst_n d_wr_en d_wa5 d_wa4 d_wa3 d_wa2 d_wa1 d_wa0
+ d_wd13 d_wd12 d_wd11 d_wd10 d_wd9 d_wd8 d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0
+ d_st5 d_st4 d_st3 d_st2 d_st1 d_st0 d_apply]
+ [d_rd13 d_rd12 d_rd11 d_rd10 d_rd9 d_rd8 d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0
+ d_si d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_sq d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0] decoder
adout [d_si d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_sq d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0]
+ [o_si o_ci5 o_ci4 o_ci3 o_ci2 o_ci1 o_ci0 o_sq o_cq5 o_cq4 o_cq3 o_cq2 o_cq1 o_cq0] to_vddd

* Decoder output drive, about a standard cell's output resistance
rosi o_si sign_i 500
roci5 o_ci5 ci5 500
roci4 o_ci4 ci4 500
roci3 o_ci3 ci3 500
roci2 o_ci2 ci2 500
roci1 o_ci1 ci1 500
roci0 o_ci0 ci0 500
rosq o_sq sign_q 500
rocq5 o_cq5 cq5 500
rocq4 o_cq4 cq4 500
rocq3 o_cq3 cq3 500
rocq2 o_cq2 cq2 500
rocq1 o_cq1 cq1 500
rocq0 o_cq0 cq0 500

* Bridges with the bench's 50 ps edges
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
.model decoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pvs_decoder.vvp"] delay=10p
.model to_vddd dac_bridge out_low=0 out_high={vddd} t_rise=50p t_fall=50p

.save v(rf_out_p) v(rf_out_n)

* Run trapezoidal at the default tolerance with a 4 ps ceiling (13 points a period).
* Gear at reltol 1e-4 took four times as long over the 95 ns.
.option method=trap reltol=1e-3

.control
tran 2p 95.1n 0 4p
linearize
wrdata function_out.txt v(rf_out_p)-v(rf_out_n)
.endc

.end
