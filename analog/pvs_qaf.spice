* Quadrature all-pass filter

.subckt pvs_qaf in_p in_n i_p i_n q_p q_n vbp vss
* Lag I through L = 0.84 nH (R/w0), set in the macro on the extracted core
* The inductors are lumped models in pvs_top from in_p to i_p and in_n to i_n, landing on
* those ports. The pair base in place (38 fF, its Miller load and the drawn core's 12 fF of
* base wiring) is part of both arms, so L and C were set there for 90.3 degrees and -0.1 dB
* between the full-scale branch vectors at 19 GHz. The RL arm is the sensitive one (about
* 5 degrees for each 0.1 nH, or for 12 fF at the pair base).

* Terminate I in 100 ohm, the floor that sets the filter noise
xrip i_p vbp vss rppd w=2u l=0.5u
xrin i_n vbp vss rppd w=2u l=0.5u

* Lead Q through C = 84 fF (1/(w0*R)), set in the macro to about 0.45 pF (17 um square)
* Keep the bottom plate on the driven input so its parasitic stays off q.
xcp q_p in_p cap_cmim w=17u l=17u
xcn q_n in_n cap_cmim w=17u l=17u

* Terminate Q in 100 ohm
xrqp q_p vbp vss rppd w=2u l=0.5u
xrqn q_n vbp vss rppd w=2u l=0.5u

* Bypass vbp for the common mode, 1.8 pF
xcb vbp vss cap_cmim w=35u l=35u
.ends pvs_qaf
