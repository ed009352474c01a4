"""Crossing runs of the specification's ranges"""
import argparse
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "crossings.rst"

# Each bench's configuration
BENCHES = {"dc": "crossings/pohvim.toml",
           "kick": "crossings/pohvim.toml",
           "trim": "crossings/pohvim.toml",
           "qaf": "crossings/pvs_qaf.toml",
           "core": "crossings/pvs_core.toml",
           "match": "crossings/pvs_match.toml"}

# Corner, --at settings, and what the crossing stands for
CROSSINGS = (
    ("slow_cold", "vdd=2.625", "slow process, -40 C, 2.625 V"),
    ("fast_hot", "vdd=2.375", "fast process, 85 C, 2.375 V"),
    ("ss_mos_fast_passives", "temp=-40", "ss MOS with bcs passives and HBTs, -40 C, 2.5 V"),
    ("ss_mos_fast_passives", "temp=85", "ss MOS with bcs passives and HBTs, 85 C, 2.5 V"),
    ("ff_mos_slow_passives", "temp=-40", "ff MOS with wcs passives and HBTs, -40 C, 2.5 V"),
    ("ff_mos_slow_passives", "temp=85", "ff MOS with wcs passives and HBTs, 85 C, 2.5 V"),
    ("sf", "", "sf MOS, typical passives and HBTs, 27 C, 2.5 V"),
    ("fs", "", "fs MOS, typical passives and HBTs, 27 C, 2.5 V"),
)


def table_rows(folder):
    """Rows of the table that signoff sim left in a run's output folder."""
    table = folder / "spec" / "table.md"
    if not table.exists():
        return None
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]


def run_crossing(bench, index):
    """Run one bench at one crossing, in an output folder of its own."""
    corner, at, what = CROSSINGS[index]
    out = ROOT / "build" / "crossings" / bench / str(index)
    command = ["signoff", "sim", BENCHES[bench], bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    if at:
        command += ["--at", at]
    print(f"crossings: {bench} at {what}", flush=True)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    figures = [line.strip() for line in done.stdout.splitlines() if line.startswith(f"{bench} ")]
    rows = table_rows(out)
    failed = done.returncode != 0 or not figures or rows is None
    if failed:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        figures = figures or [f"run failed (exit {done.returncode}): " + " / ".join(tail)]
    return what, figures, rows or [], seconds, failed


def source_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "analog", "benches", "layout", "pohvim"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"{commit or 'an unknown commit'}{' with uncommitted changes' if dirty else ''}"


def kept_sections(benches):
    """Sections of the present report for the benches that are not run again."""
    if not OUTPUT.exists():
        return {}
    sections = {}
    for block in OUTPUT.read_text().split("\nBench ")[1:]:
        name = block.split("\n", 1)[0].strip()
        if name not in benches:
            sections[name] = "Bench " + block.rstrip() + "\n"
    return sections


def write_report(results, kept):
    lines = ["Crossings", "=========", "",
             "This file is written by ``make crossings`` (``tools/crossings.py``). Each bench ran once",
             "with ``signoff sim crossings/CONFIG.toml BENCH --corner C --at ...`` at the crossings of",
             "the specification's ranges outside the five corners. The figures are from the netlists",
             "that the configuration under signoff/ simulates (the match, filter and core extracted,",
             "every other block schematic), and",
             "the status of each row is signoff's own.", ""]
    commit = source_commit()
    fresh = dict(results)
    for bench in BENCHES:
        if bench in kept:
            lines += [kept[bench]]
            continue
        if bench not in fresh:
            continue
        runs = fresh[bench]
        title = f"Bench {bench}"
        lines += [title, "-" * len(title), "", f"Run on the sources of commit {commit}.", ""]
        for what, figures, rows, seconds, failed in runs:
            lines += [f"{what} ({seconds / 60:.1f} min{', the run failed' if failed else ''})", ""]
            lines += [f"    {figure}" for figure in figures] + [""]
            for row, limit, worst, unit, where, *_, status in rows:
                lines.append(f"- {row}: {worst} {unit} against {limit}, {status}")
            lines.append("")
    OUTPUT.write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description="Run the benches at the crossings of the specification's ranges")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="signoff sim runs at once")
    parser.add_argument("benches", nargs="*", help=f"benches to run, of {', '.join(BENCHES)}; all without any")
    options = parser.parse_args()
    benches = options.benches or list(BENCHES)
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        print(f"crossings: no bench {', '.join(unknown)}; choose from {', '.join(BENCHES)}")
        return 1
    kept = kept_sections(benches)
    # Run every bench at every crossing, each run in a folder of its own
    pairs = [(bench, index) for bench in benches for index in range(len(CROSSINGS))]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        runs = list(pool.map(lambda pair: run_crossing(*pair), pairs))
    results = [(bench, [run for (owner, _), run in zip(pairs, runs) if owner == bench]) for bench in benches]
    write_report(results, kept)
    failed = sum(failed for _, runs in results for *_, failed in runs)
    print(f"crossings: wrote {OUTPUT.relative_to(ROOT)}, {failed} runs failed", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
