"""Reading the simulated tester's ngspice output"""
import math

import pytest

from pohvim.measure import MeasurementError
from pohvim.tester import SpiceTester, trim_header

HEADER = ".lib cornerHBT.lib hbt_typ\n.option seed=1\n.temp 85\n.param vdd=2.375\n.param vddd=1.08\n"

LOG = """
meas 0 output_real 0.5 0.25
meas 0 output_imag 0.0 -0.25
meas 0 input_real 0.5 0.75
meas 0 input_imag 0.0 0.0
meas 0 noise 2e-9 1e-9 1e-9
"""

ONE_POINT = """
meas 0 output_real 0.25
meas 0 output_imag -0.25
meas 0 input_real 0.75
meas 0 input_imag 0.0
meas 0 noise 2e-9 1e-9 1e-9
"""


def make_tester(tmp_path):
    return SpiceTester(HEADER, tmp_path / "cells.spice", tmp_path, "test")


def test_trim_header_moves_temperature_and_supplies():
    text = trim_header(HEADER)
    assert ".temp 27.0" in text and ".param vdd=2.5" in text and ".param vddd=1.2" in text
    assert ".temp 85" not in text and "hbt_typ" in text
    with pytest.raises(MeasurementError):
        trim_header(".param vdd=2.5\n.param vddd=1.2\n")


def test_parse_known_values(tmp_path):
    results = make_tester(tmp_path)._parse(LOG, 1, [18e9, 19e9], True, "log")
    result = results[0]
    print(f"parsed: S21 {result.s21}, S11 {result.s11}, NF {result.nf_db:.4f} dB")
    assert result.s21[18e9] == pytest.approx(1.0)
    assert result.s21[19e9] == pytest.approx(0.5 - 0.5j)
    assert abs(result.s11[18e9]) < 1e-12
    assert result.s11[19e9] == pytest.approx(0.5)
    # 4e-18 total against 2e-18 of source noise at 85 C
    assert result.nf_db == pytest.approx(10 * math.log10(1 + 358.15 / 290), abs=1e-9)


def test_parse_rejects_missing_and_garbled_output(tmp_path):
    with pytest.raises(MeasurementError):
        make_tester(tmp_path)._parse(LOG, 2, [18e9, 19e9], True, "log")
    with pytest.raises(MeasurementError):
        make_tester(tmp_path)._parse(LOG.replace("meas 0 output_imag 0.0 -0.25", "meas 0 output_imag 0.0"), 1, [18e9, 19e9], False, "log")
    with pytest.raises(MeasurementError):
        make_tester(tmp_path)._parse(LOG + "Error: singular matrix\n", 1, [18e9, 19e9], False, "log")
    with pytest.raises(MeasurementError):
        make_tester(tmp_path)._parse(LOG.replace("0.25\n", "x\n", 1), 1, [18e9, 19e9], False, "log")


def test_codes_out_of_range_are_refused(tmp_path):
    with pytest.raises(MeasurementError):
        make_tester(tmp_path)._levels((0, 64, 0, 0))
    assert make_tester(tmp_path)._levels((1, 1, 0, 32)) == [1.08] + [0.0] * 5 + [1.08] + [0.0] + [1.08] + [0.0] * 5


def test_deck_skips_the_direct_newton_start_only_when_asked(tmp_path):
    tester = make_tester(tmp_path)
    for direct, expected in ((True, [".option", "method=gear", "reltol=1e-4"]),
                             (False, [".option", "method=gear", "reltol=1e-4", "noopiter"])):
        options = [line for line in tester._deck([(0, 0, 1, 63)], [19e9], False, direct).splitlines()
                   if line.startswith(".option")]
        print(f"direct start {direct}: {options[-1]}")
        assert options[-1].split() == expected


class ScriptedTester(SpiceTester):
    """A tester whose ngspice runs return scripted logs, one a run."""

    def __init__(self, tmp_path, logs):
        super().__init__(HEADER, tmp_path / "cells.spice", tmp_path, "scripted")
        self.logs, self.starts = list(logs), []

    def _run(self, stem, states, freqs, noise, direct):
        self.starts.append(direct)
        return self.logs.pop(0), stem.with_suffix(".log")


def test_a_clean_run_without_the_direct_start_is_kept(tmp_path):
    tester = ScriptedTester(tmp_path, [ONE_POINT])
    results = tester.measure([(0, 0, 1, 63)], [19e9], noise=True)
    assert tester.starts == [False]
    assert results[0].s21[19e9] == pytest.approx(0.5 - 0.5j)


@pytest.mark.parametrize("failure", ["Error: no such vector v(rf_out_p)", "ac simulation(s) aborted", "missing"])
def test_an_unsolved_state_runs_the_batch_again_with_the_direct_start(tmp_path, failure):
    first = ONE_POINT.replace("meas 0 output_imag -0.25\n", "") if failure == "missing" else failure + "\n" + ONE_POINT
    tester = ScriptedTester(tmp_path, [first, ONE_POINT])
    results = tester.measure([(0, 0, 1, 63)], [19e9], noise=True)
    assert tester.starts == [False, True]
    assert results[0].s21[19e9] == pytest.approx(0.5 - 0.5j)


def test_a_failure_with_the_direct_start_stops_the_measurement(tmp_path):
    tester = ScriptedTester(tmp_path, ["Error: singular matrix\n" + ONE_POINT, "Error: singular matrix\n" + ONE_POINT])
    with pytest.raises(MeasurementError):
        tester.measure([(0, 0, 1, 63)], [19e9], noise=True)
    assert tester.starts == [False, True]


def test_two_frequencies_are_refused_before_any_run(tmp_path):
    tester = ScriptedTester(tmp_path, [])
    with pytest.raises(MeasurementError):
        tester.measure([(0, 0, 1, 63)], [18e9, 19e9])
    assert tester.starts == []
