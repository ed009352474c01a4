"""Function bench phase and settling"""
import math

import numpy as np
import pytest

from pohvim import function_bench as bench
from pohvim.measure import MeasurementError

STEP = 2e-12


def transient(time_constant, step_deg=10.0):
    """Eight states whose phase settles exponentially after each output edge."""
    times = np.arange(0.0, bench.FIRST_OUTPUT_EDGE + len(bench.STATES) * bench.PERIOD, STEP)
    phase = np.zeros_like(times)
    for index in range(len(bench.STATES)):
        edge = bench.FIRST_OUTPUT_EDGE + index * bench.PERIOD
        after = times >= edge
        final = 30.0 * index
        phase[after] = final - step_deg * np.exp(-(times[after] - edge) / time_constant)
    return times, 0.1 * np.cos(2 * math.pi * bench.FREQ * times + np.radians(phase))


def settle(time_constant, limit):
    times, values = transient(time_constant)
    phasors = bench.state_phasors(times, values)
    return bench.settling_ns(times, values, phasors, limit)


def test_settling_follows_the_time_constant():
    print("checking settling of a 10 degree step with 0.2 ns and 0.4 ns time constants")
    fast_1, fast_01 = settle(0.2e-9, 1.0), settle(0.2e-9, 0.1)
    slow_1 = settle(0.4e-9, 1.0)

    # 1 degree at tau*ln(10), 0.1 degree at tau*ln(100), each late by part of the 0.5 ns window
    assert 0.46 <= fast_1 <= 0.46 + 0.5
    assert 0.92 <= fast_01 <= 0.92 + 0.5
    assert slow_1 > fast_1 + 0.3


def test_a_settled_state_reads_zero():
    times, values = transient(1e-13, step_deg=0.0)
    assert bench.settling_ns(times, values, bench.state_phasors(times, values), 0.1) == 0.0


def test_a_short_record_fails():
    times, values = transient(0.2e-9)
    cut = times < bench.FIRST_OUTPUT_EDGE + 3 * bench.PERIOD
    with pytest.raises(MeasurementError):
        bench.state_phasors(times[cut], values[cut])
