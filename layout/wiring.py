# Wiring resistance estimate
from dataclasses import dataclass, field

# Sheet resistance in mohm/sq as (min, typical, max), and its first-order temperature
# coefficient in ppm/K, from the SG13G2 Process Specification, Rev. 1.2, section 2.13
# (Resistances, Line Width Deltas, Temperature Coefficients)
SHEET_MOHM = {
    "Metal1": (85.0, 110.0, 135.0),
    "Metal2": (73.0, 88.0, 103.0),
    "Metal3": (73.0, 88.0, 103.0),
    "Metal4": (73.0, 88.0, 103.0),
    "Metal5": (73.0, 88.0, 103.0),
    "TopMetal1": (15.0, 18.0, 21.0),
    "TopMetal2": (7.5, 11.0, 14.5),
}
SHEET_TC_PPM = {"Metal1": 3400.0, "Metal2": 3500.0, "Metal3": 3500.0, "Metal4": 3500.0, "Metal5": 3500.0,
                "TopMetal1": 3700.0, "TopMetal2": 3800.0}

# Contact and via resistance in ohm a cut as (min, typical, max), from section 2.14 (Contact & Via
# Resistances) of the same document. Cont is the contact to silicided active.
CUT_OHM = {
    "Cont": (8.0, 17.0, 22.0),
    "Via1": (5.0, 9.0, 20.0),
    "Via2": (5.0, 9.0, 20.0),
    "Via3": (5.0, 9.0, 20.0),
    "Via4": (5.0, 9.0, 20.0),
    "TopVia1": (1.0, 2.2, 4.0),
    "TopVia2": (0.5, 1.1, 2.2),
}

# The document gives no temperature coefficient for the cuts, so they take the thin metals' value.
CUT_TC_PPM = 3500.0
TNOM_C = 27.0

# The res corner sets the metals too: bcs takes the document's minimum and wcs its maximum.
CORNER_COLUMN = {"bcs": 0, "typ": 1, "wcs": 2}

# A track fed at one point and drawn off evenly along its length carries a falling current, so
# it counts a third of its end-to-end resistance.
TAPPED = 1.0 / 3.0


class WiringError(ValueError):
    pass


@dataclass
class Piece:
    """A run of track or a group of parallel cuts, with its resistance as a multiple of one square or one cut."""
    layer: str
    count: float
    note: str = ""

    @property
    def kind(self):
        return "cut" if self.layer in CUT_OHM else "metal"

    def ohms(self, corner="typ", temp_c=TNOM_C):
        column = corner_column(corner)
        if self.layer in SHEET_MOHM:
            unit, tc = SHEET_MOHM[self.layer][column] * 1e-3, SHEET_TC_PPM[self.layer]
        elif self.layer in CUT_OHM:
            unit, tc = CUT_OHM[self.layer][column], CUT_TC_PPM
        else:
            raise WiringError(f"no sheet or cut resistance for layer {self.layer}")
        return unit * self.count * (1.0 + tc * 1e-6 * (temp_c - TNOM_C))


def corner_column(corner):
    if corner not in CORNER_COLUMN:
        raise WiringError(f"unknown res corner {corner}")
    return CORNER_COLUMN[corner]


def track(layer, length_um, width_um, tapped=False, note=""):
    """A straight track; tapped evenly along its length when tapped is set."""
    if layer not in SHEET_MOHM:
        raise WiringError(f"{layer} is not a metal layer with a sheet resistance")
    if length_um < 0 or width_um <= 0:
        raise WiringError(f"track of {length_um} x {width_um} um on {layer}")
    return Piece(layer, length_um / width_um * (TAPPED if tapped else 1.0), note)


def cuts(layer, count, note=""):
    """count contacts or vias of one layer in parallel."""
    if layer not in CUT_OHM:
        raise WiringError(f"{layer} is not a contact or via layer")
    if count < 1:
        raise WiringError(f"{count} cuts on {layer}")
    return Piece(layer, 1.0 / count, note)


@dataclass
class Path:
    """Pieces in series, and groups of parallel branches in series with them."""
    pieces: list = field(default_factory=list)
    branches: list = field(default_factory=list)

    def ohms(self, corner="typ", temp_c=TNOM_C, kind=None):
        """Resistance of the path, or of its metal alone or its cuts alone (kind "metal" or "cut")."""
        if kind not in (None, "metal", "cut"):
            raise WiringError(f"unknown kind {kind}")
        total = sum(piece.ohms(corner, temp_c) for piece in self.pieces if kind in (None, piece.kind))
        for group in self.branches:
            values = [branch.ohms(corner, temp_c, kind) for branch in group]
            total += 0.0 if min(values) == 0.0 else 1.0 / sum(1.0 / value for value in values)
        return total


def parallel(*paths):
    """Equal or unequal branches in parallel."""
    if len(paths) < 2:
        raise WiringError("parallel() needs two branches or more")
    return Path(branches=[[series(path) for path in paths]])


def series(*items):
    """Pieces and paths in series."""
    path = Path()
    for item in items:
        if isinstance(item, Piece):
            path.pieces.append(item)
        elif isinstance(item, Path):
            path.pieces.extend(item.pieces)
            path.branches.extend(item.branches)
        else:
            raise WiringError(f"cannot put {item!r} in series")
    return path


def report(nets, corners=(("typ", 27.0), ("wcs", 85.0), ("bcs", -40.0))):
    """Print each net's metal and cut resistance at 27 C and its total at the given corners."""
    print("net".ljust(16) + "metal 27 C".rjust(12) + "cuts 27 C".rjust(12)
          + "".join(f"{corner} {temp:g} C".rjust(14) for corner, temp in corners))
    for name, path in nets.items():
        print(name.ljust(16) + f"{path.ohms(kind='metal'):8.3f} ohm" + f"{path.ohms(kind='cut'):8.3f} ohm"
              + "".join(f"{path.ohms(corner, temp):10.3f} ohm" for corner, temp in corners))
