"""Mode tables on transistors"""
import argparse
import datetime
import math
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from pohvim import measure, trim
from pohvim.tester import SpiceTester

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pohvim.toml"
CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
WORK = ROOT / "build" / "modes"
RECORD = ROOT / "doc" / "records" / "modes.txt"
DESIGN = ("analog", "layout", "benches", "pohvim", "signoff", "tables")
TRIM_FILES = ("die_record.txt", "table.hex", "trim_states.txt", "header.spice", "cells.spice")
BANDS = (1, 2, 3, 4)
STEPS_DB = (0.0, 6.0, 9.0, 12.0, 15.5)

# Rows of the modes
PHASE_RMS_MAX_DEG = 1.5
GAIN_RMS_MAX_DB = 0.5
STEP_ERROR_MAX_DB = 0.5
LIMITED_STEP_MAX_DB = 9.0


def log(text):
    print(f"modes: {text}", flush=True)


@dataclass
class Hold:
    """One mode table held at one corner, and what the tester gave back or why it gave nothing."""
    corner: str
    band: int | None
    backoff_db: float
    table: list = field(default_factory=list)
    angles: list = field(default_factory=list)
    radius: float = 0.0
    results: list | None = None
    error: str | None = None
    seconds: float = 0.0

    @property
    def name(self):
        if self.band is not None:
            return f"band{self.band}"
        return "taper" + f"{self.backoff_db:g}".replace(".", "p")

    @property
    def label(self):
        return f"sub-band {self.band}" if self.band is not None else f"taper {self.backoff_db:g} dB"

    @property
    def freqs(self):
        if self.band is None:
            return [trim.TRIM_FREQ]
        centre = trim.subband_freq(self.band)
        return [centre - trim.SUBBAND_HALF_WIDTH, centre, centre + trim.SUBBAND_HALF_WIDTH]


@dataclass
class Corner:
    name: str
    command: str = ""
    exit: int | None = None
    minutes: float = 0.0
    reused: bool = False
    error: str | None = None
    holds: list = field(default_factory=list)
    hold_folder: Path | None = None
    started: float = 0.0
    finished: float = 0.0


# Trim runs

def trim_folder(work, corner):
    return Path(work) / corner / "spec" / "trim" / corner


def trim_failure(folder, exit_code):
    """Why a trim run left no usable die record, or None when it did.

    A run that printed its figures and left every file is taken even when signoff sim exits non-zero,
    because that exit can come from a trim row that missed its limit while the die record stands.
    """
    folder = Path(folder)
    text = (folder / "command.log").read_text(errors="replace") if (folder / "command.log").is_file() else ""
    told = [line.strip() for line in text.splitlines() if "failed:" in line or "Traceback" in line]
    missing = [name for name in TRIM_FILES if not (folder / name).is_file()]
    ended = f"signoff sim ended with exit {exit_code}" if exit_code else "the trim run ended"
    if told:
        return told[-1] + (f" (no {', '.join(missing)})" if missing else "")
    if missing:
        return f"{ended} without {', '.join(missing)} in {where(folder)}"
    if not any(line.startswith("phase_rms_19_deg = ") for line in text.splitlines()):
        return f"{ended} without the trim bench's figures in {where(folder / 'command.log')}"
    return None


def where(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_trim(corner, work, keep):
    folder = trim_folder(work, corner.name)
    out = Path(work) / corner.name
    corner.command = f"signoff sim {CONFIG} trim --corner {corner.name} --samples 0 -j 1 --out {where(out)}"
    if keep and trim_failure(folder, 0) is None:
        log(f"{corner.name}: keeping the trim run in {where(folder)}")
        corner.reused, corner.exit = True, 0
        return corner

    log(f"{corner.name}: {corner.command}")
    start = time.monotonic()
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(f"{out}.log", "w") as stream:
        corner.exit = subprocess.run(corner.command.split(), cwd=ROOT, stdout=stream,
                                     stderr=subprocess.STDOUT).returncode
    corner.minutes = (time.monotonic() - start) / 60
    corner.error = trim_failure(folder, corner.exit)
    log(f"{corner.name}: trim ended with exit {corner.exit} after {corner.minutes:.1f} min"
        + (f": {corner.error}" if corner.error else ""))
    return corner


# Mode tables

def plan_holds(corner, record):
    """Every sub-band table and taper step searched from the corner's die record; a failed search is kept."""
    holds = [Hold(corner, band, 0.0) for band in BANDS] + [Hold(corner, None, step) for step in STEPS_DB]
    for hold in holds:
        try:
            hold.table, hold.angles, hold.radius = trim.mode_table(record, hold.band, hold.backoff_db)
        except trim.TrimError as error:
            hold.error = f"search failed: {error}"
    return holds


def run_hold(hold, folder, work):
    """Hold one table at the corner in one ngspice run."""
    start = time.monotonic()
    try:
        tester = SpiceTester((folder / "header.spice").read_text(), folder / "cells.spice", work, hold.name)
        results = tester.measure(hold.table, hold.freqs, noise=hold.band is None)
        if len(results) != len(hold.table):
            raise measure.MeasurementError(f"the tester gave {len(results)} results for {len(hold.table)} states")
        hold.results = results
    except (measure.MeasurementError, OSError) as error:
        hold.error = str(error)
    hold.seconds = time.monotonic() - start
    log(f"{hold.corner}: {hold.label} held in {hold.seconds:.0f} s" + (f", failed: {hold.error}" if hold.error else ""))
    return hold


# Figures

def subband_figures(hold):
    """Phase RMS, gain RMS, mean gain and highest S11 of a sub-band table at each of its frequencies."""
    rows = []
    for freq in hold.freqs:
        phasors = [result.s21[freq] for result in hold.results]
        rows.append({"freq": freq, "phase_rms_deg": measure.phase_rms_deg(phasors, hold.angles),
                     "gain_rms_db": measure.gain_rms_db(phasors), "gain_mean_db": measure.mean_gain_db(phasors),
                     "s11_max_db": max(measure.db20(result.s11[freq]) for result in hold.results)})
    return rows


def taper_figures(hold):
    phasors = [result.s21[trim.TRIM_FREQ] for result in hold.results]
    state, nf_max = measure.worst([result.nf_db for result in hold.results])
    return {"phase_rms_deg": measure.phase_rms_deg(phasors, hold.angles), "gain_rms_db": measure.gain_rms_db(phasors),
            "gain_mean_db": measure.mean_gain_db(phasors),
            "s11_max_db": max(measure.db20(value) for result in hold.results for value in result.s11.values()),
            "nf_max_db": nf_max, "nf_state": state}


SUBBAND_COLUMNS = (("band", 4), ("radius_db", 10), ("freq_ghz", 9), ("phase_rms_deg", 15), ("gain_rms_db", 14),
                   ("gain_mean_db", 13), ("s11_max_db", 11))
TAPER_COLUMNS = (("step_db", 7), ("radius_db", 10), ("phase_rms_deg", 15), ("gain_rms_db", 14), ("gain_mean_db", 13),
                 ("step_error_db", 15), ("s11_max_db", 11), ("nf_max_db", 10), ("nf_state", 9))


def row(columns, cells):
    return "".join(f"{cell:>{width}}" for (_, width), cell in zip(columns, cells)).rstrip()


def heading(columns):
    return row(columns, [name for name, _ in columns])


def mark(value, limit=None):
    """A figure with ok or over beside it when it has a limit, padded so that the numbers line up."""
    if limit is None:
        return f"{value:.3f}     "
    return f"{value:.3f} {'ok' if abs(value) <= limit else 'over':<4}"


def failed_row(columns, first, error):
    return f"{first:>{columns[0][1]}}  failed: {error}"


def subband_lines(hold):
    """A sub-band table's rows of the record, or one line with its failure."""
    if hold.error is None:
        try:
            figures = subband_figures(hold)
        except (measure.MeasurementError, KeyError) as error:
            hold.error = f"no figures: {error}"
    if hold.error is not None:
        return [failed_row(SUBBAND_COLUMNS, hold.band, hold.error)]
    radius = f"{20 * math.log10(hold.radius):.2f}"
    return [row(SUBBAND_COLUMNS, [hold.band, radius, f"{values['freq'] / 1e9:.2f}",
                                  mark(values["phase_rms_deg"], PHASE_RMS_MAX_DEG),
                                  mark(values["gain_rms_db"], GAIN_RMS_MAX_DB), f"{values['gain_mean_db']:.3f}",
                                  f"{values['s11_max_db']:.2f}"])
            for values in figures]


def taper_lines(holds):
    """The taper steps' rows of the record; a step error needs step 0 as well as its own step."""
    figures = {}
    for hold in holds:
        if hold.error is None:
            try:
                figures[hold.backoff_db] = taper_figures(hold)
            except (measure.MeasurementError, KeyError, TypeError) as error:
                hold.error = f"no figures: {error}"
    lines = []
    for hold in holds:
        step = hold.backoff_db
        if hold.error is not None:
            lines.append(failed_row(TAPER_COLUMNS, f"{step:g}", hold.error))
            continue
        values = figures[step]
        limited = step <= LIMITED_STEP_MAX_DB
        if 0.0 in figures:
            step_error = mark(values["gain_mean_db"] - figures[0.0]["gain_mean_db"] + step,
                              STEP_ERROR_MAX_DB if limited else None)
        else:
            hold.error = "no step error, because step 0 failed"
            step_error = "failed     "
        lines.append(row(TAPER_COLUMNS, [f"{step:g}", f"{20 * math.log10(hold.radius):.2f}",
                                         mark(values["phase_rms_deg"], PHASE_RMS_MAX_DEG if limited else None),
                                         mark(values["gain_rms_db"], GAIN_RMS_MAX_DB if limited else None),
                                         f"{values['gain_mean_db']:.3f}", step_error, f"{values['s11_max_db']:.2f}",
                                         f"{values['nf_max_db']:.2f}", values["nf_state"]]))
    return lines


def over_count(lines):
    return sum(line.split().count("over") for line in lines)


# Record

def source_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN], cwd=ROOT, capture_output=True,
                             text=True).stdout.strip()
    return f"{commit or 'an unknown commit'}{' with local changes' if changed else ''}"


def corner_lines(corner):
    if corner.reused:
        lines = [f"trim: kept from an earlier run of `{corner.command}`"]
    else:
        lines = [f"trim: `{corner.command}`, exit {corner.exit}, {corner.minutes:.1f} min"]
    if corner.error is not None:
        return lines + [f"failed: {corner.error}"]
    held = [hold for hold in corner.holds if hold.seconds]
    lines.append(f"holds: {len(held)} ngspice runs in {where(corner.hold_folder)}, "
                 f"{sum(hold.seconds for hold in held) / 60:.1f} min summed, "
                 f"{(corner.finished - corner.started) / 60:.1f} min from the trim's end to the last hold")

    subbands = [hold for hold in corner.holds if hold.band is not None]
    tapers = [hold for hold in corner.holds if hold.band is None]
    lines += ["", "Sub-band tables, each held at its centre and 0.3 GHz either side", heading(SUBBAND_COLUMNS)]
    for hold in subbands:
        lines += subband_lines(hold)
    lines += ["", "Taper steps at 19 GHz, held with noise", heading(TAPER_COLUMNS)]
    lines += taper_lines(tapers)
    return lines


def failures(corners):
    found = []
    for corner in corners:
        if corner.error is not None:
            found.append(f"{corner.name}: {corner.error}")
        found += [f"{corner.name} {hold.label}: {hold.error}" for hold in corner.holds if hold.error is not None]
    return found


def write_record(path, corners, command):
    today = datetime.date.today().isoformat()
    lines = [f"# Generated by tools/modes.py ({command}) on {today} at commit {source_commit()}; do not edit",
             "",
             "Mode tables of the extracted RF path (match, filter and core drawn), simulated on transistors.",
             "At each corner the trim bench of `signoff sim` writes the die record at the corner's process,",
             "27 C and 2.5 V. The four sub-band tables and the taper steps at 19 GHz are searched from that",
             "record by pohvim.trim.mode_table and held at the corner's own supply and temperature, one",
             "ngspice run a table, with the trim run's header.spice and cells.spice.",
             "",
             "Each limited figure is followed by ok or over. The limits are a phase RMS of at most",
             f"{PHASE_RMS_MAX_DEG:g} deg and a gain RMS of at most {GAIN_RMS_MAX_DB:g} dB for every sub-band table at each",
             f"frequency and for the taper steps up to {LIMITED_STEP_MAX_DB:g} dB, and a step error of at most {STEP_ERROR_MAX_DB:g} dB",
             "in magnitude for those steps. The step error is the step's mean gain less that of step 0,",
             "plus the step. The deeper steps and every noise figure are recorded without a limit. The",
             "phase RMS has its common offset removed and the gain RMS its mean. S11 is the highest over",
             "the 64 states at the row's frequency, or at 19 GHz for a taper step."]
    body = []
    for corner in corners:
        body += ["", f"## {corner.name}"] + corner_lines(corner)
    lines += body
    found = failures(corners)
    lines += ["", f"Figures over their limits: {over_count(body)}.",
              "Failed runs:" if found else "Failed runs: none."] + [f"  {text}" for text in found]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return found, over_count(body)


# Runs

def run(corners, work, jobs, keep):
    """Trim every corner and hold its tables, never more than jobs simulations at once."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(run_trim, corner, work, keep): (corner, None) for corner in corners}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                owner, hold = pending.pop(future)
                crash = future.exception()
                if hold is not None:
                    if crash is not None:
                        hold.error = f"the hold crashed: {crash!r}"
                    owner.finished = time.monotonic()
                    continue
                if crash is not None:
                    owner.error = f"the trim run crashed: {crash!r}"

                # Search the corner's tables and queue their holds
                owner.started = owner.finished = time.monotonic()
                if owner.error is not None:
                    continue
                folder = trim_folder(work, owner.name)
                try:
                    record = trim.read_record(folder / "die_record.txt")
                except trim.TrimError as error:
                    owner.error = f"the die record cannot be read: {error}"
                    continue
                owner.holds = plan_holds(owner.name, record)
                owner.hold_folder = Path(work) / owner.name / "holds"
                owner.hold_folder.mkdir(parents=True, exist_ok=True)
                log(f"{owner.name}: holding {sum(hold.error is None for hold in owner.holds)} tables")
                for hold in owner.holds:
                    if hold.error is None:
                        pending[pool.submit(run_hold, hold, folder, owner.hold_folder)] = (owner, hold)


def main():
    parser = argparse.ArgumentParser(description="Trim each corner, hold its sub-band tables and taper steps on the "
                                                 "extracted RF path and write the record.")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at once, one core each")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--work", default=str(WORK), help="folder for the trim runs and holds")
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--keep-trims", action="store_true",
                        help="take a corner's trim run already in --work when it holds every file")
    options = parser.parse_args()

    # Check the corners and jobs
    names = [name for name in options.corners.split(",") if name]
    unknown = [name for name in names if name not in CORNERS]
    if unknown or not names:
        parser.error(f"unknown corner: {', '.join(unknown) or 'none given'}")
    if options.jobs < 1:
        parser.error("at least one job is needed")

    # Run every corner, then write the record and name each failure
    start = time.monotonic()
    corners = [Corner(name) for name in names]
    run(corners, Path(options.work).resolve(), options.jobs, options.keep_trims)
    command = " ".join(["tools/modes.py", *sys.argv[1:]])
    found, over = write_record(options.record, corners, command)
    log(f"wrote {where(options.record)} after {(time.monotonic() - start) / 60:.1f} min: "
        f"{over} figures over their limits, {len(found)} failed runs")
    for text in found:
        log(f"failed: {text}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
