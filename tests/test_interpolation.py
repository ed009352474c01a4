"""Interpolation of the branch readings over code"""
import math

import numpy as np
import pytest

from pohvim import codes, trim

EVERY = np.arange(codes.CODE_MAX + 1)
BELOW_FIRST = list(range(1, trim.TRIM_CODES[1]))


def ideal_branch(slope=5.8, centre=31.5, turn_deg=25.0, leak=0.04 + 0.02j):
    """A gain-law branch whose phase turns with its share, over a code-0 leak."""
    share = 1.0 / (1.0 + np.exp(slope * (1.0 - EVERY / centre)))
    swing = (share - share[0]) * np.exp(1j * (0.4 + math.radians(turn_deg) * share))
    return leak + 1.3 * swing


def knots_of(branch):
    return branch[list(trim.TRIM_CODES)]


def worst_error(branch, method, points):
    full = abs(branch[-1] - branch[0])
    return np.abs(method(knots_of(branch))[points] - branch[points]).max() / full


@pytest.mark.parametrize("slope, turn_deg", [(5.8, 25.0), (4.2, -40.0), (7.0, 10.0)])
def test_law_follows_an_ideal_branch_below_code_8_better_than_the_spline(slope, turn_deg):
    branch = ideal_branch(slope=slope, turn_deg=turn_deg)
    spline = worst_error(branch, trim.complex_spline, BELOW_FIRST)
    law = worst_error(branch, trim.interpolate, BELOW_FIRST)
    print(f"slope {slope}, turn {turn_deg} deg: worst error below code 8 {100 * spline:.4f} % by the spline,"
          f" {100 * law:.4f} % by the law")
    assert law < spline / 3


def test_codes_from_8_up_keep_the_spline():
    samples = knots_of(ideal_branch())
    first = trim.TRIM_CODES[1]
    assert np.array_equal(trim.interpolate(samples)[first:], trim.complex_spline(samples)[first:])


def test_knots_are_returned_exactly():
    samples = knots_of(ideal_branch())
    values = trim.interpolate(samples)
    for code, sample in zip(trim.TRIM_CODES, samples):
        assert values[code] == sample
    print("every trim code returns its own reading")


def test_code_0_returns_its_reading():
    samples = knots_of(ideal_branch(leak=-0.03 + 0.05j))
    values = trim.interpolate(samples)
    assert len(values) == codes.CODE_MAX + 1
    assert values[0] == samples[0]


def test_a_flat_branch_stays_between_its_readings():
    # A branch that barely moves by code 8 must not overshoot the all-off vector or code 8
    samples = knots_of(ideal_branch(slope=2.0))
    values = trim.interpolate(samples)
    swing = np.abs(values[:trim.TRIM_CODES[1] + 1] - samples[0])
    assert np.all(np.diff(swing) > 0)


@pytest.mark.parametrize("bad", [complex("nan"), complex("inf"), complex(0.1, float("nan"))])
def test_a_non_finite_reading_stops_the_trim(bad):
    samples = knots_of(ideal_branch())
    samples[3] = bad
    with pytest.raises(trim.TrimError):
        trim.interpolate(samples)
