* Input match, high-pass L-section

.subckt pvs_match in_p in_n out_p out_n
* Block DC in the series arm, 207 fF at 1.5 fF/um2, bottom plate on the QAF side
xcp in_p out_p cap_cmim w=11.7u l=11.7u
xcn in_n out_n cap_cmim w=11.7u l=11.7u

* Step 100 up to 200 ohm with the shunt arm, which is also the DC return to vbp
xl out_p out_n ind_q15 l=1.75n
.ends pvs_match
