* Branch base networks

.subckt pvs_base vdd vss vddd sign s b_p b_n vbn vbc

* Feed the three nets from vdd
* 2 um x 19.08 um rppd is 2.5 kohm, equal on all three so only the currents set the split
xrs vdd s vss rppd w=2u l=19.08u
xrbp vdd b_p vss rppd w=2u l=19.08u
xrbn vdd b_n vss rppd w=2u l=19.08u

* Sink I_on from each quad net
* 6 units under the unit cascode (2 uA/um, gm/ID 9), matching the DAC's cascoded sources
xmonp_c b_p vbc onp vss sg13_hv_nmos w=5u l=1u ng=1 m=6 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xmonp onp vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 m=6 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xmonn_c b_n vbc onn vss sg13_hv_nmos w=5u l=1u ng=1 m=6 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xmonn onn vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 m=6 ad=1.7p as=1.7p pd=10.7u ps=10.7u

* Sink I_sign
* 13 units without a cascode, because the steering device above holds only vddd on its gate
xmsg sg vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 m=13 ad=1.7p as=1.7p pd=10.7u ps=10.7u

* Steer I_sign into the unselected net
* 3.3 uA/um (VGS 0.76 V before body effect, gm/ID 11) leaves the sink 0.22 V at vddd = 1.08 V
xmsp b_p sign_buf sg vss sg13_hv_nmos w=40u l=0.45u ng=4 ad=9.1p as=9.1p pd=51.8u ps=51.8u
xmsn b_n sign_inv sg vss sg13_hv_nmos w=40u l=0.45u ng=4 ad=9.1p as=9.1p pd=51.8u ps=51.8u

* Buffer sign on vddd
* Minimum first stage, then 1 um / 2 um for the 0.1 pF steering gate
xmi1n sign_inv sign vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi1p sign_inv sign vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi2n sign_buf sign_inv vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi2p sign_buf sign_inv vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Bypass each net with 0.3 pF
* Return the caps to vdd like the resistors, so supply ripple moves all three nets together
xcs s vdd cap_cmim w=14.1u l=14.1u
xcbp b_p vdd cap_cmim w=14.1u l=14.1u
xcbn b_n vdd cap_cmim w=14.1u l=14.1u

.ends pvs_base
