"""VCE range and current-source headroom"""
import os
import sys
from pathlib import Path

from pohvim import measure

# Settled samples: code 0 with sign 0 and 1, then code 63 with sign 0 and 1
SAMPLE_TIMES = (38e-9, 58e-9, 78e-9, 98e-9)
CODE_SAMPLES = {"all": (0, 1, 2, 3), "c0": (0, 1), "c63": (2, 3)}
TAIL_COLUMNS = 4


def settled_rows(data):
    rows = []
    for time in SAMPLE_TIMES:
        index = int(abs(data[:, 0] - time).argmin())
        if abs(data[index, 0] - time) > 1e-9:
            raise measure.MeasurementError(f"no sample near {time * 1e9:g} ns")
        rows.append(data[index])
    return rows


def figures(data):
    if data.shape[1] < 2 + TAIL_COLUMNS:
        raise measure.MeasurementError(f"dc output has {data.shape[1]} columns, too few")
    rows = settled_rows(data)
    vce = [value for row in rows for value in row[1:-TAIL_COLUMNS]]
    margins = [row[-4] - row[-3] for row in rows] + [row[-2] - row[-1] for row in rows]
    return {"vce_min_v": min(vce), "vce_max_v": max(vce), "tail_vds_margin_v": min(margins)}


def read_named(path):
    """Column names and rows of a wrdata file written with wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
    if len(names) < 2 or names[0] != "time":
        raise measure.MeasurementError(f"{path} has no column names")
    return names, measure.read_columns(path, len(names), skip=1)


def source_margins(names, data):
    """Smallest VDS - Vdsat of each source, at the samples where it conducts."""
    rows = settled_rows(data)
    margins = {}
    for column, name in enumerate(names[1:], 1):
        device, _, when = name.removeprefix("margin_").rpartition("_")
        if when not in CODE_SAMPLES or not device:
            raise measure.MeasurementError(f"column {name} names no device and code range")
        margins[device] = min(rows[sample][column] for sample in CODE_SAMPLES[when])
    return margins


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "dc_out.txt"
    with open(path) as handle:
        count = len(handle.readline().split())
    data = measure.read_columns(path, count)
    print(f"read {len(data)} samples from {path}", file=sys.stderr)
    values = figures(data)

    # Report every source's headroom, worst first
    margins = source_margins(*read_named(folder / "margin_out.txt"))
    for device, margin in sorted(margins.items(), key=lambda item: item[1]):
        print(f"  headroom {device}: {margin * 1e3:.0f} mV", file=sys.stderr)
    worst = min(margins, key=margins.get)
    values["source_margin_v"] = margins[worst]
    print(f"worst headroom in {worst}", file=sys.stderr)

    for name, value in values.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
