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
13.4 um square MIM (about 269 fF), which measured Q at 90.2 degrees from I and 0.08 dB above it
at 19 GHz (``make trim``, schematic). It was set once more on the extracted core, see below.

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
signoff/pohvim.toml``, schematic). The slope is now 3.9, see below.

Function bench too slow with the sign-off integration settings
--------------------------------------------------------------

With gear integration at reltol 1e-4 the function transient (95 ns at 19 GHz with the decoder in
co-simulation) did not finish within its 15 minutes at typical. The function deck sets its own
options (trapezoidal integration, reltol 1e-3, 4 ps largest step), which still resolves 13 points
a cycle at 19 GHz and finishes in about seven minutes on one core (6 min 50 s at typical with
``signoff sim signoff/pohvim.toml function --corner typ``).

Gain law followed the base currents
-----------------------------------

The quad and steal base currents flowed through the 2.5 kohm base resistors, a loop of gain
R_B·I_pair/(beta·VT) of about 0.24 at typical and 0.7 at slow_hot. The logistic slope of the gain
law then moved with beta over temperature, and a table trimmed at 27 C and held drifted with it. The
base resistors are now 625 ohm, and I_on, I_sign and the DAC LSB are four times larger, so every
base-net voltage, the sign swing and the DAC compliance stay as they were. The loop falls by four,
at a cost of 5.8 mW (27.3 against 21.5 mW from the power bench at typical). The slow-process figures
below come from ``make gain-law`` (nine-code branch vectors at 2.5 V, schematic core), run on the
sources of commit b76b760 for 2.5 kohm and of commit e657b29 for 625 ohm. The held-table figure is
the phase RMS at 19 GHz of a table trimmed on the 27 C vectors and scored on the vectors at each
temperature.

.. list-table::
   :header-rows: 1

   * - Slow process
     - Slope, 2.5 kohm
     - Held table, 2.5 kohm
     - Slope, 625 ohm
     - Held table, 625 ohm
   * - -40 C
     - 3.66
     - 1.67 deg
     - 4.07
     - 0.93 deg
   * - 27 C
     - 3.30
     - 0.34 deg
     - 3.98
     - 0.44 deg
   * - 85 C
     - 2.97
     - 1.36 deg
     - 3.86
     - 0.79 deg

The slope spread over temperature fell from 0.69 to 0.21. With the whole trim bench at slow_hot
(``signoff sim signoff/pohvim.toml trim --corner slow_hot``, schematic core, commit e657b29) the
phase RMS at 19 GHz after trim fell from 1.42 to 0.78 deg. The fitted reset-table slope at typical rose from 3.7 to
3.9, which shows that most of the softness of the law comes from elsewhere, most likely the quad
and steal devices' emitter and base resistance.

Sign-steering sink out of saturation
------------------------------------

The I_sign sink sat 12 mV into triode at slow_hot (2.375 V, vddd 1.08 V, 85 C) and carried
149 uA in place of about 164 uA, because the steering device above it, driven from vddd, left it
only 0.22 V. The steering devices now run at 1.1 uA/um instead of 3.3 uA/um, which lowers their
VGS, and the dc bench prints the smallest VDS less Vdsat over every current source and cascode of
the macro. The sign sink now keeps 62 mV at slow_hot, 85 C and 2.375 V, and it is the worst
source there (``signoff sim signoff/pohvim.toml dc --corner slow_hot``, schematic).

Function states lost their bit coverage
---------------------------------------

When the reset table's slope moved from 5.8 to 3.7, the I codes of the eight function states
became 63, 24, 58, 49 and 31, so bit 4 of the I DAC was 1 in every state and a stuck-at-1 there
went unseen. The states are now 2, 6, 21, 28, 37, 46, 57 and 61, chosen for the fitted slope of
3.9, and ``tests/test_function_states.py`` fails when any bit of either DAC keeps one level over
the eight states or a branch's sign is not seen both ways.

Trim leak test did not bite
---------------------------

Dropping the code-0 leak term from the trim's prediction left every test passing, because the
fake macro's leak moved the phase by about 0.4 deg against a 1 deg bound. The fake macro now has
a code-0 leak of 6 % of full scale at 120 deg on I and 7 % at -65 deg on Q. With the term dropped
the phase RMS rises from 0.68 to 2.17 deg and the gain RMS from 0.08 to 0.43 dB, so the test
fails, and a new test compares the predicted grid with the fake macro's vectors directly.

Filter balance follows the pair
-------------------------------

The Q capacitor of the quadrature filter is 269 fF against 1/(w0·R) = 84 fF, because the pair's
input capacitance was tuned into the filter in place. At the same-sign diagonal the I resistors
carry 13.8 % of the output noise each and the Q ones 6.2 %. With the loop cut above, the
full-scale Q-I angle at the slow process still moves from 92.31 deg at 27 C to 90.52 deg at -40 C
and 93.71 deg at 85 C (``make gain-law``, schematic), and this is now the largest part of the
held-table drift.

The filter was not redesigned, because the equations show that it does not pay. With the pair's
input admittance jωCp + Gp on both arms, the I arm is 1/(1 - ω²LCp + jωL/R) and the Q arm is
jωRC/(1 + jωR(C + Cp)). The angle is first-order insensitive to Cp only at ωR(C + Cp) = 1 and
ωL/R = 1 - ω²LCp, where the I arm's resonant gain and the Q arm's capacitive divider leave the
two arms' gains unequal by 1/(1 - ω²LCp) and (1 - ωRCp) at once. The trim takes that imbalance
up only as lost radius, and the resistors' noise shares stay unequal with it. The drift over temperature does not come from Cp, which the PTAT bias holds nearly
constant, but from Gp. The pair's input resistance follows beta (805 to 281 over -40 to 85 C at
the slow process), so the effective filter resistance moves by about 2 %. Any RL and RC pair turns
a change of R into an angle change of the same sign in both arms, -dΔ/dlnR = a/(1 + a²) + v/(1 + v²)
with a = ωR(C + Cp) and v = ωL/R. The present tuning sits far from a = v = 1 (a above 3), where
this sensitivity is about 0.56 rad against 1.0 at the Cp-insensitive point, so moving to that point
would about double the drift. The drift can only be cut by a pair input resistance further above
R (more emitter degeneration, which costs noise figure) or a lower R (which the noise budget
forbids). The phase rows meet the specification with the present filter at every corner.

Filter out of quadrature on the extracted core
----------------------------------------------

The drawn core adds about 12 fF of wiring at each pair base and 49 fF at each X node. The RL arm
of the filter moves by about 5 degrees for 12 fF at its output, so on the extracted core the
full-scale Q-I angle at typical became 99.3 degrees and the reset table's phase RMS rose to 3.73
deg (``signoff sim signoff/pohvim.toml trim --corner typ``, extracted core). The filter was set
again on the extracted core to L = 0.84 nH and a 17 um square MIM, which gives 90.3 degrees and
-0.08 dB (nine-code branch vectors at typical). The reset table's phase RMS fell to 1.29 deg, and
the function bench's largest state error at typical is 2.07 deg in the clean CI run of commit
08310b6 (extracted core).

Base nets oscillated on the extracted core
------------------------------------------

With the bypass caps inside the core, the schematic read a ring growth of 0.03 at typical, but the
extracted core oscillated at 67 GHz at code 0, with 0.8 V on every base net and 0.4 V on the X nodes
in phase (ring growth 1.0002, ``signoff sim signoff/pohvim.toml kick --corner typ``). The bypass
rail's return inductance (0.05 nH estimated) and the six bypass caps form a loop that the quad and
steal devices, as emitter followers into the capacitive X nodes, drive with a negative resistance,
and the extracted base and X wiring capacitance brought it into oscillation. Base stoppers of
10 ohm on each net did not stop it, because each carries one net's current only. A 10 ohm rppd
in the shared return damps all six nets' common mode at once and leaves the differential base
current untouched, since that cancels on the rail. With 5 ohm the code-0 run read 0.003, and with
10 ohm every node rang less than 10 uV at 4 to 6 ns after the kick, so the figure reads 0 at
every corner (extracted core). The first circuit's arrangement, kept as the planted fault, reads
1.0007 to 1.161 over the five corners in the clean CI run of commit 08310b6.

Code steps settled slowly through the DAC's cascodes
----------------------------------------------------

With the base resistors at 625 ohm the base nets' R·C is 0.19 ns, yet the function bench's phase
still took 5.45 ns to settle within 1 degree. A code step on the DAC alone showed the cause. Each
bit's two lv switches sit below their own hv cascodes, and the cascode source on the off side
floats up by about 0.5 V. When a bit turns on, that node must fall before its cascode delivers
the bit current (the DAC current reached 265 of 507 uA 2 ns after the code edge), and when a bit
turns off its cascode keeps conducting in weak inversion while its source charges up, a tail that
falls as 1/t (56 uA 2 ns after the edge, 7.8 uA after 5 ns). The 3 um switches put most of the
charge on those nodes. At 0.5 um, six times smaller and still in deep triode at slow_cold, the DAC
current reached 499 uA 2 ns after the edge, and the off tail fell to 6.9 uA after 2 ns and 1.5 uA
after 5 ns (schematic, typical). The function bench now settles within 1 degree in 3.35 ns. The
1/t tail of the off cascodes remains, so the phase does not settle within 0.1 degree before the
7.5 ns that the bench can measure. A bleed current on every cascode source would cut it, at the
cost of a code-independent offset in the gain law, and has not been tried.

Model fault hidden by the difference of two RMS errors
------------------------------------------------------

The planted fault that must move a figure of the model was first aimed at ``model_agreement``.
With the Q DAC's top bit wired to ci5, the Q branch measured alone never passed code 31, so the
model's trim shrank the common radius to -6.9 dB and never used an I code above 31. No state then
saw the slip's interaction, and the agreement was 0.02 degrees while the model's phase RMS rose to
12.2 degrees. With bit 3 wired to ci3 in place of cq3 the interaction shows in half of the states,
but the model's own RMS error rose to 5.50 degrees and the transistors' to 6.00, so the agreement
was 0.50 degrees, inside the 1 degree row. The row compares two RMS figures, and a slip that raises
both alike passes it. The fault stays the bit-3 slip, which moves the model's phase figure from 0.54
to 5.50 degrees at typical, and is aimed at ``function_typ``, whose state 2 takes Q code 28 in
place of 20 (``signoff sim ... model --corner typ`` and ``... function --corner typ`` on a patched
copy of commit 98b1ee3).

Every operating point of the tester needs gmin stepping
-------------------------------------------------------

Each state of the trim and model benches costs about 0.8 to 1.4 s, almost all of it in about 400
Newton iterations of dynamic gmin stepping. The direct Newton start never converges, because the
kit's HBT model returns NaN from its self-heating temperature limit when a device starts with no
dissipation (``set ngdebug`` shows every node going NaN in the first iteration; a lone npn13G2 with
all terminals at 0 V does the same). Skipping the direct start (``noopiter``) with a gmin factor of
100 saved about a third on short decks, but it made no difference over the model bench's 220
corner states and it let a singular-matrix warning through at a dummy HBT of the extracted core,
which the tester treats as a failed run. Node sets from a solved state made each point four times
slower. The tester keeps the default start, and the model bench exceeds the plan's 5 minutes at the
corners other than typical.

No filter layout slip reached the drift row
-------------------------------------------

The drawn filter's planted fault was meant for ``qaf_iq_drift``: a slip that LVS passes and the
drift row catches. None was found. Extraction gives capacitance only, and LVS compares the kind,
size and plate order of every resistor and MIM, so a slip that LVS passes reaches the bench only as
capacitance. Fixed capacitance at an output dilutes the pair's own input capacitance, whose change
with supply and temperature is what drifts, so such a slip moves the static error and lowers the
drift a little. The clean filter drifts by 0.018 to 0.036 over the five corners at both ends of
supply and temperature (``signoff run -j 2 signoff/pvs_qaf.toml`` on commit 9690040, extracted
filter, match and core). The added loads below were capacitors put by hand into pvs_top on commit
0d20a28 and simulated at slow_cold and fast_cold, where the clean filter's highest drift is 0.0355.
The resistor slip was simulated at all five corners on a patched copy of the same commit, and the
other two slips were taken through LVS alone.

=============================================  ===================  ======================  ======================
Slip                                           LVS                  Highest drift           Static error magnitude
=============================================  ===================  ======================  ======================
10, 25 or 40 fF more on each I output          passes               0.0348, 0.0337, 0.0326  up to 0.31, 0.47, 0.63
20 or 60 fF more on each Q output              passes               0.0343, 0.0320          up to 0.20, 0.22
substrate tie under the resistors left out     passes               not run                 not run
resistor width and length exchanged            fails on the size    0.0312                  0.76 to 0.81
Q cap with its plates exchanged                fails on the plates  not run                 not run
=============================================  ===================  ======================  ======================

Without the tie, the extracted netlist returns the untied substrate to ground, which is vss in
every bench, so the bench sees the same circuit. The exchanged width and length (about 1.2 kohm an
arm in place of 100 ohm) leaves the filter far from quadrature, yet the drift row alone would pass
it. The planted fault is that slip, aimed at ``lvs``.

Core wiring resistance fed from one end
---------------------------------------

The first drawn core fed each pair's emitter and base nets from one end of its row, on Metal3
tracks 0.61 and 0.8 um wide with one via a finger. That left about 4.8 and 5.7 ohm of emitter
track and 3.6 and 4.3 ohm of base track on the two sides of a pair, as large as the 5 ohm
degeneration and 0.9 ohm unequal, and the capacitance-only extraction never showed it. With the
track resistance added to the extracted core at typical, the full-scale branch gain at 19 GHz fell
from 3.88 to 2.07 dB and the Q-I angle moved from 91.2 to 87.0 degrees. At slow_hot with the
signed-off table held, the NF rose from 12.20 to 12.85 dB at state 38 and from 11.70 to 12.98 dB at
state 24 (Design review of the architecture plan, finding 27).

The core is now drawn in columns. Each X node is one column of a pair unit, a steal unit and two
quad units, so that the p and n nodes are the same drawing one column apart. Every wide net is fed
from the centre of its row with equal branches to the two halves, every finger's base, emitter and
collector takes an array of cuts, and the two lanes of a pair take the same cuts, with one lane's
width solved so that both nets come out equal at every corner. ``layout/core.py`` estimates what
is left net by net from the shapes that it draws and prints the table. Every inner net is below
0.46 ohm at typical and equal within its pair and between I and Q, and pvs_top carries each port
net's metal and cuts, which ``tests/test_core_wiring.py`` holds to the script within 10 %.

The lanes, plates and cut arrays add capacitance. The extracted wiring rose from 372 to 668 fF,
each output from about 29 to 41 and 46 fF, and the pair bases from 13 and 11 to 35 and 26 fF.
The base capacitance turns the filter's full-scale Q-I angle at 19 GHz to 100.7 degrees at
typical, and the trim's common radius moves by about 0.5 dB for a degree or two of that angle,
so the filter must be set again with the wiring between blocks in place. The table below gives
the trim bench on the extracted core of commit cebb850 (``signoff sim signoff/pohvim.toml trim
--corner typ`` and ``--corner slow_hot``, both with ``--samples 0``) beside the signed-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Signed off, typ
     - cebb850, typ
     - Signed off, slow_hot
     - cebb850, slow_hot
   * - Phase RMS at 19 GHz (deg)
     - 0.49
     - 0.45
     -
     - 0.83
   * - Gain RMS (dB)
     - 0.38
     - 0.45
     -
     - 0.55
   * - Mean gain (dB)
     - 2.46
     - 2.24
     - 1.32
     - 0.28
   * - S11 (dB)
     - -12.7
     - -12.7
     -
     - -13.9
   * - Worst NF (dB, state)
     - 10.95 (39)
     - 11.17 (6)
     - 12.20 (38)
     - 12.75 (8)
   * - Untrimmed phase RMS (deg)
     - 1.29
     - 4.22
     -
     - 5.29

The full-scale branch gain at 19 GHz is 3.68 dB on I and 3.36 dB on Q at typical, from the same
typical run's branch measurements. The slow_hot verification deck of commit 2f813d1, an earlier
drawing of the same columns, was run on one table once as it stands and once with pvs_top's core
resistors left out. The resistance accounted for 0.16 dB of the worst NF (12.74 against 12.58 dB)
and 0.46 dB of the mean gain at 19 GHz, so most of the change from the signed-off run comes with
the new capacitance, the filter's angle and the fresh table. The kick bench reads a ring growth of 0 at all
five corners on the core of commit cebb850 (``signoff sim signoff/pohvim.toml kick``).

Stability fault and operating points too slow for CI
----------------------------------------------------

The clean CI run of commit e697785 took 85 minutes on 8 cores, where the budget allows 45, and the
stability fault alone held the fault phase at about 40 minutes. The figures below are from the
extracted core.

The stability fault was the first circuit's arrangement, with the six bypass caps in the base
networks behind the 0.3 nH wiring. It oscillates at about 40 GHz with up to 1.6 V peak to peak on
the base nets at typical. The truncation control then cut the 2 ps step to about 0.4 ps and rejected a third of
the steps, and each step took 3.7 Newton iterations against 2.1 in a clean run. Its code-0
transient at typical took 25806 steps against 5493 clean. Holding the truncation control off did
not make the kick bench cheap on it. With trtol at 1000 the 2 ps ceiling set nearly every step,
and Newton stopped with a timestep too small at xqq4 at slow_hot and fast_hot, which is no catch.
With trtol at 300 it stopped at slow_hot. With trtol at 100 every corner still oscillated, but a run took 3.8 to 6.0 minutes, and the
clean run's ringing 4 to 6 ns after the kick rose by 0.5 %.

The arrangement left the fault list, and its patch (``tests/faults/bypass_in_base.patch``) can be
taken from commit 71c666d. The stability fault is now a slip in the sign buffer
(``tests/faults/sign_chain_ring.patch``). Its first stage takes sign_inv in place of sign, so the
three stages of that chain form a ring oscillator, which switches I_sign on and off b_n at 1.8 to
4.6 GHz. That is slow against the 2 ps step, so the kick bench runs it at nearly the ceiling.

.. list-table::
   :header-rows: 1

   * - Stability fault
     - Kick options
     - Ring growth over the five corners
     - Kick run at typical, alone
     - Kick runs, two at once
   * - Bypass caps in the base networks
     - trapezoidal
     - 1.0007 to 1.161
     - 17.3 min
     -
   * - Bypass caps in the base networks
     - trtol 100
     - 1.009 to 1.067
     -
     - 3.8 to 6.0 min
   * - Bypass caps in the base networks
     - trtol 300 or 1000
     - stops at slow_hot
     -
     -
   * - Sign chain ring oscillator
     - trapezoidal
     - 0.999 to 1.029
     - 1.7 min
     - 2.1 to 2.9 min

The ring growth of the first row is from the clean CI run of commit 08310b6. The others are from
``signoff sim signoff/pohvim.toml kick -j 2`` on patched copies of commit 71c666d with the trtol
shown and of commit 229700a. The runs alone are from ``signoff sim signoff/pohvim.toml kick
--corner typ -j 1`` on the same copies, where the clean bench took 1.1 min on commit 71c666d and
1.4 min on commit 8ab5f57, with the machine about half loaded by other runs.

Every operating point still starts with dynamic gmin stepping, as the entry above describes. On the
tester's first trim deck at typical (36 states), the default start took 319 Newton iterations and
0.74 s a state, and ``noopiter`` took 218 iterations and 0.47 s. Every value that the deck printed
was the same to its 12 digits, because gmin stepping starts from zero whether or not the direct
start ran before it. Other starts were slower or failed on six states of the same deck. A
gminfactor of 5, 20, 100 or 1000 took 613, 325, 430 or 416 iterations, a gminfactor of 3 failed at
some states, and itl2 at 25 or 100 took 276 or 254. Static gmin stepping (gminsteps of 10, 12, 20
and 24) failed at the first state and fell back to source stepping and a transient operating point,
which failed too. The tester and the dc, power, kick and core decks now skip the direct start. In
the transient decks the operating point then moves by about 1e-10 V, and no printed figure changes.
The function bench keeps the direct start, because four of its figures moved in the last digit for
a saving of under a second. The singular-matrix warning that the earlier trial met with a gminfactor
of 100 did not appear in any bench with noopiter alone.

The model bench measured each branch and sign at all 64 codes. The branch vectors are smooth in
code, so it now measures every fourth code and code 63 and carries them over code with the trim's
natural spline, which takes 184 operating points at typical in place of 372. The same spline on the
all-code vectors of the typical and slow_hot runs of commit 71c666d moved the model's figures by at most 0.0003 deg and dB and
the agreement by 0.0002 deg, where the nine trim codes alone would move them by up to 0.004.
``make model-records`` simulates every code again for its sweep and for the nominal vectors of the
mismatch record, and the sweep record gives each corner's largest difference from the bench's own
sweep.

Skipping the direct Newton start left a slow_cold state unsolved
-----------------------------------------------------------------

With ``noopiter`` in the tester's decks, the trim bench at slow_cold stopped in its verification:
state 17 of the trimmed table (I sign 1 code 8, Q sign 0 code 49) failed dynamic gmin, true gmin
and source stepping and the transient operating point, for its .ac and its .noise alike. The same
state converged in a deck of its own with the default start (``signoff sim signoff/pohvim.toml
trim --corner slow_cold`` on the sources after the filter was set again, then the state alone by
hand). The state converged at typical with either start, where the saving was measured. The tester
keeps the default start, and ``tests/test_tester.py`` checks that its decks do. The transient decks
keep ``noopiter``, and the clean CI run covers them at every corner.

CI over its budget
------------------

The budget is a clean ``.ci/run`` under 45 minutes on 8 cores, with the run times of every bench
and fault summed under 200 minutes so that a machine of 2 cores still lands. The signed-off macro
took 85 minutes with about 340 minutes summed. The attempts so far, with what each gave:

1. The stability fault's oscillating first arrangement left the fault list for the sign-buffer ring
   (17.3 to 1.7 minutes a kick run at typical), after holding the truncation control off stopped
   Newton on it at two corners (entry above).
2. ``noopiter`` cut each operating point from about 320 to 220 Newton iterations with the same
   figures at typical, and stays in the transient decks. The tester left it again when a slow_cold
   state failed to converge (entry above). Static gmin stepping, other gmin factors, ``itl2``,
   KLU and node sets were slower or failed (entry above). ``reltol=1e-3`` in the tester gave the
   same phasors to six digits but saved 2 % on a 36-state deck, and ``itl1`` of 10 or 25 saved
   about 4 %, so neither was taken.
3. The model bench measures every fourth code and code 63 and splines them over code: 184 to 220
   operating points a corner in place of 372 to 408, 3.7 to 6.9 minutes a run in CI.
4. The trim takes each refined state's phasor from its own search in place of measuring the whole
   table again, 64 fewer operating points in each of its 13 runs with the same figures.
5. The decoder's flow runs on every core (7 in place of 14 minutes alone, the same slack), and the
   three small configurations run beside the macro's.

The clean CI run of commit 053d606, which held items 1 to 3, took 58 minutes with 277 minutes of
runs summed under full load: trim 120, function 41, model 28, dc 22, flow 20 (on one core), kick 8,
the macro's faults 28 and the drawn blocks' configurations 9. The benches start in the order of the
locked rows, so the flow started 26 minutes in and ran alone for its last 14 minutes. What is left
is the operating point itself: the trim bench pays about 400 of them a run over 13 runs (five
corners and the eight mismatch samples that the specification asks for), at about 1.3 s each, and
neither a row, a corner, a sample nor a fault may be dropped to save them.

With the latch table the decoder's flow became the tail of the run, and two more attempts followed.

6. The decoder's placement was spread (entry "Decoder routing too slow on one core"). The clean run
   of commit d9394ca took 45.1 minutes (it failed on the clamp's operating point), and the clean
   run of commit 3525468 took 45.6 minutes with the flow at 18.6 in place of 21 minutes, 241
   minutes summed: trim 93, function 40, model 25, flow 19, dc 16, kick 7, faults 30 and the drawn
   blocks' configurations 12. Each ngspice run took about 1.5 times as long as alone.
7. Six jobs at once in place of eight (commit 69d0b16) gave the same trim times (94 minutes summed)
   and 189 minutes of spec runs against 199, but the flow started 27 minutes in and the run took
   about 53 minutes, so eight jobs stay.

The modes then added 128 operating points a corner to the model bench, a mode bench and a planted
fault in the mode search, and three more attempts followed.

8. The tester runs each batch first without the direct Newton start and again with it only when a
   state fails or a line comes back unread, so the slow_cold state of the entry "Skipping the direct
   Newton start left a slow_cold state unsolved" still solves. Every figure of the trim, model and
   mode benches came out the same to the printed digits.
9. The trim bench's mismatch samples skip the noise and the ideal-code table, which no sample row
   judges. ``make mismatch-ends`` still asks its samples for every figure.
10. The taper and sub-band rows sit on a mode bench of their own (104 operating points a corner)
    and not on the model bench (304), so the fault planted in the mode search runs five short
    runs, 12 minutes summed on the one core that the fault phase gives it.

The clean run of commit 43d2e60 took 41.7 minutes, inside the 45, with 221 minutes of runs summed:
trim 62, function 35, model 26, dc 19, flow 16, kick 7, modes 7, faults 36 and the drawn blocks'
configurations 13. The trim's 13 runs took 2.7 to 6.7 minutes in place of 4.8 to 8.9. The clean run
of commit 55e5458 stopped on the filter's configuration, whose tester had not taken the new Newton
start argument, but ran the whole macro with the same figures, and its spec runs summed 136 minutes
against 173, each about 30 % shorter. A third clean run, of commit ea3ed24 with the same code, gave
the same figures in 49.5 minutes with 256 minutes summed, the flow taking 20.6 minutes in place of
16.3. The wall time and the sum both move by a third between clean runs of the same code on this
machine, and the sum stays over its 200 minutes.

First-order quadrature filter lost the filter study
---------------------------------------------------

The filter's quadrature is series-resonant, so its I/Q error e moves by 0.17 to 0.20 over the band
and the band edges read up to 4.11 degrees and 0.71 dB with the 19 GHz table. A first-order variant
(``tools/qaf_first_order.patch``) replaced the 1.2 pF Q coupling cap with C = 1/(w0·R) = 84 fF and cut
the I arm's spiral to 0.14 nH for 90 degrees at 19 GHz. ``make qaf-study`` (``tools/qaf_study.py``)
ran it against today's filter at all five corners on the extracted match, filter and core with the
wiring estimates, and wrote ``doc/records/qaf_study.txt`` (runs of commits 9283281 and 384989c, whose
design files are the same). The band change of e fell to 0.04 to 0.05, and typical met the phase and
gain bounds (2.69 degrees, 0.44 dB), but the slow corners still read 3.38 and 3.51 degrees. The pair
base loads each output with about 100 fF, so w0·R·Cp is above 1 at R = 100 ohm or more. The RL arm
stays second order and the quadrature phase still turns about 8 degrees either side over the band,
and only the amplitude flattens. A sweep at typical of the Q cap from 7 to 28 um, the spiral from
0.05 to 0.35 nH and R_Q of 150 ohm kept the same phase swing. The small cap left Q 10.5 dB below I,
so the NF rose to 15.2 to 17.4 dB, the mean gain fell to -4.7 to -7.4 dB, and the trim found no code
pair for one target at the fast corners. By the rule of the filter study (band-edge phase at most
3.0 degrees, gain RMS at most 0.5 dB and NF at most 12.2 dB at every corner) today's filter stays,
and sub-band tables take the band edges. A second-order Q arm that copies the I arm's resonance was
not tried.

Bias clamp and input cascode short of headroom
----------------------------------------------

The bias block's clamp npn was diode-connected across the 16 kohm string from vbc to vbn, so its VCE
equalled the string's drop. Where the clamp is off (bcs passives at -40 C) that drop is the PTAT
reference times the low-corner resistance, and the clamp sat at 0.557 V, the lowest VCE of the
macro. The same drop set the headroom of the input cascode xmcin, which fell to 36 mV above its
Vdsat with ff MOS and wcs passives at 85 C (dc bench at the five corners and the eight crossings,
commit 9283281). The input cascode now takes its gate from a tap two thirds of the way up the
string and is 40 units wide, so its Vdsat is lower while the reference drain stays near 0.5 V. It
keeps at least 133 mV over the five corners and eight crossings (the same runs on commit c115a86).
The clamp's collector first went to the iref pin above a 3.7 kohm feed, which gave it at least
0.689 V, but with the collector there the qaf bench's operating point at ff, 27 C and 2.5 V met a
singular matrix during gmin stepping, and the bench stopped at 8 of its 20 runs (clean CI run of
commit d9394ca). The collector now sits on a tap of the feed, 2.7 kohm above vbc, which gives it
0.653 V at fast_cold and at the ss-MOS, fast-passives crossing at -40 C, where it is lowest, and
the qaf bench runs clean at all 20 (dc and qaf benches on commit 3525468). The base networks' sign sinks
keep 61 mV at ss MOS, 85 C and vddd 1.08 V, before and after, because their drain sits one steering
VGS below the vddd gate drive and vbn sets their Vdsat. That is left as it is (pvs_base).

Latch table over its area budget
--------------------------------

The table was made latches behind one clock gate a row, which cut the decoder's power from 4.63 to
0.78 mW (0.90 mW with the kit's Liberty as shipped). The first routed latch table still measured
53,955 um² of cells against the 48,369 um² that half the flip-flop table's area allows (flow bench,
commit 198c9af), because it kept two full 14-bit 64:1 read trees, one for rd_data and one for the
output register, and the flow added 8,640 um² of buffers for the Liberty's fanout limit of 8. The
output register loads only in the cycle after a state is taken, so one tree now reads at the taken
state in that cycle and at wr_addr in every other. The routed decoder is 45,472 um² in 2713 cells
(flow bench, commit c1354d4). rd_data shows the applied entry in the cycle after an apply, and the
table is read back with apply low.

Setup slack read 0 at every borrowing latch
-------------------------------------------

With the latch table the flow bench read a setup slack of exactly 0.000 ns at both corners. The
write word register and the row gates switch on the same edge, so every latch input arrives after
its latch opens and borrows, up to 2.26 ns at the slow corner against an allowance of 4.6 ns, and
OpenSTA gives a borrowing latch a slack of 0 by convention. The flow bench now lists every setup
endpoint with OpenSTA's borrow figures and counts a borrowing latch at its closing edge, its slack
plus the largest borrow it may take less the borrow it takes, which stays negative for a latch over
its allowance. The worst setup slack is then 1.60 ns at the slow corner and 2.75 ns at the fast one,
at the code outputs (flow bench, commit c1354d4).

Decoder routing too slow on one core
------------------------------------

signoff gives each command bench one core, so the flow's detailed router runs on one thread in CI.
At the flip-flop table's 50 % utilization and 0.6 placement density the latch table routed with
2019 violations after the first pass and took 1934 CPU-seconds to clear them, and the flow ran 21
minutes of the clean CI run of commit d9394ca, the last 5 of them alone. Spread out to 35 % and 0.45
the router took 793 CPU-seconds with the same cell area (45,502 um²) and slack at least 1.38 ns.
Raising the Metal2 and Metal3 adjustments as well gave the same time, and 30 % or 40 % took longer
(flow bench at FLOW_CORES=3, commit 3684e4e with the settings changed).

Sub-band tables held at the slow corners
----------------------------------------

Each sub-band table is searched from the die record at its centre, at 27 C and 2.5 V, and held over
supply and temperature. On the model of the mode bench (commit 4810cad, one run a corner) the worst
sub-band phase RMS is 0.97 deg at typical, 1.45 at fast_cold and 1.34 at fast_hot, but 1.60 deg at
slow_cold and 1.79 deg at slow_hot against the 1.5 deg of the sub-band row. Unheld, at 27 C, each
table reads about 0.5 deg at its centre and 1.0 deg at both edges. Held at slow_hot the upper edges
read 1.56 to 1.79 deg and the lower edges 0.81 to 0.97, and at slow_cold the lower edges read 1.55
to 1.60 and the upper edges 0.80 to 1.05. The branch vectors of the slow_hot model run explain it:
from 27 to 85 C the Q branch turns 0.9 deg against the I branch at 17.8 GHz and 0.4 deg at 20.2 GHz,
and I falls 0.25 dB against Q at every code. That drift of the filter's I/Q angle and balance adds
to the band slope at one edge and takes from it at the other, and its sign follows temperature.

Three searches were tried on the same die records and corner vectors, worst sub-band phase RMS at
slow_hot and slow_cold:

1. At the centre, as the trim searches the 19 GHz table: 1.79 and 1.60 deg.
2. Least squares over the sub-band's two edges and centre, each state's code pair chosen to
   minimise the summed error against the three targets: 1.76 and 1.69 deg.
3. Least squares over the seven record frequencies of the sub-band: 1.71 and 1.59 deg.

On the transistors (``make modes`` on the circuits of commit 43d2e60) the sub-band tables read
1.87 deg at slow_cold, 1.59 deg at slow_hot and 1.59 deg at fast_cold, where the model read 1.45.
The searches only move error from one edge to the other, because the drift is set after the table
is written. A table held from 27 C cannot follow it, and the fix lies in the filter, whose I arm
resonates with the pair's input (finding 41) and so turns with the pair's capacitance over
temperature. The centre search stays, the row stays in ``signoff/pending`` with its figures, and
the datasheet gives the sub-band figures at every corner.

The filter's bench stopped on the tester's new argument
-------------------------------------------------------

The tester's deck took a new argument for the Newton start, and the filter bench's pair-base tester,
which overrides the deck, did not take it, so all 20 of its runs stopped with a TypeError in the
clean CI run of commit 55e5458 and ``signoff/pvs_qaf.toml`` failed. The unit tests had built that
tester's deck directly and never through a measurement. The override now passes the argument on,
and ``tests/test_qaf_bench.py`` drives a measurement through both starts. The first run of ``make
mismatch-ends`` then found no figures in any of its runs, because it read run.log, the name of a
deck bench's log, where signoff names a command bench's log command.log. It reads command.log now,
and the record comes from its second run.
