"""Flow and power bench parsers on made-up reports"""
import re
from pathlib import Path

import pytest

from pohvim import flow_bench, power_bench

CASES = Path(__file__).resolve().parent / "cases"


def test_clean_corner_log():
    text = (CASES / "flow_sta_clean.log").read_text()
    values = flow_bench.corner_figures(text, "clean")
    print(values)
    assert values == pytest.approx({"clock_period_ns": 10.0, "setup_slack_ns": 2.314, "latch_borrow_ns": 0.9286,
                                    "hold_slack_ns": 0.1873})


def test_borrowing_latch_counts_at_its_closing_edge():
    text = (CASES / "flow_sta_borrow.log").read_text()
    values = flow_bench.corner_figures(text, "borrow")
    print(values)
    # The worst margin is 4.0 - 2.0 at rows[7], below the flop's 2.314 and the 2.2 left at rows[12]
    assert values["setup_slack_ns"] == pytest.approx(2.0)
    assert values["latch_borrow_ns"] == pytest.approx(2.7)

    # Count a latch that does not borrow at its own slack
    early = text.replace("rise 2.9000 4.8575 0.0000", "rise 1.5000 4.8575 0.0000")
    assert flow_bench.corner_figures(early, "early")["setup_slack_ns"] == pytest.approx(1.5)


def test_latch_over_its_allowance_is_negative():
    text = (CASES / "flow_sta_over_allowance.log").read_text()
    values = flow_bench.corner_figures(text, "over allowance")
    print(values)
    assert values["setup_slack_ns"] == pytest.approx(-0.4286)
    assert values["latch_borrow_ns"] == pytest.approx(0.9286)


def test_latch_without_its_borrow_fails():
    text = (CASES / "flow_sta_no_borrow.log").read_text()
    with pytest.raises(flow_bench.FlowError, match="max time borrow of rows.2..bits.8..latch/D"):
        flow_bench.corner_figures(text, "no borrow")


def test_bad_endpoint_list_fails():
    text = (CASES / "flow_sta_borrow.log").read_text()
    cases = {
        "no setup_endpoints section": text.replace("setup_endpoints begin\n", ""),
        "lists no setup endpoints": text[:text.index("setup_endpoints begin")] + "setup_endpoints begin\nsetup_endpoints end\n"
                                    + text[text.index("clock_period_ns"):],
        "can't read the endpoint line": text.replace("rows[40].gate.latch/E - 4.1200 - - setup", "rows[40].gate.latch/E 4.1200"),
        "is no latch but has a time borrow": text.replace("rows[40].gate.latch/E - 4.1200 - -", "rows[40].gate.latch/E - 4.1200 1.0 0.5"),
        "borrows 5.0 ns of 4.0 ns": text.replace("fall 0.0000 4.0000 2.0000", "fall 0.0000 4.0000 5.0000"),
        "not OpenSTA's": text.replace("opensta_setup_slack_ns = 0.0000", "opensta_setup_slack_ns = -0.1000"),
        "opensta_setup_slack_ns 0 times": text.replace("opensta_setup_slack_ns = 0.0000\n", ""),
    }
    for message, garbled in cases.items():
        print(f"checking that a log whose endpoint list is bad fails with '{message}'")
        with pytest.raises(flow_bench.FlowError, match=re.escape(message)):
            flow_bench.corner_figures(garbled, "garbled")


def test_unconstrained_endpoints_fail():
    text = (CASES / "flow_sta_unconstrained.log").read_text()
    with pytest.raises(flow_bench.FlowError, match="unconstrained"):
        flow_bench.corner_figures(text, "unconstrained")


def test_slack_that_is_no_number_fails():
    text = (CASES / "flow_sta_no_hold.log").read_text()
    with pytest.raises(flow_bench.FlowError, match="not a number"):
        flow_bench.corner_figures(text, "no hold")


def test_missing_section_and_error_lines_fail():
    text = (CASES / "flow_sta_clean.log").read_text()
    with pytest.raises(flow_bench.FlowError, match="check_setup"):
        flow_bench.corner_figures(text.replace("check_setup end\n", ""), "cut")
    with pytest.raises(flow_bench.FlowError, match="Error"):
        flow_bench.corner_figures("Error: cannot read file x.spef\n" + text, "error")


def test_route_metric():
    assert flow_bench.read_metric(CASES / "flow_route.json", "detailedroute__route__drc_errors") == 0
    with pytest.raises(flow_bench.FlowError, match="no number"):
        flow_bench.read_metric(CASES / "flow_route.json", "finish__design__die__area")


def test_default_input_power_dropped():
    text = (CASES / "power_cell.lib").read_text()
    kept, dropped = power_bench.drop_default_input_power(text)
    print(kept)
    # Drop only the clock pin's unconditional group, which has conditional siblings
    assert dropped == 1
    assert "0.031" not in kept
    assert all(value in kept for value in ("0.011", "0.010", "0.002", "0.025"))
    assert kept.count("{") == kept.count("}")


def test_analog_power_from_the_deck_log():
    log = "Doing analysis at TEMP = 27.000000\nanalog_power_mw     =  2.73015e+01\n"
    assert power_bench.read_figure(log, "analog_power_mw", "run.log") == pytest.approx(27.3015)
    with pytest.raises(power_bench.BenchError):
        power_bench.read_figure("power_mw = 27.3\n", "analog_power_mw", "run.log")


def test_clock_gate_map_needs_the_flow(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(power_bench.BenchError, match="FLOW_HOME"):
        power_bench.clock_gate_map()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(power_bench.BenchError, match="no clock-gate mapping"):
        power_bench.clock_gate_map()


def test_both_power_readings(tmp_path):
    print("synthesising the decoder and estimating its power with both Liberty files")
    corrected, shipped = power_bench.decoder_power_mw("tt", 1.2, tmp_path)
    print(f"corrected {corrected:.3f} mW, as shipped {shipped:.3f} mW")
    # The shipped Liberty adds the unconditional clock energy, so it must read higher
    assert 0.1 < corrected < shipped < 10
    with pytest.raises(power_bench.BenchError, match="no Liberty"):
        power_bench.decoder_power_mw("xx", 1.2, tmp_path)
