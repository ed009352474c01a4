Design failures
===============

Each entry below is a failure seen in a simulation of this design, with its cause and the fix that
the sources now carry. Figures are from the schematic unless an entry says otherwise.

Steal DAC sinks drifted against the reference
---------------------------------------------

The first DAC scaled each bit's sink width from one reference device. Over -40 to 85 C the scaled
sinks drifted by up to 40 % against the unit, so the code current no longer tracked I_on and the
gain law moved with temperature. Every sink is now built from the unit device itself (five in
series over six in parallel for one 1.9 uA cell), so each bit is an exact multiple of the reference.

Quadrature filter out of balance once loaded by the pairs
---------------------------------------------------------

The filter was first tuned alone on an ideal load of the pair input capacitance. In the whole macro
the Q branch led the I branch by 101 degrees instead of 90 and stood 0.9 dB low, because the real pair bases,
the bias return and the wire loads shift both arms. The first function run at typical gave a largest
state error of 13.4 degrees against the 5.625 degrees of the specification's main-function row at
typical. The filter was retuned in place on the macro's own branch vectors to L = 0.92 nH and a
13.4 um square MIM (about 269 fF). The typical-corner trim run now measures Q at 90.2 degrees from
I and 0.08 dB above it at 19 GHz (``make trim``, schematic).

Gain law softer than the exponential law
----------------------------------------

The reset table first used the slope R_B·I_on/VT = 5.8 of an ideal exponential split. The measured
branch magnitudes over code follow a logistic of slope 3.55. The likely cause is the emitter and base
resistance of the steal and quad devices, which no run has yet separated. With the 5.8 slope the ideal-code table gave
5.19 degrees RMS untrimmed at typical, and the function bench state errors were dominated by it.
The reset table now uses slope 3.7, the value that gives the lowest untrimmed error on the
typical-corner branch vectors (1.01 degrees RMS over the 64 states at 19 GHz, computed from the
trim's nine-code branch vectors, schematic). The full sign-off run then measured 0.92 degrees
RMS untrimmed at typical and at most 2.97 degrees at the other corners, and the function bench's
largest state error at typical fell from 13.4 to 2.64 degrees with both this fix and the
filter's (``signoff run
signoff/pohvim.toml``, schematic).

Function bench too slow with the sign-off integration settings
--------------------------------------------------------------

With gear integration at reltol 1e-4 the function transient (95 ns at 19 GHz with the decoder in
co-simulation) did not finish within its 15 minutes at typical. The function deck sets its own
options (trapezoidal integration, reltol 1e-3, 4 ps largest step), which still resolves 13 points
a cycle at 19 GHz and finishes in about seven minutes on one core (6 min 50 s at typical with
``signoff sim signoff/pohvim.toml function --corner typ``).
