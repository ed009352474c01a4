# Drawing primitives of the layout scripts
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELL_DIR = ROOT / "build" / "layout" / "pcells"

# Kit layers (GDS layer numbers, drawing datatype 0)
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = 1, 5, 6, 8, 19, 10, 29, 30, 49, 50, 66, 67
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = 125, 126, 133, 134
LABEL = 25
VIA_SIZE, TOPVIA_SIZE = 0.19, 0.42


def pcell(name, *params):
    """A kit PCell exported once to build/layout/pcells by layout/pcells.py under $PYTHON_EXE."""
    path = PCELL_DIR / f"{name}.gds"
    generator = ROOT / "layout" / "pcells.py"
    if not path.exists() or path.stat().st_mtime < generator.stat().st_mtime:
        PCELL_DIR.mkdir(parents=True, exist_ok=True)
        python = os.environ.get("PYTHON_EXE", "python3")

        # Give each export a temporary folder of its own, because the kit's PCell library writes
        # fixed file names there and two layout builds at once remove each other's files.
        with tempfile.TemporaryDirectory(prefix="pcell_") as scratch:
            subprocess.run([python, str(generator), str(path), name, *params], check=True,
                           env={**os.environ, "TMPDIR": scratch})
    return gdstk.read_gds(str(path)).cells[0]


class Drawing:
    """One top cell and the kit cells placed in it."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.masters = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer))

    def via(self, layer, x, y, size=VIA_SIZE):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=LABEL))

    def place(self, master, x, y, flip=False, rotation=0.0):
        if master.name not in self.masters:
            self.masters[master.name] = master
            self.library.add(master)
        self.cell.add(gdstk.Reference(master, (x, y), rotation=rotation, x_reflection=flip))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        if self.cell not in self.library.cells:
            self.library.add(self.cell)
        self.library.write_gds(str(path))
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        print(f"wrote {path}: {self.cell.name} {x1 - x0:.2f} x {y1 - y0:.2f} um")
