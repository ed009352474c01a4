* Pair tail sinks

.subckt pvs_tail ei_p ei_n eq_p eq_n vbn vss

* Degenerate I pair
* 40 um x 0.5 um rppd is 5 ohm with its heads, small beside 1/gm (15 ohm) to keep its noise low
xrip ei_p tail_i vss rppd w=40u l=0.5u
xrin ei_n tail_i vss rppd w=40u l=0.5u

* Degenerate Q pair
xrqp eq_p tail_q vss rppd w=40u l=0.5u
xrqn eq_n tail_q vss rppd w=40u l=0.5u

* Sink I tail, 3.5 mA fixed in every state
* 350 units at 2 uA/um (gm/ID 9, Vdsat 0.19 V); no cascode, since the drain sits near 0.5 V
xmti tail_i vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 m=350 ad=1.7p as=1.7p pd=10.7u ps=10.7u

* Sink Q tail, 3.5 mA fixed in every state
xmtq tail_q vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 m=350 ad=1.7p as=1.7p pd=10.7u ps=10.7u

.ends pvs_tail
