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

## Blocks

| Block | Source | Contents |
|---|---|---|
| inductor | `analog/ind_q15.spice` | lumped inductor with series loss, Q of 15 at 19 GHz |
| match | `analog/pvs_match.spice` | series MIM and differential shunt inductor |
| filter | `analog/pvs_qaf.spice` | RL and RC arms of 100 ohm, kit rppd and cap_cmim |
| core | `analog/pvs_core.spice` | two pairs (Nx = 8), two quads and four steal devices (Nx = 4) |
| tail | `analog/pvs_tail.spice` | 5 ohm emitter resistors and hv-nmos tail sinks, 1.75 mA a pair device |
| DAC | `analog/pvs_dac.spice` | 6-bit binary steal DAC of 1.9 uA unit cells, cascoded, with vddd drivers |
| base | `analog/pvs_base.spice` | quad and steal base resistors (2.5 kohm rppd), sign steering, 0.3 pF bypass |
| bias | `analog/pvs_bias.spice` | low-voltage cascode mirror from iref, pair base bias |
| top | `analog/pvs_top.spice` | the macro: every block, estimated wire loads and 10 pF of vdd decoupling |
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

The trim in `pohvim/trim.py` is written as a production tester runs it. At 27 C and 2.5 V it measures
S21 at 19 GHz of each branch and sign alone at nine codes, with the other branch at code 0, interpolates
each branch vector over code, picks the largest radius that every state can reach, searches the sign and
code pairs of each of the 64 targets, and verifies all 64 states. States more than 1 degree off get one
local search of two codes either way. A failed or garbled measurement stops the trim with an error and
no table. The table is written as 64 lines of four hex digits, state 0 first, and is loaded through the
write port.

To trim the schematic at typical and print the table with its verified figures, run

    make trim

On silicon the tester writes the table through wr_* and reads it back on rd_data. In simulation the
trim bench drives the decoder's output nets from vddd-level sources into the macro's own vddd
inverters, because ngspice can't run .ac or .noise through a clocked register file.

## Results

All figures below come from the schematic (every block as transistors, estimated wire loads, no
drawn layout). The first table is the typical corner (tt, 2.5 V, 27 C).

| Figure | Value | Specification | Run |
|---|---|---|---|
| RMS phase error at 19 GHz after trim | 0.41 deg | at most 3.5 deg | `make trim` |
| RMS phase error at 17.8 and 20.2 GHz | 1.89 and 1.78 deg | at most 5 deg | `make trim` |
| RMS gain error, worst of 17.8, 19, 20.2 GHz | 0.30 dB | at most 0.8 dB | `make trim` |
| mean gain, lowest of the three | 4.46 dB | at least -4 dB | `make trim` |
| S11, every state over the band | -16.3 dB | at most -8 dB | `make trim` |
| NF at 19 GHz, worst state (state 5) | 10.62 dB | at most 13 dB | `make trim` |
| RMS phase error at 19 GHz with the reset table, no trim | 0.92 deg | at most 8 deg (stretch) | `signoff run signoff/pohvim.toml` |
| largest state error, function transient | 2.64 deg | at most 5.625 deg | `signoff sim signoff/pohvim.toml function --corner typ` |
| power from vdd and vddd | 21.46 mW | at most 35 mW | `signoff run signoff/pohvim.toml` |

The trim is done at 27 C and 2.5 V at each corner's process, and the table is then verified at the
corner's own supply and temperature. The second table comes from one `signoff run
signoff/pohvim.toml` on this machine (trim, function and dc benches at the five corners).

| Corner | Phase RMS 19 GHz | Phase RMS 17.8 / 20.2 GHz | Gain RMS | Mean gain | S11 | NF (state) | Function |
|---|---|---|---|---|---|---|---|
| typ | 0.41 deg | 1.89 / 1.78 deg | 0.30 dB | 4.46 dB | -16.3 dB | 10.62 dB (5) | 2.64 deg |
| slow_cold | 1.69 deg | 3.15 / 1.97 deg | 0.45 dB | 4.07 dB | -17.8 dB | 9.65 dB (5) | 2.59 deg |
| slow_hot | 1.42 deg | 2.11 / 2.75 deg | 0.44 dB | 3.63 dB | -17.8 dB | 11.69 dB (5) | 6.12 deg |
| fast_cold | 0.93 deg | 2.31 / 1.11 deg | 0.36 dB | 4.75 dB | -14.7 dB | 9.46 dB (6) | 2.33 deg |
| fast_hot | 0.88 deg | 1.55 / 2.06 deg | 0.30 dB | 4.33 dB | -14.6 dB | 11.49 dB (4) | 3.50 deg |

The worst noise figure over all 64 states at fast_hot is 11.49 dB, in state 4. The highest over
all corners is 11.69 dB at slow_hot, in state 5, which leaves 1.3 dB to the specification's 13 dB.
Over eight mismatch samples at typical the RMS phase error at 19 GHz after trim stays between 0.37
and 0.43 deg and the RMS gain error between 0.28 and 0.34 dB. The dc bench puts every HBT's VCE
between 0.566 V (fast process, -40 C, 2.375 V) and 1.308 V (fast process, 85 C, 2.625 V), and the
tail sinks at least 0.275 V above their saturation voltage.

The NF is estimated from .noise, because ngspice has no periodic noise analysis, and is referred to
290 K. The power figure covers the analog macro and its vddd drivers only. The decoder's own power is
not in it yet, because the decoder has not been through synthesis.

## Verification

You need ngspice 45, Icarus Verilog 13, Python 3 with the packages in `requirements.txt`, the
IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and the `signoff` command, which judges every
figure against the specification's limits in `signoff/pohvim.limits.toml`. The test command is

    make test

It builds the decoder, runs the unit tests of the measurement and trim code, and then runs
`signoff run` on every configuration in `signoff/`, which simulates the benches in `benches/` at the
five corners and eight mismatch samples. Only a last line of SIGNOFF PASS is signed off. A last line of
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints
at the end. `.ci/run` installs what is missing and runs `make test` with an empty home.

## Not built yet

The Python model of the macro, the decoder's self-checking bench and reset test, its OpenROAD flow and
power, the drawn and extracted core, and the faults that go with them are not built yet. Each stands
in `signoff/pending`, as does every row that is not met.
