Crossings
=========

This file is written by ``make crossings`` (``tools/crossings.py``). Each bench ran once
with ``signoff sim crossings/CONFIG.toml BENCH --corner C --at ...`` at the crossings of
the specification's ranges outside the five corners. The figures are from the netlists
that the configuration under signoff/ simulates (the match, filter and core extracted,
every other block schematic), and
the status of each row is signoff's own.

Bench dc
--------

Run on the sources of commit 43d2e60.

slow process, -40 C, 2.625 V (1.3 min)

    dc slow_cold temp=-40 vdd=2.625: vce_min_v=0.7938, vce_max_v=1.1747, tail_vds_margin_v=0.3789, source_margin_v=0.1142
    dc slow_cold temp=85 vdd=2.625: vce_min_v=0.7181, vce_max_v=1.2318, tail_vds_margin_v=0.3182, source_margin_v=0.0648

- lowest VCE of every HBT in the macro, over the code extremes and both signs: 0.7181 V against at least 0.5, met on the schematic
- highest VCE of every HBT in the macro, over the code extremes and both signs: 1.2318 V against at most 1.5, met on the schematic

fast process, 85 C, 2.375 V (1.5 min)

    dc fast_hot temp=-40 vdd=2.375: vce_min_v=0.6554, vce_max_v=0.9917, tail_vds_margin_v=0.3413, source_margin_v=0.2483
    dc fast_hot temp=85 vdd=2.375: vce_min_v=0.6941, vce_max_v=1.0701, tail_vds_margin_v=0.2726, source_margin_v=0.1464

- lowest VCE of every HBT in the macro, over the code extremes and both signs: 0.6554 V against at least 0.5, met on the schematic
- highest VCE of every HBT in the macro, over the code extremes and both signs: 1.0701 V against at most 1.5, met on the schematic

ss MOS with bcs passives and HBTs, -40 C, 2.5 V (1.4 min)

    dc ss_mos_fast_passives temp=-40.0 vdd=2.375: vce_min_v=0.6527, vce_max_v=0.9912, tail_vds_margin_v=0.3381, source_margin_v=0.208
    dc ss_mos_fast_passives temp=-40.0 vdd=2.625: vce_min_v=0.6568, vce_max_v=1.233, tail_vds_margin_v=0.3401, source_margin_v=0.2121

- lowest VCE of every HBT in the macro, over the code extremes and both signs: 0.6527 V against at least 0.5, met on the schematic
- highest VCE of every HBT in the macro, over the code extremes and both signs: 1.233 V against at most 1.5, met on the schematic

ss MOS with bcs passives and HBTs, 85 C, 2.5 V (1.4 min)

    dc ss_mos_fast_passives temp=85.0 vdd=2.375: vce_min_v=0.694, vce_max_v=1.0693, tail_vds_margin_v=0.2677, source_margin_v=0.1215
    dc ss_mos_fast_passives temp=85.0 vdd=2.625: vce_min_v=0.6944, vce_max_v=1.3163, tail_vds_margin_v=0.2699, source_margin_v=0.1237

- lowest VCE of every HBT in the macro, over the code extremes and both signs: 0.694 V against at least 0.5, met on the schematic
- highest VCE of every HBT in the macro, over the code extremes and both signs: 1.3163 V against at most 1.5, met on the schematic

ff MOS with wcs passives and HBTs, -40 C, 2.5 V (1.8 min)

    dc ff_mos_slow_passives temp=-40.0 vdd=2.375: vce_min_v=0.7922, vce_max_v=1.0348, tail_vds_margin_v=0.3799, source_margin_v=0.1948
    dc ff_mos_slow_passives temp=-40.0 vdd=2.625: vce_min_v=0.7965, vce_max_v=1.1755, tail_vds_margin_v=0.382, source_margin_v=0.1932

- lowest VCE of every HBT in the macro, over the code extremes and both signs: 0.7922 V against at least 0.5, met on the schematic
- highest VCE of every HBT in the macro, over the code extremes and both signs: 1.1755 V against at most 1.5, met on the schematic

ff MOS with wcs passives and HBTs, 85 C, 2.5 V (1.8 min)

    dc ff_mos_slow_passives temp=85.0 vdd=2.375: vce_min_v=0.7179, vce_max_v=1.0333, tail_vds_margin_v=0.3209, source_margin_v=0.1326
    dc ff_mos_slow_passives temp=85.0 vdd=2.625: vce_min_v=0.7181, vce_max_v=1.2323, tail_vds_margin_v=0.3234, source_margin_v=0.1326

- lowest VCE of every HBT in the macro, over the code extremes and both signs: 0.7179 V against at least 0.5, met on the schematic
- highest VCE of every HBT in the macro, over the code extremes and both signs: 1.2323 V against at most 1.5, met on the schematic

sf MOS, typical passives and HBTs, 27 C, 2.5 V (1.9 min)

    dc sf temp=-40 vdd=2.375: vce_min_v=0.7235, vce_max_v=1.0118, tail_vds_margin_v=0.3578, source_margin_v=0.2385
    dc sf temp=-40 vdd=2.625: vce_min_v=0.7281, vce_max_v=1.2056, tail_vds_margin_v=0.3598, source_margin_v=0.2427
    dc sf temp=85 vdd=2.375: vce_min_v=0.7079, vce_max_v=1.0301, tail_vds_margin_v=0.2927, source_margin_v=0.1361
    dc sf temp=85 vdd=2.625: vce_min_v=0.7081, vce_max_v=1.277, tail_vds_margin_v=0.2951, source_margin_v=0.1383

- lowest VCE of every HBT in the macro, over the code extremes and both signs: 0.7079 V against at least 0.5, met on the schematic
- highest VCE of every HBT in the macro, over the code extremes and both signs: 1.277 V against at most 1.5, met on the schematic

fs MOS, typical passives and HBTs, 27 C, 2.5 V (1.9 min)

    dc fs temp=-40 vdd=2.375: vce_min_v=0.725, vce_max_v=1.0121, tail_vds_margin_v=0.361, source_margin_v=0.2519
    dc fs temp=-40 vdd=2.625: vce_min_v=0.7295, vce_max_v=1.2044, tail_vds_margin_v=0.363, source_margin_v=0.25
    dc fs temp=85 vdd=2.375: vce_min_v=0.708, vce_max_v=1.0289, tail_vds_margin_v=0.2968, source_margin_v=0.1474
    dc fs temp=85 vdd=2.625: vce_min_v=0.7082, vce_max_v=1.2758, tail_vds_margin_v=0.2991, source_margin_v=0.1497

- lowest VCE of every HBT in the macro, over the code extremes and both signs: 0.708 V against at least 0.5, met on the schematic
- highest VCE of every HBT in the macro, over the code extremes and both signs: 1.2758 V against at most 1.5, met on the schematic

Bench kick
----------

Run on the sources of commit 43d2e60.

slow process, -40 C, 2.625 V (1.3 min)

    kick slow_cold vdd=2.625: ring_growth=0

- largest ratio, over every quad and steal base node and X node, of its ringing 8 to 10 ns after a 20 ps current kick to its ringing 4 to 6 ns after it; ringing is the peak-to-peak of the node less its 200 ps moving average, and a node that rings less than 10 uV at 4 to 6 ns counts as 0; trapezoidal integration, codes 0 and 63, with the estimated wiring and supply inductance: 0  against at most 0.5, met on the schematic

fast process, 85 C, 2.375 V (1.6 min)

    kick fast_hot vdd=2.375: ring_growth=0

- largest ratio, over every quad and steal base node and X node, of its ringing 8 to 10 ns after a 20 ps current kick to its ringing 4 to 6 ns after it; ringing is the peak-to-peak of the node less its 200 ps moving average, and a node that rings less than 10 uV at 4 to 6 ns counts as 0; trapezoidal integration, codes 0 and 63, with the estimated wiring and supply inductance: 0  against at most 0.5, met on the schematic

ss MOS with bcs passives and HBTs, -40 C, 2.5 V (1.3 min)

    kick ss_mos_fast_passives temp=-40.0: ring_growth=0

- largest ratio, over every quad and steal base node and X node, of its ringing 8 to 10 ns after a 20 ps current kick to its ringing 4 to 6 ns after it; ringing is the peak-to-peak of the node less its 200 ps moving average, and a node that rings less than 10 uV at 4 to 6 ns counts as 0; trapezoidal integration, codes 0 and 63, with the estimated wiring and supply inductance: 0  against at most 0.5, met on the schematic

ss MOS with bcs passives and HBTs, 85 C, 2.5 V (1.5 min)

    kick ss_mos_fast_passives temp=85.0: ring_growth=0

- largest ratio, over every quad and steal base node and X node, of its ringing 8 to 10 ns after a 20 ps current kick to its ringing 4 to 6 ns after it; ringing is the peak-to-peak of the node less its 200 ps moving average, and a node that rings less than 10 uV at 4 to 6 ns counts as 0; trapezoidal integration, codes 0 and 63, with the estimated wiring and supply inductance: 0  against at most 0.5, met on the schematic

ff MOS with wcs passives and HBTs, -40 C, 2.5 V (1.3 min)

    kick ff_mos_slow_passives temp=-40.0: ring_growth=0

- largest ratio, over every quad and steal base node and X node, of its ringing 8 to 10 ns after a 20 ps current kick to its ringing 4 to 6 ns after it; ringing is the peak-to-peak of the node less its 200 ps moving average, and a node that rings less than 10 uV at 4 to 6 ns counts as 0; trapezoidal integration, codes 0 and 63, with the estimated wiring and supply inductance: 0  against at most 0.5, met on the schematic

ff MOS with wcs passives and HBTs, 85 C, 2.5 V (1.6 min)

    kick ff_mos_slow_passives temp=85.0: ring_growth=0

- largest ratio, over every quad and steal base node and X node, of its ringing 8 to 10 ns after a 20 ps current kick to its ringing 4 to 6 ns after it; ringing is the peak-to-peak of the node less its 200 ps moving average, and a node that rings less than 10 uV at 4 to 6 ns counts as 0; trapezoidal integration, codes 0 and 63, with the estimated wiring and supply inductance: 0  against at most 0.5, met on the schematic

sf MOS, typical passives and HBTs, 27 C, 2.5 V (1.4 min)

    kick sf: ring_growth=0

- largest ratio, over every quad and steal base node and X node, of its ringing 8 to 10 ns after a 20 ps current kick to its ringing 4 to 6 ns after it; ringing is the peak-to-peak of the node less its 200 ps moving average, and a node that rings less than 10 uV at 4 to 6 ns counts as 0; trapezoidal integration, codes 0 and 63, with the estimated wiring and supply inductance: 0  against at most 0.5, met on the schematic

fs MOS, typical passives and HBTs, 27 C, 2.5 V (1.4 min)

    kick fs: ring_growth=0

- largest ratio, over every quad and steal base node and X node, of its ringing 8 to 10 ns after a 20 ps current kick to its ringing 4 to 6 ns after it; ringing is the peak-to-peak of the node less its 200 ps moving average, and a node that rings less than 10 uV at 4 to 6 ns counts as 0; trapezoidal integration, codes 0 and 63, with the estimated wiring and supply inductance: 0  against at most 0.5, met on the schematic

Bench trim
----------

Run on the sources of commit 43d2e60.

slow process, -40 C, 2.625 V (5.4 min)

    trim slow_cold vdd=2.625: phase_rms_17p8_deg=4.3105, phase_rms_19_deg=1.1514, phase_rms_20p2_deg=2.7126, gain_rms_db=0.7381, gain_mean_db=3.4755, s11_max_db=-13.414, nf_max_db=9.8989, nf_worst_state=57, phase_rms_untrimmed_deg=1.8464

- RMS phase error over the 64 states at 19 GHz after trim, common offset removed: 1.1514 deg against at most 3.5, met on the schematic
- RMS phase error at 17.8 GHz with the 19 GHz table: 4.3105 deg against at most 5, met on the schematic
- RMS phase error at 20.2 GHz with the 19 GHz table: 2.7126 deg against at most 5, met on the schematic
- RMS gain error over the 64 states after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz: 0.7381 dB against at most 0.8, met on the schematic
- mean S21 over the 64 states from a 100-ohm differential source, lowest of 17.8, 19 and 20.2 GHz: 3.4755 dB against at least -4, met on the schematic
- differential S11, highest over 17.8 to 20.2 GHz in every state: -13.414 dB against at most -8, met on the schematic
- noise figure at 19 GHz referred to 290 K, highest over the 64 states, noiseless load, estimated from .noise: 9.8989 dB against at most 13, met on the schematic
- RMS phase error at 19 GHz after trim: 1.1514 deg against at most 2, met on the schematic (stretch)
- RMS phase error at 19 GHz with ideal cosine and sine codes, no trim: 1.8464 deg against at most 8, met on the schematic (stretch)

fast process, 85 C, 2.375 V (5.1 min)

    trim fast_hot vdd=2.375: phase_rms_17p8_deg=2.6838, phase_rms_19_deg=0.7458, phase_rms_20p2_deg=3.4645, gain_rms_db=0.5569, gain_mean_db=4.7056, s11_max_db=-14.089, nf_max_db=11.052, nf_worst_state=60, phase_rms_untrimmed_deg=1.6746

- RMS phase error over the 64 states at 19 GHz after trim, common offset removed: 0.7458 deg against at most 3.5, met on the schematic
- RMS phase error at 17.8 GHz with the 19 GHz table: 2.6838 deg against at most 5, met on the schematic
- RMS phase error at 20.2 GHz with the 19 GHz table: 3.4645 deg against at most 5, met on the schematic
- RMS gain error over the 64 states after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz: 0.5569 dB against at most 0.8, met on the schematic
- mean S21 over the 64 states from a 100-ohm differential source, lowest of 17.8, 19 and 20.2 GHz: 4.7056 dB against at least -4, met on the schematic
- differential S11, highest over 17.8 to 20.2 GHz in every state: -14.089 dB against at most -8, met on the schematic
- noise figure at 19 GHz referred to 290 K, highest over the 64 states, noiseless load, estimated from .noise: 11.052 dB against at most 13, met on the schematic
- RMS phase error at 19 GHz after trim: 0.7458 deg against at most 2, met on the schematic (stretch)
- RMS phase error at 19 GHz with ideal cosine and sine codes, no trim: 1.6746 deg against at most 8, met on the schematic (stretch)

ss MOS with bcs passives and HBTs, -40 C, 2.5 V (5.0 min)

    trim ss_mos_fast_passives temp=-40.0: phase_rms_17p8_deg=3.704, phase_rms_19_deg=0.874, phase_rms_20p2_deg=2.4234, gain_rms_db=0.5915, gain_mean_db=5.0931, s11_max_db=-14.168, nf_max_db=9.2003, nf_worst_state=58, phase_rms_untrimmed_deg=1.6128

- RMS phase error over the 64 states at 19 GHz after trim, common offset removed: 0.874 deg against at most 3.5, met on the schematic
- RMS phase error at 17.8 GHz with the 19 GHz table: 3.704 deg against at most 5, met on the schematic
- RMS phase error at 20.2 GHz with the 19 GHz table: 2.4234 deg against at most 5, met on the schematic
- RMS gain error over the 64 states after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz: 0.5915 dB against at most 0.8, met on the schematic
- mean S21 over the 64 states from a 100-ohm differential source, lowest of 17.8, 19 and 20.2 GHz: 5.0931 dB against at least -4, met on the schematic
- differential S11, highest over 17.8 to 20.2 GHz in every state: -14.168 dB against at most -8, met on the schematic
- noise figure at 19 GHz referred to 290 K, highest over the 64 states, noiseless load, estimated from .noise: 9.2003 dB against at most 13, met on the schematic
- RMS phase error at 19 GHz after trim: 0.874 deg against at most 2, met on the schematic (stretch)
- RMS phase error at 19 GHz with ideal cosine and sine codes, no trim: 1.6128 deg against at most 8, met on the schematic (stretch)

ss MOS with bcs passives and HBTs, 85 C, 2.5 V (5.1 min)

    trim ss_mos_fast_passives temp=85.0: phase_rms_17p8_deg=2.7491, phase_rms_19_deg=0.6139, phase_rms_20p2_deg=3.3505, gain_rms_db=0.5411, gain_mean_db=4.7051, s11_max_db=-14.111, nf_max_db=11.069, nf_worst_state=60, phase_rms_untrimmed_deg=1.6974

- RMS phase error over the 64 states at 19 GHz after trim, common offset removed: 0.6139 deg against at most 3.5, met on the schematic
- RMS phase error at 17.8 GHz with the 19 GHz table: 2.7491 deg against at most 5, met on the schematic
- RMS phase error at 20.2 GHz with the 19 GHz table: 3.3505 deg against at most 5, met on the schematic
- RMS gain error over the 64 states after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz: 0.5411 dB against at most 0.8, met on the schematic
- mean S21 over the 64 states from a 100-ohm differential source, lowest of 17.8, 19 and 20.2 GHz: 4.7051 dB against at least -4, met on the schematic
- differential S11, highest over 17.8 to 20.2 GHz in every state: -14.111 dB against at most -8, met on the schematic
- noise figure at 19 GHz referred to 290 K, highest over the 64 states, noiseless load, estimated from .noise: 11.069 dB against at most 13, met on the schematic
- RMS phase error at 19 GHz after trim: 0.6139 deg against at most 2, met on the schematic (stretch)
- RMS phase error at 19 GHz with ideal cosine and sine codes, no trim: 1.6974 deg against at most 8, met on the schematic (stretch)

ff MOS with wcs passives and HBTs, -40 C, 2.5 V (6.3 min)

    trim ff_mos_slow_passives temp=-40.0: phase_rms_17p8_deg=4.1449, phase_rms_19_deg=1.0149, phase_rms_20p2_deg=2.9186, gain_rms_db=0.7222, gain_mean_db=3.175, s11_max_db=-13.422, nf_max_db=9.9956, nf_worst_state=58, phase_rms_untrimmed_deg=1.8683

- RMS phase error over the 64 states at 19 GHz after trim, common offset removed: 1.0149 deg against at most 3.5, met on the schematic
- RMS phase error at 17.8 GHz with the 19 GHz table: 4.1449 deg against at most 5, met on the schematic
- RMS phase error at 20.2 GHz with the 19 GHz table: 2.9186 deg against at most 5, met on the schematic
- RMS gain error over the 64 states after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz: 0.7222 dB against at most 0.8, met on the schematic
- mean S21 over the 64 states from a 100-ohm differential source, lowest of 17.8, 19 and 20.2 GHz: 3.175 dB against at least -4, met on the schematic
- differential S11, highest over 17.8 to 20.2 GHz in every state: -13.422 dB against at most -8, met on the schematic
- noise figure at 19 GHz referred to 290 K, highest over the 64 states, noiseless load, estimated from .noise: 9.9956 dB against at most 13, met on the schematic
- RMS phase error at 19 GHz after trim: 1.0149 deg against at most 2, met on the schematic (stretch)
- RMS phase error at 19 GHz with ideal cosine and sine codes, no trim: 1.8683 deg against at most 8, met on the schematic (stretch)

ff MOS with wcs passives and HBTs, 85 C, 2.5 V (7.8 min)

    trim ff_mos_slow_passives temp=85.0: phase_rms_17p8_deg=3.1243, phase_rms_19_deg=0.8308, phase_rms_20p2_deg=3.9067, gain_rms_db=0.6288, gain_mean_db=2.8227, s11_max_db=-13.467, nf_max_db=11.757, nf_worst_state=58, phase_rms_untrimmed_deg=2.151

- RMS phase error over the 64 states at 19 GHz after trim, common offset removed: 0.8308 deg against at most 3.5, met on the schematic
- RMS phase error at 17.8 GHz with the 19 GHz table: 3.1243 deg against at most 5, met on the schematic
- RMS phase error at 20.2 GHz with the 19 GHz table: 3.9067 deg against at most 5, met on the schematic
- RMS gain error over the 64 states after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz: 0.6288 dB against at most 0.8, met on the schematic
- mean S21 over the 64 states from a 100-ohm differential source, lowest of 17.8, 19 and 20.2 GHz: 2.8227 dB against at least -4, met on the schematic
- differential S11, highest over 17.8 to 20.2 GHz in every state: -13.467 dB against at most -8, met on the schematic
- noise figure at 19 GHz referred to 290 K, highest over the 64 states, noiseless load, estimated from .noise: 11.757 dB against at most 13, met on the schematic
- RMS phase error at 19 GHz after trim: 0.8308 deg against at most 2, met on the schematic (stretch)
- RMS phase error at 19 GHz with ideal cosine and sine codes, no trim: 2.151 deg against at most 8, met on the schematic (stretch)

sf MOS, typical passives and HBTs, 27 C, 2.5 V (4.9 min)

    trim sf: phase_rms_17p8_deg=3.4605, phase_rms_19_deg=0.4504, phase_rms_20p2_deg=3.1947, gain_rms_db=0.5498, gain_mean_db=2.494, s11_max_db=-13.761, nf_max_db=11.065, nf_worst_state=57, phase_rms_untrimmed_deg=1.215

- RMS phase error over the 64 states at 19 GHz after trim, common offset removed: 0.4504 deg against at most 3.5, met on the schematic
- RMS phase error at 17.8 GHz with the 19 GHz table: 3.4605 deg against at most 5, met on the schematic
- RMS phase error at 20.2 GHz with the 19 GHz table: 3.1947 deg against at most 5, met on the schematic
- RMS gain error over the 64 states after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz: 0.5498 dB against at most 0.8, met on the schematic
- mean S21 over the 64 states from a 100-ohm differential source, lowest of 17.8, 19 and 20.2 GHz: 2.494 dB against at least -4, met on the schematic
- differential S11, highest over 17.8 to 20.2 GHz in every state: -13.761 dB against at most -8, met on the schematic
- noise figure at 19 GHz referred to 290 K, highest over the 64 states, noiseless load, estimated from .noise: 11.065 dB against at most 13, met on the schematic
- RMS phase error at 19 GHz after trim: 0.4504 deg against at most 2, met on the schematic (stretch)
- RMS phase error at 19 GHz with ideal cosine and sine codes, no trim: 1.215 deg against at most 8, met on the schematic (stretch)

fs MOS, typical passives and HBTs, 27 C, 2.5 V (4.2 min)

    trim fs: phase_rms_17p8_deg=3.4618, phase_rms_19_deg=0.4615, phase_rms_20p2_deg=3.1276, gain_rms_db=0.573, gain_mean_db=3.6575, s11_max_db=-13.787, nf_max_db=10.677, nf_worst_state=58, phase_rms_untrimmed_deg=1.2158

- RMS phase error over the 64 states at 19 GHz after trim, common offset removed: 0.4615 deg against at most 3.5, met on the schematic
- RMS phase error at 17.8 GHz with the 19 GHz table: 3.4618 deg against at most 5, met on the schematic
- RMS phase error at 20.2 GHz with the 19 GHz table: 3.1276 deg against at most 5, met on the schematic
- RMS gain error over the 64 states after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz: 0.573 dB against at most 0.8, met on the schematic
- mean S21 over the 64 states from a 100-ohm differential source, lowest of 17.8, 19 and 20.2 GHz: 3.6575 dB against at least -4, met on the schematic
- differential S11, highest over 17.8 to 20.2 GHz in every state: -13.787 dB against at most -8, met on the schematic
- noise figure at 19 GHz referred to 290 K, highest over the 64 states, noiseless load, estimated from .noise: 10.677 dB against at most 13, met on the schematic
- RMS phase error at 19 GHz after trim: 0.4615 deg against at most 2, met on the schematic (stretch)
- RMS phase error at 19 GHz with ideal cosine and sine codes, no trim: 1.2158 deg against at most 8, met on the schematic (stretch)

Bench qaf
---------

Run on the sources of commit 43d2e60.

slow process, -40 C, 2.625 V (0.1 min)

    qaf slow_cold temp=-40 vdd=2.625: iq_drift=0.0396, static_e=0.0486, static_angle_deg=92.768, static_balance_db=0.0378, band_change_e=0.1899
    qaf slow_cold temp=85 vdd=2.625: iq_drift=0.0231, static_e=0.0927, static_angle_deg=93.742, static_balance_db=0.5365, band_change_e=0.1981

- magnitude of the change of V_Q / (j * V_I) at 19 GHz from the corner's process at 27 C and 2.5 V to the supply and temperature of the run, where V_I and V_Q are the differential voltages at the extracted core's pair-base ports, in the state sign 0 and code 63 on both branches: 0.0396  against at most 0.05, met

fast process, 85 C, 2.375 V (0.2 min)

    qaf fast_hot temp=-40 vdd=2.375: iq_drift=0.0259, static_e=0.057, static_angle_deg=86.991, static_balance_db=0.1782, band_change_e=0.1669
    qaf fast_hot temp=85 vdd=2.375: iq_drift=0.0277, static_e=0.0737, static_angle_deg=88.385, static_balance_db=0.5687, band_change_e=0.174

- magnitude of the change of V_Q / (j * V_I) at 19 GHz from the corner's process at 27 C and 2.5 V to the supply and temperature of the run, where V_I and V_Q are the differential voltages at the extracted core's pair-base ports, in the state sign 0 and code 63 on both branches: 0.0277  against at most 0.05, met

ss MOS with bcs passives and HBTs, -40 C, 2.5 V (0.1 min)

    qaf ss_mos_fast_passives temp=-40.0 vdd=2.375: iq_drift=0.0258, static_e=0.057, static_angle_deg=86.988, static_balance_db=0.1782, band_change_e=0.1668
    qaf ss_mos_fast_passives temp=-40.0 vdd=2.625: iq_drift=0.0318, static_e=0.0626, static_angle_deg=86.591, static_balance_db=0.154, band_change_e=0.1654

- magnitude of the change of V_Q / (j * V_I) at 19 GHz from the corner's process at 27 C and 2.5 V to the supply and temperature of the run, where V_I and V_Q are the differential voltages at the extracted core's pair-base ports, in the state sign 0 and code 63 on both branches: 0.0318  against at most 0.05, met

ss MOS with bcs passives and HBTs, 85 C, 2.5 V (0.2 min)

    qaf ss_mos_fast_passives temp=85.0 vdd=2.375: iq_drift=0.0277, static_e=0.0737, static_angle_deg=88.381, static_balance_db=0.5686, band_change_e=0.174
    qaf ss_mos_fast_passives temp=85.0 vdd=2.625: iq_drift=0.0202, static_e=0.0739, static_angle_deg=87.913, static_balance_db=0.5356, band_change_e=0.1722

- magnitude of the change of V_Q / (j * V_I) at 19 GHz from the corner's process at 27 C and 2.5 V to the supply and temperature of the run, where V_I and V_Q are the differential voltages at the extracted core's pair-base ports, in the state sign 0 and code 63 on both branches: 0.0277  against at most 0.05, met

ff MOS with wcs passives and HBTs, -40 C, 2.5 V (0.2 min)

    qaf ff_mos_slow_passives temp=-40.0 vdd=2.375: iq_drift=0.0297, static_e=0.0595, static_angle_deg=93.324, static_balance_db=0.1002, band_change_e=0.1922
    qaf ff_mos_slow_passives temp=-40.0 vdd=2.625: iq_drift=0.0396, static_e=0.0487, static_angle_deg=92.773, static_balance_db=0.038, band_change_e=0.1899

- magnitude of the change of V_Q / (j * V_I) at 19 GHz from the corner's process at 27 C and 2.5 V to the supply and temperature of the run, where V_I and V_Q are the differential voltages at the extracted core's pair-base ports, in the state sign 0 and code 63 on both branches: 0.0396  against at most 0.05, met

ff MOS with wcs passives and HBTs, 85 C, 2.5 V (0.2 min)

    qaf ff_mos_slow_passives temp=85.0 vdd=2.375: iq_drift=0.0375, static_e=0.1103, static_angle_deg=94.46, static_balance_db=0.6293, band_change_e=0.2014
    qaf ff_mos_slow_passives temp=85.0 vdd=2.625: iq_drift=0.0231, static_e=0.0928, static_angle_deg=93.749, static_balance_db=0.5368, band_change_e=0.1981

- magnitude of the change of V_Q / (j * V_I) at 19 GHz from the corner's process at 27 C and 2.5 V to the supply and temperature of the run, where V_I and V_Q are the differential voltages at the extracted core's pair-base ports, in the state sign 0 and code 63 on both branches: 0.0375  against at most 0.05, met

sf MOS, typical passives and HBTs, 27 C, 2.5 V (0.2 min)

    qaf sf temp=-40 vdd=2.375: iq_drift=0.0273, static_e=0.0102, static_angle_deg=90.288, static_balance_db=0.0769, band_change_e=0.1799
    qaf sf temp=-40 vdd=2.625: iq_drift=0.0352, static_e=0.0053, static_angle_deg=89.808, static_balance_db=0.036, band_change_e=0.1781
    qaf sf temp=85 vdd=2.375: iq_drift=0.0317, static_e=0.069, static_angle_deg=91.653, static_balance_db=0.5244, band_change_e=0.1882
    qaf sf temp=85 vdd=2.625: iq_drift=0.0212, static_e=0.0584, static_angle_deg=91.065, static_balance_db=0.467, band_change_e=0.1858

- magnitude of the change of V_Q / (j * V_I) at 19 GHz from the corner's process at 27 C and 2.5 V to the supply and temperature of the run, where V_I and V_Q are the differential voltages at the extracted core's pair-base ports, in the state sign 0 and code 63 on both branches: 0.0352  against at most 0.05, met

fs MOS, typical passives and HBTs, 27 C, 2.5 V (0.2 min)

    qaf fs temp=-40 vdd=2.375: iq_drift=0.0273, static_e=0.0103, static_angle_deg=90.294, static_balance_db=0.0773, band_change_e=0.18
    qaf fs temp=-40 vdd=2.625: iq_drift=0.0352, static_e=0.0053, static_angle_deg=89.812, static_balance_db=0.0363, band_change_e=0.1781
    qaf fs temp=85 vdd=2.375: iq_drift=0.0318, static_e=0.0691, static_angle_deg=91.661, static_balance_db=0.5251, band_change_e=0.1883
    qaf fs temp=85 vdd=2.625: iq_drift=0.0212, static_e=0.0585, static_angle_deg=91.071, static_balance_db=0.4675, band_change_e=0.1858

- magnitude of the change of V_Q / (j * V_I) at 19 GHz from the corner's process at 27 C and 2.5 V to the supply and temperature of the run, where V_I and V_Q are the differential voltages at the extracted core's pair-base ports, in the state sign 0 and code 63 on both branches: 0.0352  against at most 0.05, met

Bench core
----------

Run on the sources of commit 43d2e60.

slow process, -40 C, 2.625 V (0.3 min)

    core slow_cold temp=-40 vdd=2.625: vce_v=0.89309..1.1747
    core slow_cold temp=85 vdd=2.625: vce_v=0.80961..1.2318

- VCE of every HBT of the extracted core, at the code extremes and both signs: 1.2318 V against at least 0.5, at most 1.5, met

fast process, 85 C, 2.375 V (0.3 min)

    core fast_hot temp=-40 vdd=2.375: vce_v=0.8741..0.99257
    core fast_hot temp=85 vdd=2.375: vce_v=0.78391..1.0701

- VCE of every HBT of the extracted core, at the code extremes and both signs: 0.78391 V against at least 0.5, at most 1.5, met

ss MOS with bcs passives and HBTs, -40 C, 2.5 V (0.3 min)

    core ss_mos_fast_passives temp=-40.0 vdd=2.375: vce_v=0.8737..0.99209
    core ss_mos_fast_passives temp=-40.0 vdd=2.625: vce_v=0.87757..1.233

- VCE of every HBT of the extracted core, at the code extremes and both signs: 1.233 V against at least 0.5, at most 1.5, met

ss MOS with bcs passives and HBTs, 85 C, 2.5 V (0.2 min)

    core ss_mos_fast_passives temp=85.0 vdd=2.375: vce_v=0.78383..1.0693
    core ss_mos_fast_passives temp=85.0 vdd=2.625: vce_v=0.78402..1.3163

- VCE of every HBT of the extracted core, at the code extremes and both signs: 1.3163 V against at least 0.5, at most 1.5, met

ff MOS with wcs passives and HBTs, -40 C, 2.5 V (0.2 min)

    core ff_mos_slow_passives temp=-40.0 vdd=2.375: vce_v=0.79132..1.0358
    core ff_mos_slow_passives temp=-40.0 vdd=2.625: vce_v=0.89317..1.1755

- VCE of every HBT of the extracted core, at the code extremes and both signs: 0.79132 V against at least 0.5, at most 1.5, met

ff MOS with wcs passives and HBTs, 85 C, 2.5 V (0.3 min)

    core ff_mos_slow_passives temp=85.0 vdd=2.375: vce_v=0.77461..1.0345
    core ff_mos_slow_passives temp=85.0 vdd=2.625: vce_v=0.80971..1.2323

- VCE of every HBT of the extracted core, at the code extremes and both signs: 1.2323 V against at least 0.5, at most 1.5, met

sf MOS, typical passives and HBTs, 27 C, 2.5 V (0.4 min)

    core sf temp=-40 vdd=2.375: vce_v=0.83398..1.0128
    core sf temp=-40 vdd=2.625: vce_v=0.88495..1.2056
    core sf temp=85 vdd=2.375: vce_v=0.7957..1.0301
    core sf temp=85 vdd=2.625: vce_v=0.79591..1.277

- VCE of every HBT of the extracted core, at the code extremes and both signs: 1.277 V against at least 0.5, at most 1.5, met

fs MOS, typical passives and HBTs, 27 C, 2.5 V (0.4 min)

    core fs temp=-40 vdd=2.375: vce_v=0.8325..1.0131
    core fs temp=-40 vdd=2.625: vce_v=0.885..1.2044
    core fs temp=85 vdd=2.375: vce_v=0.79576..1.0289
    core fs temp=85 vdd=2.625: vce_v=0.79596..1.2758

- VCE of every HBT of the extracted core, at the code extremes and both signs: 1.2758 V against at least 0.5, at most 1.5, met

Bench match
-----------

Run on the sources of commit 43d2e60.

slow process, -40 C, 2.625 V (0.3 min)

    match slow_cold vdd=2.625: s11_db=-13.515

- differential S11 at rf_in from a 100-ohm reference, highest over 17.8 to 20.2 GHz, at codes 0 and 63 with both signs on both branches: -13.515 dB against at most -8, met

fast process, 85 C, 2.375 V (0.2 min)

    match fast_hot vdd=2.375: s11_db=-14.097

- differential S11 at rf_in from a 100-ohm reference, highest over 17.8 to 20.2 GHz, at codes 0 and 63 with both signs on both branches: -14.097 dB against at most -8, met

ss MOS with bcs passives and HBTs, -40 C, 2.5 V (0.2 min)

    match ss_mos_fast_passives temp=-40.0: s11_db=-14.171

- differential S11 at rf_in from a 100-ohm reference, highest over 17.8 to 20.2 GHz, at codes 0 and 63 with both signs on both branches: -14.171 dB against at most -8, met

ss MOS with bcs passives and HBTs, 85 C, 2.5 V (0.2 min)

    match ss_mos_fast_passives temp=85.0: s11_db=-14.111

- differential S11 at rf_in from a 100-ohm reference, highest over 17.8 to 20.2 GHz, at codes 0 and 63 with both signs on both branches: -14.111 dB against at most -8, met

ff MOS with wcs passives and HBTs, -40 C, 2.5 V (0.1 min)

    match ff_mos_slow_passives temp=-40.0: s11_db=-13.511

- differential S11 at rf_in from a 100-ohm reference, highest over 17.8 to 20.2 GHz, at codes 0 and 63 with both signs on both branches: -13.511 dB against at most -8, met

ff MOS with wcs passives and HBTs, 85 C, 2.5 V (0.2 min)

    match ff_mos_slow_passives temp=85.0: s11_db=-13.549

- differential S11 at rf_in from a 100-ohm reference, highest over 17.8 to 20.2 GHz, at codes 0 and 63 with both signs on both branches: -13.549 dB against at most -8, met

sf MOS, typical passives and HBTs, 27 C, 2.5 V (0.1 min)

    match sf: s11_db=-13.796

- differential S11 at rf_in from a 100-ohm reference, highest over 17.8 to 20.2 GHz, at codes 0 and 63 with both signs on both branches: -13.796 dB against at most -8, met

fs MOS, typical passives and HBTs, 27 C, 2.5 V (0.1 min)

    match fs: s11_db=-13.796

- differential S11 at rf_in from a 100-ohm reference, highest over 17.8 to 20.2 GHz, at codes 0 and 63 with both signs on both branches: -13.796 dB against at most -8, met
