* Quadrature all-pass filter

.subckt pvs_qaf in_p in_n i_p i_n q_p q_n vbp vss
* Lag I through L = 0.84 nH (R/w0) raised to 0.98 nH for the 38 fF pair base
xlp in_p i_p ind_q15 l=0.98n
xln in_n i_n ind_q15 l=0.98n

* Terminate I in 100 ohm, the floor that sets the filter noise
xrip i_p vbp vss rppd w=2u l=0.5u
xrin i_n vbp vss rppd w=2u l=0.5u

* Lead Q through C = 84 fF (1/(w0*R)) raised to 158 fF for the pair base
* Keep the bottom plate on the driven input so its parasitic stays off q.
xcp q_p in_p cap_cmim w=10.2u l=10.2u
xcn q_n in_n cap_cmim w=10.2u l=10.2u

* Terminate Q in 100 ohm
xrqp q_p vbp vss rppd w=2u l=0.5u
xrqn q_n vbp vss rppd w=2u l=0.5u

* Bypass vbp for the common mode, 1.8 pF
xcb vbp vss cap_cmim w=35u l=35u
.ends pvs_qaf
