Pohvim datasheet
================

Pohvim is a 6-bit active vector-sum phase shifter hard macro for the receive beamformer of a
satellite terminal. It works from 17.8 to 20.2 GHz on IHP SG13G2 and sets the phase of the received
signal in 64 states of 5.625 degrees. The macro runs from a 2.5 V analog supply and a 1.2 V logic
supply over -40 to 85 C. Every die is trimmed once on the tester, and the trimmed table of branch
codes is then written into the macro's decoder.

The input match feeds a quadrature all-pass filter (QAF) that splits the signal into I and Q. Each
branch has a differential pair with a fixed tail current. Above the pair a commutating quad sets
the branch's sign, and a steal device beside it takes the rest of the pair current into vdd. A 6-bit
current-steering DAC sets how the pair current divides between the quad and the steal device, so the
branch gain changes with the code while the filter sees the same load in every state. The quads of
both branches share the open-collector outputs, where the two branch vectors add. Every bias current
is taken from the one PTAT reference at iref.

Block diagram
-------------

::

                            +--> pair I --> quad I --+
                            |      |     \-> steal I |
    rf_in --> match --> QAF-+    tail I              +--> rf_out (open collectors)
                            |                        |
                            +--> pair Q --> quad Q --+
                                   |     \-> steal Q
                                 tail Q

    clk, rst_n, state, apply, write port --> decoder (64 x 14-bit table)
        --> sign_i, code_i --> DAC I and base nets I --> quad I and steal I bases
        --> sign_q, code_q --> DAC Q and base nets Q --> quad Q and steal Q bases

    iref (50 uA PTAT) --> bias --> tails, DACs, base nets, pair base bias

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Port
     - Direction
     - Description
   * - rf_in_p, rf_in_n
     - in
     - RF input, 100 ohm differential, AC coupled inside the macro
   * - rf_out_p, rf_out_n
     - out
     - Open collectors. Load them on the board with 100 ohm differential and feed them from vdd
       through chokes.
   * - vdd, vss
     - supply
     - 2.5 V analog supply and ground
   * - vddd
     - supply
     - 1.2 V supply of the decoder, the DAC switch drivers and the sign drivers
   * - iref
     - in
     - 50 uA PTAT bias current into the pin, set at 27 C
   * - clk
     - in
     - Decoder clock, 100 MHz at most
   * - rst_n
     - in
     - Asynchronous active-low reset of the decoder
   * - wr_en, wr_addr[5:0], wr_data[13:0]
     - in
     - Table write port
   * - rd_data[13:0]
     - out
     - Table entry at wr_addr, for read-back on the tester (the entry being applied in the cycle
       after a state is taken)
   * - state[5:0], apply
     - in
     - Phase state, taken at a rising clk edge while apply is high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - Condition
     - Min
     - Typical
     - Max
     - Unit
   * - vdd
     - 2.375
     - 2.5
     - 2.625
     - V
   * - vddd (as simulated at the slow and fast corners)
     - 1.08
     - 1.2
     - 1.32
     - V
   * - iref at 27 C
     -
     - 50
     -
     - uA
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - RF frequency
     - 17.8
     - 19
     - 20.2
     - GHz
   * - clk frequency
     -
     -
     - 100
     - MHz

The iref current must be proportional to absolute temperature, because the gain law depends on
the currents staying in step with the thermal voltage. Every testbench feeds iref from a 50 uA
times T / 300.15 K source with 1 Mohm from vdd beside it, so the bias current in the runs of this
datasheet is slightly above 50 uA.

Operation
---------

Selecting a state
~~~~~~~~~~~~~~~~~

Put the state on state[5:0] and hold apply high. The decoder takes the state at a rising edge of clk
and loads the state's table entry into its output register at the next edge, which then drives the
DACs and sign drivers. The phase settles within 1 degree 3.20 to 3.50 ns after that edge over the five
corners (function bench, run A below). With apply held high you can take a new state at every edge.
With apply low the decoder keeps its state.

Loading and reading the table
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A table word is ``{sign_i, code_i[5:0], sign_q, code_q[5:0]}``, and entry k holds the codes of
state k. To write an entry, set wr_addr and wr_data and hold wr_en high at a rising edge of clk.
The entry is stored in the half cycle after that edge. A host writes a whole table in 64 cycles
(0.64 us at 100 MHz).

A write never moves the outputs. The output register loads the table only at the edge after a state
is taken. After you write the entry of the state in use, or reload the whole table, apply the state
again to bring the new codes to the analog.

rd_data shows the entry at wr_addr without a clock, except in the cycle after a state is taken
(apply high at the previous edge), when it shows the entry being applied, because one read tree
serves both. Read the table back by stepping wr_addr with apply low.

Reset
~~~~~

rst_n low loads every entry with the ideal codes of the gain law and selects state 0. The decoder has
no non-volatile storage. You must keep each die's trimmed table in the system and write it again after
every reset and power-up. An untrimmed macro already shifts phase, with an RMS phase error at 19 GHz
of 1.22 to 2.29 deg over the corners against the 0.49 to 1.00 deg of a trimmed one (run A).

Output load
~~~~~~~~~~~

Every testbench loads the outputs with 50 ohm on each side to a centre tap that is decoupled to vss
by 100 pF, and feeds each output from vdd through a 5 nH choke with 5 ohm in series. The centre tap
damps the common-mode step that each state change brings. With a floating 100 ohm load and lossless
chokes the output common mode rang by up to 1 V at each state change (Design review findings,
finding 12), so give your board load a decoupled centre tap as well.

Electrical characteristics
--------------------------

The figures below come from ngspice on transistors. Unless a row says otherwise they simulate the
extracted RF path: the drawn match, filter and core from their extracted netlists (capacitance only),
the wiring resistance, inductance and capacitance estimated from the layout scripts and the
floorplan, the lumped spirals, and every other block as its schematic with estimated wire loads.
The runs are the following.

.. list-table::
   :header-rows: 1
   :widths: 6 54 16 24

   * - Run
     - Command
     - Commit
     - Netlist
   * - A
     - ``bash .ci/run`` on a clean clone, which runs ``signoff run`` on ``signoff/pohvim.toml``,
       ``pvs_core.toml``, ``pvs_qaf.toml`` and ``pvs_match.toml`` (41.7 minutes on 8 cores with
       nothing else running, SIGNOFF PASS on the three drawn blocks and SIGNOFF OPEN on the macro,
       whose one open row is the sub-band row of Modes)
     - 43d2e60
     - extracted RF path, and for the flow and power rows the decoder's routed and synthesised
       netlists
   * - B
     - ``make model-records``
     - c25cc53, as the records' title lines say, whose design files are those of run A
     - model, and the model's table on the extracted RF path
   * - C
     - ``make datasheet-plots``, which runs ``signoff sim signoff/pohvim.toml trim --samples 0 -j 5``
       at the five corners
     - 5c44337, whose circuits are those of run A
     - extracted RF path
   * - D
     - ``make modes``, which trims each corner through ``signoff sim`` and holds every mode table on
       the transistors
     - 43d2e60
     - extracted RF path

Run C simulates the circuits of run A, and its trim bench gives the same figures to the printed
digits, since the trim's new interpolation below code 8 left every corner's table as it was. The
trim is done at 27 C and 2.5 V at each corner's process, and the table is then held and verified at
the corner's own supply and temperature.

Typical is the tt corner at 2.5 V and 27 C. Min and max are taken over the five corners, and the
corner that gives each extreme is named beside it.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 9 14 6 11

   * - Parameter
     - Limit
     - Min
     - Typical
     - Max
     - Unit
     - Source
   * - RMS phase error at 19 GHz after trim, common offset removed
     - at most 3.5 (stretch 2)
     - 0.49 (typ)
     - 0.49
     - 1.00 (slow_cold)
     - deg
     - A, trim bench
   * - RMS phase error at 17.8 GHz with the 19 GHz table
     - at most 5
     - 2.82 (fast_hot)
     - 3.50
     - 4.12 (slow_cold)
     - deg
     - A, trim bench
   * - RMS phase error at 20.2 GHz with the 19 GHz table
     - at most 5
     - 2.35 (fast_cold)
     - 3.08
     - 3.97 (slow_hot)
     - deg
     - A, trim bench
   * - RMS gain error after trim, mean gain removed, worst of 17.8, 19 and 20.2 GHz
     - at most 0.8
     - 0.53 (fast_hot)
     - 0.55
     - 0.71 (slow_cold)
     - dB
     - A, trim bench
   * - Mean S21 over the 64 states, lowest of 17.8, 19 and 20.2 GHz; the trim's common radius can
       step by about 1 dB when the branch vectors move by a few tenths of a percent (2.47 dB at
       typical in the run of commit 053d606 against 3.82 dB, README, Results), so a trimmed die's
       mean gain can lie about that much below these figures
     - at least -4
     - 3.07 (slow_hot)
     - 3.82
     - 5.13 (fast_cold)
     - dB
     - A, trim bench
   * - Differential S11, highest over the band in every state
     - at most -8
     - -14.17 (fast_cold)
     - -13.77
     - -13.40 (slow_cold)
     - dB
     - A, trim bench
   * - NF at 19 GHz referred to 290 K, worst state, noiseless load
     - at most 13
     - 9.17 (fast_cold)
     - 10.60
     - 11.62 (slow_hot)
     - dB
     - A, trim bench
   * - RMS phase error at 19 GHz after trim, 8 mismatch samples at typical
     - at most 3.5
     - 0.43
     -
     - 0.58
     - deg
     - A, trim bench
   * - RMS gain error after trim, 8 mismatch samples at typical
     - at most 0.8
     - 0.52
     -
     - 0.58
     - dB
     - A, trim bench
   * - RMS phase error at 19 GHz with the reset table, no trim
     - at most 8 (stretch)
     - 1.22 (typ)
     - 1.22
     - 2.29 (slow_hot)
     - deg
     - A, trim bench
   * - Largest phase error of eight states through the decoder, reset table, transient
     - at most 5.625 at typical, 11.25 at every corner
     - 2.21 (fast_cold)
     - 2.29
     - 4.47 (slow_hot)
     - deg
     - A, function bench
   * - Settling within 1 degree after the decoder's output edge
     -
     - 3.20 (fast_hot)
     - 3.35
     - 3.50 (slow_cold)
     - ns
     - A, function bench
   * - Lowest and highest VCE of every HBT in the macro, both supplies and temperatures
     - at least 0.5, at most 1.5
     - 0.655 (fast, -40 C, 2.375 V)
     -
     - 1.317 (fast, 85 C, 2.625 V)
     - V
     - A, dc bench
   * - VCE of the sixteen core HBTs, both supplies and temperatures
     - at least 0.5, at most 1.5
     - 0.775
     -
     - 1.317 (fast_cold, 85 C, 2.625 V)
     - V
     - A, core bench
   * - Ring growth of the base and X nodes after a current kick
     - at most 0.5
     - 0
     - 0
     - 0
     -
     - A, kick bench
   * - Power from vdd and vddd, analog macro and drivers (settled transient)
     -
     -
     - 27.5
     -
     - mW
     - A, power bench
   * - Power of the decoder at 100 MHz, one state change a clock (OpenSTA, 0.94 mW with the kit's Liberty as shipped)
     -
     -
     - 0.82
     -
     - mW
     - A, power bench
   * - Power, sum of the two
     - at most 35 at typical
     -
     - 28.34
     -
     - mW
     - A, power bench
   * - Model against transistors, RMS phase error at 19 GHz after trim
     - at most 1
     - 0.00 (fast_hot)
     - 0.11
     - 0.16 (slow_cold)
     - deg
     - A, model bench

Beyond the eight mismatch samples, run B fits each sample's branch vectors with errors of branch
gain, DAC scale, DAC bit weight and code offset, and draws 200 sets of them from the samples' spread.
Trimmed by the model on nine codes, the draws give an RMS phase error at 19 GHz of 0.44 deg on
average, 0.53 deg at the 95th percentile and 0.61 deg at most, and an RMS gain error at 19 GHz of
0.10 dB at most. These figures come from the model only.

At typical the macro draws 11.0 mA from vdd and its vddd drivers about 30 nA between state
changes. The decoder's own power is given under Decoder timing and area.

The simulated corners are the following. The slow and fast corners take the kit's worst and best
passives and HBTs with the MOS corner of the same name.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - vddd
     - Temperature
   * - typ
     - tt
     - 2.5 V
     - 1.2 V
     - 27 C
   * - slow_cold
     - ss, wcs passives and HBTs
     - 2.375 V
     - 1.08 V
     - -40 C
   * - slow_hot
     - ss, wcs passives and HBTs
     - 2.375 V
     - 1.08 V
     - 85 C
   * - fast_cold
     - ff, bcs passives and HBTs
     - 2.625 V
     - 1.32 V
     - -40 C
   * - fast_hot
     - ff, bcs passives and HBTs
     - 2.625 V
     - 1.32 V
     - 85 C

The dc and core benches also run each corner at both supplies and both temperatures. The eight
mismatch samples are drawn at typical. The crossings of the specification's ranges outside these
corners are recorded in the Crossings document (``make crossings`` on commit 43d2e60, the circuits of
run A), where every row holds: at worst 1.15 deg at 19 GHz, 4.31 deg at 17.8 GHz, 0.74 dB of gain
error, an NF of 11.76 dB and a lowest VCE of 0.653 V.

Trim
----

The trim is in ``pohvim/trim.py`` and is written as the production tester runs it. It runs at 27 C
and 2.5 V. It stops with an error and writes no table when a measurement fails or comes back
garbled. The steps are as follows.

1. Measure each branch and sign alone at codes 0, 8, 16, 24, 32, 40, 48, 56 and 63 with the other
   branch at code 0, over 17.8 to 20.2 GHz in 0.1 GHz steps (36 sweeps). These readings are the
   die record, which the trim writes beside the table.
2. Interpolate each branch vector at 19 GHz over code, keeping each branch's code-0 leak: a cubic
   spline from code 8 up, and below code 8 the gain law fitted to codes 8, 16 and 24.
3. Take the largest common radius that all 64 target angles can reach, less 2 %.
4. Pick the sign and code pair nearest each target and write the table.
5. Load the table and measure all 64 states at 19 GHz.
6. Search the codes within two steps either way of every state that is more than 1 degree off
   (up to 24 measurements a state), and keep each state's best candidate with its own measurement.

Keep the die record with the die. Every table of the modes below is searched from it.

To measure an arbitrary word, write it into the entry of the state in use. It reaches the analog one
edge later. Settling within 0.1 degree was not seen within the 7.5 ns that the function bench
measures, so let the tester wait longer than that before it reads S21. When the trim is done, write
the table through the write port and read it back on rd_data.

Test time
~~~~~~~~~

A die takes 36 sweeps and 64 measurements at 19 GHz when no state needs the local search, and at
most 36 + 64 + 64 x 24 = 1636 measurements. The test time is this count times the tester's time for
one S21 reading or sweep. The counts below are taken from the trim bench logs of run A, where each state measured
writes one line of output (``grep -c '^meas .* output_real'`` over each ``trim_*.log``). The slow
corners share one trim, since the trim runs at 27 C and 2.5 V, and so do the fast corners.

.. list-table::
   :header-rows: 1

   * - Trim
     - States searched
     - Measurements
   * - typ (tt)
     - 3
     - 172
   * - slow_cold and slow_hot (ss)
     - 1
     - 124
   * - fast_cold and fast_hot (ff)
     - 1
     - 124
   * - 8 mismatch samples at typical
     - 0 to 8
     - 100 to 292

Modes
-----

The register file holds one table at a time. Besides the 19 GHz table you can write a table for one
of four sub-bands or a taper step, each searched from the die record by ``pohvim/trim.py`` as the
tester searches the 19 GHz table but without the local search:

.. code-block:: text

   python3 -m pohvim.trim --record die_record.txt --band 2 --backoff 6 --write band2_6db.hex

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Mode
     - Tables
     - Search
   * - Sub-band
     - 4 of 600 MHz centred at 18.1, 18.7, 19.3 and 19.9 GHz (``--band 1`` to ``4``)
     - at the centre, with the sub-band's own common radius
   * - Taper
     - 32 steps of 0 to 15.5 dB in 0.5 dB (``--backoff``)
     - at r0 x 10^(-b/20), with r0 the common radius of the full table at the same frequency

Write a table with 64 writes (0.64 us at 100 MHz) and apply a state to bring it to the analog. The
tables are searched at 27 C and 2.5 V and held over supply and temperature. The figures below are
from the mode bench of run A on the model of each corner's branch vectors, except the last two rows,
which compare the model bench's transistor runs with the model state by state. Run D holds the same
tables on the transistors.

.. list-table::
   :header-rows: 1
   :widths: 40 12 14 9 14 6 11

   * - Parameter
     - Limit
     - Min
     - Typical
     - Max
     - Unit
     - Source
   * - Sub-band tables, RMS phase error at the edges and centre, worst sub-band
     - at most 1.5 (not met)
     - 0.97 (typ)
     - 0.97
     - 1.79 (slow_hot)
     - deg
     - A, mode bench
   * - Sub-band tables, RMS gain error, worst sub-band
     - at most 0.5
     - 0.17 (typ)
     - 0.17
     - 0.28 (slow_hot)
     - dB
     - A, mode bench
   * - Taper 0 to 9 dB, RMS phase error at 19 GHz, worst step
     - at most 1.5
     - 1.05 (typ)
     - 1.05
     - 1.35 (slow_hot)
     - deg
     - A, mode bench
   * - Taper 0 to 9 dB, RMS gain error about the step's mean, worst step
     - at most 0.5
     - 0.20 (fast_hot)
     - 0.21
     - 0.25 (slow_cold)
     - dB
     - A, mode bench
   * - Taper 0 to 9 dB, step error (mean gain against the 0 dB table less the backoff)
     - at most 0.5
     - 0.06 (typ)
     - 0.06
     - 0.38 (slow_hot)
     - dB
     - A, mode bench
   * - Taper 9.5 to 15.5 dB, RMS phase error, worst step
     -
     - 1.31 (fast_hot)
     - 1.37
     - 1.76 (slow_hot)
     - deg
     - A, mode bench
   * - Taper 9.5 to 15.5 dB, step error, worst step
     -
     - 0.11 (typ)
     - 0.11
     - 0.71 (slow_cold)
     - dB
     - A, mode bench
   * - Model against transistors per state, phase, common offset removed
     - at most 0.5
     - 0.17 (fast_hot)
     - 0.25
     - 0.35 (slow_cold)
     - deg
     - A, model bench
   * - Model against transistors per state, gain, mean removed
     - at most 0.2
     - 0.02 (fast_hot)
     - 0.03
     - 0.04 (slow_cold)
     - dB
     - A, model bench

The sub-band tables miss 1.5 deg at the slow corners. There the filter's I and Q arms turn against
each other by 0.4 to 0.9 deg and change balance by 0.25 dB between 27 and 85 C, which adds to the
band slope at the upper edges when hot and at the lower edges when cold, while a table held from
27 C cannot follow. At typical a sub-band table reads about 0.5 deg at its centre. The deep taper
steps are coarse because one code moves a branch by 11 to 16 % there, and their step error grows with
the base currents' drift with beta.

Run D holds every sub-band table at its edges and centre and the taper steps 0, 6, 9, 12 and
15.5 dB at 19 GHz on the transistors (``doc/records/modes.txt``). There the worst sub-band phase RMS
is 1.10 deg at typical and 1.87 deg at slow_cold, and 1.59 deg at slow_hot and at fast_cold, and the
taper steps to 9 dB read at most 1.38 deg, 0.23 dB of gain error and 0.38 dB of step error. The NF
of the worst state rises with the backoff, from 10.6 dB at 0 dB to 12.5, 13.2, 13.8 and 14.7 dB at
6, 9, 12 and 15.5 dB at typical, and to 15.8 dB at 15.5 dB at slow_hot. S11 stays at -13.4 dB or
below in every mode, because the input current does not change.


Decoder timing and area
-----------------------

The decoder is placed and routed in the stock OpenROAD flow with the kit's standard cells, and timed
at a slow corner (1.08 V, 125 C) and a fast corner (1.32 V, -40 C) of the cell library with a 5 %
derate. Its table is 896 latches behind one clock gate a row. Every table latch borrows time from
its write edge, so the setup slack counts each borrowing latch at its closing edge. Its power at
100 MHz comes from OpenSTA and is added to the power bench's figure.

The constraints take state, apply and the write port to change 1.0 to 1.05 ns after a rising edge
of clk, and rst_n to be released at least 2.95 ns before one. They require the codes to be valid
3.6 ns after the edge that launches them, so that the phase settles within 1 degree before the last
3 ns of the cycle. Drive the decoder's inputs within those bounds.

.. list-table::
   :header-rows: 1
   :widths: 44 20 16 20

   * - Figure
     - Limit
     - Value
     - Run
   * - Clock period (ns)
     - at most 10
     - 10.0
     - A
   * - Setup slack, slow corner, borrowing latches at their closing edge (ns)
     - at least 0
     - 1.38
     - A
   * - Hold slack, slow corner (ns)
     - at least 0
     - 0.09
     - A
   * - Setup slack, fast corner, borrowing latches at their closing edge (ns)
     - at least 0
     - 2.71
     - A
   * - Hold slack, fast corner (ns)
     - at least 0
     - 0.18
     - A
   * - Detailed-route violations
     - none
     - 0
     - A
   * - Standard-cell area (um²)
     -
     - 45502 (die 132995)
     - A
   * - Standard cells
     -
     - 2711
     - A
   * - Decoder power at 100 MHz, typical (mW)
     - within the macro's 35 mW at typical
     - 0.82 (0.94 with the kit's Liberty as shipped)
     - A

Layout
------

The match, the filter and the core are drawn, and the spirals are lumped outside them. The core
holds the sixteen HBTs of the pairs, quads and steal devices, the six base bypass capacitors and
1.9 pF of decoupling, and measures 165.6 x 79.9 um (13238 um²). The filter holds its four resistors,
two 28 um Q caps and the 35 um vbp bypass in 110.5 x 59.2 um (6543 um²), and the match its two 26 um
series caps in 56.4 x 32.6 um (1839 um²). In run A each passes the kit's DRC deck with no error and
matches its schematic in LVS. The wiring resistance left in each drawn block, and the resistance,
inductance and capacitance of the wiring between them, are estimated from the layout scripts and
the floorplan (README, Layout).

.. figure:: pvs_core_layout.png
   :width: 100%

   The drawn core, rendered by ``make layout-plot`` (``layout/plot.py``) from ``make layout``.

.. figure:: floorplan.png
   :width: 80%

   The floorplan of the RF path from which the wiring between blocks is estimated
   (``layout/floorplan.py``).

Plots
-----

The plots below are written by ``tools/datasheet_plots.py``, which you run from the project root as
``PYTHONPATH=. python3 tools/datasheet_plots.py build/datasheet_runs``. It reads the state files
of run C and the model sweep record that run B writes. The phase errors are taken with the common
offset removed against the ideal angles k x 5.625 deg. The two mode plots are written by
``tools/mode_plots.py`` (``make mode-plots``) from the model runs that run B leaves in
``build/model_records`` and the record of run D.

.. figure:: datasheet/states_polar.png
   :width: 60%

   The 64 trimmed states at 19 GHz at typical, with the states of the reset table for comparison.
   Run C, extracted RF path.

.. figure:: datasheet/band_errors.png
   :width: 100%

   RMS phase and gain error over the band at the five corners with the table trimmed at 19 GHz
   (run C, extracted RF path). The dashed line is the model's fine sweep at typical (run B, model),
   which scores the model's own table.

.. figure:: datasheet/nf_states.png
   :width: 80%

   NF at 19 GHz of every trimmed state at the five corners, estimated from .noise and referred to
   290 K. Run C, extracted RF path.

.. figure:: datasheet/s11_band.png
   :width: 80%

   Worst S11 over the 64 trimmed states at each frequency, at the five corners. The cold and hot
   corners of each process lie almost on top of each other. Run C, extracted RF path.

.. figure:: datasheet/subband_phase.png
   :width: 90%

   RMS phase error over the band at typical and slow_hot with the 19 GHz table (dashed) and with
   each sub-band table over its own 600 MHz (solid), on the model of run B, with the sub-band tables
   held on the transistors at their edges and centres (dots, run D). All tables are held from 27 C.

.. figure:: datasheet/taper_steps.png
   :width: 100%

   The taper at 19 GHz at the five corners: achieved less requested backoff (left) and the RMS phase
   error of each step (right), on the model of run B (lines) and on the transistors at 0, 6, 9, 12
   and 15.5 dB (dots, run D). The rows hold to 9 dB.

.. figure:: datasheet/model_check.png
   :width: 100%

   The model against the transistors at every corner (run B). The lines are the model of the
   corner's own branch vectors, and the dots are the same table simulated on the extracted RF path.
   On the right, the NF of states 8, 24, 40 and 56 from the model and from the extracted core.

Limitations
-----------

The following is not covered by the figures above.

- The NF is estimated from .noise, because ngspice has no periodic noise analysis. It is referred
  to 290 K with a noiseless load.
- Settling within 0.1 degree after a state change was not reached within the 7.5 ns that the
  function bench can measure. The DAC's off cascodes keep conducting in weak inversion for a few
  nanoseconds (Design failures, section "Code steps settled slowly through the DAC's cascodes").
  Plan for the 1-degree figure when you switch states during reception.
- Only the match, filter and core are drawn. Every other block is simulated as its schematic with
  estimated wire loads, and the wiring inductance is estimated at 1 nH/mm. The extraction gives
  capacitance only, the wiring resistance is estimated from the layout scripts, and the density
  and antenna rules of the kit were not run on the drawn blocks.
- The function bench drives the decoder's state path on the reset table only. The write port and
  rd_data are not exercised on transistors, and the trim bench drives the decoder's output nets
  from sources, because ngspice can't run .ac or .noise through a clocked register file.
- In run A the decoder's self-checking bench gave 0 mismatches over 645 clock cycles and its reset
  test 0 unknown outputs over 360 samples after reset.
- The model's agreement row compares two RMS figures, so a fault that raises both alike passes it (Design failures, section
  "Model fault hidden by the difference of two RMS errors"). The mode tables' model check takes
  the RMS of the per-state difference instead.
- Mismatch was simulated in CI at typical only, with eight samples. ``make mismatch-ends`` adds
  four samples at slow_hot and at fast_cold, where the RMS phase error at 19 GHz after trim reads
  0.81 to 0.93 deg and the NF at most 11.98 dB (``doc/records/mismatch_ends.txt``, commit c10674f).
- The sub-band tables are scored on the model of each corner's branch vectors in CI, and run D
  holds every sub-band table and five taper steps on the transistors.
- Run A ended in SIGNOFF PASS on the three drawn blocks' configurations and in SIGNOFF OPEN on the
  macro's, whose one open row is the project's own sub-band row. Every row of the specification
  was met at the five corners and every planted fault was caught. It took 41.7 minutes on 8 cores,
  inside the 45 minutes that the project allows, with 221 minutes of runs summed, over its 200. A
  second clean run of the same code took 49.5 minutes with 256 minutes summed.
