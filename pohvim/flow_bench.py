"""Decoder through the stock OpenROAD flow"""
import json
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

from pohvim import measure

ROOT = Path(__file__).resolve().parent.parent
RESULTS = "ihp-sg13g2/pvs_decoder/base"
CORNERS = ("slow", "fast")
TIMEOUT_S = 30 * 60


class FlowError(RuntimeError):
    """A flow step that failed or left a report that can't be read."""


def log(message):
    print(f"flow bench: {message}", file=sys.stderr, flush=True)


def read_figure(text, name, where):
    """The value printed once as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{where} prints {name} {len(found)} times")
    return number(found[0], name, where)


def number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is None or not math.isfinite(value):
        raise FlowError(f"{where}: {what} = {text} is not a number")
    return value


def setup_figures(text, where):
    """Worst setup margin over every endpoint and the largest latch borrow, in ns."""
    section = re.search(r"^setup_endpoints begin\n(.*?)^setup_endpoints end$", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise FlowError(f"{where} has no setup_endpoints section")
    lines = section.group(1).splitlines()
    if not lines:
        raise FlowError(f"{where} lists no setup endpoints")

    worst = math.inf
    worst_slack = math.inf
    largest_borrow = 0.0
    for line in lines:
        fields = line.split(maxsplit=5)
        if len(fields) != 6:
            raise FlowError(f"{where}: can't read the endpoint line '{line}'")
        pin, _, slack, max_borrow, borrow, role = fields
        slack = number(slack, f"the slack of {pin}", where)
        worst_slack = min(worst_slack, slack)
        if not role.startswith("latch"):
            if (max_borrow, borrow) != ("-", "-"):
                raise FlowError(f"{where}: {pin} is no latch but has a time borrow")
            worst = min(worst, slack)
            continue

        # Count a borrowing latch at its closing edge
        # OpenSTA gives a latch within its allowance a slack of 0 however much it borrows,
        # so its margin is the allowance left over. A latch over its allowance borrows all
        # of it and keeps its negative slack, which the sum passes on.
        max_borrow = number(max_borrow, f"the max time borrow of {pin}", where)
        borrow = number(borrow, f"the actual time borrow of {pin}", where)
        if not 0 <= borrow <= max_borrow:
            raise FlowError(f"{where}: {pin} borrows {borrow} ns of {max_borrow} ns")
        worst = min(worst, slack + max_borrow - borrow if borrow > 0 else slack)
        largest_borrow = max(largest_borrow, borrow)

    # Check the list against OpenSTA's own worst slack
    reported = read_figure(text, "opensta_setup_slack_ns", where)
    if abs(worst_slack - reported) > 1e-4:
        raise FlowError(f"{where}: the endpoint list's worst slack {worst_slack} ns is not OpenSTA's {reported} ns")
    return worst, largest_borrow


def read_metric(path, key):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"can't read {path}: {error}") from None
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{path} has no number under {key}")
    return value


def corner_figures(text, where):
    """Period and slacks of one corner's timing log."""
    errors = re.findall(r"^Error.*$", text, re.MULTILINE)
    if errors:
        raise FlowError(f"{where}: {errors[0]}")
    section = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise FlowError(f"{where} has no check_setup section")
    if section.group(1).strip():
        raise FlowError(f"{where}: check_setup reports {section.group(1).splitlines()[0]}")
    values = {name: read_figure(text, name, where) for name in ("clock_period_ns", "hold_slack_ns")}
    values["setup_slack_ns"], values["latch_borrow_ns"] = setup_figures(text, where)
    return values


def figures(work):
    """Every figure of a finished run in its work folder."""
    logs = work / "logs" / RESULTS
    values = {"route_violations": read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")}
    periods = []
    for corner in CORNERS:
        path = work / f"sta_{corner}.log"
        try:
            text = path.read_text()
        except OSError as error:
            raise FlowError(f"can't read {path}: {error}") from None
        timing = corner_figures(text, path)
        periods.append(timing["clock_period_ns"])
        values[f"setup_slack_{corner}_ns"] = timing["setup_slack_ns"]
        values[f"latch_borrow_{corner}_ns"] = timing["latch_borrow_ns"]
        values[f"hold_slack_{corner}_ns"] = timing["hold_slack_ns"]
    if len(set(periods)) != 1:
        raise FlowError(f"the corners are timed at different periods: {periods}")
    values["clock_period_ns"] = periods[0]
    values["decoder_area_um2"] = read_metric(logs / "6_report.json", "finish__design__instance__area__stdcell")
    values["decoder_cells"] = read_metric(logs / "6_report.json", "finish__design__instance__count__stdcell")
    values["decoder_die_area_um2"] = read_metric(logs / "6_report.json", "finish__design__die__area")
    return values


def run_flow(work):
    # Start the flow in its own process group, so a time-out stops make and OpenROAD too
    process = subprocess.Popen([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, start_new_session=True)
    try:
        status = process.wait(timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()
        raise FlowError(f"the flow took over {TIMEOUT_S // 60} minutes") from None
    if status != 0:
        raise FlowError(f"flow/run.sh exited with {status}")


def main():
    base = os.environ.get("SIGNOFF_DIR")
    work = (Path(base) / "flow" if base else ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    log(f"running flow/run.sh in {work}")
    try:
        run_flow(work)
        values = figures(work)
    except FlowError as error:
        log(f"failed: {error}")
        return 1

    order = ("route_violations", "clock_period_ns", "setup_slack_slow_ns", "latch_borrow_slow_ns",
             "hold_slack_slow_ns", "setup_slack_fast_ns", "latch_borrow_fast_ns", "hold_slack_fast_ns",
             "decoder_area_um2", "decoder_cells", "decoder_die_area_um2")
    measure.print_figures({name: values[name] for name in order})
    return 0


if __name__ == "__main__":
    sys.exit(main())
