"""Mismatch samples of the trim bench at the temperature ends"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pohvim.toml"
OUTPUT = ROOT / "doc" / "records" / "mismatch_ends.txt"
CORNERS = ("slow_hot", "fast_cold")
SAMPLES = 4
SEED = 7
FIGURES = ("phase_rms_19_deg", "phase_rms_17p8_deg", "phase_rms_20p2_deg", "gain_rms_db", "gain_mean_db",
           "s11_max_db", "nf_max_db", "nf_worst_state")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_run(folder):
    """The trim bench's figures from one run's log, or None where the run printed none."""
    # Read the command bench's own log, which signoff names command.log
    log = folder / "command.log"
    if not log.is_file():
        return None
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match[1] in FIGURES:
            values[match[1]] = match[2]
    return values if all(name in values for name in FIGURES) else None


def run_corner(corner, jobs):
    out = ROOT / "build" / "mismatch_ends" / corner
    command = ["signoff", "sim", CONFIG, "trim", "--corner", corner, "--samples", str(SAMPLES), "--seed", str(SEED),
               "-j", str(jobs), "--out", str(out)]
    print(f"mismatch ends: {' '.join(command)}", flush=True)
    start = time.monotonic()
    # Ask the samples for every figure, the NF and ideal-code table too
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=os.environ | {"POHVIM_SAMPLE_FIGURES": "all"})
    minutes = (time.monotonic() - start) / 60
    runs = sorted(path for path in (out / "spec" / "trim").glob("*") if path.is_dir())
    table = out / "spec" / "table.md"
    rows = [line for line in table.read_text().splitlines() if line.startswith("|")] if table.is_file() else []
    return {"command": " ".join(command), "exit": done.returncode, "minutes": minutes, "rows": rows,
            "runs": [(path.name, read_run(path)) for path in runs], "tail": (done.stdout + done.stderr).strip().splitlines()[-3:]}


def source_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "analog", "benches", "layout", "pohvim"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"{commit or 'an unknown commit'}{' with uncommitted changes' if dirty else ''}"


def write_record(results):
    lines = [f"# Trim bench with mismatch samples at the temperature ends, written by tools/mismatch_ends.py",
             f"# sources of commit {source_commit()}; {SAMPLES} samples a corner, seed {SEED}; the table is trimmed at the",
             "# corner's process at 27 C and 2.5 V on each sample's own devices, then held and verified at the corner",
             "# run  " + "  ".join(FIGURES)]
    failed = 0
    for corner, result in results.items():
        lines += ["", f"# {corner}: {result['command']}", f"# exit {result['exit']}, {result['minutes']:.1f} min"]
        for name, values in result["runs"]:
            if values is None:
                failed += 1
                lines.append(f"{name}  no figures: the run failed, see its command.log")
            else:
                lines.append(f"{name}  " + "  ".join(values[figure] for figure in FIGURES))
        if not result["runs"]:
            failed += 1
            lines.append("no run folders: " + " / ".join(result["tail"]))
        lines += [f"# {row}" for row in result["rows"]]
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text("\n".join(lines) + "\n")
    return failed


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    results = {corner: run_corner(corner, jobs) for corner in CORNERS}
    failed = write_record(results)
    print(f"mismatch ends: wrote {OUTPUT.relative_to(ROOT)}, {failed} runs without figures", flush=True)
    return 1 if failed or any(result["exit"] for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
