"""VCE range and tail headroom from the dc bench's settled transient"""
import os
import sys
from pathlib import Path

from pohvim import measure

SAMPLE_TIMES = (38e-9, 58e-9, 78e-9, 98e-9)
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "dc_out.txt"
    with open(path) as handle:
        count = len(handle.readline().split())
    data = measure.read_columns(path, count)
    print(f"read {len(data)} samples from {path}", file=sys.stderr)
    for name, value in figures(data).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
