# Layout pictures in the kit's colours

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from .rules import RuleError, load

WIDTH = 800
HEIGHT_RANGE = (200, 1200)
SIZE_LIMIT = 200_000


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("picture: PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise SystemExit(f"picture: {path}: no such file")
    return path


def render(gds, png, properties):
    gds, png = Path(gds), Path(png)

    # read the layout for its top cell and proportions
    try:
        _, top = load(gds)
    except RuleError as error:
        raise SystemExit(f"picture: {error}") from None
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise SystemExit(f"picture: {gds}: top cell {top.name} holds no shapes")
    height = min(max(round(WIDTH * box.height() / box.width()), HEIGHT_RANGE[0]), HEIGHT_RANGE[1])

    # draw every level of the hierarchy on a white background
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.cellview(index).cell = view.cellview(index).layout().cell(top.name)
    view.load_layer_props(str(properties), index, True)
    view.max_hier()
    margin = 0.02 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(margin, margin))

    # write, then hold the file to its size limit
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), WIDTH, height, 1, 1, 1, db.DBox(), False)
    size = png.stat().st_size if png.is_file() else 0
    print(f"picture: {gds} ({top.name}, {box.width():.1f} x {box.height():.1f} um) "
          f"-> {png}, {WIDTH} x {height} px, {size / 1000:.0f} kB")
    if size == 0:
        raise SystemExit(f"picture: {png} was not written")
    if size > SIZE_LIMIT:
        png.unlink()
        raise SystemExit(f"picture: {png} was {size} bytes, over {SIZE_LIMIT}, and is removed")


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        raise SystemExit("usage: python3 -m layout.picture GDS PNG [GDS PNG ...]")
    properties = layer_properties()
    for gds, png in zip(argv[1::2], argv[2::2]):
        render(gds, png, properties)


if __name__ == "__main__":
    main(sys.argv)
