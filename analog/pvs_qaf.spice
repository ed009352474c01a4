* Quadrature all-pass filter

.subckt pvs_qaf in_p in_n i_p i_n q_p q_n vbp vss
* Lag I through the RL arm's inductor, a lumped spiral in pvs_top from the match output to i_p
* The arm is set in the macro on the extracted match, filter and core with the estimated
* wiring between them: 0.35 nH of spiral behind 0.29 nH of lead, with the pair base in place
* (38 fF, its Miller load and 35 fF of the drawn core's base wiring) and 11 fF of resistor head
* stack on each output. That gives the pair bases 90.6 degrees and -0.5 dB (Q over I) at
* 19 GHz, typical, 27 C. The RL arm is the sensitive one (about 8 degrees for each 0.1 nH).

* Terminate I in 100 ohm, the floor that sets the filter noise
xrip i_p vbp vss rppd w=2u l=0.5u
xrin i_n vbp vss rppd w=2u l=0.5u

* Lead Q through C = 84 fF (1/(w0*R)), set in the macro to 1.2 pF (28 um square)
* The larger cap lifts Q to I's level, which the base and head capacitance had cut by 2.7 dB.
* Keep the bottom plate on the driven input so its parasitic stays off q.
xcp q_p in_p cap_cmim w=28u l=28u
xcn q_n in_n cap_cmim w=28u l=28u

* Terminate Q in 100 ohm
xrqp q_p vbp vss rppd w=2u l=0.5u
xrqn q_n vbp vss rppd w=2u l=0.5u

* Bypass vbp for the common mode, 1.8 pF
xcb vbp vss cap_cmim w=35u l=35u
.ends pvs_qaf
