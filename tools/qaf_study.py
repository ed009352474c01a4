"""Filter study: today's filter against the first-order variant"""
import argparse
import datetime
import hashlib
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
VARIANTS = {"today": None, "first_order": "tools/qaf_first_order.patch"}
RECORD = ROOT / "doc" / "records" / "qaf_study.txt"
DESIGN = ("analog", "layout", "benches", "pohvim", "signoff", "tables", "Makefile")

# The first-order filter is kept only under these bounds at every corner
PHASE_EDGE_MAX_DEG = 3.0
GAIN_RMS_MAX_DB = 0.5
NF_MAX_DB = 12.2

TRIM_FIGURES = ("phase_rms_17p8_deg", "phase_rms_19_deg", "phase_rms_20p2_deg", "gain_rms_db", "nf_max_db",
                "gain_mean_db", "s11_max_db")
QAF_FIGURES = ("static_e", "band_change_e", "iq_drift")


class StudyError(Exception):
    pass


def log(text):
    print(f"qaf study: {text}", flush=True)


def read_figures(path, names):
    """The 'name = value' lines of one bench log, every name present and a number."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(" = ")
        if len(words) == 2 and words[0].strip() in names:
            try:
                value = float(words[1])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise StudyError(f"garbled line '{line.strip()}' in {path}")
            found[words[0].strip()] = value
    missing = [name for name in names if name not in found]
    if missing:
        told = [line.strip() for line in path.read_text().splitlines() if "failed:" in line]
        where = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        raise StudyError(told[-1] if told else f"{where} lacks {', '.join(missing)}")
    return found


def bench_logs(out, bench):
    """Every command log a signoff sim run left for one bench, one a crossing."""
    out = Path(out)
    logs = sorted(Path(out, "spec", bench).glob("*/command.log"))
    if not logs:
        raise StudyError(f"no {bench} log under {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")
    return logs


def trim_figures(out):
    logs = bench_logs(out, "trim")
    if len(logs) != 1:
        raise StudyError(f"expected one trim log under {out}, found {len(logs)}")
    return read_figures(logs[0], TRIM_FIGURES)


def qaf_figures(out):
    """The qaf bench's figures, the worst of its crossings."""
    readings = [read_figures(path, QAF_FIGURES) for path in bench_logs(out, "qaf")]
    return {name: max(reading[name] for reading in readings) for name in QAF_FIGURES}


def phase_edge(figures):
    return max(figures["phase_rms_17p8_deg"], figures["phase_rms_20p2_deg"])


def verdict(results):
    """Whether the first-order filter is kept, and why, from results[variant][corner]."""
    reasons = []
    for corner in CORNERS:
        figures = results.get("first_order", {}).get(corner)
        if not isinstance(figures, dict) or "trim" not in figures:
            reasons.append(f"{corner}: no trim result")
            continue
        trim = figures["trim"]
        if phase_edge(trim) > PHASE_EDGE_MAX_DEG:
            reasons.append(f"{corner}: band-edge phase {phase_edge(trim):.2f} deg")
        if trim["gain_rms_db"] > GAIN_RMS_MAX_DB:
            reasons.append(f"{corner}: gain RMS {trim['gain_rms_db']:.2f} dB")
        if trim["nf_max_db"] > NF_MAX_DB:
            reasons.append(f"{corner}: NF {trim['nf_max_db']:.2f} dB")
    return not reasons, reasons


def prepare(variant, work, commit):
    """A copy of the tree at the commit with the variant's patch, and its layouts built."""
    tree = work / variant / "tree"
    patch = VARIANTS[variant]
    # Reuse a copy of the same design and patch, since other runs may still be reading it
    design = subprocess.run(["git", "rev-parse", *(f"{commit}:{folder}" for folder in DESIGN)], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    stamp = " ".join(design) + (" " + hashlib.sha1((ROOT / patch).read_bytes()).hexdigest() if patch else "")
    if (tree / "build" / "study.stamp").is_file() and (tree / "build" / "study.stamp").read_text() == stamp:
        log(f"{variant}: reusing the copy at {commit}")
        return tree
    if tree.exists():
        shutil.rmtree(tree)
    tree.mkdir(parents=True)
    log(f"{variant}: copying the tree at {commit}")
    archive = subprocess.run(["git", "archive", commit], cwd=ROOT, capture_output=True, check=True).stdout
    subprocess.run(["tar", "-x", "-C", str(tree)], input=archive, check=True)

    if patch:
        log(f"{variant}: applying {patch}")
        # Apply with patch, since git apply inside the project's own build folder skips every file silently
        touched = [line[6:].strip() for line in (ROOT / patch).read_text().splitlines() if line.startswith("+++ b/")]
        before = {name: (tree / name).read_bytes() for name in touched}
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / patch)], cwd=tree,
                                capture_output=True, text=True)
        if result.returncode:
            raise StudyError(f"{patch} does not apply: {result.stdout.strip()} {result.stderr.strip()}")
        unchanged = [name for name in touched if (tree / name).read_bytes() == before[name]]
        if not touched or unchanged:
            raise StudyError(f"{patch} left {', '.join(unchanged) or 'every file'} unchanged")

    # Share the project's environment, so that the copy installs nothing
    (tree / "build").mkdir()
    os.symlink(ROOT / "build" / "venv", tree / "build" / "venv")
    shutil.copytree(ROOT / "build" / "spice", tree / "build" / "spice")
    (tree / "build" / "python.stamp").touch()

    log(f"{variant}: drawing the layouts")
    result = subprocess.run(["make", "layout"], cwd=tree, capture_output=True, text=True)
    (work / variant / "layout.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise StudyError(f"{variant}: make layout failed, see {work / variant / 'layout.log'}")
    (tree / "build" / "study.stamp").write_text(stamp)
    return tree


def simulate(tree, out, config, bench, corner, extra):
    """One bench at one corner on one core, in the copy."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out), *extra]
    log(f"{tree.parent.name}: {bench} at {corner} started")
    with open(f"{out}.log", "w") as stream:
        code = subprocess.run(command, cwd=tree, stdout=stream, stderr=subprocess.STDOUT).returncode
    log(f"{tree.parent.name}: {bench} at {corner} ended with exit {code}")
    return code


def run_variant(variant, tree, work, corners, pool):
    """Start the trim and qaf benches of one variant at every corner."""
    jobs = {}
    for corner in corners:
        for bench, config, extra in (("trim", "signoff/pohvim.toml", ["--samples", "0"]),
                                     ("qaf", "signoff/pvs_qaf.toml", [])):
            out = work / variant / f"{bench}_{corner}"
            jobs[(corner, bench)] = pool.submit(simulate, tree, out, config, bench, corner, extra)
    return jobs


def collect(work, variant, corners):
    """Every corner's figures of one variant, or the reason it has none."""
    found = {}
    for corner in corners:
        entry = {}
        for bench, reader in (("trim", trim_figures), ("qaf", qaf_figures)):
            try:
                entry[bench] = reader(work / variant / f"{bench}_{corner}")
            except StudyError as error:
                entry.setdefault("errors", []).append(f"{bench}: {error}")
        found[corner] = entry
    return found


def cell(entry, bench, name, places=2):
    return f"{entry[bench][name]:.{places}f}" if bench in entry else "failed"


def write_record(path, results, commit, corners, command):
    kept, reasons = verdict(results)
    stamp = datetime.date.today().isoformat()
    lines = [f"# Generated by tools/qaf_study.py ({command}) on {stamp} at commit {commit}; do not edit",
             "",
             "Filter study: today's series-resonant filter against the first-order variant of",
             "tools/qaf_first_order.patch, each on the extracted match, filter and core with the wiring",
             "estimates of pvs_top. Trim figures use the 19 GHz table; e is read at the pair bases in the",
             "state sign 0, code 63 on both branches, as the worst over the qaf bench's crossings.",
             "",
             f"{'variant':<12} {'corner':<10} {'e_static':>8} {'e_band':>7} {'ph17.8':>7} {'ph19':>6} {'ph20.2':>7} "
             f"{'g_rms':>6} {'NF':>6} {'g_mean':>7} {'S11':>7}"]
    for variant in VARIANTS:
        for corner in corners:
            entry = results.get(variant, {}).get(corner, {})
            lines.append(f"{variant:<12} {corner:<10} {cell(entry, 'qaf', 'static_e', 3):>8} "
                         f"{cell(entry, 'qaf', 'band_change_e', 3):>7} {cell(entry, 'trim', 'phase_rms_17p8_deg'):>7} "
                         f"{cell(entry, 'trim', 'phase_rms_19_deg'):>6} {cell(entry, 'trim', 'phase_rms_20p2_deg'):>7} "
                         f"{cell(entry, 'trim', 'gain_rms_db'):>6} {cell(entry, 'trim', 'nf_max_db'):>6} "
                         f"{cell(entry, 'trim', 'gain_mean_db'):>7} {cell(entry, 'trim', 's11_max_db'):>7}")
    lines += ["", "Units: phase RMS in deg, gain RMS, NF, mean gain and S11 in dB.", ""]
    failures = [f"{variant} {corner}: {error}" for variant in VARIANTS for corner in corners
                for error in results.get(variant, {}).get(corner, {}).get("errors", [])]
    if failures:
        lines += ["Failed runs:"] + [f"  {text}" for text in failures] + [""]
    rule = (f"Rule: the first-order filter is kept if the band-edge phase is at most {PHASE_EDGE_MAX_DEG} deg, the gain "
            f"RMS at most {GAIN_RMS_MAX_DB} dB and the NF at most {NF_MAX_DB} dB at every corner.")
    lines.append(rule)
    if kept:
        lines.append("Verdict: the first-order filter is kept.")
    else:
        lines.append("Verdict: today's filter stays. The first-order filter misses at " + "; ".join(reasons) + ".")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return kept


def main():
    parser = argparse.ArgumentParser(description="Run today's filter and the first-order variant at the corners and "
                                                 "write the study's record.")
    parser.add_argument("--work", default=str(ROOT / "build" / "qaf_study"), help="folder for the copies and runs")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("-j", "--jobs", type=int, default=4, help="benches at once, one core each")
    parser.add_argument("--record-only", action="store_true", help="read the runs already in --work")
    parser.add_argument("--record", default=str(RECORD))
    options = parser.parse_args()

    work = Path(options.work).resolve()
    corners = [corner for corner in options.corners.split(",") if corner]
    variants = [variant for variant in options.variants.split(",") if variant]
    unknown = [name for name in corners if name not in CORNERS] + [name for name in variants if name not in VARIANTS]
    if unknown:
        parser.error(f"unknown corner or variant: {', '.join(unknown)}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()

    # Build each variant and run its benches
    if not options.record_only:
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            jobs = {}
            for variant in variants:
                try:
                    tree = prepare(variant, work, commit)
                except (StudyError, subprocess.CalledProcessError) as error:
                    log(f"{variant}: {error}")
                    continue
                jobs[variant] = run_variant(variant, tree, work, corners, pool)
            for variant_jobs in jobs.values():
                for future in variant_jobs.values():
                    future.result()

    # Read every run and write the record
    results = {variant: collect(work, variant, corners) for variant in VARIANTS}
    command = " ".join(["tools/qaf_study.py", *sys.argv[1:]])
    kept = write_record(options.record, results, commit, corners, command)
    outcome = "the first-order filter is kept" if kept else "today's filter stays"
    log(f"wrote {options.record}: {outcome}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
