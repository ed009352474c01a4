# Kit PCell export
import os
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db

# The kit's PCell code imports pya, which the standalone module provides as klayout.db
sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def export(path, name, pcell, params):
    layout = db.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"SG13_dev has no PCell {pcell}")
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    cell.flatten(True)

    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(path, options)
    print(f"wrote {name} ({pcell} {' '.join(f'{key}={value}' for key, value in params.items())}) to {path}")


def main():
    path, name, pcell, *pairs = sys.argv[1:]
    params = {}
    for pair in pairs:
        key, value = pair.split("=", 1)
        params[key] = int(value) if key == "Nx" else value
    export(path, name, pcell, params)


if __name__ == "__main__":
    main()
