"""Ring growth on synthetic kicks with known answers"""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pohvim import kick_bench, measure

ROOT = Path(__file__).resolve().parent.parent
RING_HZ = 25e9
STEP_S = 1e-12
STOP_S = 21.2e-9
KICK_S = 0.5e-9


def times():
    return np.arange(0.0, STOP_S + STEP_S / 2, STEP_S)


def tank(time, kick, amplitude, quality=None, growth_per_s=0.0, level=1.0):
    """A node at level that rings at 25 GHz from the kick on."""
    if quality is not None:
        growth_per_s = -math.pi * RING_HZ / quality
    since = np.clip(time - kick, 0.0, None)
    ring = amplitude * np.exp(growth_per_s * since) * np.sin(2.0 * math.pi * RING_HZ * since)
    return level + np.where(time >= kick, ring, 0.0)


def run_file(folder, name, columns):
    data = np.column_stack([times()] + columns)
    np.savetxt(folder / name, data, fmt="%.12e")


def kick_of(node):
    return next(kick for kick, nodes in kick_bench.KICKS if node in nodes)


def damped_columns(time):
    return [tank(time, kick_of(node), 10e-3, quality=10) for node in kick_bench.NODES]


def test_lossless_tank_reads_one():
    time = times()
    ratio = kick_bench.growth(time, tank(time, KICK_S, 1e-3), KICK_S)
    print(f"lossless tank: {ratio:.4f}")
    assert ratio == pytest.approx(1.0, abs=0.02)


def test_negative_loss_reads_above_one():
    time = times()
    ratio = kick_bench.growth(time, tank(time, KICK_S, 1e-3, growth_per_s=1e8), KICK_S)
    print(f"growing tank: {ratio:.4f}")
    assert ratio > 1.0
    assert ratio == pytest.approx(math.exp(0.4), rel=0.05)


def test_damped_tank_reads_zero():
    time = times()
    assert kick_bench.growth(time, tank(time, KICK_S, 0.1, quality=10), KICK_S) == 0.0


def test_slow_tail_without_ring_reads_zero():
    time = times()
    tail = 2.0 + np.where(time >= KICK_S, 0.1 * np.exp(-np.clip(time - KICK_S, 0.0, None) / 10e-9), 0.0)
    assert kick_bench.growth(time, tail, KICK_S) == 0.0


def test_ring_under_the_floor_reads_zero():
    time = times()
    assert kick_bench.growth(time, tank(time, KICK_S, 4e-6), KICK_S) == 0.0


@pytest.mark.parametrize("position", range(len(kick_bench.NODES)))
def test_worst_node_is_picked_in_any_column(position):
    time = times()
    columns = damped_columns(time)
    node = kick_bench.NODES[position]
    columns[position] = tank(time, kick_of(node), 10e-3, growth_per_s=1e8)
    ratios = kick_bench.code_growth(np.column_stack([time] + columns))
    print(f"growing {node}: {ratios[node]:.4f}")
    assert kick_bench.worst_growth(ratios)[0] == node
    assert max(ratio for name, ratio in ratios.items() if name != node) == 0.0


def test_worst_node_ignores_dictionary_order():
    ratios = {"code0.si": 0.2, "code63.xq_n": 0.7, "code0.bi_p": 0.0}
    shuffled = dict(reversed(list(ratios.items())))
    assert kick_bench.worst_growth(ratios) == ("code63.xq_n", 0.7)
    assert kick_bench.worst_growth(shuffled) == ("code63.xq_n", 0.7)


def test_uncovered_window_fails():
    time = times()
    short = time < 15e-9
    with pytest.raises(measure.MeasurementError):
        kick_bench.growth(time[short], tank(time, 11e-9, 1e-3)[short], 11e-9)


def test_coarse_samples_fail():
    time = times()[::20]
    with pytest.raises(measure.MeasurementError):
        kick_bench.growth(time, tank(time, KICK_S, 1e-3), KICK_S)


def test_unkicked_node_fails():
    time = times()
    columns = damped_columns(time)
    columns[0] = np.full_like(time, 2.3)
    with pytest.raises(measure.MeasurementError):
        kick_bench.code_growth(np.column_stack([time] + columns))


def write_log(folder, text="Note: Dynamic gmin stepping completed\n"):
    (folder / "run.log").write_text(text)


def run_post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", "pohvim.kick_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def write_runs(folder):
    time = times()
    for code in kick_bench.CODES:
        run_file(folder, f"kick_code{code}.txt", damped_columns(time))


def test_post_script_prints_the_worst_growth(tmp_path):
    time = times()
    write_log(tmp_path)
    for code in kick_bench.CODES:
        columns = damped_columns(time)
        if code == 63:
            columns[kick_bench.NODES.index("sq")] = tank(time, kick_of("sq"), 10e-3)
        run_file(tmp_path, f"kick_code{code}.txt", columns)
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 0
    value = float(done.stdout.split("ring_growth =")[1])
    assert value == pytest.approx(1.0, abs=0.02)
    assert "code63.sq" in done.stderr


def test_missing_file_fails(tmp_path):
    write_log(tmp_path)
    run_file(tmp_path, "kick_code0.txt", damped_columns(times()))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "ring_growth" not in done.stdout


def test_garbled_file_fails(tmp_path):
    write_log(tmp_path)
    run_file(tmp_path, "kick_code0.txt", damped_columns(times()))
    width = 1 + len(kick_bench.NODES)
    (tmp_path / "kick_code63.txt").write_text(" ".join(["0.0"] * width) + "\n" + " ".join(["1e-12"] + ["2.3V"] * (width - 1)) + "\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "ring_growth" not in done.stdout


def test_transient_operating_point_fails(tmp_path):
    write_runs(tmp_path)
    write_log(tmp_path, "Note: Transient op started\nNote: Transient op finished successfully\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "ring_growth" not in done.stdout


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "ring_growth" not in done.stdout
