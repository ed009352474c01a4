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
| inductor | `analog/ind_q15.spice` | lumped inductor with series loss, Q of 15 at 19 GHz |
| match | `analog/pvs_match.spice` | series MIM and differential shunt inductor |
| filter | `analog/pvs_qaf.spice` | RL and RC arms of 100 ohm, kit rppd and cap_cmim, set on the extracted core |
| core | `analog/pvs_core.spice`, `layout/core.py` | two pairs (Nx = 8), two quads and four steal devices (Nx = 4), six 0.3 pF base bypass caps, 1.9 pF of decoupling; drawn |
| tail | `analog/pvs_tail.spice` | 5 ohm emitter resistors and hv-nmos tail sinks, 1.75 mA a pair device |
| DAC | `analog/pvs_dac.spice` | 6-bit binary steal DAC of 7.6 uA cells, cascoded, with vddd drivers |
| base | `analog/pvs_base.spice` | quad and steal base resistors (625 ohm rppd), I_on and I_sign sinks, sign steering and its drivers |
| bias | `analog/pvs_bias.spice` | low-voltage cascode mirror from iref, pair base bias |
| top | `analog/pvs_top.spice` | the macro: every block, estimated wire loads and wiring inductance, the bypass damping resistor and 9.6 pF of vdd decoupling |
| decoder | `rtl/pvs_decoder.sv` | 64 x 14-bit table, state register and registered outputs |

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
| rd_data[13:0] | out | table entry at wr_addr, for read-back |
| state[5:0], apply | in | phase state, taken at a rising clk edge while apply is high |

A table entry is `{sign_i, code_i[5:0], sign_q, code_q[5:0]}`. The decoder's outputs are registered,
so a state taken at one clock edge reaches the analog at the next. With apply held high a new state can
be taken at every edge. Reset loads the table with the ideal codes of the gain law (`pohvim/codes.py`,
which also generates `rtl/pvs_reset_table.svh`), so an untrimmed macro already shifts phase.

## Trim

The trim in `pohvim/trim.py` is written as a production tester runs it. It stops with an error and
writes no table when a measurement fails or comes back garbled. You run it at 27 C and 2.5 V as follows.

1. Measure S21 at 19 GHz of each branch and sign alone at codes 0, 8, 16, 24, 32, 40, 48, 56 and 63,
   with the other branch at code 0 (36 measurements).
2. Interpolate each branch vector over code with a cubic spline, keeping each branch's code-0 leak.
3. Pick the largest common radius that every one of the 64 target angles can reach.
4. Search the sign and code pairs of each target and write the table.
5. Load the table and measure all 64 states (64 measurements).
6. Give each state more than 1 degree off one local search of two codes either way, and measure the
   refined table once more (at most 24 measurements a state and 64 more).

The table is written as 64 lines of four hex digits, state 0 first. On silicon you load it through
the write port and read it back on rd_data. A die takes 100 S21 measurements at one frequency when
no state needs refining, and at most 36 + 64 + 64·24 + 64 = 1700.

To trim the schematic at typical and print the table with its verified figures, run

    make trim

In simulation the trim bench drives the decoder's output nets from vddd-level sources into the macro's
own vddd inverters, because ngspice can't run .ac or .noise through a clocked register file.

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
and sign alone at all 64 codes over 17.8 to 20.2 GHz in 0.1 GHz steps at the corner's supply and
temperature (the noise at the nine trim codes, interpolated over code), and at the nine trim codes at
the corner's process, 27 C and 2.5 V. At typical the two conditions are the same, and the corner's
own readings serve the trim. The model then trims on the nine-code vectors as the tester does (the
spline and search of `pohvim/trim.py`, without the local search, which needs a measured state),
holds the table, and scores it at the corner. The bench runs the same table on the transistors at
five frequencies and the noise of states 8, 24, 40 and 56, and prints `agreement_deg`, the
difference of the two RMS phase errors at 19 GHz, beside the model's own figures.

| Corner | Model phase RMS 19 GHz | Transistors | Agreement | Model gain RMS | Model NF (state) | NF check | Bench time |
|---|---|---|---|---|---|---|---|
| typ | 0.54 deg | 0.56 deg | 0.02 deg | 0.36 dB | 11.00 dB (39) | 0.06 dB | 5.5 min |
| slow_cold | 0.88 deg | 1.02 deg | 0.14 deg | 0.47 dB | 10.48 dB (27) | 0.09 dB | 13.8 min |
| slow_hot | 0.98 deg | 0.94 deg | 0.04 deg | 0.49 dB | 12.23 dB (38) | 0.07 dB | 13.4 min |
| fast_cold | 0.67 deg | 0.76 deg | 0.10 deg | 0.39 dB | 9.45 dB (37) | 0.04 dB | 9.0 min |
| fast_hot | 0.64 deg | 0.60 deg | 0.04 deg | 0.39 dB | 11.45 dB (37) | 0.03 dB | 9.8 min |

These figures come from `make model-records` on commit 98b1ee3 (the model bench on the extracted
core, with the trim bench's state file not yet committed). The CI run of commit e697785 gave the same
agreement at every corner, and the bench times are from that run. The NF check is the largest difference between the model's NF and the
transistors' at states 8, 24, 40 and 56. There the same-sign diagonals (8 and 40) read about 0.3 dB
above the opposite-sign ones, which a sum of branch noise powers would miss. The bench took 3.7 to
4.4 min at typical in runs beside one to three other jobs, within the 5 minutes that the plan gives
it, but 7 to 14 minutes in CI with the 8 cores full, because each of its 330 to 370 operating points
needs gmin stepping (about 400 Newton iterations) and the corners other than typical add the 36
trim-condition readings.

`make model-records` writes `doc/records/model_sweep.txt`, the model's phase and gain RMS at every
0.1 GHz with the 19 GHz table at each corner, with the model against the transistors at 17.8, 18.4,
19.0, 19.6 and 20.2 GHz, and `doc/records/model_mismatch.txt`, 200 mismatch draws of the branch
vectors at typical. The draws take their spread from eight of the kit's mismatch seeds simulated on
every code, each fitted with a gain error of each branch and sign, an error of each DAC bit's weight
and a code offset of each branch and sign. Over the 200 draws the RMS phase error at 19 GHz after
trim has a mean of 0.43 deg, a standard deviation of 0.05 deg and a largest value of 0.63 deg, and the
eight simulated seeds, trimmed and scored by the model on their own vectors, give 0.38 to 0.47 deg.
The fit leaves 0.1 to 0.4 % of full scale unexplained. Most of the DAC's weight error is a scale
common to all six bits (1.3 %), which the trim's nine codes see, and the part of each bit alone is
0.2 to 0.45 %. The target also writes `tests/cases/logic_table.hex`, the model's typical table that
the decoder's bench loads.

## Decoder

`rtl/pvs_decoder.sv` holds the 64-entry table of 14-bit words {sign_i, code_i, sign_q, code_q}, a
state register and an output register. Reset loads the ideal codes of `pohvim/codes.py` (through
`rtl/pvs_reset_table.svh`, which `make` regenerates from it), and the outputs take the entry of
state 0. A state taken at one rising edge reaches the outputs at the next, and with apply held high
a new state can be taken at every edge. rd_data shows the entry at wr_addr without a clock, so the
tester reads the table back through the write address.

`python3 -m pohvim.logic_bench` checks the RTL in Icarus against a reference decoder written in
Python on the same `pohvim/codes.py` and table reader that the trim uses. It writes 383 clock
cycles of stimulus and expected values (fixed seed): reset held against writes, the ideal table
read back and stepped, the model's typical table (`tests/cases/logic_table.hex`) written in random
order while states come and go, every entry read back with a new state at every edge, apply dropped
at random, entries overwritten while their own state is applied, and a reset in the middle after
which the ideal table and state 0 must return. Each output is checked one edge after its state.
A second bench drives state, apply and wr_data unknown through a reset and counts every unknown
output and rd_data sample over the 64 states that follow. The bench prints `mismatches` (0) and
`unknown_after_reset` (0 of 360 samples) and takes under a second.

`flow/run.sh` takes the decoder through the stock OpenROAD flow in `$FLOW_HOME` on ihp-sg13g2
(`flow/config.mk`, `flow/constraint.sdc`), one stage at a time on one core, into `build/flow` or the
bench's run folder. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners
of the cell library. The constraints give a 10 ns clock, take state, apply and the write port 1.0 to
1.05 ns after a rising edge (as the function bench drives them), require the codes 3.6 ns after
their edge (10 ns less the 3 ns window and the 3.4 ns settling), and load each code output with the
gates of its vddd inverters and 100 um of wire. After the flow, OpenSTA reads the routed netlist and
its parasitics with one corner's Liberty at a time and a 5 % derate (`flow/sta.tcl`). The flow
bench (`python3 -m pohvim.flow_bench`) ran in 14.3 min at commit 98b1ee3 with these files, and in
17.5 min with the same figures in the CI run of commit e697785 with the 8 cores full: no
detailed-route violation, setup slack 1.62 ns and hold slack 0.16 ns at the slow corner, 2.63 and
0.18 ns at the fast corner, 5408 cells and 96738 um² of cell area on a 221890 um² die. `make flow`
runs the same script. The flow's own `make lvs` fails as installed and is not used.

## Results

Every figure comes from ngspice on transistors. The extracted figures simulate the drawn core's
extracted netlist (capacitance only, with the wiring inductance estimated in `pvs_top`) and every
other block as its schematic with estimated wire loads. The schematic figures simulate every block
as its schematic. The extracted figures come from `bash .ci/run` on a clean clone of commit e697785
(85 minutes on 8 cores), which ran `make test`: 90 unit tests passed, and `signoff run
signoff/pohvim.toml` and `signoff run signoff/pvs_core.toml` both ended in SIGNOFF PASS. Every figure
that the earlier clean run of commit 08310b6 also made is the same in both runs. The
schematic figures come from `signoff sim signoff/pohvim.toml BENCH --corner typ --schematic` on
commit c515e6b, which holds the same circuits.

The first table is the typical corner (tt, 2.5 V, 27 C).

| Figure | Schematic | Extracted core | Specification | Bench |
|---|---|---|---|---|
| RMS phase error at 19 GHz after trim | 0.44 deg | 0.49 deg | at most 3.5 deg | trim |
| RMS phase error at 17.8 and 20.2 GHz | 2.08 and 1.67 deg | 2.17 and 2.22 deg | at most 5 deg | trim |
| RMS gain error, worst of 17.8, 19 and 20.2 GHz | 0.29 dB | 0.38 dB | at most 0.8 dB | trim |
| mean gain, lowest of the three | 4.41 dB | 2.46 dB | at least -4 dB | trim |
| S11, every state over the band | -13.1 dB | -12.7 dB | at most -8 dB | trim |
| NF at 19 GHz, worst state | 10.58 dB (state 27) | 10.95 dB (state 39) | at most 13 dB | trim |
| RMS phase error with the reset table, no trim | 3.02 deg | 1.29 deg | at most 8 deg (stretch) | trim |
| largest state error, function transient | 4.29 deg | 2.07 deg | at most 5.625 deg | function |
| settling after an output edge, to 1 deg and 0.1 deg | 3.40 and over 7.5 ns | 3.40 and over 7.5 ns | | function |
| ring growth after a kick | 0 | 0 | at most 0.5 | kick |
| power from vdd and vddd, analog macro and drivers | 27.4 mW | 27.4 mW | | power |
| power of the decoder at 100 MHz (OpenSTA estimate) | | 4.63 mW | | power |
| power, sum | | 32.07 mW | at most 35 mW | power |

The filter is set on the extracted core, whose wiring at the pair bases turns the I arm by about 9
degrees, so the schematic alone is out of quadrature by that much. This shows in its untrimmed and
function figures, which use the reset table, and the trim takes it out. The mean gain follows the
common radius that the trim picks, which the hardest target angle sets, so
it moves by about 1 dB between runs whose branch vectors differ a little (3.46 dB at typical in the
clean run of commit 0b3a2cc, before the bias clamp was widened). The extracted core's wiring also
lowers the full-scale branch gain at 19 GHz, from 5.0 to 4.0 dB at typical with the same filter
(nine-code branch vectors of the trim bench).

The trim is done at 27 C and 2.5 V at each corner's process, and the table is then held and
verified at the corner's own supply and temperature. The second table gives the extracted core at
the five corners.

| Corner | Phase RMS 19 GHz | 17.8 / 20.2 GHz | Gain RMS | Mean gain | S11 | NF (state) | Untrimmed | Function | Ring growth |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0.49 deg | 2.17 / 2.22 deg | 0.38 dB | 2.46 dB | -12.7 dB | 10.95 dB (39) | 1.29 deg | 2.07 deg | 0 |
| slow_cold | 0.95 deg | 3.07 / 1.79 deg | 0.51 dB | 1.26 dB | -13.7 dB | 10.52 dB (27) | 2.13 deg | 3.50 deg | 0 |
| slow_hot | 0.97 deg | 1.98 / 2.96 deg | 0.47 dB | 1.32 dB | -13.8 dB | 12.20 dB (38) | 2.34 deg | 4.50 deg | 0 |
| fast_cold | 0.76 deg | 2.57 / 1.35 deg | 0.41 dB | 4.17 dB | -11.6 dB | 9.42 dB (37) | 1.29 deg | 1.71 deg | 0 |
| fast_hot | 0.60 deg | 1.66 / 2.31 deg | 0.38 dB | 3.91 dB | -11.6 dB | 11.43 dB (37) | 1.21 deg | 2.53 deg | 0 |

Over the eight mismatch samples at typical the RMS phase error at 19 GHz after trim lies between
0.37 and 0.49 deg and the RMS gain error between 0.35 and 0.39 dB. The dc bench puts every HBT's VCE
between 0.560 and 1.317 V over the corners, both supplies and both temperatures, and the core bench
puts the sixteen core HBTs between 0.774 and 1.317 V. The smallest VDS less Vdsat of any current
source or cascode is 0.057 V (fast process, 85 C, 2.625 V), in the reference cascode of the bias
mirror. The core passes the kit's DRC deck with no error and matches its schematic in LVS, and it
measures 12313 um².

A state settles within 1 degree about 3.4 ns after the decoder's output edge, which the base nets
(625 ohm and 0.3 pF, 0.19 ns) no longer set. The rest is the DAC, whose off cascodes keep
conducting in weak inversion for a few nanoseconds, so the phase does not settle within 0.1 degree
before the 7.5 ns that the function bench can measure (`doc/failures.rst`). Plan for the 1 degree
figure when you switch states during reception.

The NF is estimated from .noise, because ngspice has no periodic noise analysis, and is referred to
290 K. The power bench takes the analog macro and its vddd drivers from a settled transient (27.4
mW at typical) and adds the decoder's own power, which the co-simulated decoder does not draw. Its
post script synthesises `rtl/pvs_decoder.sv` with Yosys to the kit's standard cells in its own run,
builds a stand-in clock tree of the flow's clock buffer (fanout 5 at the leaves and 8 above, 12 fF of
wire a net, as the routed tree has), and runs OpenSTA power at 100 MHz with each state bit toggling
with probability one half a clock, apply and rst_n high and the write port idle. OpenSTA adds a
pin's unconditional internal-power table on top of its conditional ones, which would count 53 fJ of
clock energy a cycle in the kit's reset flop where the conditional tables give 21 fJ, so the script
reads a copy of the Liberty without those tables. This gives 4.63 mW, about half of it the clock
energy of the 916 registers, which the table spends every cycle because it is not clock-gated. The
macro then draws 32.07 mW at typical against the specification's 35 mW. The decoder's figure is an
estimate from Liberty switching energies, not a simulation, and it is over the plan's 2 mW budget.
Gating the table's clock with wr_en would remove most of the register part.

The crossings of the specification's ranges outside the five corners are recorded in
`doc/crossings.rst`. Every row holds there. The trim and kick crossings ran on commit fac354e,
before the bias clamp was widened, and the dc crossings on commit c515e6b. The largest phase RMS
after trim there is 1.03 deg (slow process, -40 C, 2.625 V) and the highest NF 11.81 dB (ff MOS
with wcs passives and HBTs, 85 C).

### Bench costs

| Bench | Runs a corner | Time of one run in the CI run (one core each, eight at once) |
|---|---|---|
| dc | 4 (both supplies and temperatures) | 1.0 to 1.6 min |
| kick | 1 (codes 0 and 63) | 1.3 to 1.7 min |
| power (deck and post script) | 1, typical only | 0.5 min |
| function | 1 | 8.2 to 10.2 min |
| trim | 1, and 8 mismatch samples at typical | 6.0 to 13.4 min |
| model | 1 | 7.1 to 13.8 min |
| logic | once | under 0.1 min |
| flow | once | 17.5 min |
| core (signoff/pvs_core.toml) | 4 (both supplies and temperatures) | about 0.2 min |

The whole CI run of commit e697785 took 85 minutes on 8 cores, nearly twice the 45 minutes that
the project aims at. The main benches took 43 minutes and the planted faults 41 minutes. In the
faults, the stability fault's oscillating circuit slows each of its five kick runs to 12 to 17
minutes (ring growth 1.0007 to 1.161, caught at every corner), and the two faults aimed at
`function_typ` take one function run each. The model bench (five runs of 7 to 14 minutes) and the
flow (17.5 minutes) added about 14 minutes to the main benches. No bench was cut to meet the aim.

## Layout

The core is the only drawn block. `layout/core.py` places the sixteen npn13G2 devices from the kit's
KLayout PCells (generated one at a time by `layout/pcells.py` under `$PYTHON_EXE`), the six bypass
MIMs and the two decoupling MIMs, and draws the wires by coordinates. The I half mirrors the Q half
about the output nets, each pair and quad row is common-centroid (ABBA within its half) with dummies
at the row ends, and each X node is three Metal3 tracks joined by two symmetric Metal4 straps. The
core measures 173.6 x 70.9 um. `make layout` writes `build/layout/pvs_core.gds`, and
`make layout-plot` renders `doc/pvs_core_layout.png`.

![Drawn core](doc/pvs_core_layout.png)

`signoff/pvs_core.toml` judges the core alone: the kit's DRC deck, LVS against
`analog/pvs_core.spice`, capacitance extraction, and the core bench (`benches/core.sp`), which
prints the VCE of all sixteen HBTs in the four settled states of codes 0 and 63 with both signs,
with the rest of the macro as schematic around the extracted core. In `signoff/pohvim.toml` the
core has its layout key, so every macro bench simulates the extracted core. The extraction gives
capacitance only. The wiring inductance that the stability bench needs is estimated in
`analog/pvs_top.spice` at about 1 nH/mm: 0.3 nH on each base-net wire from the base networks to
the core, 0.1 nH on the core's vdd and vss straps and 0.05 nH on the bypass return.

## Verification

You need ngspice 45, Icarus Verilog 13, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME` and
OpenSTA, Python 3 with the packages in `requirements.txt`, KLayout with its Python module in
`$PYTHON_EXE` (for the kit's PCells), the IHP SG13G2 kit under `$PDK_ROOT`
(default `/opt/pdk`), and the `signoff` command, which the project needs for its sign-off. `signoff`
judges every figure against the specification's limits in `signoff/pohvim.limits.toml` and
`signoff/pvs_core.limits.toml`, and only a last line of SIGNOFF PASS is signed off. The test command is

    make test

It builds the decoder and the drawn core, runs the unit tests of the measurement, trim, model and
bench code, and then runs `signoff run` on every configuration in `signoff/`. `signoff/pvs_core.toml` runs
DRC, LVS and extraction of the core and the core bench at the five corners, and
`signoff/pohvim.toml` runs the macro benches in `benches/` and the model bench on the extracted core
at the five corners and eight mismatch samples, the decoder's logic bench and flow once, and the
planted faults in `tests/faults/`. A last line of SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which `make test` prints at the
end. `.ci/run` installs what is missing and runs `make test` with an empty home.

| Planted fault | Aimed at | What it does |
|---|---|---|
| `tests/faults/dac_bit4_stuck.patch` | `function_typ` | holds bit 4 of both DACs at 0 |
| `tests/faults/bypass_in_base.patch` | `stability` | puts the bypass caps back in the base networks behind the wiring, as in the first circuit |
| `tests/faults/core_q_bases_swapped.patch` | `lvs` of the core | crosses the Q quad's two base nets in the layout |
| `tests/faults/q_dac_bit3_from_i.patch` | `function_typ` | feeds bit 3 of the Q DAC from the I code, which moves the model's phase RMS at typical from 0.54 to 5.50 deg |
| `tests/faults/decoder_reads_state.patch` | `logic_bench` | makes the output register read the table at the state input in place of the taken state |

`make crossings` runs the dc, kick and trim benches once at the crossings of the specification's
ranges outside the five corners, from `crossings/pohvim.toml`, which CI does not run, and writes
`doc/crossings.rst`. `make gain-law` prints the gain law's slope, the held-table drift and the
full-scale Q-I angle of the slow process over temperature. `make model-records` writes the model's
records (Model), `make flow` runs the decoder's flow alone, and `make datasheet-plots` runs the trim
bench at the five corners and draws the plots of `doc/datasheet.rst`, the macro's datasheet.

## Open items

`signoff/pending` is empty: every row of the specification is met at the five corners in the CI
run of commit e697785, and every planted fault is caught. The following are left, and none of them is a row.

- The phase does not settle within 0.1 degree in the 7.5 ns that the function bench sees (Results).
- The model bench took 7 to 14 minutes a corner in CI with the 8 cores full, over the plan's 5
  minutes (Model, and `doc/failures.rst`).
- The decoder's estimated 4.63 mW is over the plan's 2 mW budget, because the 896 table registers
  are clocked every cycle. Gating the table's clock with wr_en was not tried.
- Only the core is drawn. The other blocks and the decoder's routed layout are not assembled into
  one macro layout.
- The whole CI run is longer than the 45 minutes that the project aims at (Bench costs).
