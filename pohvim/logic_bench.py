"""Decoder logic bench"""
import argparse
import os
import random
import re
import shutil
import subprocess
import sys
import tempfile
from collections import namedtuple
from pathlib import Path

from pohvim import codes, trim

ROOT = Path(__file__).resolve().parent.parent
TABLE = Path("tests/cases/logic_table.hex")
RTL = ("rtl/pvs_decoder.sv", "rtl/clock_gate_model.sv")
BENCH = "tests/logic/pvs_decoder_tb.sv"
RESET_BENCH = "tests/logic/pvs_decoder_reset_tb.sv"
SEED = 19
TIMEOUT_S = 30
FIGURE = re.compile(r"^\s*\w+ = ")

Vector = namedtuple("Vector", "rst_n wr_en wr_addr wr_data state apply")


class BenchError(RuntimeError):
    """A bench could not be built, run or read."""


class Decoder:
    """Reference decoder: the table, the taken state and the output entry as packed words."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.table = [codes.pack(*entry) for entry in codes.ideal_table()]
        self.state = 0
        self.taken = False
        self.entry = self.table[0]

    def read(self, address):
        """Read-back word, which is the taken state's entry for the cycle after an apply."""
        return self.table[self.state] if self.taken else self.table[address]

    def edge(self, vector):
        if not vector.rst_n:
            return

        # The output takes the entry of a state taken at the previous edge, as the entry
        # stood before this edge, and otherwise holds through writes.
        entry = self.table[self.state] if self.taken else self.entry
        self.taken = bool(vector.apply)
        if vector.apply:
            self.state = vector.state
        if vector.wr_en:
            self.table[vector.wr_addr] = vector.wr_data
        self.entry = entry


def idle(rng, count, **fields):
    """Vectors that write nothing and leave the state alone unless told."""
    base = dict(rst_n=1, wr_en=0, apply=0)
    base.update(fields)
    vectors = []
    for _ in range(count):
        values = dict(wr_addr=rng.randrange(codes.STATES), wr_data=rng.randrange(2**14),
                      state=rng.randrange(codes.STATES))
        values.update(base)
        vectors.append(Vector(**values))
    return vectors


def stimulus(trimmed, rng):
    """Every vector of the bench, one a clock cycle."""
    vectors = []
    states = list(range(codes.STATES))

    # Hold reset against writes and applies
    vectors += idle(rng, 3, rst_n=0, wr_en=1, apply=1)
    vectors += idle(rng, 2)

    # Read back the ideal table
    vectors += [idle(rng, 1, wr_addr=address)[0] for address in states]

    # Step the ideal table
    vectors += idle(rng, 8, apply=1)

    # Write the trimmed table in random order while states come and go
    order = rng.sample(states, len(states))
    vectors += [idle(rng, 1, wr_en=1, wr_addr=address, wr_data=trimmed[address], apply=rng.randrange(2))[0]
                for address in order]

    # Read back the trimmed table with apply low
    vectors += [idle(rng, 1, wr_addr=address)[0] for address in rng.sample(states, len(states))]

    # Read back while a new state is taken at every edge
    order = rng.sample(states, len(states))
    vectors += [idle(rng, 1, wr_addr=address, state=state, apply=1)[0] for address, state in zip(states, order)]

    # Drop apply at random while the state input keeps moving
    vectors += [idle(rng, 1, apply=rng.randrange(2))[0] for _ in range(64)]
    for _ in range(4):
        vectors += idle(rng, 1, apply=1)
        vectors += idle(rng, 4)

    # Overwrite entries while their states are applied
    for _ in range(8):
        state = rng.randrange(codes.STATES)
        vectors += idle(rng, 1, state=state, apply=1)
        vectors += idle(rng, 2, wr_en=1, wr_addr=state)

    # Reload the whole table under a held state, read it back and apply the state again
    state = rng.randrange(codes.STATES)
    vectors += idle(rng, 1, state=state, apply=1)
    vectors += idle(rng, 2)
    vectors += [idle(rng, 1, wr_en=1, wr_addr=address)[0] for address in rng.sample(states, len(states))]
    vectors += [idle(rng, 1, wr_addr=address)[0] for address in states]
    vectors += idle(rng, 1, state=state, apply=1)
    vectors += idle(rng, 2)

    # Reset in the middle, then read back and step the ideal table
    vectors += idle(rng, 2, rst_n=0, wr_en=1, apply=1)
    vectors += idle(rng, 2)
    vectors += [idle(rng, 1, wr_addr=address)[0] for address in states]
    order = rng.sample(states, len(states))
    vectors += [idle(rng, 1, wr_addr=address, state=state, apply=1)[0] for address, state in zip(states, order)]

    # Let the last state reach the outputs
    vectors += idle(rng, 2)
    return vectors


def expected(vectors):
    """Read-back word and output entry before each vector's rising edge."""
    decoder = Decoder()
    results = []
    for vector in vectors:
        if not vector.rst_n:
            decoder.reset()
        results.append((decoder.read(vector.wr_addr), decoder.entry))
        decoder.edge(vector)
    return results


def write_vectors(path, vectors, results):
    with open(path, "w") as handle:
        for vector, (read, entry) in zip(vectors, results):
            handle.write(f"{vector.rst_n:x} {vector.wr_en:x} {vector.wr_addr:02x} {vector.wr_data:04x} "
                         f"{vector.state:02x} {vector.apply:x} {read:04x} {entry:04x}\n")


def read_trimmed(path):
    """Trimmed table as packed words."""
    try:
        table = trim.read_table(path)
    except OSError as error:
        raise BenchError(f"cannot read the table: {error}") from None
    except trim.TrimError as error:
        raise BenchError(f"bad table: {error}") from None
    return [codes.pack(*entry) for entry in table]


def run(command, log, what):
    """Run a tool from the project root and return its output."""
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} took more than {TIMEOUT_S} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        for line in (done.stdout + done.stderr).splitlines()[-20:]:
            print(f"  {line}", file=sys.stderr)
        raise BenchError(f"{what} exited with {done.returncode}, see {log}")
    return done.stdout


def count(output, name, log):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"found {len(found)} '{name} = N' lines in {log}")
    return int(found[0])


def simulate(folder, bench, top, plusargs=()):
    """Compile one bench with the decoder, run it and return its output."""
    binary = folder / f"{top}.vvp"
    print(f"logic bench: compiling {bench}", file=sys.stderr, flush=True)
    run(["iverilog", "-g2012", "-I", "rtl", "-s", top, "-o", str(binary), bench, *RTL],
        folder / f"{top}_compile.log", f"iverilog on {bench}")
    print(f"logic bench: running {top}", file=sys.stderr, flush=True)
    output = run(["vvp", "-n", str(binary), *plusargs], folder / f"{top}.log", f"vvp on {top}")

    # Echo the bench's progress but not its counts, which the sign-off tool would take for figures
    for line in output.splitlines():
        if not FIGURE.match(line):
            print(f"  {line}", file=sys.stderr)
    return output


def main():
    parser = argparse.ArgumentParser(description="Check the decoder RTL in Icarus against the table model.")
    parser.add_argument("--table", default=str(ROOT / TABLE), help="trimmed table to load (default: %(default)s)")
    options = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="pohvim_logic_")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic bench: working in {folder}", file=sys.stderr, flush=True)

    try:
        # Check the tools
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on the PATH")

        # Write the vectors and expected values from the model
        trimmed = read_trimmed(options.table)
        vectors = stimulus(trimmed, random.Random(SEED))
        vector_path = folder / "logic_vectors.txt"
        write_vectors(vector_path, vectors, expected(vectors))
        print(f"logic bench: wrote {len(vectors)} vectors from {options.table}", file=sys.stderr, flush=True)

        # Run the self-checking bench
        output = simulate(folder, BENCH, "pvs_decoder_tb", [f"+vectors={vector_path}"])
        log = folder / "pvs_decoder_tb.log"
        checked = count(output, "checked", log)
        if checked != len(vectors):
            raise BenchError(f"the bench checked {checked} of {len(vectors)} vectors")
        mismatches = count(output, "mismatches", log)
        print(f"logic bench: {mismatches} mismatches over {checked} vectors", file=sys.stderr, flush=True)

        # Run the reset bench
        output = simulate(folder, RESET_BENCH, "pvs_decoder_reset_tb")
        log = folder / "pvs_decoder_reset_tb.log"
        samples = count(output, "samples", log)
        if samples == 0:
            raise BenchError("the reset bench took no samples")
        unknown = count(output, "unknown_after_reset", log)
        print(f"logic bench: {unknown} unknown outputs over {samples} samples after reset", file=sys.stderr, flush=True)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    print(f"mismatches = {mismatches}")
    print(f"unknown_after_reset = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
