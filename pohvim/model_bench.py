"""Model bench"""
import argparse
import os
import sys
import time
from pathlib import Path

from pohvim import codes, measure, model, trim
from pohvim.tester import SpiceTester, bench_inputs, header_value, trim_header

# Measure the corner's branch vectors at every fourth code and full code, and spline them over code.
# The vectors are smooth in code, so the model's figures stay within 0.0003 deg and dB of those from
# all 64 codes at typical and slow_hot. make model-records keeps the sweep on every code.
BRANCH_CODES = tuple(range(0, codes.CODE_MAX, 4)) + (codes.CODE_MAX,)
FINE_BAND = [17.8e9 + step * 0.1e9 for step in range(25)]
DEEP_TAPER_DB = trim.BACKOFF_MAX_DB
CHECK_BAND = [17.8e9 + step * 0.6e9 for step in range(5)]
DIAGONAL_STATES = (8, 24, 40, 56)
EDGES = {"17p8": 17.8e9, "19": 19e9, "20p2": 20.2e9}


def log(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


def measure_branches(tester, branch_codes, freqs, noise_codes=()):
    """Each branch and sign alone at the given codes, with noise at noise_codes, and the diagonal states."""
    plan = trim.branch_plan(branch_codes)
    quiet = [item for item in plan if item[2] not in noise_codes]
    noisy = [item for item in plan if item[2] in noise_codes]
    readings = {}

    # Measure the branch states
    log(f"{tester.name}: {len(quiet)} branch states over {len(freqs)} frequencies")
    for item, result in zip(quiet, tester.measure([state for *_, state in quiet], freqs)):
        readings[item[:3]] = result
    if noisy:
        log(f"{tester.name}: {len(noisy)} branch states with noise")
        for item, result in zip(noisy, tester.measure([state for *_, state in noisy], freqs, noise=True)):
            readings[item[:3]] = result
    if len(readings) != len(plan):
        raise model.ModelError(f"{tester.name}: {len(readings)} readings for {len(plan)} branch states")

    # Gather them by branch and sign
    freqs = sorted(freqs)
    vectors = {(branch, sign): [[readings[(branch, sign, code)].s21[freq] for freq in freqs] for code in branch_codes]
               for branch in model.BRANCHES for sign in model.SIGNS}
    noise = {(branch, sign): [[readings[(branch, sign, code)].noise_v2, readings[(branch, sign, code)].source_v2]
                              for code in noise_codes]
             for branch in model.BRANCHES for sign in model.SIGNS} if noise_codes else {}

    # Measure the diagonal states for the I/Q noise correlation
    diagonals = []
    if noise_codes:
        states = [(sign_i, model.DIAGONAL_CODE, sign_q, model.DIAGONAL_CODE) for sign_i in (0, 1) for sign_q in (0, 1)]
        log(f"{tester.name}: {len(states)} diagonal states with noise")
        for state, result in zip(states, tester.measure(states, [model.NOISE_FREQ], noise=True)):
            diagonals.append((state[0], state[2], result.noise_v2, result.source_v2))
    return model.Branches(freqs=freqs, codes=list(branch_codes), vectors=vectors, temp_c=tester.temp_c,
                          noise_codes=list(noise_codes), noise=noise, diagonals=diagonals)


def same_conditions(first, second):
    return all(header_value(first.header, name) == header_value(second.header, name) for name in ("temp", "vdd", "vddd"))


def corner_and_trim_branches(header, netlist, folder, noise_codes=()):
    """The corner's tester and branch vectors over the band, and the nine-code vectors at the trim conditions."""
    trim_tester = SpiceTester(trim_header(header), netlist, folder, "trim")
    corner_tester = SpiceTester(header, netlist, folder, "corner")
    corner_branches = measure_branches(corner_tester, BRANCH_CODES, FINE_BAND, noise_codes)
    if same_conditions(trim_tester, corner_tester):
        log("the corner's conditions are the trim's, so its nine-code readings serve the trim")
        return corner_tester, corner_branches, subset(corner_branches, trim.TRIM_CODES)
    return corner_tester, corner_branches, measure_branches(trim_tester, trim.TRIM_CODES, FINE_BAND)


def subset(branches, branch_codes):
    """The branch vectors at some of the codes, at every frequency."""
    return model.Branches(freqs=list(branches.freqs), codes=list(branch_codes), temp_c=branches.temp_c,
                          vectors={key: [list(values[branches.codes.index(code)]) for code in branch_codes]
                                   for key, values in branches.vectors.items()})


def write_sweep(path, figures, title):
    lines = [f"# {title}", "# freq_ghz  phase_rms_deg  gain_rms_db  gain_mean_db"]
    for freq, phase, gain, mean in zip(figures["freqs"], figures["phase_rms_deg"], figures["gain_rms_db"], figures["gain_mean_db"]):
        lines.append(f"{freq / 1e9:8.2f}  {phase:8.3f}  {gain:8.3f}  {mean:8.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_check(path, macro, table, angles, transistors, title):
    lines = [f"# {title}",
             "# freq_ghz  model_phase_rms_deg  transistor_phase_rms_deg  model_gain_rms_db  transistor_gain_rms_db"]
    for freq, measured in transistors.items():
        predicted = [macro.s21(entry, freq) for entry in table]
        lines.append(f"{freq / 1e9:8.2f}  {measure.phase_rms_deg(predicted, angles):8.3f}  {measure.phase_rms_deg(measured, angles):8.3f}"
                     f"  {measure.gain_rms_db(predicted):8.3f}  {measure.gain_rms_db(measured):8.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_mode_checks(path, checks, title):
    lines = [f"# {title}", "# table  freq_ghz  phase_diff_rms_deg  gain_diff_rms_db"]
    for name, freq, phase, gain in checks:
        lines.append(f"{name}  {freq / 1e9:8.2f}  {phase:8.3f}  {gain:8.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def check_mode(tester, macro, table, freqs, name):
    """Run one mode table on the transistors and compare it with the model state by state at each frequency."""
    log(f"{tester.name}: {name} table on the transistors at {len(freqs)} frequencies")

    # Sweep three points for two edges
    # ngspice's ac lin 2 returns one point, so the sweep also takes the midpoint, at no extra operating point.
    swept = [freqs[0], (freqs[0] + freqs[1]) / 2, freqs[1]] if len(freqs) == 2 else freqs
    results = tester.measure(table, swept)
    if len(results) != len(table):
        raise measure.MeasurementError(f"{tester.name}: {len(results)} results for the {len(table)} states of {name}")
    return [(name, freq, *measure.per_state_difference([macro.s21(entry, freq) for entry in table],
                                                       [result.s21[freq] for result in results]))
            for freq in freqs]


def main():
    argparse.ArgumentParser(description="Trim the model on the corner's branch vectors and hold it against the transistors.").parse_args()

    header, netlist, folder = bench_inputs("pohvim_model_")
    corner = os.environ.get("SIGNOFF_CORNER", "standalone")
    log(f"working in {folder}")
    start = time.monotonic()

    try:
        # Simulate the branch vectors at the trim conditions and at the corner
        corner_tester, corner_branches, trim_branches = corner_and_trim_branches(header, netlist, folder, trim.TRIM_CODES)
        model.write_branches(folder / "trim_branches.txt", trim_branches,
                             f"Branch vectors at the trim conditions of corner {corner}, written by pohvim.model_bench")
        model.write_branches(folder / "corner_branches.txt", corner_branches,
                             f"Branch vectors at corner {corner}, written by pohvim.model_bench")

        # Trim the model and score the held table at the corner
        table, angles = model.trim_table(model.read_branches(folder / "trim_branches.txt"))
        trim.write_table(folder / "table.hex", table)
        macro = model.Macro(model.read_branches(folder / "corner_branches.txt"))
        figures = model.score(macro, table, angles)
        write_sweep(folder / "model_sweep.txt", figures, f"Model of corner {corner} with its 19 GHz table, pohvim.model_bench")

        # Run the same table on the transistors
        log(f"corner: the model's table on the transistors at {len(CHECK_BAND)} frequencies")
        results = corner_tester.measure(table, CHECK_BAND)
        transistors = {freq: [result.s21[freq] for result in results] for freq in CHECK_BAND}
        write_check(folder / "model_check.txt", macro, table, angles, transistors,
                    f"Model against transistors at corner {corner} with the model's 19 GHz table, pohvim.model_bench")
        transistor_rms = measure.phase_rms_deg(transistors[CHECK_BAND[2]], angles)
        log(f"corner: noise of the diagonal states {', '.join(map(str, DIAGONAL_STATES))} on the transistors")
        noise_check = [(state, figures["nf_db"][state], result.nf_db) for state, result in
                       zip(DIAGONAL_STATES, corner_tester.measure([table[state] for state in DIAGONAL_STATES], [19e9], noise=True))]
        with open(folder / "model_check.txt", "a") as handle:
            handle.write("# state  model_nf_db  transistor_nf_db\n")
            for state, predicted, measured_nf in noise_check:
                handle.write(f"{state:6d}  {predicted:8.3f}  {measured_nf:8.3f}\n")

        # Pick the worst sub-band table as the mode bench does
        record = model.die_record(model.read_branches(folder / "trim_branches.txt"))
        mode_figures = {"subband_worst_band": model.subband_summary(model.subband_scores(macro, record))["subband_worst_band"]}

        # Run the worst sub-band table and the deepest taper step on the transistors
        band = mode_figures["subband_worst_band"]
        centre = trim.subband_freq(band)
        edges = [centre - trim.SUBBAND_HALF_WIDTH, centre + trim.SUBBAND_HALF_WIDTH]
        checks = check_mode(corner_tester, macro, trim.mode_table(record, band=band)[0], edges, f"band{band}")
        checks += check_mode(corner_tester, macro, trim.mode_table(record, backoff_db=DEEP_TAPER_DB)[0],
                             [trim.TRIM_FREQ], f"taper{DEEP_TAPER_DB:g}dB")
        mode_figures["mode_model_phase_diff_deg"] = max(phase for _, _, phase, _ in checks)
        mode_figures["mode_model_gain_diff_db"] = max(gain for _, _, _, gain in checks)
        write_mode_checks(folder / "mode_checks.txt", checks,
                          f"Mode tables of corner {corner} on the model against the transistors, per state with common"
                          f" offsets removed, written by pohvim.model_bench")
    except (trim.TrimError, measure.MeasurementError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # Print the model's figures beside the agreement
    by_freq = dict(zip(figures["freqs"], zip(figures["phase_rms_deg"], figures["gain_rms_db"], figures["gain_mean_db"])))
    edge = {name: by_freq[min(by_freq, key=lambda freq: abs(freq - wanted))] for name, wanted in EDGES.items()}
    values = {"agreement_deg": abs(edge["19"][0] - transistor_rms),
              "model_phase_rms_19_deg": edge["19"][0],
              "transistor_phase_rms_19_deg": transistor_rms,
              "model_phase_rms_17p8_deg": edge["17p8"][0],
              "model_phase_rms_20p2_deg": edge["20p2"][0],
              "model_gain_rms_db": max(item[1] for item in edge.values()),
              "model_gain_mean_db": min(item[2] for item in edge.values()),
              "model_nf_max_db": max(figures["nf_db"]),
              "model_nf_worst_state": max(range(codes.STATES), key=lambda state: figures["nf_db"][state]),
              "nf_check_error_db": max(abs(predicted - measured_nf) for _, predicted, measured_nf in noise_check)}
    values.update(mode_figures)
    log(f"done in {time.monotonic() - start:.0f} s")
    measure.print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
