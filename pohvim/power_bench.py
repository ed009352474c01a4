"""Decoder power added to the analog power bench"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DONT_USE = ("sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2")
CLOCK_BUFFER = "sg13g2_buf_4"
CLOCK_WIRE_PF = 0.012
TIMEOUT_S = 120


class BenchError(RuntimeError):
    """A step of the bench that failed or printed nothing usable."""


def log(message):
    print(f"power bench: {message}", file=sys.stderr, flush=True)


def read_figure(text, name, where):
    """The last value printed as 'name = number' in a log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise BenchError(f"{where} prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        value = None
    if value is None or not math.isfinite(value):
        raise BenchError(f"{where}: {name} = {found[-1]} is not a number")
    return value


def group_spans(text):
    """Every Liberty group as (keyword, start of its line, end, parent index)."""
    groups, stack = [], []
    for match in re.finditer(r"[{}]", text):
        if match.group() == "{":
            line_start = text.rfind("\n", 0, match.start()) + 1
            keyword = text[line_start:match.start()].split("(")[0].strip()
            parent = stack[-1] if stack else None
            groups.append([keyword, line_start, None, parent])
            stack.append(len(groups) - 1)
        else:
            if not stack:
                raise BenchError("unbalanced braces in the Liberty file")
            groups[stack.pop()][2] = match.end()
    if stack:
        raise BenchError("unbalanced braces in the Liberty file")
    return groups


def drop_default_input_power(text):
    """Liberty text without an input pin's unconditional internal_power beside conditional ones.

    OpenSTA adds the unconditional group to the conditional ones instead of using it only for
    the states they leave out. On sg13g2_dfrbpq_1 that gives 53 fJ of clock energy a cycle,
    where ngspice on the kit's cell netlist and the conditional tables alone give 20 fJ.
    """
    groups = group_spans(text)
    powers = {}
    for index, (keyword, start, end, parent) in enumerate(groups):
        if keyword == "internal_power" and parent is not None and groups[parent][0] == "pin":
            body = text[start:end]
            if "related_pin" not in body:
                powers.setdefault(parent, []).append((index, "when" in body))
    drop = []
    for members in powers.values():
        if any(conditional for _, conditional in members):
            drop += [groups[index][1:3] for index, conditional in members if not conditional]
    kept, last = [], 0
    for start, end in sorted(drop):
        kept.append(text[last:start])
        last = end
    kept.append(text[last:])
    return "".join(kept), len(drop)


def nominal_voltage(text):
    match = re.search(r"^\s*nom_voltage\s*:\s*([0-9.]+)", text, re.MULTILINE)
    if not match:
        raise BenchError("the Liberty file has no nom_voltage")
    return float(match.group(1))


def run(command, log_path, what, environment=None):
    log(f"{what}, log in {log_path}")
    try:
        result = subprocess.run(command, cwd=log_path.parent, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} took over {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    log_path.write_text(output)
    if result.returncode != 0 or re.search(r"^(Error|ERROR)", output, re.MULTILINE):
        raise BenchError(f"{what} failed, see {log_path}")
    return result.stdout


def clock_gate_map():
    """The flow platform's OPENROAD_CLKGATE, which places the row gates."""
    if "FLOW_HOME" not in os.environ:
        raise BenchError("FLOW_HOME is not set, so the flow's clock-gate mapping can't be found")
    path = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/cells_clkgate.v"
    if not path.is_file():
        raise BenchError(f"no clock-gate mapping at {path}")
    return path


def synthesise(liberty, work):
    netlist = work / "pvs_decoder.v"
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    sources = f"{ROOT / 'rtl' / 'pvs_decoder.sv'} {clock_gate_map()}"
    script = [
        f"read_liberty -lib {liberty}",
        f"read_slang -D SYNTHESIS -D OPENROAD_CLKGATE -I {ROOT / 'rtl'} --top pvs_decoder {sources}",
        "synth -top pvs_decoder -flatten",
        f"dfflibmap -liberty {liberty} {dont_use}",
        "opt_clean",
        f"abc -liberty {liberty} {dont_use}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr {netlist}",
    ]
    (work / "synth.ys").write_text("\n".join(script) + "\n")
    run(["yosys", "-q", "-l", str(work / "synth.log"), str(work / "synth.ys")],
        work / "synth.out", "synthesising rtl/pvs_decoder.sv")
    stats = (work / "synth.log").read_text()
    cells = re.findall(r"^\s*(\d+)\s+\S+\s+cells$", stats, re.MULTILINE)
    area = re.findall(r"Chip area for module '\\pvs_decoder': ([0-9.]+)", stats)
    if not cells or not area:
        raise BenchError(f"no cell count or area in {work / 'synth.log'}")
    log(f"{cells[-1]} cells, {float(area[-1]):.0f} um2")
    return netlist


def estimate_mw(liberty, netlist, text, process, vddd, work, reading):
    """OpenSTA's power of the synthesised decoder with one Liberty file."""
    environment = dict(
        os.environ,
        POWER_LIBERTY=str(liberty),
        POWER_NETLIST=str(netlist),
        POWER_SDC=str(ROOT / "flow/constraint.sdc"),
        POWER_CLOCK_BUFFER=CLOCK_BUFFER,
        POWER_CLOCK_WIRE_PF=str(CLOCK_WIRE_PF),
    )
    log_path = work / f"power_{reading}.log"
    output = run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/decoder_power.tcl")],
                 log_path, f"estimating the power at {process} with the {reading} Liberty", environment)
    power = read_figure(output, "decoder_power_w", log_path) * 1e3

    # Scale to the corner's supply when the Liberty was characterised at another
    nominal = nominal_voltage(text)
    if abs(vddd - nominal) > 0.005:
        log(f"scaling from the Liberty's {nominal} V to {vddd} V")
        power *= (vddd / nominal) ** 2
    return power


def decoder_power_mw(process, vddd, work):
    """Decoder power with the corrected Liberty and with the Liberty as the kit ships it."""
    if process not in LIBERTY:
        raise BenchError(f"no Liberty for process {process!r}")
    source = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[process]
    shipped = source.read_text()
    text, dropped = drop_default_input_power(shipped)
    liberty = work / source.name
    liberty.write_text(text)
    log(f"{source.name} copied with {dropped} unconditional input power groups left out")

    netlist = synthesise(liberty, work)
    corrected = estimate_mw(liberty, netlist, text, process, vddd, work, "corrected")
    as_shipped = estimate_mw(source, netlist, shipped, process, vddd, work, "shipped")
    return corrected, as_shipped


def main():
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_VDDD") if name not in os.environ]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        process = os.environ["SIGNOFF_PROCESS"]
        vddd = float(os.environ["SIGNOFF_VDDD"])
        analog = read_figure((folder / "run.log").read_text(), "analog_power_mw", folder / "run.log")
        work = folder / "decoder"
        work.mkdir(exist_ok=True)
        decoder, decoder_shipped = decoder_power_mw(process, vddd, work)
    except (BenchError, OSError, ValueError) as error:
        log(f"failed: {error}")
        return 1

    print(f"analog_power_mw = {analog:.4f}")
    print(f"decoder_power_mw = {decoder:.4f}")
    print(f"decoder_power_shipped_mw = {decoder_shipped:.4f}")
    print(f"power_mw = {analog + decoder:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
