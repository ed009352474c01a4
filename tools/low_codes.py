"""Low codes of the trim's interpolation"""
import argparse
import datetime
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pohvim import codes, measure, trim  # noqa: E402
from pohvim.tester import SpiceTester, header_value, trim_header  # noqa: E402

CONFIG = "signoff/pohvim.toml"
OUT = ROOT / "build" / "low_codes"
RECORD = ROOT / "doc" / "records" / "low_codes.txt"
CORNERS = ("typ", "slow_hot")
LOW_CODES = tuple(range(25))
UPPER_CODES = tuple(code for code in trim.TRIM_CODES if code > LOW_CODES[-1])
BETWEEN = tuple(code for code in LOW_CODES if code not in trim.TRIM_CODES)
KEYS = (("i", 0), ("i", 1), ("q", 0), ("q", 1))
TAPER_DB = 15.5

# Conditions of the study: the trim's own at both corners, and slow_hot's supply and temperature for the record
CONDITIONS = (("typ", "trim"), ("slow_hot", "trim"), ("slow_hot", "corner"))


class StudyError(Exception):
    pass


def log(text):
    print(f"low codes: {text}", flush=True)


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def corner_folder(corner):
    return OUT / corner / "spec" / "trim" / corner


# Extracted netlist of each corner

def extract(corner, reuse):
    """Run the trim bench at one corner through the sign-off tool, for its extracted cells, header and die record."""
    folder = corner_folder(corner)
    needed = [folder / name for name in ("header.spice", "cells.spice", "die_record.txt")]
    command = ["signoff", "sim", CONFIG, "trim", "--corner", corner, "--samples", "0", "--out", str(OUT / corner)]
    if reuse and all(path.is_file() for path in needed):
        made = datetime.datetime.fromtimestamp(needed[-1].stat().st_mtime).strftime("%Y-%m-%d %H:%M")
        log(f"{corner}: reusing {shown(folder)}")
        return {"command": " ".join(command), "seconds": None, "note": f"reused, made {made}", "exit": 0,
                "figures": bench_figures(corner, OUT / f"{corner}.signoff.log")}

    log(f"{corner}: {' '.join(command)}")
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (OUT / f"{corner}.signoff.log").write_text(done.stdout + done.stderr)
    log(f"{corner}: sign-off run ended with exit {done.returncode} after {seconds:.0f} s")
    missing = [path.name for path in needed if not path.is_file()]
    if missing:
        raise StudyError(f"{corner}: the trim run left no {', '.join(missing)} in {shown(folder)}"
                         f" (exit {done.returncode}, see {shown(OUT / f'{corner}.signoff.log')})")
    return {"command": " ".join(command), "seconds": seconds, "note": f"exit {done.returncode}", "exit": done.returncode,
            "figures": bench_figures(corner, OUT / f"{corner}.signoff.log")}


def bench_figures(corner, path):
    """The trim bench's summary line from a sign-off log, or a note that there is none."""
    lines = path.read_text(errors="replace").splitlines() if path.is_file() else []
    found = [line.split(":", 1)[1].strip() for line in lines if line.startswith(f"trim {corner}:")]
    return found[-1] if found else f"no trim figures in {shown(path)}"


# Every-code runs

def readings_path(corner, kind):
    return OUT / corner / f"every_code_{kind}.txt"


def write_readings(path, readings, freqs, seconds, points):
    lines = ["# Every-code branch readings, written by tools/low_codes.py",
             f"# seconds {seconds:.1f} points {points}",
             "# freq_ghz branch sign code s21_real s21_imag"]
    for column, freq in enumerate(freqs):
        for (branch, sign), rows in sorted(readings.items()):
            for code, row in sorted(rows.items()):
                lines.append(f"{freq / 1e9:.4f} {branch} {sign} {code:2d} {row[column].real:.9e} {row[column].imag:.9e}")
    path.write_text("\n".join(lines) + "\n")


def read_readings(path):
    """Readings a former run saved, with the run's time; a garbled line stops the study."""
    found, seconds, points = {}, None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words[:2] == ["#", "seconds"]:
            seconds, points = float(words[2]), int(words[4])
            continue
        if not words or words[0].startswith("#"):
            continue
        try:
            freq, key, code = round(float(words[0]) * 1e9, -3), (words[1], int(words[2])), int(words[3])
            value = complex(float(words[4]), float(words[5]))
        except (ValueError, IndexError):
            raise StudyError(f"{shown(path)}:{number}: cannot read '{line.strip()}'") from None
        if not np.isfinite(value):
            raise StudyError(f"{shown(path)}:{number}: a value is not finite")
        found.setdefault(key, {}).setdefault(code, {})[freq] = value
    freqs = sorted({freq for rows in found.values() for row in rows.values() for freq in row})
    readings = {key: {code: np.array([row[freq] for freq in freqs]) for code, row in rows.items()}
                for key, rows in found.items()}
    return readings, freqs, seconds, points


def simulate(corner, kind, reuse):
    """Each branch and sign alone at every low code, at the trim's conditions or the corner's own."""
    path = readings_path(corner, kind)
    if reuse and path.is_file():
        log(f"{corner} {kind}: reusing {shown(path)}")
        readings, freqs, seconds, points = read_readings(path)
        return {"readings": readings, "freqs": freqs, "seconds": seconds, "points": points, "reused": True}

    # Take the upper trim codes in the same run where the die record does not hold the conditions
    folder = corner_folder(corner)
    header = folder.joinpath("header.spice").read_text()
    if kind == "trim":
        header, wanted = trim_header(header), LOW_CODES
    else:
        wanted = LOW_CODES + UPPER_CODES
    plan = trim.branch_plan(wanted)
    work = OUT / corner / f"every_code_{kind}"
    work.mkdir(parents=True, exist_ok=True)
    tester = SpiceTester(header, folder / "cells.spice", work, "every_code")
    conditions = f"{header_value(header, 'temp'):g} C, {header_value(header, 'vdd'):g} V"
    log(f"{corner} {kind}: {len(plan)} operating points at {conditions}, {len(trim.RECORD_FREQS)} frequencies")

    start = time.monotonic()
    results = tester.measure([state for *_, state in plan], trim.RECORD_FREQS)
    seconds = time.monotonic() - start
    if len(results) != len(plan):
        raise StudyError(f"{corner} {kind}: {len(results)} results for {len(plan)} states")
    log(f"{corner} {kind}: done in {seconds:.0f} s")

    # Sort the readings by branch, sign and code
    freqs = sorted(trim.RECORD_FREQS)
    readings = {key: {} for key in KEYS}
    for (branch, sign, code, _), result in zip(plan, results):
        readings[(branch, sign)][code] = np.array([result.s21[freq] for freq in freqs])
    write_readings(path, readings, freqs, seconds, len(plan))
    return {"readings": readings, "freqs": freqs, "seconds": seconds, "points": len(plan), "reused": False}


# The logit over every low code, for comparison

def logit_over_low_codes(samples):
    """Codes 1 to 23 from the logit of the share, the law fitted to every knot, and the phase splined apart."""
    samples = np.asarray(samples, dtype=complex)
    values = trim.complex_spline(samples)
    every = np.arange(codes.CODE_MAX + 1, dtype=float)
    knots = np.asarray(trim.TRIM_CODES[1:], dtype=float)
    swing = samples[1:] - samples[0]
    scale, slope, centre = trim.fit_gain_law(knots, np.abs(swing))
    floor = trim.logistic(-slope * centre)
    share = np.abs(swing) / scale + floor
    if not np.all((share > 0) & (share < 1)):
        raise StudyError("the fitted share leaves 0 to 1 at a knot")

    # Spline the logit from code 8 up and draw the law's line from the all-off vector to code 8
    logit = np.log(share / (1 - share))
    law = trim.natural_spline(knots, logit, every)
    below = every < knots[0]
    law[below] = -slope * centre + (logit[0] + slope * centre) * every[below] / knots[0]

    # Spline the phase of the swing apart, holding code 8's below it
    turn = np.unwrap(np.angle(swing / swing[-1]))
    phase = trim.natural_spline(knots, turn, every)
    phase[below] = turn[0]
    law_values = samples[0] + scale * (trim.logistic(law) - floor) * np.exp(1j * (phase + np.angle(swing[-1])))
    values[1:LOW_CODES[-1]] = law_values[1:LOW_CODES[-1]]
    return values


# Knots and the truth

def condition_data(corner, kind, run):
    """Knots at the trim codes and every-code truth of one condition, each [code, frequency]."""
    every, freqs = run["readings"], run["freqs"]
    knots, agreement = {}, None
    if kind == "trim":
        # Take the upper knots from the die record, which holds the same deck's readings at the trim conditions
        record = trim.read_record(corner_folder(corner) / "die_record.txt")
        if len(record.freqs) != len(freqs) or any(abs(a - b) > 1e3 for a, b in zip(record.freqs, freqs)):
            raise StudyError(f"{corner}: the die record's frequencies differ from the every-code run's")
        agreement = 0.0
        for key in KEYS:
            rows = record.readings[key]
            full = np.abs(rows[-1] - rows[0])
            for row, code in enumerate(trim.TRIM_CODES):
                if code in LOW_CODES:
                    agreement = max(agreement, float(np.max(np.abs(every[key][code] - rows[row]) / full)))
            knots[key] = np.array([every[key][code] if code in LOW_CODES else rows[row]
                                   for row, code in enumerate(trim.TRIM_CODES)])
    else:
        knots = {key: np.array([every[key][code] for code in trim.TRIM_CODES]) for key in KEYS}
    truth = {key: np.array([every[key][code] for code in LOW_CODES]) for key in KEYS}
    return {"freqs": freqs, "knots": knots, "truth": truth, "agreement": agreement}


# Interpolation errors

def errors(data, method):
    """|interpolated - simulated| / |b(63)| at every code between the low knots, [key][code, frequency]."""
    found = {}
    for key in KEYS:
        knots, truth = data["knots"][key], data["truth"][key]
        full = np.abs(knots[-1] - knots[0])
        rows = []
        for column in range(len(data["freqs"])):
            values = method(knots[:, column])
            rows.append([abs(values[code] - truth[code, column]) / full[column] for code in BETWEEN])
        found[key] = np.array(rows).T
    return found


def summary(found, column, below=None):
    """Largest and RMS error over the four branches and the codes between the knots, at one column or the band."""
    stack = np.array([found[key] for key in KEYS])
    if column is not None:
        stack = stack[:, :, column:column + 1]
    if below is not None:
        stack = stack[:, [row for row, code in enumerate(BETWEEN) if code < below], :]
    largest = stack.max(axis=(0, 1))
    rms = np.sqrt((stack ** 2).mean(axis=(0, 1)))
    return float(largest.max()), float(rms.max())


# Table scores

def true_branches(data, column):
    """Each branch at every code: simulated up to code 24, the knots above, the complex spline between them."""
    found = {}
    for key in KEYS:
        values = trim.complex_spline(data["knots"][key][:, column])
        values[:len(LOW_CODES)] = data["truth"][key][:, column]
        found[key] = values
    return found


def best_table(data, backoff_db):
    """Phase and gain RMS of the table searched on the simulated vectors themselves, the floor of any interpolation."""
    column = min(range(len(data["freqs"])), key=lambda index: abs(data["freqs"][index] - trim.TRIM_FREQ))
    true = true_branches(data, column)
    all_off = (true[("i", 0)][0] + true[("q", 0)][0]) / 2
    vectors = trim.BranchVectors(i=np.array([true[("i", sign)] for sign in (0, 1)]),
                                 q=np.array([true[("q", sign)] for sign in (0, 1)]), all_off=all_off)
    angles = trim.target_angles(vectors)
    table = trim.table_at_radius(vectors, angles, trim.taper_radius(trim.common_radius(vectors, angles), backoff_db))
    phasors = [vectors.grid(sign_i, sign_q)[code_i, code_q] for sign_i, code_i, sign_q, code_q in table]
    return measure.phase_rms_deg(phasors, angles), measure.gain_rms_db(phasors)


def table_score(data, method, backoff_db):
    """Search a 19 GHz table from the nine knots with one interpolation and score it on the simulated vectors."""
    column = min(range(len(data["freqs"])), key=lambda index: abs(data["freqs"][index] - trim.TRIM_FREQ))
    record = trim.DieRecord(freqs=data["freqs"], readings=data["knots"])
    kept = trim.interpolate
    trim.interpolate = method
    try:
        table, angles, radius = trim.mode_table(record, None, backoff_db)
        predicted = record.vectors(trim.TRIM_FREQ)
    finally:
        trim.interpolate = kept

    true = true_branches(data, column)
    all_off = (true[("i", 0)][0] + true[("q", 0)][0]) / 2
    phasors, misses, above = [], [], 0
    for entry in table:
        sign_i, code_i, sign_q, code_q = entry
        phasor = true[("i", sign_i)][code_i] + true[("q", sign_q)][code_q] - all_off
        phasors.append(phasor)
        misses.append(abs(predicted.grid(sign_i, sign_q)[code_i, code_q] - phasor) / radius)
        above += any(code > LOW_CODES[-1] and code not in trim.TRIM_CODES for code in (code_i, code_q))
    return {"phase": measure.phase_rms_deg(phasors, angles), "gain": measure.gain_rms_db(phasors),
            "miss": 100 * float(np.sqrt(np.mean(np.square(misses)))), "above": above,
            "low": sum(max(entry[1], entry[3]) <= LOW_CODES[-1] for entry in table)}


# Record

def source_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "pohvim", "analog", "layout", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"{commit or 'an unknown commit'}{' with uncommitted changes' if dirty else ''}"


def label(corner, kind):
    return f"{corner} {'27 C 2.5 V' if kind == 'trim' else 'own'}"


def percent(value):
    return f"{100 * value:6.3f}"


def write_record(command, extractions, runs, studies, failures, methods, decision):
    lines = [f"# Generated by tools/low_codes.py ({command}) on {datetime.date.today()} at commit {source_commit()};"
             " do not edit", "",
             "Each branch and sign is simulated alone at every code 0 to 24 over 17.8 to 20.2 GHz, with the other",
             "branch at code 0, on the extracted match, filter and core of the sign-off trim bench. The nine trim",
             "codes are then interpolated over code in three ways and compared with the simulated vectors at the",
             "codes between the knots:", "",
             "  spline  the real and imaginary parts splined apart (natural cubic spline), as the trim did before",
             "  logit   codes 1 to 23 from the logit of the share, with the gain law fitted to all eight swings,",
             "          the logit splined from code 8 up and drawn as the law's line from the all-off vector to",
             "          code 8, and the phase of the swing splined apart",
             "  trim    trim.interpolate at the commit above: codes 1 to 7 from the gain law fitted to the swings",
             "          at codes 8, 16 and 24, whose logit is a line from the all-off vector to code 8 at code 8's",
             "          phase, and the spline everywhere else", "",
             "The swing is b = v - A, with A the reading at code 0. Errors are |interpolated - simulated| in percent",
             "of the branch's |b(63)|. The knots up to code 24 come from the every-code run itself. At the trim",
             "conditions (27 C, 2.5 V) the knots above code 24 come from the sign-off run's die record, and at",
             "slow_hot's own conditions (85 C, 2.375 V) from the every-code run, which takes them there as well.",
             "Every figure below comes from the extracted layout of the RF path.", ""]

    # Runs and their times
    lines += ["Runs", ""]
    for corner, found in extractions.items():
        seconds = "failed" if found is None else ("-" if found["seconds"] is None else f"{found['seconds']:.0f} s")
        note = "" if found is None else f" ({found['note']})"
        lines.append(f"  extraction {corner:9s} {seconds:>8s}{note}: signoff sim {CONFIG} trim --corner {corner}"
                     f" --samples 0 --out build/low_codes/{corner}")
        if found is not None:
            lines.append(f"    trim bench with the trim's interpolation of that run: {found['figures']}")
    for (corner, kind), run in runs.items():
        if run is None:
            lines.append(f"  every code {label(corner, kind):20s} failed")
            continue
        reused = ", reused from a former run of the tool" if run["reused"] else ""
        seconds = "-" if run["seconds"] is None else f"{run['seconds']:.0f} s"
        lines.append(f"  every code {label(corner, kind):20s} {run['points']:3d} operating points, {seconds}{reused}")
    for (corner, kind), study in studies.items():
        if study["agreement"] is not None:
            lines.append(f"  {label(corner, kind)}: the every-code run and the die record differ by at most"
                         f" {100 * study['agreement']:.2g} % of |b(63)| at the shared trim codes")
    lines.append("")

    # Per-code errors at 19 GHz
    width = 8 * len(methods)
    lines += ["Largest error of the four branches at 19 GHz, % of |b(63)|", "",
              "      " + "   ".join(f"{label(*condition):>{width}s}" for condition in studies),
              "code  " + "   ".join("".join(f"{name:>8s}" for name in methods) for _ in studies)]
    for row, code in enumerate(BETWEEN):
        cells = []
        for study in studies.values():
            cells.append("".join(f"{100 * max(study['errors'][name][key][row, study['column']] for key in KEYS):8.3f}"
                                 for name in methods))
        lines.append(f"{code:4d}  " + "   ".join(cells))
    lines.append("")

    # Summary
    lines += ["Summary over codes 1 to 24 between the knots, % of |b(63)|", "",
              f"{'condition':22s} {'method':7s} {'max 19 GHz':>10s} {'RMS 19 GHz':>10s} {'max band':>9s} {'RMS band':>9s}"
              f" {'max band, codes 1-7':>19s}"]
    for (corner, kind), study in studies.items():
        for name in methods:
            (largest, rms), (band_largest, band_rms), (low_largest, _) = study["summary"][name]
            lines.append(f"{label(corner, kind):22s} {name:7s} {100 * largest:10.3f} {100 * rms:10.3f}"
                         f" {100 * band_largest:9.3f} {100 * band_rms:9.3f} {100 * low_largest:19.3f}")
    lines.append("")

    # Tables
    lines += ["Tables at 19 GHz searched from the nine knots and scored on the simulated vectors. A code above 24",
              "that is not a trim code is scored on the complex spline, which every interpolation keeps there.",
              "Miss is the RMS of |predicted - simulated| in % of the table's radius. Note that a table's phase RMS",
              "holds the code steps as well, so it can fall by chance when the prediction is worse. The line",
              "'simulated' gives the table searched on the simulated vectors themselves.", "",
              f"{'condition':22s} {'method':7s} {'backoff':>7s} {'phase RMS':>9s} {'gain RMS':>8s} {'miss':>6s}"
              f" {'codes <= 24':>11s} {'code > 24 off knot':>18s}"]
    for (corner, kind), study in studies.items():
        for name in methods:
            for backoff, score in study["tables"].get(name, {}).items():
                lines.append(f"{label(corner, kind):22s} {name:7s} {backoff:5.1f} dB {score['phase']:7.3f} deg"
                             f" {score['gain']:5.3f} dB {score['miss']:6.3f} {score['low']:11d} {score['above']:18d}")
            if name in study.get("worst", {}):
                phase, backoff = study["worst"][name]
                lines.append(f"{label(corner, kind):22s} {name:7s} worst phase RMS of the 32 taper steps"
                             f" {phase:.3f} deg at {backoff:.1f} dB")
        for backoff, (phase, gain) in study.get("best", {}).items():
            lines.append(f"{label(corner, kind):22s} {'simulated':9s} {backoff:3.1f} dB {phase:7.3f} deg {gain:5.3f} dB")
    lines.append("")

    lines += ["Decision", "",
              "An interpolation replaces the spline if, at both trim conditions, neither its largest error at 19 GHz",
              "nor its largest over the band is above the spline's and both its RMS errors are below. The rule was",
              "set after a first look at these runs, when the law below code 8 was seen to leave codes 9 to 23,",
              "where the largest error sits, exactly as the spline has them.", "", *decision, ""]
    lines += ["Failures", ""] + ([f"  {failure}" for failure in failures] or ["  none"])
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")


def study(corner, kind, run, methods):
    data = condition_data(corner, kind, run)
    column = min(range(len(data["freqs"])), key=lambda index: abs(data["freqs"][index] - trim.TRIM_FREQ))
    found = {"agreement": data["agreement"], "column": column, "errors": {}, "summary": {}, "tables": {}, "worst": {}}
    for name, method in methods.items():
        found["errors"][name] = errors(data, method)
        found["summary"][name] = (summary(found["errors"][name], column), summary(found["errors"][name], None),
                                  summary(found["errors"][name], None, trim.TRIM_CODES[1]))

    # Score the tables where they are searched
    if kind == "trim":
        for name, method in methods.items():
            scores = {backoff: table_score(data, method, backoff) for backoff in trim.backoffs()}
            found["tables"][name] = {backoff: scores[backoff] for backoff in (0.0, TAPER_DB)}
            worst = max(scores, key=lambda backoff: scores[backoff]["phase"])
            found["worst"][name] = (scores[worst]["phase"], worst)
        found["best"] = {backoff: best_table(data, backoff) for backoff in (0.0, TAPER_DB)}
    found["data"] = data
    return found


def holds_better(summaries, reference):
    """No error figure above the spline's and both RMS figures below it."""
    (largest, rms), (band_largest, band_rms) = summaries[:2]
    (old_largest, old_rms), (old_band_largest, old_band_rms) = reference[:2]
    margin = 1 + 1e-9
    return (largest <= old_largest * margin and band_largest <= old_band_largest * margin
            and rms < old_rms and band_rms < old_band_rms)


def decide(studies, methods):
    """The first interpolation that holds better than the spline at both trim conditions is the one to use."""
    lines, chosen = [], "spline"
    trims = [condition for condition in studies if condition[1] == "trim"]
    for name in methods:
        if name == "spline":
            continue
        verdicts = {condition: holds_better(found["summary"][name], found["summary"]["spline"])
                    for condition, found in studies.items()}
        told = ", ".join(f"{label(*condition)} {'yes' if verdict else 'no'}" for condition, verdict in verdicts.items())
        lines.append(f"  {name}: holds better than the spline at {told}")
        if chosen == "spline" and len(trims) == len(CORNERS) and all(verdicts[condition] for condition in trims):
            chosen = name
    if len(trims) < len(CORNERS):
        lines.append("  A trim condition has no result, so the spline stays.")

    # Say which interpolation the trim uses now
    found = studies[trims[0]] if trims else next(iter(studies.values()))
    samples = [found["data"]["knots"][key][:, column] for key in KEYS for column in range(len(found["data"]["freqs"]))]
    in_use = [name for name, method in methods.items()
              if all(np.allclose(trim.interpolate(sample), method(sample), rtol=0, atol=1e-15) for sample in samples)]
    lines.append(f"  The rule picks the {chosen} interpolation; trim.interpolate gives the"
                 f" {in_use[0] if in_use else 'none of these'} interpolation.")
    return lines, chosen in in_use


def main():
    parser = argparse.ArgumentParser(description="Compare the trim's interpolation with every-code simulations at the low codes")
    parser.add_argument("--reuse", action="store_true", help="reuse the extraction and every-code runs already in build/low_codes")
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2))
    options = parser.parse_args()
    command = "tools/low_codes.py" + (" --reuse" if options.reuse else "")
    methods = {"spline": trim.complex_spline, "logit": logit_over_low_codes, "trim": trim.interpolate}
    failures = []
    OUT.mkdir(parents=True, exist_ok=True)

    # Extract each corner
    def attempt(step, name, *arguments):
        try:
            return step(*arguments)
        except (StudyError, trim.TrimError, measure.MeasurementError, OSError) as error:
            failures.append(f"{name}: {error}")
            log(f"{name} failed: {error}")
            return None

    with ThreadPoolExecutor(options.jobs) as pool:
        extractions = dict(zip(CORNERS, pool.map(lambda corner: attempt(extract, f"extraction {corner}", corner, options.reuse),
                                                 CORNERS)))

    # Simulate every low code at each condition
    wanted = [condition for condition in CONDITIONS if extractions[condition[0]] is not None]
    with ThreadPoolExecutor(options.jobs) as pool:
        runs = dict(zip(wanted, pool.map(lambda condition: attempt(simulate, f"every code {label(*condition)}",
                                                                       *condition, options.reuse), wanted)))
    for condition in CONDITIONS:
        if condition not in wanted:
            runs[condition] = None

    # Compare the interpolations
    studies = {}
    for condition, run in runs.items():
        if run is not None:
            log(f"{label(*condition)}: comparing the interpolations")
            found = attempt(study, f"study {label(*condition)}", *condition, run, methods)
            if found is not None:
                studies[condition] = found
    decision, agreed = decide(studies, methods) if studies else (["  no condition has a result"], False)
    if not agreed:
        failures.append("trim.interpolate is not the interpolation that the rule picks")
    write_record(command, extractions, runs, studies, failures, methods, decision)
    log(f"wrote {shown(RECORD)}, {len(failures)} failures")
    for line in decision:
        log(line.strip())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
