* Pair tail sinks

.subckt pvs_tail ei_p ei_n eq_p eq_n vbn vss

* I emitter resistors
* 40 um wide, 0.5 um long: 3.3 ohm body plus 1.8 ohm of heads, 5 ohm in all
xrip ei_p tail_i vss rppd w=40u l=0.5u
xrin ei_n tail_i vss rppd w=40u l=0.5u

* Q emitter resistors
xrqp eq_p tail_q vss rppd w=40u l=0.5u
xrqn eq_n tail_q vss rppd w=40u l=0.5u

* I tail sink, fixed 3.5 mA in every state
* 350 units at 2 uA/um: gm/ID 9, Vdsat 0.19 V, no cascode with the drain near 0.5 V
xmti tail_i vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 m=350 ad=1.7p as=1.7p pd=10.7u ps=10.7u

* Q tail sink, fixed 3.5 mA in every state
xmtq tail_q vbn vss vss sg13_hv_nmos w=5u l=1u ng=1 m=350 ad=1.7p as=1.7p pd=10.7u ps=10.7u

.ends pvs_tail
