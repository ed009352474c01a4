# Core layout picture
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
COLOURS = [("1/0", 0x30a030, "Activ"), ("26/0", 0x808080, "TRANS"), ("8/0", 0x3050ff, "Metal1"), ("10/0", 0xe0b000, "Metal2"),
           ("30/0", 0xff3030, "Metal3"), ("50/0", 0x20c0c0, "Metal4"), ("67/0", 0xa040e0, "Metal5"),
           ("36/0", 0x000000, "MIM"), ("126/0", 0xff8000, "TopMetal1"), ("134/0", 0x008080, "TopMetal2")]
WIDTH_PX = 1000


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "pvs_core.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "pvs_core_layout.png"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()

    # Stack the layers bottom up with stipples, so that the rows show through the caps
    for source, colour, name in COLOURS:
        node = lay.LayerPropertiesNode()
        node.source = source
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if name in ("MIM", "TopMetal1", "TopMetal2", "Metal5") else 2
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(WIDTH_PX * box.height() / box.width())
    view.zoom_box(box)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    view.save_image_with_options(str(png), WIDTH_PX, height, 0, 0, 0, box, False)
    print(f"wrote {png} ({png.stat().st_size // 1024} KB)")


if __name__ == "__main__":
    main()
