"""Area estimate of every analog block from its devices"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("pvs_match", "pvs_qaf", "pvs_core", "pvs_tail", "pvs_base", "pvs_dac", "pvs_bias")
ROUTING = 1.5

# Footprint of one device in um2, with its diffusion heads, contacts and spacing to the next
FOOTPRINTS = {
    "sg13_hv_nmos": lambda w, l: (w + 0.8) * (l + 1.4),
    "sg13_hv_pmos": lambda w, l: (w + 0.8) * (l + 1.4),
    "sg13_lv_nmos": lambda w, l: (w + 0.6) * (l + 1.0),
    "sg13_lv_pmos": lambda w, l: (w + 0.6) * (l + 1.0),
    "rppd": lambda w, l: (w + 0.8) * (l + 1.6),
    "cap_cmim": lambda w, l: (w + 1.2) * (l + 1.2),
}
NPN_PITCH_UM, NPN_SIDE_UM, NPN_HEIGHT_UM = 1.85, 6.7, 7.1


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([munp]?)", text)
    if not match:
        raise ValueError(f"cannot read the size {text}")
    return float(match[1]) * {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}[match[2]]


def lines(path):
    """The netlist's lines with their continuations joined."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def devices(block):
    """(model, count, footprint in um2) of every device line of a block."""
    found = []
    for line in lines(ROOT / "analog" / f"{block}.spice"):
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        names = [word for word in words[1:] if "=" not in word]
        model = names[-1]
        count = int(params.get("m", "1"))
        if model == "npn13G2":
            nx = int(params.get("Nx", "1"))
            found.append((model, count, count * (NPN_PITCH_UM * (nx - 1) + NPN_SIDE_UM) * NPN_HEIGHT_UM))
        elif model in FOOTPRINTS:
            width, length = value(params["w"]), value(params["l"])
            fingers = int(params.get("ng", "1"))
            found.append((model, count * fingers, count * FOOTPRINTS[model](width, length * fingers)))
        elif model not in ("ind_q15", "cparasitic", *BLOCKS):
            raise SystemExit(f"{block}: no footprint for {model}")
    return found


def instances():
    """How many times pvs_top places each block."""
    counts = dict.fromkeys(BLOCKS, 0)
    for line in lines(ROOT / "analog" / "pvs_top.spice"):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x") and words[-1] in counts:
            counts[words[-1]] += 1
    return counts


def main():
    placed = instances()
    print("block        placed  devices  hv MOS  footprint um2  estimate um2")
    total = 0.0
    for block in BLOCKS:
        found = devices(block)
        count = sum(number for _, number, _ in found)
        high_voltage = sum(number for model, number, _ in found if model.startswith("sg13_hv"))
        footprint = sum(area for *_, area in found)
        total += placed[block] * footprint * ROUTING
        print(f"{block:12s} {placed[block]:6d} {count:8d} {high_voltage:7d} {footprint:14.0f} {footprint * ROUTING:13.0f}")
    # Add the top level's own devices and the lumped inductors' squares from the floorplan
    own = sum(area for *_, area in devices("pvs_top"))
    total += own * ROUTING
    print(f"{'pvs_top':12s} {1:6d} {'':>8s} {'':>7s} {own:14.0f} {own * ROUTING:13.0f}")
    sys.path.insert(0, str(ROOT / "layout"))
    import floorplan
    spirals = sum(spec["side"] ** 2 for spec in floorplan.INDUCTORS.values())
    total += spirals
    print(f"{'inductors':12s} {len(floorplan.INDUCTORS):6d} {'':>8s} {'':>7s} {spirals:14.0f} {spirals:13.0f}")
    print(f"macro estimate {total:.0f} um2 (each block's footprints times {ROUTING} for wiring, times its placements)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
