Design review findings
======================

The plan was reviewed against the specification before any circuit was drawn. Each finding below
names its failing case, its severity, the fix that the design carries, and the run that covers it
as the project stands now. Findings whose cover belongs to a part that is not built yet say which
part will cover them. Those parts are listed in ``signoff/pending``.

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
     - ``nf`` row of the trim bench at all five corners, and one trim run at fast_hot over all
       64 states (``doc/failures.rst``).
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
     - Trim bench rows. The decoder path is covered by the function bench now and by the logic
       bench once it is built.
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
     - ``model_agreement`` row, once the model is built.
   * - 6
     - A configuration of kind models runs no DRC, LVS or extraction, so a layout fault in the
       core could not be caught.
     - Serious
     - The drawn core gets its own configuration of kind analog with the five corners.
     - ``signoff/pvs_core.toml``, once the core is drawn.
   * - 7
     - d_cosim draws no vddd current, so the power bench misses the decoder (1 to 1.5 mW).
     - Moderate
     - The decoder's power from OpenSTA is added with the flow work. Until then the README
       states that it is left out.
     - ``power`` row (analog part only, stated in the README).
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
     - The model's noise figures against the trim bench's NF per state, once the model is built.
   * - 14
     - The DAC unit current followed vddd through the switch source node (0.2 to 0.8 degrees of
       drift).
     - Moderate
     - Unit sources cascoded below the switches.
     - Phase rows at the slow and fast corners, whose vddd differs from the trim's 1.2 V.
