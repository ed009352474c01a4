"""Phase of each state in the function bench's transient"""
import cmath
import math
import os
import sys
from pathlib import Path

from pohvim import measure
from pohvim.codes import STEP_DEG

FREQ = 19e9
SOURCE_EMF = 0.02
STATES = (2, 6, 21, 28, 37, 46, 57, 61)
FIRST_OUTPUT_EDGE = 15e-9
PERIOD = 10e-9
WINDOW = 3e-9
SETTLE_WINDOW = 0.5e-9
SETTLE_STEP = 0.05e-9
SETTLE_LIMITS_DEG = {"1deg": 1.0, "0p1deg": 0.1}


def state_phasors(times, values):
    """Output phasor of each state over the last 3 ns before the next output edge."""
    phasors = []
    for index, _ in enumerate(STATES):
        stop = FIRST_OUTPUT_EDGE + (index + 1) * PERIOD
        phasors.append(measure.tone_phasor(times, values, FREQ, stop - WINDOW, stop))
    return phasors


def settling_ns(times, values, phasors, limit_deg):
    """Longest time from an output edge until a sliding 0.5 ns phase stays within the limit of its final phase."""
    longest = 0.0
    steps = int(round((PERIOD - WINDOW) / SETTLE_STEP))
    for index, final in enumerate(phasors):
        edge = FIRST_OUTPUT_EDGE + index * PERIOD
        settled_at = 0.0
        for step in range(steps + 1):
            stop = edge + SETTLE_WINDOW + step * SETTLE_STEP
            phasor = measure.tone_phasor(times, values, FREQ, stop - SETTLE_WINDOW, stop)
            if abs(measure.wrap_deg(math.degrees(cmath.phase(phasor / final)))) > limit_deg:
                settled_at = stop - edge
        longest = max(longest, settled_at)
    return longest * 1e9


def report(phasors):
    errors = measure.phase_errors_deg(phasors, [state * STEP_DEG for state in STATES])
    for state, phasor, error in zip(STATES, phasors, errors):
        gain = measure.db20(2.0 * phasor / SOURCE_EMF)
        print(f"gain_state{state}_db = {gain:.3f}")
        print(f"phase_error_state{state}_deg = {error:.3f}")
    print(f"state_error_deg = {max(abs(error) for error in errors):.3f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = measure.read_columns(folder / "function_out.txt", 2)
    print(f"read {len(data)} samples from {folder / 'function_out.txt'}", file=sys.stderr)
    phasors = state_phasors(data[:, 0], data[:, 1])
    report(phasors)

    # Settling after each output edge
    for name, limit in SETTLE_LIMITS_DEG.items():
        print(f"settle_{name}_ns = {settling_ns(data[:, 0], data[:, 1], phasors, limit):.2f}")


if __name__ == "__main__":
    main()
