"""Gain-law slope and held-table drift over temperature"""
import argparse
import cmath
import math
import tempfile
from pathlib import Path

import numpy as np

from pohvim import codes, measure, trim
from pohvim.tester import CORNER_MODELS, SpiceTester, standalone_header, standalone_netlist

def logistic_slope(vectors):
    """Slope k of |v(c)| = A / (1 + exp(k (1 - c/31.5))), fitted by least squares."""
    magnitudes = np.abs(vectors)
    every = np.arange(codes.CODE_MAX + 1)
    best = None
    for slope in np.arange(2.0, 8.0, 0.01):
        shape = 1.0 / (1.0 + np.exp(slope * (1.0 - every / codes.HALF_CODE)))
        scale = shape @ magnitudes / (shape @ shape)
        residual = np.sum((magnitudes - scale * shape) ** 2)
        if best is None or residual < best[1]:
            best = (slope, residual)
    return best[0]


def main():
    parser = argparse.ArgumentParser(description="Gain-law slope and held-table drift over temperature")
    parser.add_argument("--process", default="ss", choices=sorted(CORNER_MODELS))
    parser.add_argument("--temps", type=float, nargs="+", default=[-40.0, 27.0, 85.0])
    options = parser.parse_args()
    folder = Path(tempfile.mkdtemp(prefix="pohvim_gain_law_"))
    netlist = folder / "cells.spice"
    netlist.write_text(standalone_netlist())

    # Characterise the branches at each temperature
    vectors = {}
    for temp_c in sorted(set(options.temps) | {27.0}):
        print(f"gain law: characterising {options.process} at {temp_c:g} C", flush=True)
        tester = SpiceTester(standalone_header(options.process, temp_c), netlist, folder, f"t{temp_c:g}")
        vectors[temp_c] = trim.characterise(tester, [trim.TRIM_FREQ]).vectors(trim.TRIM_FREQ)

    # Trim at 27 C and hold the table
    held = vectors[27.0]
    angles = trim.target_angles(held)
    radius = trim.common_radius(held, angles)
    table = [trim.search(held, radius * cmath.exp(1j * math.radians(angle))) for angle in angles]

    for temp_c in options.temps:
        branch = vectors[temp_c]
        predicted = [branch.grid(sign_i, sign_q)[code_i, code_q] for sign_i, code_i, sign_q, code_q in table]
        slope = logistic_slope(branch.i[0])
        drift = measure.phase_rms_deg(predicted, angles)
        full_i, full_q = branch.i[0][codes.CODE_MAX], branch.q[0][codes.CODE_MAX]
        angle = math.degrees(cmath.phase(full_q / full_i))
        ratio = measure.db20(full_q / full_i)
        print(f"{options.process} {temp_c:g} C: slope {slope:.2f}, held-table phase RMS {drift:.2f} deg,"
              f" full-scale Q-I angle {angle:.2f} deg and ratio {ratio:.2f} dB")


if __name__ == "__main__":
    main()
