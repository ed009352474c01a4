"""Production trim on a synthetic macro with known vectors"""
import cmath
import io
import math

import numpy as np
import pytest

from pohvim import codes, measure, trim
from pohvim.tester import Result


class FakeMacro:
    """Vector-sum macro with gain-law branches, I/Q imbalance and a code-0 leak."""

    # Give each branch a code-0 leak of a few percent of its full scale, at its own phase and
    # whatever its sign. It is large enough that a grid which loses a leak term fails both the
    # phase test and the grid test.
    def __init__(self, q_gain=0.9, q_skew_deg=84.0, slope=5.0, leak_i=(0.06, 120.0), leak_q=(0.07, -65.0),
                 fail_after=None, garble=False):
        self.q_gain, self.q_skew, self.slope = q_gain, math.radians(q_skew_deg), slope
        self.leak_i, self.leak_q = leak_i, leak_q
        self.fail_after, self.garble = fail_after, garble
        self.calls = 0
        self.states = 0

    def branch(self, code, sign, gain, angle, leak):
        share = 1.0 / (1.0 + math.exp(self.slope * (1.0 - code / 31.5)))
        size, leak_deg = leak
        return ((-1.0 if sign else 1.0) * gain * share * cmath.exp(1j * angle) * (1 + 0.05j * share)
                + gain * size * cmath.exp(1j * (angle + math.radians(leak_deg))))

    def s21(self, state):
        sign_i, code_i, sign_q, code_q = state
        return 0.8 * (self.branch(code_i, sign_i, 1.0, 0.3, self.leak_i)
                      + self.branch(code_q, sign_q, self.q_gain, 0.3 + self.q_skew, self.leak_q))

    def measure(self, states, freqs, noise=False):
        self.calls += 1
        self.states += len(states)
        if self.fail_after is not None and self.calls > self.fail_after:
            raise measure.MeasurementError("ngspice failed")
        results = []
        for state in states:
            value = complex("nan") if self.garble else self.s21(state)
            results.append(Result(s21={freq: value for freq in freqs}))
        return results


def test_trim_meets_the_phase_target_on_an_imbalanced_macro():
    macro = FakeMacro()
    table, angles, measured, _ = trim.run(macro)
    phase_rms, gain_rms = measure.phase_rms_deg(measured, angles), measure.gain_rms_db(measured)
    print(f"trimmed: {phase_rms:.3f} deg RMS, {gain_rms:.3f} dB RMS")
    assert len(table) == codes.STATES
    assert phase_rms < 1.0
    assert gain_rms < 0.3


def test_branch_grid_keeps_each_code_0_leak_once():
    macro = FakeMacro()
    vectors = trim.characterise(macro).vectors(trim.TRIM_FREQ)
    full = abs(macro.s21((0, codes.CODE_MAX, 0, 0)))
    worst = max(np.abs(vectors.grid(sign_i, sign_q) - [[macro.s21((sign_i, code_i, sign_q, code_q))
                                                         for code_q in range(codes.CODE_MAX + 1)]
                                                        for code_i in range(codes.CODE_MAX + 1)]).max()
                for sign_i in (0, 1) for sign_q in (0, 1))
    print(f"grid: worst error {worst:.4f} against a full scale of {full:.4f}")
    assert worst < 0.01 * full


def test_trim_is_bounded_in_measurements():
    macro = FakeMacro(q_gain=0.7, q_skew_deg=80.0)
    trim.run(macro)
    # characterise, verify, one refinement
    assert macro.calls <= 3
    assert macro.states <= 36 + 64 + 64 * 24


def test_untrimmed_codes_are_worse_than_trimmed():
    macro = FakeMacro(q_gain=0.8, q_skew_deg=82.0)
    table, angles, measured, _ = trim.run(macro)
    ideal = [macro.s21(entry) for entry in codes.ideal_table()]
    assert measure.phase_rms_deg(ideal, angles) > 2 * measure.phase_rms_deg(measured, angles)


def test_a_failed_measurement_stops_the_trim():
    with pytest.raises(trim.TrimError):
        trim.run(FakeMacro(fail_after=1))


def test_a_garbled_measurement_stops_the_trim():
    with pytest.raises(trim.TrimError):
        trim.run(FakeMacro(garble=True))


def test_a_dead_branch_stops_the_trim():
    with pytest.raises(trim.TrimError):
        trim.run(FakeMacro(q_gain=0.0))


def test_spline_reproduces_a_line():
    knots = trim.TRIM_CODES
    points = [3.0, 17.5, 61.0]
    line = [2.0 * knot + 1.0 for knot in knots]
    assert trim.natural_spline(knots, line, points) == pytest.approx([7.0, 36.0, 123.0])


def test_table_file_round_trip(tmp_path):
    table = codes.ideal_table()
    path = tmp_path / "table.hex"
    trim.write_table(path, table)
    assert trim.read_table(path) == table
    short = tmp_path / "short.hex"
    short.write_text("1f80\n")
    with pytest.raises(trim.TrimError):
        trim.read_table(short)
    garbled = tmp_path / "garbled.hex"
    garbled.write_text("zz\n" * 64)
    with pytest.raises(trim.TrimError):
        trim.read_table(garbled)


def test_show_table_decodes_every_state(tmp_path, capsys):
    table = codes.ideal_table()
    table[5] = (1, 17, 0, 42)
    path = tmp_path / "table.hex"
    trim.write_table(path, table)
    trim.show_table(path)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 64
    assert lines[5] == f"state  5: {codes.pack(1, 17, 0, 42):04x}  sign_i 1 code_i 17  sign_q 0 code_q 42"


def test_show_table_fails_on_a_missing_or_garbled_table(tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.hex"
    garbled.write_text("zz\n" * 64)
    for path in (tmp_path / "missing.hex", garbled):
        monkeypatch.setattr("sys.argv", ["trim", "--show", str(path)])
        assert trim.main() == 1


def test_ideal_codes_follow_the_gain_law():
    assert codes.ideal_entry(0) == (0, 63, 0, 0)
    assert codes.ideal_entry(16) == (0, 0, 0, 63)
    assert codes.ideal_entry(32) == (1, 63, 0, 0)
    assert codes.ideal_entry(48) == (0, 0, 1, 63)
    sign_i, code_i, sign_q, code_q = codes.ideal_entry(8)
    assert (sign_i, sign_q) == (0, 0) and code_i == code_q
    assert codes.quad_share(code_i) == pytest.approx(math.cos(math.radians(45)), abs=0.02)


def test_pack_and_unpack():
    assert codes.pack(1, 0x3F, 0, 0) == 0x3F80
    assert codes.pack(0, 0, 1, 1) == 0x0041
    assert codes.unpack(codes.pack(1, 42, 0, 19)) == (1, 42, 0, 19)
    with pytest.raises(ValueError):
        codes.unpack(1 << 14)


def test_reset_include_is_current():
    stream = io.StringIO()
    codes.write_reset_include(stream)
    with open("rtl/pvs_reset_table.svh") as handle:
        assert handle.read() == stream.getvalue()


def test_refined_phasors_belong_to_the_refined_table():
    # Check that each refined state keeps its own search's phasor, not the first verification's
    macro = FakeMacro(q_gain=0.7, q_skew_deg=80.0)
    table, angles, measured, _ = trim.run(macro)
    fresh = [macro.s21(entry) for entry in table]
    print(f"largest difference from a fresh measurement: {max(abs(a - b) for a, b in zip(measured, fresh)):.2e}")
    assert measured == pytest.approx(fresh)
