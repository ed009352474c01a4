* Quadrature all-pass filter

.subckt pvs_qaf in_p in_n i_p i_n q_p q_n vbp vss
* Lag I through L = 0.84 nH (R/w0), retuned in the macro to 0.92 nH
* The pair base in place (38 fF, its Miller load and the wiring) left Q 10 degrees early and
* 0.9 dB low with the stand-alone values, so L and C were set for 90.2 degrees and 0.1 dB there.
xlp in_p i_p ind_q15 l=0.92n
xln in_n i_n ind_q15 l=0.92n

* Terminate I in 100 ohm, the floor that sets the filter noise
xrip i_p vbp vss rppd w=2u l=0.5u
xrin i_n vbp vss rppd w=2u l=0.5u

* Lead Q through C = 84 fF (1/(w0*R)), retuned in the macro to 269 fF
* Keep the bottom plate on the driven input so its parasitic stays off q.
xcp q_p in_p cap_cmim w=13.4u l=13.4u
xcn q_n in_n cap_cmim w=13.4u l=13.4u

* Terminate Q in 100 ohm
xrqp q_p vbp vss rppd w=2u l=0.5u
xrqn q_n vbp vss rppd w=2u l=0.5u

* Bypass vbp for the common mode, 1.8 pF
xcb vbp vss cap_cmim w=35u l=35u
.ends pvs_qaf
