# Pohvim

Pohvim is a 6-bit active vector-sum phase shifter hard macro for 17.8 to 20.2 GHz on IHP SG13G2, built
for the receive beamformer of a flat-panel satellite terminal. It steps the phase of a 19 GHz signal in
64 states of 5.625 degrees and comes with its production trim. The macro runs from a 2.5 V analog supply
(2.375 to 2.625 V) and a 1.2 V logic supply, from -40 to 85 C.

An L-section input match feeds an RLC quadrature all-pass filter, which splits the signal into I and Q.
Each branch drives an npn13G2 differential pair on hv-MOS tail sinks, and a commutating HBT quad above
each pair selects the sign. The pair currents never change with state. Gain is set only by how each
pair's current splits, at its collector node X, between the quad and a steal device that dumps into
vdd. A 6-bit current-steering DAC sets that split through the base networks, so the filter sees the same
load in every state and its I/Q balance holds over all 64 states. A register-file decoder maps each
phase state to the sign bits and DAC codes that the trim has written.

```
rf_in --> match --> qaf --+--> pair_I --X_I--> quad_I --+--> rf_out (100 ohm, chokes on the board)
                          |      |        \--> steal_I |
                          |    tail_I                  |
                          +--> pair_Q --X_Q--> quad_Q -+
                                 |        \--> steal_Q
                               tail_Q
decoder --code_I, sign_I--> dac_I, base_I --> quad_I and steal_I bases   (same for Q)
iref (PTAT) --> bias --> tails, DACs, base nets, pair base bias
```

## Results

Every figure below comes from ngspice on transistors, from `bash .ci/run` on a clean clone of
commit 43d2e60 with nothing else running on the 8-core machine (41.7 minutes), which ran
`make test`: 254 unit tests passed, `signoff run` ended in SIGNOFF PASS on the three drawn blocks'
configurations and in SIGNOFF OPEN on the macro's, whose one open row is the project's own
sub-band row (Modes). Every row of the specification is met. The figures are extracted: every macro
bench simulates the match, the filter and the core from their extracted netlists (capacitance
only), with the wiring resistance, inductance and capacitance estimated from the layout scripts and
the floorplan (Layout), the lumped spirals, and every other block as its schematic with estimated
wire loads. The trim is done at 27 C and 2.5 V at each corner's process, and the table is then held
and verified at the corner's own supply and temperature.

| Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot | Specification | Bench |
|---|---|---|---|---|---|---|---|
| RMS phase error at 19 GHz after trim (deg) | 0.49 | 1.00 | 0.90 | 0.89 | 0.66 | at most 3.5 | trim |
| RMS phase error at 17.8 / 20.2 GHz (deg) | 3.50 / 3.08 | 4.12 / 2.92 | 3.08 / 3.97 | 3.75 / 2.35 | 2.82 / 3.29 | at most 5 | trim |
| RMS gain error, worst of 17.8, 19 and 20.2 GHz (dB) | 0.55 | 0.71 | 0.67 | 0.60 | 0.53 | at most 0.8 | trim |
| mean gain, lowest of the three (dB); a trimmed die can read about 1 dB less, as the common radius steps (below) | 3.82 | 3.42 | 3.07 | 5.13 | 4.74 | at least -4 | trim |
| S11, every state over the band (dB) | -13.8 | -13.4 | -13.4 | -14.2 | -14.1 | at most -8 | trim |
| NF at 19 GHz, worst state (dB) | 10.60 (58) | 9.88 (57) | 11.62 (26) | 9.17 (26) | 11.06 (60) | at most 13 | trim |
| RMS phase error with the reset table, no trim (deg) | 1.22 | 1.91 | 2.29 | 1.67 | 1.69 | at most 8 (stretch) | trim |
| largest state error, function transient (deg) | 2.29 | 2.87 | 4.47 | 2.21 | 3.01 | at most 5.625 | function |
| settling after an output edge to 1 deg (ns) | 3.35 | 3.50 | 3.35 | 3.35 | 3.20 | | function |
| ring growth after a kick | 0 | 0 | 0 | 0 | 0 | at most 0.5 | kick |
| model against transistors, phase RMS at 19 GHz (deg) | 0.11 | 0.16 | 0.07 | 0.13 | 0.00 | at most 1 | model |
| I/Q drift at the pair bases, worst of the four ends | 0.035 | 0.040 | 0.040 | 0.032 | 0.032 | at most 0.05 | qaf |
| S11 of the drawn match at codes 0 and 63 (dB) | -13.8 | -13.5 | -13.5 | -14.2 | -14.1 | at most -8 | match |
| sub-band tables, phase RMS at the edges and centre, worst (deg) | 0.97 | 1.60 | 1.79 | 1.45 | 1.34 | project's row, at most 1.5 (open) | modes |
| taper 0 to 9 dB, worst phase RMS (deg) / step error (dB) | 1.05 / 0.06 | 1.34 / 0.36 | 1.35 / 0.38 | 1.21 / 0.19 | 1.13 / 0.25 | project's rows, at most 1.5 / 0.5 | modes |

Over the eight mismatch samples at typical the RMS phase error at 19 GHz after trim lies between
0.43 and 0.58 deg and the RMS gain error between 0.52 and 0.58 dB. The dc bench puts every HBT's
VCE between 0.655 and 1.317 V over the corners, both supplies and both temperatures, and the core
bench puts the sixteen core HBTs between 0.775 and 1.317 V (limits 0.5 and 1.5 V). The lowest is
the bias block's clamp at fast_cold, -40 C and 2.375 V. Every bias, DAC, base-network and tail
current source stays at least 0.1 V above its Vdsat at the five corners except the base networks'
sign sinks, which keep 61 mV at the slow corner, 85 C and vddd 1.08 V (Open items). The macro draws
27.53 mW from vdd and vddd at typical, and with the decoder's 0.82 mW (an OpenSTA estimate at
100 MHz, 0.94 mW with the kit's Liberty as shipped) 28.34 mW against the specification's 35 mW.
The decoder's bench finds no mismatch in 645 cycles and no unknown output after reset, and its flow
routes with no violation, with setup and hold slack of 1.38 and 0.09 ns at the slow corner and
2.71 and 0.18 ns at the fast corner (Decoder).

The typical trim's mean gain rose from 2.47 to 3.82 dB and its worst NF fell from 11.07 to 10.60 dB
against the run of commit 053d606, although the bias block's change moved the branch vectors by only
about 0.2 % (measured on its first form, commit c115a86). The trim's common radius is the smallest, over the 64 target angles, of the largest
radius that a code pair reaches within 0.5 deg of the target, and on the 6-bit code grid that
minimum can jump by a code when a vector moves a little. The rows hold either way.

The slow corners' pvs_qaf rows are the same at -40 C and 85 C because the row runs at both ends of
supply and temperature at every corner. With Q = j·I·(1 + e) at the pair bases, the static |e| at
19 GHz is 0.005 to 0.07 at typical and up to 0.11 at the slow corners, with the Q-I angle between
86.6 and 94.5 degrees, and e moves by 0.17 to 0.20 over the band, which sets most of the band-edge
phase error. The trim takes the static error out.

A state settles within 1 degree about 3.4 ns after the decoder's output edge. The DAC's off
cascodes keep conducting in weak inversion for a few nanoseconds, so the phase does not settle within
0.1 degree before the 7.5 ns that the function bench can measure (`doc/failures.rst`). Plan for the
1 degree figure when you switch states during reception. The NF is estimated from .noise, because
ngspice has no periodic noise analysis, and is referred to 290 K.

Against the signed-off macro, whose core fed its rows from one end and whose wiring between blocks
carried capacitance only, the worst NF at slow_hot fell from 12.20 to 11.61 dB and the lowest mean
gain rose from 1.26 to 2.47 dB, because the filter was set again on the whole extracted path with
smaller arm spirals. The band-edge phase error rose from 3.07 to 4.11 deg at worst and the gain error
from 0.51 to 0.71 dB, since the larger caps and longer leads widen the filter's change of e over the
band. `make crossings` ran every macro and block bench at the eight crossings of the
specification's ranges outside the five corners on commit 43d2e60 (`doc/crossings.rst`), and every
row held there: at worst 1.15 deg at 19 GHz, 4.31 deg at 17.8 GHz, 0.74 dB of gain error, an NF of
11.76 dB and a lowest VCE of 0.653 V.

The filter's quadrature is series-resonant. Its Q arm's 1.2 pF is a coupling capacitor, and the I
arm's spiral resonates with the pair's input near 19 GHz, which gives the I arm 2 to 3 dB of voltage
gain and holds the NF. `make qaf-study` compares it with a first-order filter (RC and RL arms of
equal time constant, 84 fF and 0.14 nH with the pair's capacitance in place, from
`tools/qaf_first_order.patch`) at the five corners on the extracted path and writes
`doc/records/qaf_study.txt`. The first-order filter cut the band change of e from 0.17 to 0.20 down
to 0.04 to 0.05, but the pair's 100 fF keeps its RL arm second order, so the band edges still read
3.38 and 3.51 deg at the slow corners. Its Q arm stood 10.5 dB below I, so the NF rose to 15.2 to
17.4 dB and the trim found no table at the fast corners. The first-order filter would have been kept
only with band edges of at most 3.0 deg, gain RMS of at most 0.5 dB and NF of at most 12.2 dB at
every corner, so today's filter stays.

## Trim and test

To trim the macro at typical and print the table with its verified figures, run

    make trim

It runs the trim bench through `signoff sim` on the extracted match, filter and core with the
wiring estimates, the circuit of Results, and prints the table from `build/trim`. It takes about
4 minutes on one core. `make trim-schematic` trims the schematics of those three blocks instead,
which is not the circuit that this README describes.

To build everything and run the whole sign-off, as CI does, run

    make test

`make test` builds the decoder and the three drawn blocks, installs the Python packages in an
environment under `build/venv`, runs the unit tests and then `signoff run` on every configuration
in `signoff/`. Only a last line of SIGNOFF PASS is signed off. Verification says what each
configuration runs, and Bench costs what it costs.

## Design

The quad share of a pair's current follows a logistic law of the steal-net voltage. Each branch has
three base nets fed from vdd through equal 625 ohm resistors: the steal net and the two quad nets. The
selected quad net carries I_on (240 uA), the other carries I_on + I_sign (760 uA) and is 325 mV lower, so
its devices are off, and the DAC sinks c·7.6 uA from the steal net. Every current comes from the one
PTAT reference, so the law moves with temperature only through the resistors' temperature coefficient
and the base currents. The base resistors are low enough that the base currents move the law little
at the lowest beta.

The quad and steal devices are common-base stages, so their bases are bypassed inside the drawn core,
with 1.9 pF of vdd-vss decoupling beside them. The bypass rail leaves the core and meets vdd through
a 10 ohm damping resistor.

## Blocks

| Block | Source | Contents |
|---|---|---|
| inductor | `analog/ind_q15.spice` | lumped inductor with series loss, Q of 15 at 19 GHz, placed in pvs_top outside the drawn blocks |
| match | `analog/pvs_match.spice`, `layout/match.py` | 1.0 pF series MIMs (drawn) and a 1.75 nH differential shunt spiral |
| filter | `analog/pvs_qaf.spice`, `layout/qaf.py` | RL and RC arms of 100 ohm on kit rppd, 1.2 pF Q caps and the vbp bypass (drawn), 0.35 nH arm spirals, set on the extracted RF path |
| core | `analog/pvs_core.spice`, `layout/core.py` | two pairs (Nx = 8), two quads and four steal devices (Nx = 4), six 0.3 pF base bypass caps, 1.9 pF of decoupling (drawn) |
| tail | `analog/pvs_tail.spice` | 5 ohm emitter resistors and hv-nmos tail sinks, 1.75 mA a pair device |
| DAC | `analog/pvs_dac.spice` | 6-bit binary steal DAC of 7.6 uA cells, cascoded, with vddd drivers |
| base | `analog/pvs_base.spice` | quad and steal base resistors (625 ohm rppd), I_on and I_sign sinks, sign steering and its drivers |
| bias | `analog/pvs_bias.spice` | low-voltage cascode mirror from iref with its cascode gate on a tap of the level string, an npn clamp across that string with its collector on a tap of the input feed, pair base bias |
| top | `analog/pvs_top.spice` | the macro: every block, the lumped spirals, the wiring resistance, inductance and capacitance from the layout scripts and the floorplan, the bypass damping resistor and 9.6 pF of vdd decoupling |
| decoder | `rtl/pvs_decoder.sv`, `rtl/clock_gate_model.sv` | 64 x 14-bit latch table behind one clock gate a row, state register and registered outputs |

Each device carries the reason for its size, taken from the gm/IC and gm/ID tables in `tables/`.
`make tables` remakes those tables from `benches/char_hbt.sp` and `benches/char_mos.sp`.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in_p, rf_in_n | in | RF input, 100 ohm differential, AC coupled inside |
| rf_out_p, rf_out_n | out | open collectors, to be loaded by 100 ohm differential with DC feed chokes to vdd |
| vdd, vss | supply | 2.5 V analog supply and ground |
| vddd | supply | 1.2 V supply of the decoder and of the DAC and sign drivers |
| iref | in | 50 uA PTAT bias current (at 27 C) |
| clk, rst_n | in | decoder clock (100 MHz at most) and asynchronous active-low reset |
| wr_en, wr_addr[5:0], wr_data[13:0] | in | table write port |
| rd_data[13:0] | out | table entry at wr_addr, for read-back (the entry being applied in the cycle after a state is taken) |
| state[5:0], apply | in | phase state, taken at a rising clk edge while apply is high |

A table entry is `{sign_i, code_i[5:0], sign_q, code_q[5:0]}`. The decoder's outputs are registered,
so a state taken at one clock edge reaches the analog at the next. With apply held high a new state can
be taken at every edge. Reset loads the table with the ideal codes of the gain law (`pohvim/codes.py`,
which also generates `rtl/pvs_reset_table.svh`), so an untrimmed macro already shifts phase.

## Layout

The match, the filter and the core are drawn. Each has a short gdstk script under `layout/` that
places the kit's KLayout PCells (exported one at a time by `layout/pcells.py` under `$PYTHON_EXE`
and loaded through `layout/draw.py`) and draws its wires by coordinates. `make layout` writes every
GDS under `build/layout/`, and `make layout-plot` renders the pictures below and the floorplan.
The inductors are lumped models outside the drawn blocks, as the specification asks.

| Block | Script | Size | Contents |
|---|---|---|---|
| core | `layout/core.py` | 165.6 x 79.9 um (13238 um²) | sixteen npn13G2 in four columns a half, six 14.1 um bypass MIMs, two 25 um decoupling MIMs |
| filter | `layout/qaf.py` | 110.5 x 59.2 um (6543 um²) | four rppd across the arms, two 28 um Q caps, the 35 um vbp bypass, I and Q arms mirrored |
| match | `layout/match.py` | 56.4 x 32.6 um (1839 um²) | two 26 um series MIMs, mirrored |

The core is drawn in columns. Each half holds four columns 17.1 um apart, and each column stacks a
pair unit, a steal unit and two quad units, so the p and n X nodes are the same drawing one column
apart. The rows stay common-centroid (ABBA) with dummies, and the Q half mirrors the I half about
the output nets. Every wide net (pair emitters and bases, X nodes, outputs, vdd, vss and the bypass
rail) is fed from the centre of its row on upper metal with equal branches to the two halves, and
every finger's base, emitter and collector takes an array of cuts. The pair-base and emitter ports
sit at the bottom edge under each half's pair row, where the filter's outputs arrive.

![Drawn core](doc/pvs_core_layout.png)

![Drawn filter](doc/pvs_qaf_layout.png) ![Drawn match](doc/pvs_match_layout.png)

Each drawn block has its own configuration of kind analog: the kit's DRC deck, LVS against its
schematic, capacitance extraction and one short bench on that block with the rest of the macro
around it.

| Configuration | Bench | Row |
|---|---|---|
| `signoff/pvs_core.toml` | `benches/core.sp`: VCE of all sixteen HBTs in the settled states of codes 0 and 63 with both signs | `core_vce`, 0.5 to 1.5 V |
| `signoff/pvs_qaf.toml` | `pohvim/qaf_bench.py`: with Q = j·I·(1 + e) at the core's pair-base ports at 19 GHz (sign 0, code 63), the change of e from 27 C and 2.5 V to the run's supply and temperature | `qaf_iq_drift`, at most 0.05 |
| `signoff/pvs_match.toml` | `benches/match.sp`: differential S11 over the band at codes 0 and 63 with both signs | `match_s11`, at most -8 dB |

The filter and match configurations list the other drawn blocks with their layouts too, so each
bench runs the whole RF path extracted. In `signoff/pohvim.toml` all three blocks have their layout
keys, so every macro bench does the same.

### Wiring resistance and inductance

Extraction gives capacitance only, so wiring resistance is designed out of the drawn blocks and
what is left is estimated, as the inductance is. `layout/wiring.py` holds the kit's sheet and cut
resistances (SG13G2 Process Specification, Rev. 1.2, sections 2.13 and 2.14), with the metals'
temperature coefficients and the minimum or maximum column for the bcs or wcs res corner. A track
drawn off evenly along its length counts a third of its end-to-end value. Each layout script records
the pieces of every net from the same numbers that draw its shapes and prints the table when it
runs.

- Inner nets of a drawn block (the X nodes, the tracks along a row, the filter's straps) cannot take
  a resistor in pvs_top. They are drawn below 0.5 ohm at typical and equal between the two sides of
  a pair and between I and Q.
- Port nets carry the scripts' values in `analog/pvs_top.spice`, one resistor for the metal and one
  for the cuts, so that `wire_metal` and `wire_cut` scale each with the res corner, and each with
  3500 ppm/K. The core's in and qn feeds cross under the ip and qp lanes, so they carry 0.68 ohm
  against 0.40 ohm.
- The wiring between blocks comes from `layout/floorplan.py`, which places the drawn blocks at
  their real ports and the lumped spirals beside them (`doc/floorplan.png`). Each wire carries its
  metal, 1 nH/mm and the capacitance of a line over the substrate at its layer's height, half at
  each end. The I arm's spiral leads are the longest wires (233 um from the match and 54 um to the
  filter), so the arm's spirals are 0.35 nH behind 0.29 nH of lead.
- The base-net feeds from the base networks (300 um), the tail's emitter feeds, the supply straps,
  the bypass return and the output routing, whose far blocks are not drawn, carry the same per-length
  estimates over the lengths the floorplan names.

`tests/test_wiring.py` checks the arithmetic on a known track (100 um by 1 um of Metal3 is 100
squares) and fails on an unknown layer. `tests/test_core_wiring.py`, `tests/test_rf_wiring.py` and
`tests/test_floorplan.py` recompute every value in pvs_top from the scripts and fail when one
differs by more than 10 %, and check the inner nets. Every figure of this README that says
"extracted" includes all of these estimates.

![Floorplan of the RF path](doc/floorplan.png)

### Area

`tools/area.py` estimates every block from its devices: each device's footprint with its heads and
spacing, times 1.5 for wiring. The drawn blocks came out larger than that (the core at 2.0 times its
footprints), so take the estimates of the undrawn blocks as a floor.

| Block | Placed | Devices (hv MOS) | Footprints | Estimate | Drawn |
|---|---|---|---|---|---|
| match | 1 | 2 | 1480 um² | 2220 um² | 1839 um² |
| filter | 1 | 7 | 3039 um² | 4559 um² | 6543 um² |
| core | 1 | 24 | 4379 um² | 6569 um² | 13238 um² |
| tail | 1 | 704 (700) | 10087 um² | 15130 um² | |
| base | 2 | 328 (244) | 25399 um² | 38098 um² | |
| DAC | 2 | 3972 (3276) | 41188 um² | 61782 um² | |
| bias | 1 | 217 (208) | 6666 um² | 10000 um² | |
| top level (decoupling, damping resistor) | 1 | | 6833 um² | 10250 um² | |
| spirals, floorplan squares | 3 | | 19800 um² | 19800 um² | |

Each DAC holds 2772 unit sources (44 for each LSB of current, six in a cascoded chain) and 504
cascodes. The macro's analog part comes to about 268,000 um² by this estimate, and the decoder's
routed die is 221,890 um².

## Trim

The trim in `pohvim/trim.py` is written as a production tester runs it. It stops with an error and
writes no table when a measurement fails or comes back garbled. You run it at 27 C and 2.5 V as follows.

1. Measure S21 of each branch and sign alone at codes 0, 8, 16, 24, 32, 40, 48, 56 and 63, with the
   other branch at code 0, over 17.8 to 20.2 GHz in 0.1 GHz steps (36 sweeps), and keep them as the
   die record.
2. Interpolate each branch vector at 19 GHz over code, keeping each branch's code-0 leak. Codes 8 to
   63 take a cubic spline through the readings. Codes 1 to 7 take the gain law fitted to the swings at
   codes 8, 16 and 24, because the share rises nearly exponentially there.
3. Pick the largest common radius that every one of the 64 target angles can reach.
4. Search the sign and code pairs of each target and write the table.
5. Load the table and measure all 64 states (64 measurements).
6. Give each state more than 1 degree off one local search of two codes either way (at most 24
   measurements a state), and keep the candidate nearest its target with its own measurement.

The table is written as 64 lines of four hex digits, state 0 first. On silicon you load it through
the write port and read it back on rd_data. A die takes 36 sweeps and 64 S21 measurements at 19 GHz
when no state needs refining, and at most 36 + 64 + 64·24 = 1636 measurements.

The die record (`die_record.txt` beside the table) holds one reading a line, with its frequency,
branch, sign, code and S21. Every table of the modes below is searched from it, so you keep it with
the die's serial number. `make low-codes` compares the interpolation with every code from 0 to 24
simulated on the extracted path at typical and slow_hot and writes `doc/records/low_codes.txt`.
In its run on commit 6e0c06c the gain law follows codes 1 to 7 within 0.007 and 0.010 % of full scale, where a spline
through the all-off vector missed by 0.042 and 0.026 %. The largest error of either, 0.09 %, lies
near code 20, between two knots. A logit of the share splined over every code was worse, 0.21 to
0.28 %, and is not used.

To trim the extracted RF path at typical and print the table with its verified figures, run

    make trim

In simulation the trim bench drives the decoder's output nets from vddd-level sources into the macro's
own vddd inverters, because ngspice can't run .ac or .noise through a clocked register file. Each
batch of states runs first without ngspice's direct Newton start (`noopiter`), which saves about a
third of every operating point, and runs again with it when any state fails to solve.

## Model

`pohvim/model.py` predicts every state from the branch vectors alone. The S21 of a state is the sum
of its two branch vectors less the all-off vector, which both branch readings hold once:

    S21(s_i, c_i, s_q, c_q) = I(s_i, c_i) + Q(s_q, c_q) - A

Its output noise adds the two branches' own noise and their correlated part,

    N = N_I + N_Q - N_A + 2 Re(k · b_I · conj(b_Q)),   b = branch vector less A

because the filter's resistors reach both pairs and reach the output in proportion to each branch's
signal. One complex k a corner is fitted on the four diagonal states at the code of a 45 degree
weight. The source resistors' share of the output noise is r·|S21|², with r taken from the branch
readings, and the NF is referred to 290 K as in the trim bench.

The model bench (`pohvim/model_bench.py`) makes its own runs at each corner. It measures each branch
and sign alone at every fourth code and code 63 (17 codes) over 17.8 to 20.2 GHz in 0.1 GHz steps at
the corner's supply and temperature, splines them over code with the trim's own spline (the noise at
the nine trim codes, interpolated over code), and measures the nine trim codes at the corner's
process, 27 C and 2.5 V over the same band, as the die record holds them. At typical the two
conditions are the same, and the corner's own readings serve the trim. Against vectors simulated at every code, the spline moved the model's figures by at
most 0.0003 deg and dB at typical and slow_hot. The model then trims on the nine-code vectors as the
tester does (the spline and search of `pohvim/trim.py`, without the local search, which needs a
measured state), holds the table, and scores it at the corner. The bench runs the same table on the
transistors at five frequencies and the noise of states 8, 24, 40 and 56, and prints
`agreement_deg`, the difference of the two RMS phase errors at 19 GHz, beside the model's own figures.
It then runs two mode tables on the transistors, the worst sub-band table at its two edges and the
15.5 dB taper table at 19 GHz (Modes), and compares them with the model state by state.

| Corner | Model phase RMS 19 GHz | Transistors | Agreement | Model gain RMS | Model NF (state) | NF check | Bench time |
|---|---|---|---|---|---|---|---|
| typ | 0.43 deg | 0.54 deg | 0.11 deg | 0.54 dB | 10.62 dB (58) | 0.04 dB | 4.6 min |
| slow_cold | 0.86 deg | 1.02 deg | 0.16 deg | 0.67 dB | 9.88 dB (26) | 0.05 dB | 6.5 min |
| slow_hot | 0.97 deg | 0.90 deg | 0.07 deg | 0.69 dB | 11.65 dB (26) | 0.03 dB | 6.6 min |
| fast_cold | 0.78 deg | 0.92 deg | 0.13 deg | 0.58 dB | 9.18 dB (26) | 0.04 dB | 3.7 min |
| fast_hot | 0.68 deg | 0.67 deg | 0.00 deg | 0.55 dB | 11.09 dB (60) | 0.03 dB | 4.9 min |

These figures and times come from the CI run of Results, with the 8 cores full.
The NF check is the largest difference between the model's NF and the transistors' at states 8, 24,
40 and 56. There the same-sign diagonals (8 and 40) read about 0.3 dB above the opposite-sign ones,
which a sum of branch noise powers would miss. The bench takes 268 operating points at typical and
304 at the other corners, with 44 more for the noise, and each needs gmin stepping, about 220
Newton iterations without the direct start.

`make model-records` simulates every code itself and writes `doc/records/model_sweep.txt`, the
model's phase and gain RMS at every 0.1 GHz with the 19 GHz table at each corner, with the model
against the transistors at 17.8, 18.4, 19.0, 19.6 and 20.2 GHz, and `doc/records/model_mismatch.txt`,
200 mismatch draws of the branch vectors at typical. The draws take their spread from eight of the
kit's mismatch seeds simulated on every code, each fitted with a gain error of each branch and sign,
an error of each DAC bit's weight and a code offset of each branch and sign. Both records were made
on commit c25cc53, whose design files and benches are those of the CI run, on the extracted RF path.
Over the 200 draws the RMS phase error at 19 GHz after trim has a mean of 0.44 deg, a standard
deviation of 0.05 deg and a largest value of 0.61 deg, and the eight simulated seeds, trimmed and
scored by the model on their own vectors, give 0.40 to 0.58 deg. The fit leaves 0.15 to 0.53 % of
full scale unexplained. Most of the DAC's weight error is a scale common to all six bits (0.96 %),
which the trim's nine codes see, and the part of each bit alone is 0.18 to 0.45 %. The bench's own
spline over code moves its sweep by at most 0.001 deg against every code. The target also writes
`tests/cases/logic_table.hex`, the model's typical table that the decoder's bench loads.

## Modes

The register file holds one table at a time, and a terminal writes another for the part of the band
that it receives or for its array's taper. Every table of every mode is searched from the die's
record by the functions of `pohvim/trim.py`, on the tester or later on the terminal's host, so no
mode adds a step to the trim. The mode tables get no local search, because that needs measured
states. To write a table from a record, run for example

    python3 -m pohvim.trim --record die_record.txt --band 2 --backoff 6 --write band2_6db.hex

Without `--band` the table is the 19 GHz one, and without `--write` its 64 words go to standard
output. A record that is garbled, holds a reading twice or lacks one stops the command with an error.

| Mode | Tables | Each table is searched |
|---|---|---|
| sub-band | 4 of 600 MHz, centred at 18.1, 18.7, 19.3 and 19.9 GHz (`--band 1` to `4`) | at its centre, with its own common radius |
| taper | 32 steps of 0 to 15.5 dB in 0.5 dB (`--backoff`) | at r0·10^(-b/20), where r0 is the common radius of the same frequency's full table |

The host loads a table with 64 writes on the write port, 0.64 us at 100 MHz. Nothing moves until the
next apply, because the output register loads only when a state is applied (Decoder), so you can
reload under a held state and switch at the apply.

Every table is searched at 27 C and 2.5 V and held over supply and temperature. The mode bench
(`pohvim/modes_bench.py`) measures the model's branch vectors again at each corner (104 operating
points, 68 at typical), searches every table of both modes from the corner's die record, scores it
on the model at the corner, and carries the project's own rows. The model bench runs the worst
sub-band table at its edges and the 15.5 dB taper table on the transistors and compares them with
the model state by state, each with its common offset removed (`mode_model_phase` and
`mode_model_gain`). A difference of two RMS errors cannot vouch for the per-state predictions, since
two unrelated error sets of equal RMS read 0, so these rows take the RMS of the per-state difference.

| Figure (model, tables held from 27 C) | typ | slow_cold | slow_hot | fast_cold | fast_hot | Row |
|---|---|---|---|---|---|---|
| sub-band phase RMS, worst band and edge (deg) | 0.97 | 1.60 | 1.79 | 1.45 | 1.34 | at most 1.5 |
| sub-band gain RMS (dB) | 0.17 | 0.27 | 0.28 | 0.23 | 0.21 | at most 0.5 |
| taper 0 to 9 dB, phase RMS, worst step (deg) | 1.05 | 1.34 | 1.35 | 1.21 | 1.13 | at most 1.5 |
| taper 0 to 9 dB, gain RMS about the step's mean (dB) | 0.21 | 0.25 | 0.22 | 0.22 | 0.20 | at most 0.5 |
| taper 0 to 9 dB, step error (dB) | 0.06 | 0.36 | 0.38 | 0.19 | 0.25 | at most 0.5 |
| taper 9.5 to 15.5 dB, phase RMS (deg) | 1.37 | 1.51 | 1.76 | 1.46 | 1.31 | |
| taper 9.5 to 15.5 dB, gain RMS / step error (dB) | 0.31 / 0.11 | 0.38 / 0.71 | 0.32 / 0.66 | 0.33 / 0.41 | 0.29 / 0.35 | |
| model against transistors per state, phase / gain | 0.25 deg / 0.03 dB | 0.35 / 0.04 | 0.30 / 0.03 | 0.21 / 0.03 | 0.17 / 0.02 | at most 0.5 deg / 0.2 dB |

The model figures come from the mode bench and the last row from the model bench, both in the CI
run of Results (commit 43d2e60), on the extracted RF path. In that run the mode bench took 0.8 to
1.5 minutes a corner, and the planted fault `taper_backoff_as_power` read a step error of 8.2 to
9.7 dB at the five corners.

The sub-band row is not met at the slow corners. Unheld, each sub-band table reads about 0.5 deg at
its centre and 1.0 deg at its edges. From 27 to 85 C at the slow process the filter's Q arm turns
0.4 to 0.9 deg against its I arm and I falls 0.25 dB against Q, which adds to the band slope at the
upper edges when hot and at the lower edges when cold. Least-squares searches over the sub-band did
no better (`doc/failures.rst`, Sub-band tables held at the slow corners), and the row stands in
`signoff/pending`. The step error grows with the backoff as the quad and steal base currents' share
of the law moves with beta, to at most 0.36 and 0.38 dB over the steps to 9 dB at the slow corners
and 0.66 to 0.71 dB over the deeper steps there. The taper rows to 9 dB hold, so the base currents are not cancelled. The deep steps
read up to 1.76 deg, because one code moves a branch by 11 to 16 % there. A seventh DAC bit of half
an LSB would halve that and is the next circuit step if you need those steps at 1.5 deg.

`make modes` trims each corner through `signoff sim`, searches the four sub-band tables and the
taper steps 0, 6, 9, 12 and 15.5 dB from the trim's die record, and holds each on the transistors
at the corner, the sub-band tables at their edges and centre and the taper steps at 19 GHz with
noise. It wrote `doc/records/modes.txt` in 25.6 minutes at four jobs, on the circuits of commit
43d2e60 (the record names commit ebc7ee6, which changed documents only, with `signoff/pending`
edited).

| Figure (transistors, `make modes`) | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| sub-band phase RMS, worst band and edge (deg) | 1.10 | 1.87 | 1.59 | 1.59 | 1.25 |
| sub-band gain RMS (dB) | 0.19 | 0.30 | 0.26 | 0.25 | 0.19 |
| taper 0, 6 and 9 dB, phase RMS, worst (deg) | 0.92 | 1.38 | 1.24 | 1.29 | 0.88 |
| taper 0, 6 and 9 dB, step error, worst (dB) | 0.03 | 0.36 | 0.38 | 0.19 | 0.21 |
| taper 12 and 15.5 dB, phase RMS / step error | 1.38 deg / 0.11 dB | 1.50 / 0.71 | 1.72 / 0.65 | 1.36 / 0.41 | 1.27 / 0.30 |
| NF at 0, 6, 9, 12 and 15.5 dB, worst state (dB) | 10.6, 12.5, 13.2, 13.8, 14.7 | 9.9, 11.8, 12.4, 13.1, 14.0 | 11.6, 13.6, 14.3, 14.9, 15.8 | 9.2, 11.1, 11.7, 12.4, 13.3 | 11.1, 12.9, 13.6, 14.3, 15.1 |
| S11, worst over every mode table (dB) | -13.7 | -13.4 | -13.5 | -14.2 | -14.1 |

On the transistors the sub-band tables miss 1.5 deg at fast_cold as well, at the lower edges
(1.53 to 1.59 deg), where the model read 1.45 deg. The model's per-state difference from the
transistors (0.17 to 0.35 deg) is of that size, so the sub-band figures on the model are good to
about 0.3 deg. Every taper step to 9 dB holds its rows on the transistors. The NF rises by 4 to
5 dB over the 15.5 dB of backoff, less than the 1/g that the plan expected, so the output noise
falls with the backoff too. Its sources were not broken down. S11 does not move with the mode, because the input current does not change.


## Decoder

`rtl/pvs_decoder.sv` holds the 64-entry table of 14-bit words {sign_i, code_i, sign_q, code_q}, a
state register and an output register. The table is 896 latches (sg13g2_dlhrq_1) in 64 rows of 14,
and each row sits behind its own clock gate, so the table draws clock power only when it is written.

| Register | Clock | Loads |
|---|---|---|
| write word (14 flip-flops) | clk | wr_data at every edge |
| table row (14 latches) | the row's gate, open for the high half cycle after an edge with wr_en high and wr_addr at the row | the write word |
| state (6 flip-flops) and taken flag | clk | state while apply is high, and apply |
| output register (14 flip-flops) | clk | the table entry at the state, at the edge after a state is taken |

A write takes wr_data into the write word at its edge, and the addressed row's gate opens the row's
latches for the high half of that cycle, while the registered word is stable. The latches reset only
to 0, so each row holds the ones of its ideal entry inverted, and the read tree inverts them back.
Reset therefore loads the ideal codes of `pohvim/codes.py` (through `rtl/pvs_reset_table.svh`,
which `make` regenerates from it), and the outputs take the entry of state 0. A state taken at one
rising edge reaches the outputs at the next, and with apply held high a new state can be taken at
every edge. The output register loads only at the edge after a state is taken, so a write or a
reload of the whole table changes nothing until the next apply.

One read tree serves both the output register and rd_data. rd_data shows the entry at wr_addr
without a clock, except in the cycle after a state is taken (apply high at the previous edge), when
it shows the entry that the output register is about to load. Read the table back with apply low.

The platform lists sg13g2_lgcp_1 as do-not-use, so the RTL instantiates OPENROAD_CLKGATE, which the
flow maps to that cell (`-D OPENROAD_CLKGATE` in `flow/config.mk`), and `rtl/clock_gate_model.sv`
models it for Icarus. In synthesis the reset latches and the first level of the read tree
(sg13g2_a22oi_1) are placed by name, because Yosys reads a reset latch as a plain latch behind reset
logic and the flow's mapper turns a described AND-OR tree into a larger one.

`python3 -m pohvim.logic_bench` checks the RTL in Icarus against a reference decoder written in
Python on the same `pohvim/codes.py` and table reader that the trim uses. It writes 645 clock
cycles of stimulus and expected values (fixed seed): reset held against writes, the ideal table
read back and stepped, the model's typical table (`tests/cases/logic_table.hex`) written in random
order while states come and go and read back with apply low, read-back while a new state is taken at
every edge, apply dropped at random, entries overwritten while their own state is applied, the
whole table reloaded under a held state and then applied, and a reset in the middle after which the
ideal table and state 0 must return. Every output and rd_data are checked at every cycle. A second
bench drives state, apply and wr_data unknown through a reset and counts every unknown output and
rd_data sample over the 64 states that follow. The bench prints `mismatches` (0) and
`unknown_after_reset` (0 of 360 samples) and takes a few seconds.

`flow/run.sh` takes the decoder through the stock OpenROAD flow in `$FLOW_HOME` on ihp-sg13g2
(`flow/config.mk`, `flow/constraint.sdc`), one stage at a time on every core, into `build/flow` or the
bench's run folder. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners
of the cell library. The constraints give a 10 ns clock, take state, apply and the write port 1.0 to
1.05 ns after a rising edge (as the function bench drives them), require the codes 3.6 ns after
their edge (10 ns less the 3 ns window and the 3.4 ns settling), and load each code output with the
gates of its vddd inverters and 100 um of wire. After the flow, OpenSTA reads the routed netlist and
its parasitics with one corner's Liberty at a time and a 5 % derate (`flow/sta.tcl`).

Every table latch borrows time, because its row gate opens on the edge at which the write word
changes, and OpenSTA gives a borrowing latch a slack of exactly 0. The flow bench
(`python3 -m pohvim.flow_bench`) therefore takes the setup slack over every endpoint with each
borrowing latch counted at its closing edge (its slack plus the largest borrow it may take less the
borrow it takes), so a latch over its allowance still gives a negative figure, and it prints the
largest borrow beside it. In the CI run of Results the flow bench took 16.3 minutes on the one
core that signoff gives it: no detailed-route violation, setup slack 1.38 ns at the slow corner and
2.71 ns at the fast corner with the largest borrows 1.83 and 0.76 ns, hold slack 0.09 and 0.18 ns,
and 2711 cells with 45,502 um² of cell area on a 132,995 um² die, under half the 96,738 um² of the
flip-flop table. The power bench puts the decoder at 0.82 mW at 100 MHz with one state change a
clock, and at 0.94 mW with the kit's Liberty as shipped.
`make flow` runs the same script. The flow's own `make lvs` fails as installed and is not used.

## Verification

You need ngspice 45, Icarus Verilog 13, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME` and
OpenSTA, Python 3 with the packages in `requirements.txt`, KLayout with its Python module in
`$PYTHON_EXE` (for the kit's PCells), the IHP SG13G2 kit under `$PDK_ROOT`
(default `/opt/pdk`), and the `signoff` command, which the project needs for its sign-off. `signoff`
judges every figure against the specification's limits in `signoff/*.limits.toml`, and only a
last line of SIGNOFF PASS is signed off. The test command is

    make test

It builds the decoder and the drawn blocks, runs the unit tests of the measurement, trim, model,
layout and bench code, and then runs `signoff run` on every configuration in `signoff/`. The three
drawn blocks' configurations (`pvs_core`, `pvs_qaf`, `pvs_match`) run DRC, LVS and extraction and
their own bench at the five corners, beside the macro's. `signoff/pohvim.toml` runs the macro
benches in `benches/`, the trim bench on the extracted RF path at the five corners and eight
mismatch samples, the model and mode benches at the five corners, the decoder's logic bench and
flow once, and the planted faults in `tests/faults/`. A last line of SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which `make test` prints at the
end. `.ci/run` installs what is missing and runs `make test` with an empty home.

| Planted fault | Aimed at | What it does |
|---|---|---|
| `tests/faults/dac_bit4_stuck.patch` | `function_typ` | holds bit 4 of both DACs at 0 |
| `tests/faults/sign_chain_ring.patch` | `stability` | feeds the sign buffer's first stage from its own output, which closes a ring oscillator that switches I_sign on b_n |
| `tests/faults/core_q_bases_swapped.patch` | `lvs` of the core | crosses the Q quad's two base nets in the layout |
| `tests/faults/qaf_rppd_w_l_swapped.patch` | `lvs` of the filter | exchanges the filter resistors' width and length in the layout |
| `tests/faults/q_dac_bit3_from_i.patch` | `function_typ` | feeds bit 3 of the Q DAC from the I code, which moves the model's phase RMS at typical from 0.54 to 5.50 deg |
| `tests/faults/decoder_reads_state.patch` | `logic_bench` | makes the output register read the table at the state input in place of the taken state |
| `tests/faults/taper_backoff_as_power.patch` | `taper_step_error` | applies the taper's backoff as power, 10^(-b/10), in the trim's mode search, which puts a 9 dB step about 9 dB too low |

`make crossings` runs the dc, kick and trim benches once at the crossings of the specification's
ranges outside the five corners, from `crossings/pohvim.toml`, which CI does not run, and the
match, filter and core benches at the same crossings from `crossings/pvs_match.toml`,
`crossings/pvs_qaf.toml` and `crossings/pvs_core.toml`, and writes `doc/crossings.rst`.
`make modes` holds every sub-band table and five taper steps on the transistors at the five corners
and writes `doc/records/modes.txt` (Modes), and `make mode-plots` draws the datasheet's two mode
plots from it and the model records. `make mismatch-ends` trims four mismatch
samples at slow_hot and fast_cold, holds the table there and writes `doc/records/mismatch_ends.txt`. Its run on commit c10674f (the
design files of the CI run) gave the four samples 0.81 to 0.91 deg at 19 GHz, at most 4.15 deg at
the band edges, 0.69 dB of gain error and an NF of at most 11.98 dB at slow_hot, and 0.86 to
0.93 deg, 3.91 deg, 0.61 dB and 9.70 dB at fast_cold.
`make gain-law` prints the gain law's slope, the held-table drift and the
full-scale Q-I angle of the slow process over temperature. `make model-records` writes the model's
records (Model), `make flow` runs the decoder's flow alone, and `make datasheet-plots` runs the trim
bench at the five corners and draws the plots of `doc/datasheet.rst`, the macro's datasheet.

## Bench costs

| Bench | Runs | Time of one run in the clean CI run of commit 43d2e60 (eight at once) | Sum |
|---|---|---|---|
| trim | 5 corners and 8 mismatch samples | 2.7 to 6.7 min | 62.3 min |
| function | 5 | 6.5 to 8.1 min | 35.1 min |
| model | 5 | 3.7 to 6.6 min | 26.4 min |
| dc | 20 (both supplies and temperatures) | 0.8 to 1.0 min | 18.8 min |
| flow | once, on one core | 16.3 min | 16.3 min |
| kick | 5 | 1.3 to 1.5 min | 6.8 min |
| modes | 5 | 0.8 to 1.5 min | 6.5 min |
| power (deck and post script) | 1 | 0.4 min | 0.4 min |
| logic | once | under 0.1 min | 0.0 min |
| faults of `signoff/pohvim.toml` | 2 function runs, 5 kick runs, 5 mode runs, logic | 7.2 min for the phase | 35.9 min |
| `signoff/pvs_core.toml` | DRC, LVS, pex, 20 core runs, LVS fault | | 6.0 min |
| `signoff/pvs_qaf.toml`, `signoff/pvs_match.toml` | DRC, LVS, pex, 20 and 5 runs, LVS fault | | 6.8 min |

That run took 41.7 minutes on 8 cores with nothing else running: 1 of build and unit tests, 33.5 of
the macro's benches with the three small configurations beside them, and 7.2 of its faults, with
221 minutes of runs summed, over the 200 that the project allows (`signoff/pending`). The benches
start in the order of the locked rows, so the decoder's flow starts about 17 minutes in and the
mode bench last. The first clean run, of commit 55e5458, stopped on the
filter's configuration (a tester signature, fixed in b095cb1) but ran the whole macro with the same
figures, and there its spec runs summed 136 minutes against 173 here, each run about 30 % shorter.
A third clean run, of
commit ea3ed24 (documents and records changed only), gave the same figures in 49.5 minutes with
256 minutes summed (flow 20.6, model 32.9, function 41.3), so both the time and the sum move by
a third or more from one clean run to the next on this machine, and neither budget is held with
a margin. `make qaf-study` (about 70 minutes of runs), `make trim` (about 4
minutes) and the record targets are not part of CI.

## Open items

`signoff/pending` holds two rows. The first is the project's own sub-band row, the held sub-band
tables' phase RMS at the slow corners (1.60 deg at slow_cold and 1.79 deg at slow_hot against
1.5 deg on the model, Modes). It is recorded with its three searches as out of reach for today's
filter, so `signoff run` on `signoff/pohvim.toml` ends in SIGNOFF OPEN, while the three drawn
blocks' configurations end in SIGNOFF PASS. The second is the CI budget: the clean run of commit
43d2e60 took 41.7 minutes, inside the 45, but its runs summed 221 minutes against 200, and a later
clean run of the same code took 49.5 minutes with 256 summed (Bench costs). Every row of the specification is met at the five corners, and every planted fault is
caught. The following are left, and none of them is a row.

- The sub-band row needs a filter whose I/Q angle and balance drift less with temperature, since
  its I arm resonates with the pair's input (Modes and `doc/failures.rst`).
- The deep taper steps (9.5 to 15.5 dB) read up to 1.76 deg and 0.71 dB of step error. A seventh
  DAC bit of half an LSB would halve the first, and cancelling the quad and steal base currents
  with a beta-tracking current would take most of the second. Neither is built.
- The phase does not settle within 0.1 degree in the 7.5 ns that the function bench sees (Results).
- The base networks' sign sinks keep 61 mV above their Vdsat at the slow corner, 85 C and vddd
  1.08 V, short of the 0.1 V that every other current source keeps. Their drain sits one steering
  VGS below the vddd gate drive, and a wider steering device gains only about 25 mV a doubling
  while it loads the quad base nets (`analog/pvs_base.spice`).
- The tail, base networks, DACs and bias are not drawn, and the blocks are not assembled with the
  decoder's routed layout into one macro layout. Their wiring carries length estimates only.
