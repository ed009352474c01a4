* Input match, high-pass L-section

.subckt pvs_match in_p in_n out_p out_n
* Block DC in the series arm, 1.0 pF at 1.5 fF/um2, bottom plate on the QAF side
* The filter set on the extracted path already shows about 100 ohm differential, so the series
* arm only cancels its reactance: 207 fF left S11 at -6.5 dB at fast_cold, 1.0 pF gives -14 dB.
xcp in_p out_p cap_cmim w=26u l=26u
xcn in_n out_n cap_cmim w=26u l=26u

* The shunt arm (1.75 nH from out_p to out_n), which also returns the filter's DC to vbp, is a
* lumped inductor in pvs_top.
.ends pvs_match
