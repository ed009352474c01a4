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
        return {"command": " ".join(command), "seconds": None, "note": f"reused, made {made}", "exit": 0}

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
    return {"command": " ".join(command), "seconds": seconds, "note": f"exit {done.returncode}", "exit": done.returncode}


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


def summary(found, column):
    """Largest and RMS error over the four branches and the codes between the knots, at one column or the band."""
    stack = np.array([found[key] for key in KEYS])
    if column is not None:
        stack = stack[:, :, column:column + 1]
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
             "Low codes of the trim's interpolation, on the extracted match, filter and core of the sign-off trim",
             "bench. Each branch and sign is simulated alone at every code 0 to 24 over 17.8 to 20.2 GHz, the other",
             "branch at code 0. The nine trim codes are interpolated by the complex natural spline (spline) and by",
             "the logit of the branch's share (logit), and both are compared with the simulated vectors at the",
             "codes between the knots. Errors are |interpolated - simulated| in percent of the branch's |b(63)|,",
             "with b = v - A. The knots up to code 24 come from the every-code run itself. At the trim conditions",
             "the knots above code 24 come from the sign-off run's die record, and at slow_hot's own conditions",
             "(85 C, 2.375 V) from the every-code run, which also takes them there.", ""]

    # Runs and their times
    lines += ["Runs", ""]
    for corner, found in extractions.items():
        seconds = "failed" if found is None else ("-" if found["seconds"] is None else f"{found['seconds']:.0f} s")
        note = "" if found is None else f" ({found['note']})"
        lines.append(f"  extraction {corner:9s} {seconds:>8s}{note}: signoff sim {CONFIG} trim --corner {corner}"
                     f" --samples 0 --out build/low_codes/{corner}")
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
              f"{'condition':22s} {'method':7s} {'max 19 GHz':>10s} {'RMS 19 GHz':>10s} {'max band':>9s} {'RMS band':>9s}"]
    for (corner, kind), study in studies.items():
        for name in methods:
            largest, rms = study["summary"][name][0]
            band_largest, band_rms = study["summary"][name][1]
            lines.append(f"{label(corner, kind):22s} {name:7s} {100 * largest:10.3f} {100 * rms:10.3f}"
                         f" {100 * band_largest:9.3f} {100 * band_rms:9.3f}")
    lines.append("")

    # Tables
    lines += ["Tables at 19 GHz searched from the nine knots and scored on the simulated vectors. A code above 24",
              "that is not a trim code is scored on the complex spline, which both interpolations keep there.",
              "Miss is the RMS of |predicted - simulated| in % of the table's radius.", "",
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
    lines.append("")

    lines += ["Decision", "", *decision, ""]
    lines += ["Failures", ""] + ([f"  {failure}" for failure in failures] or ["  none"])
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")


def study(corner, kind, run, methods):
    data = condition_data(corner, kind, run)
    column = min(range(len(data["freqs"])), key=lambda index: abs(data["freqs"][index] - trim.TRIM_FREQ))
    found = {"agreement": data["agreement"], "column": column, "errors": {}, "summary": {}, "tables": {}, "worst": {}}
    for name, method in methods.items():
        found["errors"][name] = errors(data, method)
        found["summary"][name] = (summary(found["errors"][name], column), summary(found["errors"][name], None))

    # Score the tables where they are searched
    if kind == "trim":
        for name, method in methods.items():
            scores = {backoff: table_score(data, method, backoff) for backoff in trim.backoffs()}
            found["tables"][name] = {backoff: scores[backoff] for backoff in (0.0, TAPER_DB)}
            worst = max(scores, key=lambda backoff: scores[backoff]["phase"])
            found["worst"][name] = (scores[worst]["phase"], worst)
    found["data"] = data
    return found


def decide(studies, methods):
    """The logit is kept only if all four error figures are lower at both trim conditions."""
    lines, better = [], True
    for (corner, kind), found in studies.items():
        spline, logit = (found["summary"][name] for name in methods)
        wins = all(new < old for new, old in zip((*logit[0], *logit[1]), (*spline[0], *spline[1])))
        lines.append(f"  {label(corner, kind)}: the logit is {'lower' if wins else 'not lower'} in every error figure")
        if kind == "trim":
            better = better and wins
    if not any(kind == "trim" for _, kind in studies) or len([1 for _, kind in studies if kind == "trim"]) < len(CORNERS):
        better = False
        lines.append("  a trim condition has no result, so nothing is decided for the logit")

    # Say which interpolation the trim uses now
    sample = next(found["data"]["knots"][KEYS[0]][:, found["column"]] for found in studies.values())
    in_use = [name for name, method in methods.items() if np.allclose(trim.interpolate(sample), method(sample), rtol=0, atol=1e-15)]
    lines.append(f"  The logit holds better at both trim conditions: {'yes' if better else 'no'}."
                 f" trim.interpolate uses the {in_use[0] if in_use else 'neither'} interpolation.")
    return lines, better


def main():
    parser = argparse.ArgumentParser(description="Compare the trim's interpolation with every-code simulations at the low codes")
    parser.add_argument("--reuse", action="store_true", help="reuse the extraction and every-code runs already in build/low_codes")
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2))
    options = parser.parse_args()
    command = "tools/low_codes.py" + (" --reuse" if options.reuse else "")
    methods = {"spline": trim.complex_spline, "logit": trim.logit_interpolation}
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
    decision, better = decide(studies, methods) if studies else (["  no condition has a result"], False)
    write_record(command, extractions, runs, studies, failures, methods, decision)
    log(f"wrote {shown(RECORD)}, {len(failures)} failures")
    for line in decision:
        log(line.strip())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
