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
                 fail_after=None, garble=False, skew_per_ghz=0.0):
        self.q_gain, self.q_skew, self.slope = q_gain, math.radians(q_skew_deg), slope
        self.skew_per_ghz = math.radians(skew_per_ghz)
        self.leak_i, self.leak_q = leak_i, leak_q
        self.fail_after, self.garble = fail_after, garble
        self.calls = 0
        self.states = 0

    def branch(self, code, sign, gain, angle, leak):
        share = 1.0 / (1.0 + math.exp(self.slope * (1.0 - code / 31.5)))
        size, leak_deg = leak
        return ((-1.0 if sign else 1.0) * gain * share * cmath.exp(1j * angle) * (1 + 0.05j * share)
                + gain * size * cmath.exp(1j * (angle + math.radians(leak_deg))))

    def s21(self, state, freq=trim.TRIM_FREQ):
        sign_i, code_i, sign_q, code_q = state
        skew = self.q_skew + self.skew_per_ghz * (freq - trim.TRIM_FREQ) / 1e9
        return 0.8 * (self.branch(code_i, sign_i, 1.0, 0.3, self.leak_i)
                      + self.branch(code_q, sign_q, self.q_gain, 0.3 + skew, self.leak_q))

    def measure(self, states, freqs, noise=False):
        self.calls += 1
        self.states += len(states)
        if self.fail_after is not None and self.calls > self.fail_after:
            raise measure.MeasurementError("ngspice failed")
        results = []
        for state in states:
            results.append(Result(s21={freq: complex("nan") if self.garble else self.s21(state, freq) for freq in freqs}))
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


# Die record and mode tables

def predicted(record, freq, table):
    vectors = record.vectors(freq)
    return [vectors.grid(sign_i, sign_q)[code_i, code_q] for sign_i, code_i, sign_q, code_q in table]


def test_die_record_round_trip(tmp_path):
    record = trim.characterise(FakeMacro(skew_per_ghz=3.0))
    assert len(record.freqs) == 25 and record.freqs[0] == pytest.approx(17.8e9) and record.freqs[-1] == pytest.approx(20.2e9)
    path = tmp_path / "die_record.txt"
    trim.write_record(path, record)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    assert len(lines) == 25 * 36
    again = trim.read_record(path)
    assert again.freqs == pytest.approx(record.freqs)
    for key, rows in record.readings.items():
        assert np.allclose(again.readings[key], rows, rtol=1e-8, atol=0)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short", "repeated", "not_finite", "bad_code", "empty"])
def test_a_damaged_die_record_stops_the_search(tmp_path, damage):
    path = tmp_path / "die_record.txt"
    trim.write_record(path, trim.characterise(FakeMacro()))
    lines = path.read_text().splitlines()
    body = [number for number, line in enumerate(lines) if not line.startswith("#")]
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines[body[40]] = lines[body[40]].replace(" i ", " x ")
    elif damage == "short":
        del lines[body[100]]
    elif damage == "repeated":
        lines[body[101]] = lines[body[100]]
    elif damage == "not_finite":
        lines[body[7]] = " ".join(lines[body[7]].split()[:4] + ["nan", "0.0"])
    elif damage == "bad_code":
        words = lines[body[3]].split()
        lines[body[3]] = " ".join(words[:3] + ["12"] + words[4:])
    elif damage == "empty":
        lines = [line for line in lines if line.startswith("#")]
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(trim.TrimError):
        trim.read_record(path)


def quantisation_deg(vectors, entry):
    """Phase bound of a nearest-code search at this entry: the angle of half a code cell's diagonal."""
    sign_i, code_i, sign_q, code_q = entry
    grid = vectors.grid(sign_i, sign_q)
    here = grid[code_i, code_q]
    step_i = max(abs(grid[i, code_q] - here) for i in (code_i - 1, code_i + 1) if 0 <= i <= codes.CODE_MAX)
    step_q = max(abs(grid[code_i, q] - here) for q in (code_q - 1, code_q + 1) if 0 <= q <= codes.CODE_MAX)
    return math.degrees(math.asin(min(1.0, 0.5 * math.hypot(step_i, step_q) / abs(here))))


def test_every_subband_table_meets_the_quantisation_bound_at_its_centre():
    # Turn the Q branch by 4 degrees a GHz, so that the 19 GHz table misses the sub-band centres
    record = trim.characterise(FakeMacro(skew_per_ghz=4.0))
    full_table, full_angles, _ = trim.mode_table(record)
    for band in range(1, 5):
        centre = trim.subband_freq(band)
        vectors = record.vectors(centre)
        table, angles, _ = trim.mode_table(record, band)
        phasors = predicted(record, centre, table)
        errors = measure.phase_errors_deg(phasors, angles)
        phase, gain = measure.rms(errors), measure.gain_rms_db(phasors)
        held = measure.phase_rms_deg(predicted(record, centre, full_table), full_angles)
        print(f"sub-band {band} at {centre / 1e9:g} GHz: {phase:.3f} deg, {gain:.3f} dB; 19 GHz table there {held:.3f} deg")
        outside = [state for state, (entry, error) in enumerate(zip(table, errors)) if abs(error) > quantisation_deg(vectors, entry)]
        assert not outside, f"sub-band {band}: states {outside} lie outside the quantisation bound"
        assert phase < held


def test_subbands_are_numbered_from_one():
    assert [trim.subband_freq(band) for band in (1, 2, 3, 4)] == [18.1e9, 18.7e9, 19.3e9, 19.9e9]
    for band in (0, 5):
        with pytest.raises(trim.TrimError):
            trim.subband_freq(band)


def test_backoff_steps():
    steps = trim.backoffs()
    assert len(steps) == 32 and steps[0] == 0.0 and steps[-1] == 15.5
    assert trim.taper_radius(2.0, 6.0) == pytest.approx(2.0 * 10 ** (-6 / 20))
    for backoff in (-0.5, 0.3, 16.0):
        with pytest.raises(trim.TrimError):
            trim.taper_radius(1.0, backoff)


def one_code_db(vectors, entry):
    """Largest change of |S21| in dB that one code of either branch makes at this entry."""
    sign_i, code_i, sign_q, code_q = entry
    grid = vectors.grid(sign_i, sign_q)
    here = 20 * math.log10(abs(grid[code_i, code_q]))
    moves = [(code_i + step, code_q) for step in (-1, 1)] + [(code_i, code_q + step) for step in (-1, 1)]
    return max(abs(20 * math.log10(abs(grid[i, q])) - here) for i, q in moves
               if 0 <= i <= codes.CODE_MAX and 0 <= q <= codes.CODE_MAX)


def test_each_taper_step_lands_at_its_radius_within_one_code():
    record = trim.characterise(FakeMacro())
    vectors = record.vectors(trim.TRIM_FREQ)
    for backoff in trim.backoffs():
        table, _, radius = trim.mode_table(record, None, backoff)
        worst = max(abs(20 * math.log10(abs(value) / radius)) - one_code_db(vectors, entry)
                    for entry, value in zip(table, predicted(record, trim.TRIM_FREQ, table)))
        assert worst <= 0.0, f"step {backoff} dB: a state lies {worst:.3f} dB beyond one code from its radius"


def step_errors(record, taper_radius):
    """Step error of every taper step, mean gain against the 0 dB step, with the given radius rule."""
    errors = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(trim, "taper_radius", taper_radius)
        full = measure.mean_gain_db(predicted(record, trim.TRIM_FREQ, trim.mode_table(record)[0]))
        for backoff in trim.backoffs():
            table = trim.mode_table(record, None, backoff)[0]
            errors[backoff] = measure.mean_gain_db(predicted(record, trim.TRIM_FREQ, table)) - full + backoff
    return errors


def test_a_backoff_applied_as_power_is_caught_by_the_step_error():
    record = trim.characterise(FakeMacro())
    right = step_errors(record, trim.taper_radius)
    wrong = step_errors(record, lambda radius, backoff: radius * 10 ** (-trim.check_backoff(backoff) / 10))
    print(f"step error to 9 dB: {max(abs(right[b]) for b in right if b <= 9):.3f} dB amplitude,"
          f" {max(abs(wrong[b]) for b in wrong if b <= 9):.3f} dB as power")
    assert max(abs(right[backoff]) for backoff in right if backoff <= 9.0) < 0.3
    assert max(abs(wrong[backoff]) for backoff in wrong if backoff <= 9.0) > 4.0


def test_mode_table_command_writes_a_table_from_a_record(tmp_path, monkeypatch, capsys):
    record_path, table_path = tmp_path / "die_record.txt", tmp_path / "band2_6db.hex"
    record = trim.characterise(FakeMacro(skew_per_ghz=2.0))
    trim.write_record(record_path, record)
    monkeypatch.setattr("sys.argv", ["trim", "--record", str(record_path), "--band", "2", "--backoff", "6",
                                     "--write", str(table_path)])
    assert trim.main() == 0
    assert trim.read_table(table_path) == trim.mode_table(record, 2, 6.0)[0]

    # Write to standard output without --write
    capsys.readouterr()
    monkeypatch.setattr("sys.argv", ["trim", "--record", str(record_path), "--backoff", "0.5"])
    assert trim.main() == 0
    words = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert [codes.unpack(int(word, 16)) for word in words] == trim.mode_table(record, None, 0.5)[0]


def test_mode_table_command_fails_on_a_bad_record_band_or_backoff(tmp_path, monkeypatch):
    record_path = tmp_path / "die_record.txt"
    trim.write_record(record_path, trim.characterise(FakeMacro()))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(record_path.read_text().replace(" q ", " z ", 1))
    for arguments in (["--record", str(tmp_path / "missing.txt")], ["--record", str(garbled)],
                      ["--record", str(record_path), "--band", "5"], ["--record", str(record_path), "--backoff", "0.3"]):
        monkeypatch.setattr("sys.argv", ["trim", *arguments])
        assert trim.main() == 1


def test_common_radius_follows_the_weaker_branch_in_either_order():
    # Scale the I branch down in one macro and the Q branch in the other
    radii = {}
    for weaker, macro in (("q", FakeMacro(q_gain=0.6)), ("i", FakeMacro(q_gain=1.0 / 0.6))):
        vectors = trim.characterise(macro).vectors(trim.TRIM_FREQ)
        full_i = abs(vectors.i[0][codes.CODE_MAX] - vectors.all_off)
        full_q = abs(vectors.q[0][codes.CODE_MAX] - vectors.all_off)
        radius = trim.common_radius(vectors, trim.target_angles(vectors))
        radii[weaker] = radius / min(full_i, full_q)
        print(f"{weaker} weaker: radius {radius:.3f}, I {full_i:.3f}, Q {full_q:.3f}")
        assert radius < min(full_i, full_q)
    assert radii["i"] == pytest.approx(radii["q"], rel=0.1)
