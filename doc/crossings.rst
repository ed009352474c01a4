Crossings
=========

This file is written by ``make crossings`` (``tools/crossings.py``). Each bench ran once
with ``signoff sim crossings/pohvim.toml BENCH --corner C --at ...`` at the crossings of
the specification's ranges outside the five corners. The figures are from the netlists
that signoff/pohvim.toml simulates (the core extracted, every other block schematic), and
the status of each row is signoff's own.

Bench dc
--------

Run on the sources of commit c515e6b.

slow process, -40 C, 2.625 V (13.5 min)

    dc slow_cold temp=-40 vdd=2.625: vce_min_v=0.6793, vce_max_v=1.1766, tail_vds_margin_v=0.3785, source_margin_v=0.115
    dc slow_cold temp=85 vdd=2.625: vce_min_v=0.6216, vce_max_v=1.2312, tail_vds_margin_v=0.3204, source_margin_v=0.0646

- lowest VCE of every HBT in the macro, over the code extremes and both signs: 0.6216 V against at least 0.5, met on the schematic
- highest VCE of every HBT in the macro, over the code extremes and both signs: 1.2312 V against at most 1.5, met on the schematic

fast process, 85 C, 2.375 V (1.7 min)

    dc fast_hot temp=-40 vdd=2.375: vce_min_v=0.5598, vce_max_v=0.9909, tail_vds_margin_v=0.3409, source_margin_v=0.1527
    dc fast_hot temp=85 vdd=2.375: vce_min_v=0.5961, vce_max_v=1.0696, tail_vds_margin_v=0.2735, source_margin_v=0.0568

- lowest VCE of every HBT in the macro, over the code extremes and both signs: 0.5598 V against at least 0.5, met on the schematic
- highest VCE of every HBT in the macro, over the code extremes and both signs: 1.0696 V against at most 1.5, met on the schematic

ss MOS with bcs passives and HBTs, -40 C, 2.5 V (1.7 min)

    dc ss_mos_fast_passives temp=-40.0 vdd=2.375: vce_min_v=0.5573, vce_max_v=0.9905, tail_vds_margin_v=0.3379, source_margin_v=0.2084
    dc ss_mos_fast_passives temp=-40.0 vdd=2.625: vce_min_v=0.5609, vce_max_v=1.234, tail_vds_margin_v=0.3398, source_margin_v=0.2125

- lowest VCE of every HBT in the macro, over the code extremes and both signs: 0.5573 V against at least 0.5, met on the schematic
- highest VCE of every HBT in the macro, over the code extremes and both signs: 1.234 V against at most 1.5, met on the schematic

ss MOS with bcs passives and HBTs, 85 C, 2.5 V (1.2 min)

    dc ss_mos_fast_passives temp=85.0 vdd=2.375: vce_min_v=0.596, vce_max_v=1.0686, tail_vds_margin_v=0.2687, source_margin_v=0.1211
    dc ss_mos_fast_passives temp=85.0 vdd=2.625: vce_min_v=0.5963, vce_max_v=1.3155, tail_vds_margin_v=0.271, source_margin_v=0.1233

- lowest VCE of every HBT in the macro, over the code extremes and both signs: 0.596 V against at least 0.5, met on the schematic
- highest VCE of every HBT in the macro, over the code extremes and both signs: 1.3155 V against at most 1.5, met on the schematic

ff MOS with wcs passives and HBTs, -40 C, 2.5 V (1.3 min)

    dc ff_mos_slow_passives temp=-40.0 vdd=2.375: vce_min_v=0.6781, vce_max_v=1.0333, tail_vds_margin_v=0.3795, source_margin_v=0.0553
    dc ff_mos_slow_passives temp=-40.0 vdd=2.625: vce_min_v=0.6818, vce_max_v=1.1775, tail_vds_margin_v=0.3815, source_margin_v=0.0527

- lowest VCE of every HBT in the macro, over the code extremes and both signs: 0.6781 V against at least 0.5, met on the schematic
- highest VCE of every HBT in the macro, over the code extremes and both signs: 1.1775 V against at most 1.5, met on the schematic

ff MOS with wcs passives and HBTs, 85 C, 2.5 V (1.3 min)

    dc ff_mos_slow_passives temp=85.0 vdd=2.375: vce_min_v=0.6215, vce_max_v=1.0333, tail_vds_margin_v=0.323, source_margin_v=0.0365
    dc ff_mos_slow_passives temp=85.0 vdd=2.625: vce_min_v=0.6218, vce_max_v=1.2319, tail_vds_margin_v=0.3254, source_margin_v=0.0365

- lowest VCE of every HBT in the macro, over the code extremes and both signs: 0.6215 V against at least 0.5, met on the schematic
- highest VCE of every HBT in the macro, over the code extremes and both signs: 1.2319 V against at most 1.5, met on the schematic

sf MOS, typical passives and HBTs, 27 C, 2.5 V (1.9 min)

    dc sf temp=-40 vdd=2.375: vce_min_v=0.6186, vce_max_v=1.0108, tail_vds_margin_v=0.3574, source_margin_v=0.1799
    dc sf temp=-40 vdd=2.625: vce_min_v=0.6225, vce_max_v=1.207, tail_vds_margin_v=0.3594, source_margin_v=0.177
    dc sf temp=85 vdd=2.375: vce_min_v=0.6083, vce_max_v=1.0295, tail_vds_margin_v=0.2941, source_margin_v=0.1228
    dc sf temp=85 vdd=2.625: vce_min_v=0.6086, vce_max_v=1.2764, tail_vds_margin_v=0.2964, source_margin_v=0.1228

- lowest VCE of every HBT in the macro, over the code extremes and both signs: 0.6083 V against at least 0.5, met on the schematic
- highest VCE of every HBT in the macro, over the code extremes and both signs: 1.2764 V against at most 1.5, met on the schematic

fs MOS, typical passives and HBTs, 27 C, 2.5 V (1.8 min)

    dc fs temp=-40 vdd=2.375: vce_min_v=0.6199, vce_max_v=1.011, tail_vds_margin_v=0.3605, source_margin_v=0.1285
    dc fs temp=-40 vdd=2.625: vce_min_v=0.6238, vce_max_v=1.2059, tail_vds_margin_v=0.3625, source_margin_v=0.1256
    dc fs temp=85 vdd=2.375: vce_min_v=0.6084, vce_max_v=1.0284, tail_vds_margin_v=0.2981, source_margin_v=0.0725
    dc fs temp=85 vdd=2.625: vce_min_v=0.6087, vce_max_v=1.2753, tail_vds_margin_v=0.3004, source_margin_v=0.0724

- lowest VCE of every HBT in the macro, over the code extremes and both signs: 0.6084 V against at least 0.5, met on the schematic
- highest VCE of every HBT in the macro, over the code extremes and both signs: 1.2753 V against at most 1.5, met on the schematic

Bench kick
----------

Run on the sources of commit fac354e, with the bias clamp at Nx = 1.

slow process, -40 C, 2.625 V (2.0 min)

    kick slow_cold vdd=2.625: ring_growth=0

- largest ratio, over every quad and steal base node and X node, of its ringing 8 to 10 ns after a 20 ps current kick to its ringing 4 to 6 ns after it; ringing is the peak-to-peak of the node less its 200 ps moving average, and a node that rings less than 10 uV at 4 to 6 ns counts as 0; trapezoidal integration, codes 0 and 63, with the estimated wiring and supply inductance: 0  against at most 0.5, met on the schematic

fast process, 85 C, 2.375 V (1.5 min)

    kick fast_hot vdd=2.375: ring_growth=0

- largest ratio, over every quad and steal base node and X node, of its ringing 8 to 10 ns after a 20 ps current kick to its ringing 4 to 6 ns after it; ringing is the peak-to-peak of the node less its 200 ps moving average, and a node that rings less than 10 uV at 4 to 6 ns counts as 0; trapezoidal integration, codes 0 and 63, with the estimated wiring and supply inductance: 0  against at most 0.5, met on the schematic

ss MOS with bcs passives and HBTs, -40 C, 2.5 V (1.8 min)

    kick ss_mos_fast_passives temp=-40.0: ring_growth=0

- largest ratio, over every quad and steal base node and X node, of its ringing 8 to 10 ns after a 20 ps current kick to its ringing 4 to 6 ns after it; ringing is the peak-to-peak of the node less its 200 ps moving average, and a node that rings less than 10 uV at 4 to 6 ns counts as 0; trapezoidal integration, codes 0 and 63, with the estimated wiring and supply inductance: 0  against at most 0.5, met on the schematic

ss MOS with bcs passives and HBTs, 85 C, 2.5 V (1.4 min)

    kick ss_mos_fast_passives temp=85.0: ring_growth=0

- largest ratio, over every quad and steal base node and X node, of its ringing 8 to 10 ns after a 20 ps current kick to its ringing 4 to 6 ns after it; ringing is the peak-to-peak of the node less its 200 ps moving average, and a node that rings less than 10 uV at 4 to 6 ns counts as 0; trapezoidal integration, codes 0 and 63, with the estimated wiring and supply inductance: 0  against at most 0.5, met on the schematic

ff MOS with wcs passives and HBTs, -40 C, 2.5 V (1.4 min)

    kick ff_mos_slow_passives temp=-40.0: ring_growth=0

- largest ratio, over every quad and steal base node and X node, of its ringing 8 to 10 ns after a 20 ps current kick to its ringing 4 to 6 ns after it; ringing is the peak-to-peak of the node less its 200 ps moving average, and a node that rings less than 10 uV at 4 to 6 ns counts as 0; trapezoidal integration, codes 0 and 63, with the estimated wiring and supply inductance: 0  against at most 0.5, met on the schematic

ff MOS with wcs passives and HBTs, 85 C, 2.5 V (2.3 min)

    kick ff_mos_slow_passives temp=85.0: ring_growth=0

- largest ratio, over every quad and steal base node and X node, of its ringing 8 to 10 ns after a 20 ps current kick to its ringing 4 to 6 ns after it; ringing is the peak-to-peak of the node less its 200 ps moving average, and a node that rings less than 10 uV at 4 to 6 ns counts as 0; trapezoidal integration, codes 0 and 63, with the estimated wiring and supply inductance: 0  against at most 0.5, met on the schematic

sf MOS, typical passives and HBTs, 27 C, 2.5 V (2.1 min)

    kick sf: ring_growth=0

- largest ratio, over every quad and steal base node and X node, of its ringing 8 to 10 ns after a 20 ps current kick to its ringing 4 to 6 ns after it; ringing is the peak-to-peak of the node less its 200 ps moving average, and a node that rings less than 10 uV at 4 to 6 ns counts as 0; trapezoidal integration, codes 0 and 63, with the estimated wiring and supply inductance: 0  against at most 0.5, met on the schematic

fs MOS, typical passives and HBTs, 27 C, 2.5 V (1.4 min)

    kick fs: ring_growth=0

- largest ratio, over every quad and steal base node and X node, of its ringing 8 to 10 ns after a 20 ps current kick to its ringing 4 to 6 ns after it; ringing is the peak-to-peak of the node less its 200 ps moving average, and a node that rings less than 10 uV at 4 to 6 ns counts as 0; trapezoidal integration, codes 0 and 63, with the estimated wiring and supply inductance: 0  against at most 0.5, met on the schematic

Bench trim
----------

Run on the sources of commit fac354e, with the bias clamp at Nx = 1.

slow process, -40 C, 2.625 V (12.6 min)

    trim slow_cold vdd=2.625: phase_rms_17p8_deg=3.1777, phase_rms_19_deg=1.0271, phase_rms_20p2_deg=1.5651, gain_rms_db=0.5328, gain_mean_db=2.7478, s11_max_db=-13.771, nf_max_db=9.9439, nf_worst_state=26, phase_rms_untrimmed_deg=2.0959

- RMS phase error over the 64 states at 19 GHz after trim, common offset removed: 1.0271 deg against at most 3.5, met on the schematic
- RMS phase error at 17.8 GHz with the 19 GHz table: 3.1777 deg against at most 5, met on the schematic
- RMS phase error at 20.2 GHz with the 19 GHz table: 1.5651 deg against at most 5, met on the schematic
- RMS gain error over the 64 states after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz: 0.5328 dB against at most 0.8, met on the schematic
- mean S21 over the 64 states from a 100-ohm differential source, lowest of 17.8, 19 and 20.2 GHz: 2.7478 dB against at least -4, met on the schematic
- differential S11, highest over 17.8 to 20.2 GHz in every state: -13.771 dB against at most -8, met on the schematic
- noise figure at 19 GHz referred to 290 K, highest over the 64 states, noiseless load, estimated from .noise: 9.9439 dB against at most 13, met on the schematic
- RMS phase error at 19 GHz after trim: 1.0271 deg against at most 2, met on the schematic (stretch)
- RMS phase error at 19 GHz with ideal cosine and sine codes, no trim: 2.0959 deg against at most 8, met on the schematic (stretch)

fast process, 85 C, 2.375 V (10.0 min)

    trim fast_hot vdd=2.375: phase_rms_17p8_deg=1.6196, phase_rms_19_deg=0.6306, phase_rms_20p2_deg=2.3872, gain_rms_db=0.3847, gain_mean_db=3.3052, s11_max_db=-11.54, nf_max_db=11.54, nf_worst_state=37, phase_rms_untrimmed_deg=1.2023

- RMS phase error over the 64 states at 19 GHz after trim, common offset removed: 0.6306 deg against at most 3.5, met on the schematic
- RMS phase error at 17.8 GHz with the 19 GHz table: 1.6196 deg against at most 5, met on the schematic
- RMS phase error at 20.2 GHz with the 19 GHz table: 2.3872 deg against at most 5, met on the schematic
- RMS gain error over the 64 states after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz: 0.3847 dB against at most 0.8, met on the schematic
- mean S21 over the 64 states from a 100-ohm differential source, lowest of 17.8, 19 and 20.2 GHz: 3.3052 dB against at least -4, met on the schematic
- differential S11, highest over 17.8 to 20.2 GHz in every state: -11.54 dB against at most -8, met on the schematic
- noise figure at 19 GHz referred to 290 K, highest over the 64 states, noiseless load, estimated from .noise: 11.54 dB against at most 13, met on the schematic
- RMS phase error at 19 GHz after trim: 0.6306 deg against at most 2, met on the schematic (stretch)
- RMS phase error at 19 GHz with ideal cosine and sine codes, no trim: 1.2023 deg against at most 8, met on the schematic (stretch)

ss MOS with bcs passives and HBTs, -40 C, 2.5 V (6.1 min)

    trim ss_mos_fast_passives temp=-40.0: phase_rms_17p8_deg=2.5162, phase_rms_19_deg=0.686, phase_rms_20p2_deg=1.391, gain_rms_db=0.4039, gain_mean_db=4.1725, s11_max_db=-11.587, nf_max_db=9.4296, nf_worst_state=37, phase_rms_untrimmed_deg=1.244

- RMS phase error over the 64 states at 19 GHz after trim, common offset removed: 0.686 deg against at most 3.5, met on the schematic
- RMS phase error at 17.8 GHz with the 19 GHz table: 2.5162 deg against at most 5, met on the schematic
- RMS phase error at 20.2 GHz with the 19 GHz table: 1.391 deg against at most 5, met on the schematic
- RMS gain error over the 64 states after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz: 0.4039 dB against at most 0.8, met on the schematic
- mean S21 over the 64 states from a 100-ohm differential source, lowest of 17.8, 19 and 20.2 GHz: 4.1725 dB against at least -4, met on the schematic
- differential S11, highest over 17.8 to 20.2 GHz in every state: -11.587 dB against at most -8, met on the schematic
- noise figure at 19 GHz referred to 290 K, highest over the 64 states, noiseless load, estimated from .noise: 9.4296 dB against at most 13, met on the schematic
- RMS phase error at 19 GHz after trim: 0.686 deg against at most 2, met on the schematic (stretch)
- RMS phase error at 19 GHz with ideal cosine and sine codes, no trim: 1.244 deg against at most 8, met on the schematic (stretch)

ss MOS with bcs passives and HBTs, 85 C, 2.5 V (6.9 min)

    trim ss_mos_fast_passives temp=85.0: phase_rms_17p8_deg=1.5989, phase_rms_19_deg=0.5919, phase_rms_20p2_deg=2.3638, gain_rms_db=0.3832, gain_mean_db=3.828, s11_max_db=-11.549, nf_max_db=11.45, nf_worst_state=37, phase_rms_untrimmed_deg=1.2051

- RMS phase error over the 64 states at 19 GHz after trim, common offset removed: 0.5919 deg against at most 3.5, met on the schematic
- RMS phase error at 17.8 GHz with the 19 GHz table: 1.5989 deg against at most 5, met on the schematic
- RMS phase error at 20.2 GHz with the 19 GHz table: 2.3638 deg against at most 5, met on the schematic
- RMS gain error over the 64 states after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz: 0.3832 dB against at most 0.8, met on the schematic
- mean S21 over the 64 states from a 100-ohm differential source, lowest of 17.8, 19 and 20.2 GHz: 3.828 dB against at least -4, met on the schematic
- differential S11, highest over 17.8 to 20.2 GHz in every state: -11.549 dB against at most -8, met on the schematic
- noise figure at 19 GHz referred to 290 K, highest over the 64 states, noiseless load, estimated from .noise: 11.45 dB against at most 13, met on the schematic
- RMS phase error at 19 GHz after trim: 0.5919 deg against at most 2, met on the schematic (stretch)
- RMS phase error at 19 GHz with ideal cosine and sine codes, no trim: 1.2051 deg against at most 8, met on the schematic (stretch)

ff MOS with wcs passives and HBTs, -40 C, 2.5 V (9.8 min)

    trim ff_mos_slow_passives temp=-40.0: phase_rms_17p8_deg=3.0877, phase_rms_19_deg=0.8907, phase_rms_20p2_deg=1.5524, gain_rms_db=0.5222, gain_mean_db=2.8942, s11_max_db=-13.748, nf_max_db=9.8311, nf_worst_state=26, phase_rms_untrimmed_deg=2.1023

- RMS phase error over the 64 states at 19 GHz after trim, common offset removed: 0.8907 deg against at most 3.5, met on the schematic
- RMS phase error at 17.8 GHz with the 19 GHz table: 3.0877 deg against at most 5, met on the schematic
- RMS phase error at 20.2 GHz with the 19 GHz table: 1.5524 deg against at most 5, met on the schematic
- RMS gain error over the 64 states after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz: 0.5222 dB against at most 0.8, met on the schematic
- mean S21 over the 64 states from a 100-ohm differential source, lowest of 17.8, 19 and 20.2 GHz: 2.8942 dB against at least -4, met on the schematic
- differential S11, highest over 17.8 to 20.2 GHz in every state: -13.748 dB against at most -8, met on the schematic
- noise figure at 19 GHz referred to 290 K, highest over the 64 states, noiseless load, estimated from .noise: 9.8311 dB against at most 13, met on the schematic
- RMS phase error at 19 GHz after trim: 0.8907 deg against at most 2, met on the schematic (stretch)
- RMS phase error at 19 GHz with ideal cosine and sine codes, no trim: 2.1023 deg against at most 8, met on the schematic (stretch)

ff MOS with wcs passives and HBTs, 85 C, 2.5 V (12.3 min)

    trim ff_mos_slow_passives temp=85.0: phase_rms_17p8_deg=2.0215, phase_rms_19_deg=0.8115, phase_rms_20p2_deg=2.7491, gain_rms_db=0.4719, gain_mean_db=2.7594, s11_max_db=-13.75, nf_max_db=11.807, nf_worst_state=37, phase_rms_untrimmed_deg=2.1949

- RMS phase error over the 64 states at 19 GHz after trim, common offset removed: 0.8115 deg against at most 3.5, met on the schematic
- RMS phase error at 17.8 GHz with the 19 GHz table: 2.0215 deg against at most 5, met on the schematic
- RMS phase error at 20.2 GHz with the 19 GHz table: 2.7491 deg against at most 5, met on the schematic
- RMS gain error over the 64 states after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz: 0.4719 dB against at most 0.8, met on the schematic
- mean S21 over the 64 states from a 100-ohm differential source, lowest of 17.8, 19 and 20.2 GHz: 2.7594 dB against at least -4, met on the schematic
- differential S11, highest over 17.8 to 20.2 GHz in every state: -13.75 dB against at most -8, met on the schematic
- noise figure at 19 GHz referred to 290 K, highest over the 64 states, noiseless load, estimated from .noise: 11.807 dB against at most 13, met on the schematic
- RMS phase error at 19 GHz after trim: 0.8115 deg against at most 2, met on the schematic (stretch)
- RMS phase error at 19 GHz with ideal cosine and sine codes, no trim: 2.1949 deg against at most 8, met on the schematic (stretch)

sf MOS, typical passives and HBTs, 27 C, 2.5 V (6.5 min)

    trim sf: phase_rms_17p8_deg=2.304, phase_rms_19_deg=0.4332, phase_rms_20p2_deg=1.9797, gain_rms_db=0.3725, gain_mean_db=3.4858, s11_max_db=-12.714, nf_max_db=10.696, nf_worst_state=37, phase_rms_untrimmed_deg=1.2841

- RMS phase error over the 64 states at 19 GHz after trim, common offset removed: 0.4332 deg against at most 3.5, met on the schematic
- RMS phase error at 17.8 GHz with the 19 GHz table: 2.304 deg against at most 5, met on the schematic
- RMS phase error at 20.2 GHz with the 19 GHz table: 1.9797 deg against at most 5, met on the schematic
- RMS gain error over the 64 states after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz: 0.3725 dB against at most 0.8, met on the schematic
- mean S21 over the 64 states from a 100-ohm differential source, lowest of 17.8, 19 and 20.2 GHz: 3.4858 dB against at least -4, met on the schematic
- differential S11, highest over 17.8 to 20.2 GHz in every state: -12.714 dB against at most -8, met on the schematic
- noise figure at 19 GHz referred to 290 K, highest over the 64 states, noiseless load, estimated from .noise: 10.696 dB against at most 13, met on the schematic
- RMS phase error at 19 GHz after trim: 0.4332 deg against at most 2, met on the schematic (stretch)
- RMS phase error at 19 GHz with ideal cosine and sine codes, no trim: 1.2841 deg against at most 8, met on the schematic (stretch)

fs MOS, typical passives and HBTs, 27 C, 2.5 V (9.1 min)

    trim fs: phase_rms_17p8_deg=2.289, phase_rms_19_deg=0.43, phase_rms_20p2_deg=1.9978, gain_rms_db=0.3724, gain_mean_db=3.4612, s11_max_db=-12.714, nf_max_db=10.697, nf_worst_state=37, phase_rms_untrimmed_deg=1.2866

- RMS phase error over the 64 states at 19 GHz after trim, common offset removed: 0.43 deg against at most 3.5, met on the schematic
- RMS phase error at 17.8 GHz with the 19 GHz table: 2.289 deg against at most 5, met on the schematic
- RMS phase error at 20.2 GHz with the 19 GHz table: 1.9978 deg against at most 5, met on the schematic
- RMS gain error over the 64 states after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz: 0.3724 dB against at most 0.8, met on the schematic
- mean S21 over the 64 states from a 100-ohm differential source, lowest of 17.8, 19 and 20.2 GHz: 3.4612 dB against at least -4, met on the schematic
- differential S11, highest over 17.8 to 20.2 GHz in every state: -12.714 dB against at most -8, met on the schematic
- noise figure at 19 GHz referred to 290 K, highest over the 64 states, noiseless load, estimated from .noise: 10.697 dB against at most 13, met on the schematic
- RMS phase error at 19 GHz after trim: 0.43 deg against at most 2, met on the schematic (stretch)
- RMS phase error at 19 GHz with ideal cosine and sine codes, no trim: 1.2866 deg against at most 8, met on the schematic (stretch)
