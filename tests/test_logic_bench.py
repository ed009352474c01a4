"""Decoder logic bench on the RTL, a planted fault and bad tables"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pohvim import codes, logic_bench

ROOT = Path(__file__).resolve().parent.parent
FAULT = Path("tests/faults/decoder_reads_state.patch")
TABLE = ROOT / "tests/cases/logic_table.hex"


def run_bench(project, folder, *arguments, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(project))
    if path is not None:
        env["PATH"] = path
    done = subprocess.run([sys.executable, "-m", "pohvim.logic_bench", *arguments], cwd=project, env=env,
                          capture_output=True, text=True, timeout=120)
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", done.stdout, re.MULTILINE)}
    return done, figures


def test_bench_passes_on_the_rtl(tmp_path):
    print("running the logic bench on the decoder RTL")
    done, figures = run_bench(ROOT, tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"mismatches": 0, "unknown_after_reset": 0}


def test_fault_gives_mismatches(tmp_path):
    # Copy what the bench reads
    project = tmp_path / "project"
    shutil.copytree(ROOT / "pohvim", project / "pohvim", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "rtl", project / "rtl")
    shutil.copytree(ROOT / "tests/logic", project / "tests/logic")
    (project / "tests/cases").mkdir(parents=True)
    shutil.copy(TABLE, project / "tests/cases")

    # Plant the fault
    print(f"applying {FAULT} to a copy")
    for extra in (["--dry-run"], []):
        done = subprocess.run(["patch", "-p1", *extra, "-i", str(ROOT / FAULT)], cwd=project,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    assert "read_address = taken_q ? state : wr_addr;" in (project / "rtl/pvs_decoder.sv").read_text()

    print("running the logic bench on the faulty copy")
    done, figures = run_bench(project, tmp_path / "run")
    assert done.returncode == 0, done.stderr
    assert figures["mismatches"] > 0
    assert figures["unknown_after_reset"] == 0


def step(decoder, **fields):
    values = dict(rst_n=1, wr_en=0, wr_addr=0, wr_data=0, state=0, apply=0)
    values.update(fields)
    decoder.edge(logic_bench.Vector(**values))


def test_reference_takes_a_state_one_edge_late():
    print("stepping the reference decoder through two states")
    decoder = logic_bench.Decoder()
    step(decoder, state=5, apply=1)
    assert decoder.entry == decoder.table[0]
    step(decoder, state=9, apply=1)
    assert decoder.entry == decoder.table[5]
    step(decoder)
    assert decoder.entry == decoder.table[9]


def test_reference_reads_the_taken_state_for_one_cycle():
    print("reading the reference decoder back around an apply")
    decoder = logic_bench.Decoder()
    step(decoder, wr_en=1, wr_addr=3, wr_data=0x1234)
    step(decoder, wr_en=1, wr_addr=7, wr_data=0x0567)
    assert decoder.read(3) == 0x1234
    step(decoder, state=7, apply=1)
    assert decoder.read(3) == 0x0567
    step(decoder, state=9, apply=0)
    assert decoder.read(3) == 0x1234
    assert decoder.entry == 0x0567
    step(decoder, rst_n=0)
    decoder.reset()
    assert decoder.read(3) == decoder.table[3] != 0x1234


def test_reference_holds_through_a_reload():
    print("reloading the reference decoder's table under a held state")
    decoder = logic_bench.Decoder()
    ideal = list(decoder.table)
    step(decoder, state=5, apply=1)
    step(decoder)
    for address in range(codes.STATES):
        step(decoder, wr_en=1, wr_addr=address, wr_data=0x3FFF - ideal[address])
    step(decoder)
    assert decoder.entry == ideal[5]
    step(decoder, state=5, apply=1)
    assert decoder.entry == ideal[5]
    step(decoder)
    assert decoder.entry == 0x3FFF - ideal[5]


BAD_LAST_WORDS = {"not hex": ["1g80"], "prefixed": ["0x1f"], "too wide": ["7fff"], "missing": [], "doubled": ["1f80", "1f80"]}


@pytest.mark.parametrize("name", sorted(BAD_LAST_WORDS))
def test_bad_table_fails(tmp_path, name):
    print(f"running the logic bench on a table whose last word is {name}")
    table = tmp_path / "table.hex"
    table.write_text("\n".join(TABLE.read_text().split()[:63] + BAD_LAST_WORDS[name]) + "\n")
    done, figures = run_bench(ROOT, tmp_path, "--table", str(table))
    assert done.returncode != 0
    assert "bad table" in done.stderr
    assert not figures


def test_missing_table_fails(tmp_path):
    print("running the logic bench on a table that does not exist")
    done, figures = run_bench(ROOT, tmp_path, "--table", str(tmp_path / "absent.hex"))
    assert done.returncode != 0
    assert not figures


def test_missing_simulator_fails(tmp_path):
    print("running the logic bench with no simulator on the PATH")
    empty = tmp_path / "empty"
    empty.mkdir()
    done, figures = run_bench(ROOT, tmp_path, path=str(empty))
    assert done.returncode != 0
    assert "iverilog" in done.stderr
    assert not figures
