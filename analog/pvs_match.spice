* Input match, high-pass L-section

.subckt pvs_match in_p in_n out_p out_n
* Block DC in the series arm, 207 fF at 1.5 fF/um2, bottom plate on the QAF side
xcp in_p out_p cap_cmim w=11.7u l=11.7u
xcn in_n out_n cap_cmim w=11.7u l=11.7u

* The shunt arm (1.75 nH from out_p to out_n), which also returns the filter's DC to vbp, is a
* lumped inductor in pvs_top that lands on the out ports.
.ends pvs_match
