* Branch base networks

.subckt pvs_base vdd vss vddd sign s b_p b_n vbn vbc

* Feed the three nets from vdd
* 8 um x 19.08 um rppd is 625 ohm, equal on all three so only the currents set the split.
* The quad and steal base currents flow through these, so R_B is kept low enough that the
* loop R_B*I_pair/(beta*VT) stays under 0.2 at the lowest beta (slow process, 85 C).
xrs vdd s vss rppd w=8u l=19.08u
xrbp vdd b_p vss rppd w=8u l=19.08u
xrbn vdd b_n vss rppd w=8u l=19.08u

* Sink I_on from each quad net
* 24 units under the unit cascode (2 uA/um, gm/ID 9) for 240 uA, matching the DAC's cascoded sources
xmonp_c b_p vbc onp vss sg13_hv_nmos w=5u l=1u ng=1 m=24 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xmonp onp vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 m=24 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xmonn_c b_n vbc onn vss sg13_hv_nmos w=5u l=1u ng=1 m=24 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xmonn onn vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 m=24 ad=1.7p as=1.7p pd=10.7u ps=10.7u

* Sink I_sign
* 52 units (520 uA) without a cascode, because the steering device above holds only vddd on its gate
xmsg sg vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 m=52 ad=1.7p as=1.7p pd=10.7u ps=10.7u

* Steer I_sign into the unselected net
* 1.1 uA/um keeps the steering VGS low, so the sink keeps 61 mV above its Vdsat at vddd 1.08 V and 85 C,
* short of the 0.1 V of the other sources. A wider device gains only 25 mV a doubling in weak inversion
* and loads the quad nets, and the gates see only vddd.
xmsp b_p sign_buf sg vss sg13_hv_nmos w=480u l=0.45u ng=48 ad=109p as=109p pd=621u ps=621u
xmsn b_n sign_inv sg vss sg13_hv_nmos w=480u l=0.45u ng=48 ad=109p as=109p pd=621u ps=621u

* Buffer sign on vddd
* Two tapered chains into the 1 pF steering gates, three stages for sign_inv and four for sign_buf
xma1n na1 sign vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xma1p na1 sign vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xma2n na2 na1 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xma2p na2 na1 vddd vddd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=1.9p pd=14u ps=14u
xma3n sign_inv na2 vss vss sg13_lv_nmos w=30u l=0.13u ng=10 ad=5.4p as=5.4p pd=42u ps=42u
xma3p sign_inv na2 vddd vddd sg13_lv_pmos w=60u l=0.13u ng=20 ad=10.8p as=10.8p pd=84u ps=84u
xmb1n nb1 sign vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmb1p nb1 sign vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmb2n nb2 nb1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1p as=1p pd=6.7u ps=6.7u
xmb2p nb2 nb1 vddd vddd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2p as=2p pd=12.7u ps=12.7u
xmb3n nb3 nb2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.8p as=1.8p pd=14u ps=14u
xmb3p nb3 nb2 vddd vddd sg13_lv_pmos w=20u l=0.13u ng=8 ad=3.6p as=3.6p pd=28u ps=28u
xmb4n sign_buf nb3 vss vss sg13_lv_nmos w=30u l=0.13u ng=10 ad=5.4p as=5.4p pd=42u ps=42u
xmb4p sign_buf nb3 vddd vddd sg13_lv_pmos w=60u l=0.13u ng=20 ad=10.8p as=10.8p pd=84u ps=84u

.ends pvs_base
