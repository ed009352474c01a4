"""Ring growth after the kick bench's current kicks"""
import os
import sys
from pathlib import Path

import numpy as np

from pohvim import measure

NODES = ("bi_p", "bi_n", "si", "bq_p", "bq_n", "sq", "xi_p", "xi_n", "xq_p", "xq_n")
CODES = (0, 63)
KICKS = ((0.5e-9, NODES),)
AVERAGE_S = 200e-12
EARLY_S = (4e-9, 6e-9)
LATE_S = (8e-9, 10e-9)
RING_FLOOR_V = 10e-6
LARGEST_STEP_S = 5e-12
KICK_SEEN_V = 1e-3


def moving_average(times, values, width):
    """Centred moving average over width, from the running trapezoidal integral."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2.0)))
    upper = np.interp(times + width / 2.0, times, integral)
    lower = np.interp(times - width / 2.0, times, integral)
    return (upper - lower) / width


def ringing(times, values, start, stop):
    """Peak-to-peak of the node less its moving average over [start, stop]."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise measure.MeasurementError("time and value columns differ in length")
    if len(times) < 2 or not (np.diff(times) > 0).all():
        raise measure.MeasurementError("time column is not strictly rising")
    if times[0] > start - AVERAGE_S / 2 or times[-1] < stop + AVERAGE_S / 2:
        raise measure.MeasurementError(
            f"data from {times[0] * 1e9:g} to {times[-1] * 1e9:g} ns do not cover {start * 1e9:g} to {stop * 1e9:g} ns")

    # Take the window with its averaging margin
    near = (times >= start - AVERAGE_S) & (times <= stop + AVERAGE_S)
    near_times, near_values = times[near], values[near]
    inside = (near_times >= start) & (near_times <= stop)
    if inside.sum() < 2 or np.diff(near_times).max() > LARGEST_STEP_S:
        raise measure.MeasurementError(
            f"too few samples from {start * 1e9:g} to {stop * 1e9:g} ns to resolve a 25 GHz ring")

    residual = near_values - moving_average(near_times, near_values, AVERAGE_S)
    return float(residual[inside].max() - residual[inside].min())


def growth(times, values, kick):
    """Ringing 8 to 10 ns after the kick over that 4 to 6 ns after it, or 0 below the floor."""
    early = ringing(times, values, kick + EARLY_S[0], kick + EARLY_S[1])
    late = ringing(times, values, kick + LATE_S[0], kick + LATE_S[1])
    if early < RING_FLOOR_V:
        return 0.0
    return late / early


def check_kicks(times, data):
    """Fail on a kicked node that never moved."""
    for kick, nodes in KICKS:
        after = (times >= kick) & (times <= kick + 1e-9)
        for node in nodes:
            column = NODES.index(node)
            swing = data[after, column]
            if len(swing) < 2 or swing.max() - swing.min() < KICK_SEEN_V:
                raise measure.MeasurementError(f"the kick at {kick * 1e9:g} ns did not reach {node}")


def code_growth(data):
    """Largest growth of each node over its kicks, from one code's columns."""
    times, nodes = data[:, 0], data[:, 1:]
    if nodes.shape[1] != len(NODES):
        raise measure.MeasurementError(f"expected {len(NODES)} node columns, found {nodes.shape[1]}")
    check_kicks(times, nodes)
    return {node: max(growth(times, nodes[:, column], kick) for kick, _ in KICKS)
            for column, node in enumerate(NODES)}


def worst_growth(ratios):
    """(label, ratio) of the node that grows most."""
    labels = list(ratios)
    index, value = measure.worst([ratios[label] for label in labels])
    return labels[index], value


def check_operating_point(path):
    """Fail when ngspice fell back to a transient operating point."""
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    if "transient op started" in path.read_text(errors="replace").lower():
        raise measure.MeasurementError(f"an operating point did not converge, see {path}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    ratios = {}

    # Check both operating points
    check_operating_point(folder / "run.log")

    # Read each code's run
    for code in CODES:
        path = folder / f"kick_code{code}.txt"
        if not path.is_file():
            raise measure.MeasurementError(f"{path} is missing")
        data = measure.read_columns(path, 1 + len(NODES))
        print(f"read {len(data)} samples from {path}", file=sys.stderr)
        for node, ratio in code_growth(data).items():
            ratios[f"code{code}.{node}"] = ratio
            print(f"# code {code} {node}: {ratio:.4f}", file=sys.stderr)

    # Report the worst node
    label, value = worst_growth(ratios)
    print(f"# worst node {label}", file=sys.stderr)
    print(f"ring_growth = {value:.4f}")


if __name__ == "__main__":
    main()
