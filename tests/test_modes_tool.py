"""Modes tool: searches, figures and record"""
import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from pohvim import trim
from pohvim.measure import MeasurementError
from pohvim.tester import Result

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import modes  # noqa: E402

ALL_OFF = 0.01 + 0.005j


def branch(branch_name, sign, code, freq):
    """An ideal branch vector with a slope of phase over frequency, plus the all-off vector."""
    angle = (0.0 if branch_name == "i" else 90.0) + 180.0 * sign + 2.0 * (freq - trim.TRIM_FREQ) / 1e9
    return ALL_OFF + 1.5 * code / 63 * cmath.exp(1j * math.radians(angle))


def s21(state, freq):
    sign_i, code_i, sign_q, code_q = state
    return branch("i", sign_i, code_i, freq) + branch("q", sign_q, code_q, freq) - ALL_OFF


def die_record(freqs=trim.RECORD_FREQS):
    readings = {(name, sign): np.array([[branch(name, sign, code, freq) for freq in freqs] for code in trim.TRIM_CODES])
                for name in ("i", "q") for sign in (0, 1)}
    return trim.DieRecord(freqs=list(freqs), readings=readings)


class FakeTester:
    """Answers from the ideal vector sum, with a gain error added to every state at one taper step."""
    gain_error_db = {}

    def __init__(self, header, netlist, folder, name):
        self.name = name

    def measure(self, states, freqs, noise=False):
        scale = 10 ** (self.gain_error_db.get(self.name, 0.0) / 20)
        results = []
        for index, state in enumerate(states):
            result = Result(s21={freq: scale * s21(state, freq) for freq in freqs},
                            s11={freq: 0.1 + 0.001j * index for freq in freqs})
            result.nf_db = 10.0 + index / 100 if noise else None
            results.append(result)
        return results


class FailingTester(FakeTester):
    def measure(self, states, freqs, noise=False):
        raise MeasurementError("ngspice failed on band2_1.sp (exit 1)")


def trim_run(folder, log="trim bench: working\nphase_rms_19_deg = 0.45\n", files=modes.TRIM_FILES):
    folder.mkdir(parents=True)
    for name in files:
        (folder / name).write_text("* made by the test\n")
    (folder / "command.log").write_text(log)
    if "die_record.txt" in files:
        trim.write_record(folder / "die_record.txt", die_record())
    return folder


def held(holds, folder):
    (folder / "header.spice").write_text("* made by the test\n")
    for hold in holds:
        if hold.error is None:
            modes.run_hold(hold, folder, folder)
    return holds


def numbers(line):
    return [float(word) for word in line.split() if word not in ("ok", "over")]


def marks(line):
    return [word for word in line.split() if word in ("ok", "over")]


@pytest.fixture(autouse=True)
def fake_tester(monkeypatch):
    FakeTester.gain_error_db = {}
    monkeypatch.setattr(modes, "SpiceTester", FakeTester)


def test_a_complete_trim_run_is_taken(tmp_path):
    print("a trim run with every file")
    assert modes.trim_failure(trim_run(tmp_path / "typ"), 0) is None


def test_a_trim_run_without_its_die_record_fails(tmp_path):
    print("a trim run that left no die record")
    folder = trim_run(tmp_path / "typ", files=[name for name in modes.TRIM_FILES if name != "die_record.txt"])
    assert "die_record.txt" in modes.trim_failure(folder, 0)


def test_the_trim_bench_reason_is_kept(tmp_path):
    print("a trim run that ended in the bench's own failure")
    folder = trim_run(tmp_path / "slow_cold", log="trim: measuring\ntrim bench failed: no code pair lies within 0.5"
                                                   " degrees of 11.25 degrees\n", files=["header.spice", "cells.spice"])
    reason = modes.trim_failure(folder, 1)
    assert reason.startswith("trim bench failed: no code pair")
    assert "die_record.txt" in reason


def test_a_failed_signoff_run_without_a_log_fails(tmp_path):
    print("signoff sim ended with exit 2 and wrote nothing")
    assert "exit 2" in modes.trim_failure(tmp_path / "missing", 2)


def test_a_trim_run_without_figures_fails(tmp_path):
    print("a trim run with every file but no figures in its log")
    folder = trim_run(tmp_path / "typ", log="trim bench: working\ntrim: verifying 64 states\n")
    assert "figures" in modes.trim_failure(folder, 0)


def test_a_missed_trim_row_keeps_the_die_record(tmp_path):
    print("signoff sim exits 1 on a trim row while the run left its figures and files")
    assert modes.trim_failure(trim_run(tmp_path / "slow_cold"), 1) is None


def test_every_table_is_searched_from_the_record():
    print("searching the sub-band tables and taper steps of an ideal die record")
    holds = modes.plan_holds("typ", die_record())
    assert [hold.name for hold in holds] == ["band1", "band2", "band3", "band4", "taper0", "taper6", "taper9",
                                             "taper12", "taper15p5"]
    assert all(hold.error is None and len(hold.table) == 64 for hold in holds)
    assert holds[0].freqs == pytest.approx([17.8e9, 18.1e9, 18.4e9])
    assert holds[4].freqs == [trim.TRIM_FREQ]
    assert holds[8].radius == pytest.approx(holds[4].radius * 10 ** (-15.5 / 20))


def test_a_failed_search_is_kept():
    print("a die record at 19 GHz only, so the sub-band searches fail")
    holds = modes.plan_holds("typ", die_record([trim.TRIM_FREQ]))
    assert "18.1 GHz" in holds[0].error
    assert all(hold.error.startswith("search failed") for hold in holds[:4])
    assert all(hold.error is None for hold in holds[4:])


def test_figures_of_an_ideal_macro(tmp_path):
    print("holding every table of an ideal macro")
    holds = held(modes.plan_holds("typ", die_record()), tmp_path)
    rows = modes.subband_figures(holds[0])
    assert [row["freq"] for row in rows] == pytest.approx([17.8e9, 18.1e9, 18.4e9])
    assert max(row["phase_rms_deg"] for row in rows) < 0.5
    assert rows[0]["s11_max_db"] == pytest.approx(20 * math.log10(abs(0.1 + 0.063j)))
    taper = modes.taper_figures(holds[5])
    assert taper["nf_state"] == 63
    assert taper["nf_max_db"] == pytest.approx(10.63)
    lines = modes.taper_lines(holds[4:])
    assert len(lines) == 5 and modes.over_count(lines) == 0
    assert numbers(lines[2])[5] == pytest.approx(0.0, abs=0.1)
    assert marks(lines[2]) == ["ok"] * 3 and marks(lines[3]) == []


@pytest.mark.parametrize("name, error_db, marked", [("taper6", 0.2, "ok"), ("taper9", 0.7, "over"),
                                                    ("taper12", 0.7, None)])
def test_step_error_is_marked_up_to_9_db(tmp_path, name, error_db, marked):
    print(f"{name} with {error_db} dB of gain error")
    FakeTester.gain_error_db = {name: error_db}
    holds = held(modes.plan_holds("typ", die_record())[4:], tmp_path)
    line = next(line for hold, line in zip(holds, modes.taper_lines(holds)) if hold.name == name)
    assert numbers(line)[5] == pytest.approx(error_db, abs=0.1)
    assert marks(line) == (["ok", "ok", marked] if marked else [])


def test_a_failed_step_0_fails_every_step_error(tmp_path):
    print("step 0 failed, so no step has an error")
    holds = modes.plan_holds("typ", die_record())[4:]
    holds[0].error = "ngspice failed on taper0_1.sp (exit 1)"
    lines = modes.taper_lines(held(holds, tmp_path))
    assert lines[0].split()[:3] == ["0", "failed:", "ngspice"]
    assert all(numbers(line.replace("failed", "")) and "failed" in line for line in lines[1:])
    assert all("step 0 failed" in hold.error for hold in holds[1:])


def test_a_tester_failure_is_kept(tmp_path, monkeypatch):
    print("the tester fails on sub-band 2")
    monkeypatch.setattr(modes, "SpiceTester", FailingTester)
    hold = held(modes.plan_holds("typ", die_record())[1:2], tmp_path)[0]
    assert hold.results is None
    assert modes.subband_lines(hold) == ["   2  failed: ngspice failed on band2_1.sp (exit 1)"]


def test_a_result_without_a_frequency_fails(tmp_path):
    print("a sub-band result that lacks its upper edge")
    hold = held(modes.plan_holds("typ", die_record())[:1], tmp_path)[0]
    del hold.results[5].s21[hold.freqs[-1]]
    assert "failed: no figures" in modes.subband_lines(hold)[0]


def test_the_record_keeps_failed_corners_and_tables(tmp_path, monkeypatch):
    print("two corners, one whose trim failed and one whose sub-band 3 hold failed")
    trim_run(modes.trim_folder(tmp_path, "typ"))
    trim_run(modes.trim_folder(tmp_path, "fast_hot"), log="trim bench failed: the all-off state measured twice differs\n",
             files=["header.spice"])

    def fake_trim(corner, work, keep):
        corner.command = f"signoff sim {modes.CONFIG} trim --corner {corner.name}"
        corner.exit = 0 if corner.name == "typ" else 1
        corner.error = modes.trim_failure(modes.trim_folder(work, corner.name), corner.exit)
        return corner

    real_hold = modes.run_hold

    def hold_or_fail(hold, folder, work):
        if hold.name == "band3":
            hold.error = "ngspice reported 'singular matrix' in band3_1.log"
            hold.seconds = 1.0
            return hold
        return real_hold(hold, folder, work)

    monkeypatch.setattr(modes, "run_trim", fake_trim)
    monkeypatch.setattr(modes, "run_hold", hold_or_fail)
    corners = [modes.Corner("typ"), modes.Corner("fast_hot")]
    modes.run(corners, tmp_path, 2, False)
    record = tmp_path / "modes.txt"
    found, over = modes.write_record(record, corners, "tools/modes.py --corners typ,fast_hot")
    text = record.read_text()
    print(text)

    assert text.startswith("# Generated by tools/modes.py (tools/modes.py --corners typ,fast_hot) on ")
    assert "at commit " in text.splitlines()[0]
    assert "## typ" in text and "## fast_hot" in text
    assert "failed: trim bench failed: the all-off state measured twice differs" in text
    assert "   3  failed: ngspice reported 'singular matrix'" in text
    assert len(found) == 2 and over == 0
    rows = [line.split() for line in text.splitlines() if "##" not in line and "failed" not in line]
    assert sum(len(words) == 9 and words[0] in ("1", "2", "4") for words in rows) == 9
    assert sum(len(words) in (9, 12) and words[0] in ("0", "6", "9", "12", "15.5") for words in rows) == 5


def test_a_kept_trim_run_is_not_run_again(tmp_path, monkeypatch):
    print("keeping a complete trim run, so signoff sim must not start")
    trim_run(modes.trim_folder(tmp_path, "typ"))
    monkeypatch.setattr(modes.subprocess, "run", lambda *args, **kwargs: pytest.fail("signoff sim started"))
    corner = modes.run_trim(modes.Corner("typ"), tmp_path, True)
    assert corner.reused and corner.error is None
    corner.hold_folder = tmp_path / "typ" / "holds"
    assert modes.corner_lines(corner)[0].startswith("trim: kept from an earlier run of `signoff sim")
