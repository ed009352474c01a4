"""Phase of each state in the function bench's transient"""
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


def state_phasors(times, values):
    """Output phasor of each state over the last 3 ns before the next output edge."""
    phasors = []
    for index, _ in enumerate(STATES):
        stop = FIRST_OUTPUT_EDGE + (index + 1) * PERIOD
        phasors.append(measure.tone_phasor(times, values, FREQ, stop - WINDOW, stop))
    return phasors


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
    report(state_phasors(data[:, 0], data[:, 1]))


if __name__ == "__main__":
    main()
