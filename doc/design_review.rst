Design review findings
======================

The plan was reviewed against the specification before any circuit was drawn (findings 1 to 14).
Those figures are paper estimates, worked by hand from the kit's model cards, and no simulation
was run for them. The first whole circuit was then reviewed from its netlists, waveforms,
operating points and .noise contributions (findings 15 to 21), and the plan's changes after it
were read once more with a few small ngspice decks (findings 22 to 26). The signed-off macro was
reviewed from its netlists, layout script, sign-off logs and short runs on copies of its decks
(findings 27 to 34 and 40), and the plan for its wiring resistance and drawn RF path from the
kit's model cards and extraction files (findings 35 to 39). The drawn RF path was reviewed from
its netlists, layout scripts and the logs of a clean CI run (findings 41 to 46), and the plan for
the modes, the decoder's latch table and the filter study from the trim, model and decoder sources
and the flow's platform files (findings 47 to 51). Each finding below names
its failing case, its severity, the fix that the design carries, and the run that covers it as the
project stands now. Anything still unmet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - NF at fast_hot reached 12.6 to 14.0 dB with R_QAF 50 ohm, pairs Nx = 4 and R_E 15 ohm.
     - Serious
     - R_QAF 100 ohm, pairs Nx = 8, quad and steal Nx = 4, R_E 5 ohm, 1.75 mA a pair device,
       NF referred to 290 K.
     - ``nf`` row of the trim bench at all five corners. Each trim run measures the NF of all 64
       states, and the README's corner table gives the worst state at fast_hot.
   * - 2
     - The octant states used codes 0, 36 and 63 only, so a DAC bit stuck at 0 in both DACs
       moved the octant error by 0.18 degrees.
     - Serious
     - The function bench steps through states 1, 13, 19, 29, 37, 43, 53 and 59, whose I and Q
       codes differ and set both levels of every code bit.
     - ``function_typ`` and ``function`` rows, and the planted fault
       ``tests/faults/dac_bit4_stuck.patch`` aimed at ``function_typ``.
   * - 3
     - AC and noise analyses take their own operating point, so a table written into the
       co-simulated decoder during a transient is invisible to them.
     - Serious
     - The trim bench drives the decoder's output nets from vddd-level sources through 500 ohm
       into the real vddd inverters and runs .op, .ac and .noise per state.
     - Trim bench rows. The function bench runs the decoder's state-to-output path on the reset
       table. The logic bench (``logic_bench`` row) writes the model's typical table through
       wr_*, reads every entry back on rd_data and steps states against a Python reference, and
       ``logic_reset`` checks that no output is unknown after reset. The planted fault
       ``tests/faults/decoder_reads_state.patch`` is aimed at ``logic_bench``.
   * - 4
     - States held 8 ns against a 100 MHz clock skipped states, and the window read the
       previous state.
     - Serious
     - Apply held high, one state a clock, 0.3 pF base bypass, phase over the last 3 ns before
       the next output edge.
     - ``function_typ`` row now, ``function`` row at every corner.
   * - 5
     - A model that trims and scores at the corner's own supply and temperature leaves out the
       drift of a held table (about 1.5 degrees at slow_cold).
     - Serious
     - The model trims on nine-code vectors at 27 C and 2.5 V and scores at the corner.
     - ``model_agreement`` row of the model bench at all five corners (0.002 to 0.16 degrees in
       the clean CI run of commit 43d2e60).
   * - 6
     - A configuration of kind models runs no DRC, LVS or extraction, so a layout fault in the
       core could not be caught.
     - Serious
     - The drawn core gets its own configuration of kind analog with the five corners.
     - ``signoff/pvs_core.toml`` (DRC, LVS, extraction and the core bench at five corners), and
       the planted fault ``tests/faults/core_q_bases_swapped.patch`` aimed at its LVS.
   * - 7
     - d_cosim draws no vddd current, so the power bench misses the decoder (1 to 1.5 mW).
     - Moderate
     - The power bench's post script synthesises the decoder and adds its power from OpenSTA at
       100 MHz with one state change a clock.
     - ``power`` row, which prints the analog part, the decoder's part and their sum.
   * - 8
     - Base resistors of rhigh or rsil drift the held table by 1.2 to 2.0 degrees RMS.
     - Moderate
     - Every base-network resistor is rppd.
     - Phase rows of the trim bench at the cold and hot corners.
   * - 9
     - Subtracting the all-off vector drops the other branch's code-0 leak (up to 0.25 degrees).
     - Moderate
     - The trim predicts a state as the sum of both single-branch measurements less the all-off
       vector, which keeps each branch's leak.
     - ``tests/test_trim.py`` and the phase rows.
   * - 10
     - VBE and base-net ranges in the first budget were off by up to 50 mV.
     - Moderate
     - The budget carries the card's ranges, and the DAC compliance reaches vdd - 0.40 V.
     - ``hbt_vce_min`` and ``hbt_vce_max`` rows of the dc bench at both supplies and
       temperatures.
   * - 11
     - The tail sink's worst headroom is at slow_hot (3.6 mA PTAT, lower mobility).
     - Moderate
     - Tail node near 0.5 V, sink sized for VDS above Vdsat + 100 mV at both slow corners.
     - The dc bench prints ``tail_vds_margin_v`` at every corner.
   * - 12
     - With a floating load and pure chokes the output common mode rings by up to 1 V at each
       state change.
     - Moderate
     - Bench load of 50 ohm a side to a decoupled centre, chokes with 5 ohm in series.
     - Function bench (load as stated); its VCE range during the transient is not printed yet.
   * - 13
     - Summing branch noise powers predicts the same NF at 45 and 135 degrees, where the
       transistors differ by about 1.2 dB.
     - Moderate
     - The model carries the branch noise correlation.
     - The model bench runs states 8, 24, 40 and 56 on the transistors with noise beside the
       model. The model's NF is within 0.03 to 0.09 dB of them at all five corners, and the
       same-sign diagonals read about 0.3 dB above the opposite-sign ones
       (``doc/records/model_sweep.txt``).
   * - 14
     - The DAC unit current followed vddd through the switch source node (0.2 to 0.8 degrees of
       drift).
     - Moderate
     - Unit sources cascoded below the switches.
     - Phase rows at the slow and fast corners, whose vddd differs from the trim's 1.2 V.
   * - 15
     - The quad and steal bases look negative near 25 GHz (about -0.4 ohm). With 0.3 nH between
       the base-net bypass and the bases, a 2 mA, 20 ps kick into the steal net at code 0 started
       a 0.69 V common-mode oscillation that the differential output did not show.
     - Serious
     - The six bypass caps sit at the bases inside the drawn core, with 1.9 pF of vdd-vss
       decoupling beside them. pvs_top carries the estimated base-net, bypass-return and supply
       strap inductance.
     - ``stability`` row of the kick bench at every corner, and the planted fault
       ``tests/faults/bypass_in_base.patch`` (the first arrangement) aimed at it.
   * - 16
     - The base currents through the 2.5 kohm base resistors closed a loop of gain 0.24 at
       typical and 0.7 at slow_hot, so the gain law's slope followed beta and a held table
       drifted by about 1.9 deg RMS at 85 C.
     - Serious
     - Base resistors of 625 ohm with four times I_on, I_sign and the DAC LSB.
     - Phase rows of the trim bench at every corner, and ``make gain-law`` before and after
       (``doc/failures.rst``).
   * - 17
     - With the reset-table slope at 3.7, bit 4 of the I DAC was 1 in all eight function states,
       so a stuck-at-1 there went unseen.
     - Serious
     - States chosen again for the fitted slope (2, 6, 21, 28, 37, 46, 57, 61).
     - ``tests/test_function_states.py``, and the function rows.
   * - 18
     - States settled into the function bench's measurement window, and the phase drifted up to
       0.63 deg inside it.
     - Moderate
     - The base nets' R·C falls by four with the lower R_B. The remaining tail came from the
       DAC's floating cascode sources, and the DAC switches were made six times smaller.
     - ``settle_1deg_ns`` and ``settle_0p1deg_ns`` of the function bench, stated in the README.
   * - 19
     - The sign-steering sink sat 12 mV into triode at slow_hot and 2.375 V.
     - Moderate
     - Steering devices at a third of their density, so their VGS leaves the sink more headroom.
     - ``source_margin_v`` of the dc bench, the smallest VDS less Vdsat over every current source
       and cascode, at both supplies and temperatures.
   * - 20
     - The pair's input capacitance is part of the filter, so the I resistors carry more of the
       output noise than the Q ones and the full-scale Q-I angle moves with temperature.
     - Moderate
     - See ``doc/failures.rst`` (filter balance).
     - ``nf`` and phase rows of the trim bench, and ``make gain-law`` (full-scale Q-I angle).
   * - 21
     - Dropping the code-0 leak term from the trim's prediction left every test passing.
     - Moderate
     - The fake macro's leak is now large enough that a dropped term fails the test.
     - ``tests/test_trim.py``.
   * - 22
     - Gear integration damps an undamped 25 GHz ring to a few per cent in 6 ns and hides an
       oscillation.
     - Serious
     - The kick deck integrates trapezoidally with a 2 ps largest step.
     - ``benches/kick.sp`` and the lossless-tank tests in ``tests/test_kick.py``.
   * - 23
     - A ratio to the first swing passes a weakly excited mode that grows slowly.
     - Serious
     - The figure compares the ringing at 8 to 10 ns with that at 4 to 6 ns after the kick, with
       the slow part removed by a 200 ps moving average.
     - ``tests/test_kick.py`` (growing, lossless, damped and slow-tail cases).
   * - 24
     - With the bypass inside the core, the bench saw no inductance that could matter, so the row
       would be met by construction.
     - Serious
     - pvs_top carries 0.3 nH on each base-net wire, 0.1 nH on the core's vdd and vss straps and
       0.05 nH on the bypass return, and the first arrangement is kept as a planted fault.
     - ``stability`` row and its fault.
   * - 25
     - Twenty kicks of 6 ns each would take 7 to 10 minutes a corner.
     - Serious
     - All ten nodes are kicked at once, with opposite signs on the two quad nets and the two X
       nodes of a branch, one run a code.
     - Kick bench run time, given in the README.
   * - 26
     - One VCE value an HBT judges one bound only, because the pairs reach their highest VCE at
       code 0 and the quads theirs at code 63.
     - Moderate
     - The core bench prints the VCE of all sixteen HBTs in each of the four settled states.
     - ``core_vce`` row of ``signoff/pvs_core.toml`` on the extracted core at every corner.
   * - 27
     - The core's pair emitter and base tracks ran the length of each row from one end, with one
       via a finger: about 5 ohm of emitter and 4 ohm of base track a side, 0.9 ohm unequal, that
       the capacitance-only extraction never showed (full-scale branch gain 3.88 to 2.07 dB and
       Q-I angle 91.2 to 87.0 degrees at typical, NF 12.20 to 12.85 dB at slow_hot).
     - Serious
     - The core is redrawn in columns with every wide net fed from the centre of its row and
       arrays of cuts at every finger. ``layout/core.py`` estimates what is left from its own
       shapes, the inner nets stay under 0.5 ohm and equal, and pvs_top carries each port net.
       The filter and match were set again on the whole extracted path.
     - ``tests/test_core_wiring.py`` (pvs_top against the script within 10 %, inner nets),
       ``tests/test_wiring.py`` (a known track, an unknown layer), every row of
       ``signoff/pohvim.toml``.
   * - 28
     - The stability fault's oscillating circuit took 7 to 17 minutes a kick run, so the fault
       phase alone took about 40 of the 85 minutes of CI.
     - Serious
     - Holding the truncation control off stopped Newton on the oscillating circuit at two
       corners, so the first arrangement left the fault list (recorded in
       ``doc/failures.rst``). The stability fault is now a ring oscillator closed in the sign
       buffer, which the kick bench runs at about one and a half clean runs.
     - ``stability`` row and ``tests/faults/sign_chain_ring.patch``; the README's bench costs.
   * - 29
     - Every operating point took dynamic gmin stepping, about 320 Newton iterations, and the
       model bench paid it 330 to 370 times a corner.
     - Moderate
     - ``noopiter`` in the tester and in the dc, power, kick and core decks (220 iterations, the
       same figures), and the model bench measures every fourth code and code 63 and splines
       them (184 to 220 operating points).
     - ``tests/test_tester.py``, ``tests/test_model.py``, the model bench's agreement at every
       corner.
   * - 30
     - The README gave its results late, and a stock Python refused ``make``'s system-wide
       install.
     - Moderate
     - The README opens with the results table after the block diagram. ``make`` installs the
       packages in an environment under ``build/venv`` and runs the project's Python from it.
     - ``.ci/run`` with an empty home.
   * - 31
     - Mismatch was scored only at 27 C.
     - Moderate
     - ``make mismatch-ends`` trims four mismatch samples at slow_hot and fast_cold, holds the
       table there and records the figures, failures too.
     - ``doc/records/mismatch_ends.txt``.
   * - 32
     - No block had an area budget, and each DAC holds 2772 unit devices.
     - Minor
     - ``tools/area.py`` estimates every block from its devices, and the README's area table
       gives the drawn blocks' own areas beside it.
     - README, Area.
   * - 33
     - The bias comment said the bench's 1 Mohm takes a share of iref, where the fixture feeds
       iref from vdd through it.
     - Minor
     - The comment now gives the 51 uA that reaches iref.
     - ``analog/pvs_bias.spice``.
   * - 34
     - The filter's I arm sits near resonance with the pair input, the main source of the
       band-edge error.
     - Minor
     - Sub-band tables take the band edges (finding 41), and their held figures at the slow corners
       are open.
     - Band-edge phase rows of the trim bench, ``subband_phase_rms`` on the mode bench.
   * - 35
     - The wiring between the drawn blocks would have vanished from the estimates (about 85 um
       a filter output, some 7 degrees on the RL arm).
     - Serious
     - ``layout/floorplan.py`` places the drawn blocks at their real ports and the lumped
       inductors beside them, and gives every wire between blocks its length, metal, 1 nH/mm
       and line capacitance in pvs_top. The filter and match were set with those in place.
     - ``tests/test_floorplan.py`` (pvs_top against the floorplan within 10 %),
       ``doc/floorplan.png``.
   * - 36
     - A static I/Q bound of 0.1 would judge what the trim removes, and the kit's spreads reach
       it.
     - Serious
     - The locked row is the drift of the error from 27 C and 2.5 V, and the static error and its
       change over the band are printed beside it.
     - ``qaf_iq_drift`` row of ``signoff/pvs_qaf.toml`` at five corners, both ends of supply and
       temperature; ``tests/test_qaf_bench.py``.
   * - 37
     - The resistance estimate left out vias, contacts, temperature and the res corner.
     - Serious
     - ``layout/wiring.py`` counts every cut with the process specification's values, the
       metals' temperature coefficients, and the minimum or maximum column at the bcs or wcs
       res corner; pvs_top scales each wire's metal and cuts apart.
     - ``tests/test_wiring.py``.
   * - 38
     - pvs_top cannot hold a resistor on an inner net, and hand-copied values drift from the
       layout.
     - Serious
     - Inner nets are drawn under 0.5 ohm and equal, which the scripts print. Port nets carry
       the scripts' values, and tests recompute them.
     - ``tests/test_core_wiring.py``, ``tests/test_rf_wiring.py``.
   * - 39
     - The CI budget named no cut that reaches it.
     - Serious
     - The stability fault and the model bench's operating points were cut, every bench's cost is
       given, and ``make test`` runs signoff with the number of jobs chosen from measured runs.
     - The clean CI run quoted in the README.
   * - 40
     - The power row rests on a correction of the decoder's power estimate (7.92 mW with the
       kit's Liberty as shipped, 35.36 mW for the macro).
     - Minor
     - The latch table of finding 45 draws 0.82 mW, and 0.94 mW with the Liberty as shipped, so the
       correction moves the macro's power by 0.12 mW.
     - ``power`` row and the power bench's two readings.
   * - 41
     - The filter's quadrature is series-resonant: its I/Q error e moves by 0.17 to 0.20 over the
       band, and the band edges read up to 4.11 deg (17.8 GHz, slow_cold) and 3.97 deg (20.2 GHz,
       slow_hot) with gain RMS up to 0.71 dB, where a first-order pair would move e by 0.063.
     - Moderate
     - A first-order filter was set on the extracted path and compared at all five corners. It moved
       e by 0.04 to 0.05 but kept about 8 degrees of phase swing, since the pair's 100 fF makes the
       RL arm second order at any R of 100 ohm or more, and its NF reached 15.2 to 17.4 dB. By the
       plan's rule today's filter stays. Sub-band tables take the band edges, at 0.97 deg at typical
       but 1.60 and 1.79 deg at the slow corners, where the filter's I/Q drift with temperature adds
       to the band slope (row open in ``signoff/pending``).
     - ``make qaf-study``, ``doc/records/qaf_study.txt``, the failure entry "First-order quadrature
       filter lost the filter study"; ``phase_rms_17p8``, ``phase_rms_20p2`` and ``gain_rms`` rows;
       ``subband_phase_rms`` on the mode bench.
   * - 42
     - The open CI budget row read a busy machine: 58 minutes with 277 summed, where a clean clone
       alone ran in 25 minutes with 124 CPU-minutes.
     - Minor
     - CI is timed on a clean clone with nothing else running, and the README says so beside the
       figure. The budget row leaves ``signoff/pending`` when that run is under 45 minutes with the
       run times summed under 200. The clean run of commit 43d2e60 took 41.7 minutes with 221
       minutes summed and a second clean run of the same code 49.5 minutes with 256, so the
       budget is not met yet.
     - The clean CI run quoted in the README (Bench costs), ``ci_budget`` in ``signoff/pending``.
   * - 43
     - The model records (commit 98b1ee3) and ``doc/crossings.rst`` (earlier commits) were made on
       another circuit, and ``doc/records/mismatch_ends.txt`` was never written.
     - Moderate
     - Every record that the README quotes was made again on the circuit of the clean CI run,
       failures too, and the README names the commit of each.
     - ``make model-records``, ``make crossings``, ``make mismatch-ends``, ``make modes`` and
       ``make low-codes``.
   * - 44
     - The bias clamp npn sat at 0.5598 V of VCE (fast, -40 C, 2.375 V), the macro's lowest, and
       the same drop left the input cascode xmcin 36 mV above its Vdsat at the ff-MOS,
       slow-passives crossing at 85 C.
     - Moderate
     - The clamp's collector is fed from iref above 3.7 kohm, and xmcin takes its gate from a tap of
       the string at 40 units wide. The clamp has at least 0.689 V and xmcin 133 mV at the five
       corners and eight crossings. The sign sinks keep 61 mV, because their drain sits one
       steering VGS below vddd (reason in pvs_bias and pvs_base).
     - ``hbt_vce_min`` row of the dc bench and its ``source_margin_v`` list, at the five
       corners and the crossings of ``crossings/pohvim.toml``.
   * - 45
     - The decoder's 896 flip-flops were clocked at every cycle: 96,738 um² of cells and 4.63 mW at
       100 MHz (7.92 mW with the kit's Liberty as shipped), for a table that changes only when it is
       written.
     - Moderate
     - The table is 896 latches behind one clock gate a row, and one read tree serves the output
       register and rd_data. The routed decoder has 45,472 um² of cells in 2713 cells, and draws
       0.82 mW (0.94 mW with the Liberty as shipped).
     - ``power`` row and the power bench's two readings, ``flow_*`` rows, ``logic_bench`` and
       ``logic_reset`` rows, the planted fault ``tests/faults/decoder_reads_state.patch``.
   * - 46
     - ``make trim`` trimmed the schematic, which read 9.8 deg untrimmed and S11 -16.8 dB on a fresh
       clone, not the datasheet's circuit.
     - Minor
     - ``make trim`` runs the trim bench through ``signoff sim`` at typical on the extracted match,
       filter and core with the wiring estimates, as CI does, and says so. ``make trim-schematic`` is
       the schematic trim, and says that it is not the datasheet's circuit.
     - ``make trim`` (4.5 minutes, the figures of the trim rows at typical), ``tests/test_trim.py``
       for the table printer.
   * - 47
     - A held table's deep taper steps drift with beta, because the quad and steal base currents add
       2k(2g - 1) to the law's exponent, and k moves by 0.035 to 0.07 from 27 to 85 C at the slow
       process.
     - Moderate
     - Every taper step is scored with its table held from 27 C at all five corners. The held step
       error to 9 dB reads at most 0.38 dB (slow_hot) against the 0.5 dB row, so the base currents
       are not cancelled. The deeper steps read up to 0.71 dB (slow_cold) and are printed only.
     - ``taper_step_error`` on the mode bench at five corners, the planted fault
       ``taper_backoff_as_power``, and the taper steps of ``doc/records/modes.txt`` on transistors.
   * - 48
     - Six-bit codes are coarse at the deep taper steps, where one code moves a branch by 11 to 16 %,
       and the trim's spline through the all-off vector missed the low codes' exponential rise.
     - Moderate
     - The taper rows hold to 9 dB (at most 1.35 deg), and 9.5 to 15.5 dB are printed (up to
       1.76 deg). Codes 1 to 7 take the gain law fitted to codes 8, 16 and 24, which follows the
       simulated vectors 4 to 10 times closer than the spline. A logit of the share over every code
       missed 2 to 5 times more and is not used. The seventh DAC bit is not built.
     - ``taper_phase_rms`` on the mode bench, ``make low-codes`` and ``doc/records/low_codes.txt``,
       ``tests/test_interpolation.py``.
   * - 49
     - A latch on the clock gate's output would close on the next write word, since wr_data changes
       1.0 to 1.05 ns after the write edge and the gate stays open for half a cycle. Gated
       flip-flops could not meet half the area. A reload of the table moved the outputs of the
       applied state at once.
     - Serious
     - wr_data is registered on the free clock and the row gate is enabled from the decoded write
       address, so a latch is open only while its word is stable. The latches reset to 0 with the
       ideal table's ones stored inverted. The gate is placed through the flow's clock-gate map. The
       output register loads only at the edge after a state is taken. Hold from the table to the
       output register is reported apart (0.80 ns slow, 0.33 ns fast in the first routed run).
     - ``logic_bench`` (writes, a whole-table reload under a held state, read-back, reset),
       ``logic_reset``, ``flow_hold_slow`` and ``flow_hold_fast``, ``function_typ`` with the
       co-simulated latch table.
   * - 50
     - A difference of RMS errors cannot vouch for the model's mode figures, since two unrelated error
       sets of equal RMS read 0.
     - Moderate
     - For the two mode tables checked on transistors the model bench takes the RMS over the states
       of the per-state difference, common offsets removed: at most 0.35 deg and 0.045 dB over the
       five corners. The specification's model_agreement row keeps its own definition.
     - ``mode_model_phase`` and ``mode_model_gain`` on the model bench, the shuffled-error test in
       ``tests/test_modes_model.py``.
   * - 51
     - The plan ran the filter study and the mode records at some corners only, where the worst
       band edge, gain error and base-current drift are at slow_cold.
     - Moderate
     - The filter study and the mode records ran at all five corners.
     - ``doc/records/qaf_study.txt``, ``doc/records/modes.txt``.
   * - 52
     - The datasheet gave the benches' iref as 50 uA PTAT without the fixture's 1 Mohm from vdd, and
       the mean gain without the trim radius's 1 dB step.
     - Minor
     - The datasheet states both.
     - Datasheet, Operating conditions, mean S21 row.
