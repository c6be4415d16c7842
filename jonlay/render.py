"""PNG pictures of drawn cells for the documents, in the kit's layer colours."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from jonlay import tech
from jonlay.checks import gds

MARGIN = 0.02
BACKGROUND = "#ffffff"


class RenderError(Exception):
    pass


def layer_properties():
    path = tech.klayout_folder() / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise RenderError(f"layer properties file {path} does not exist")
    return path


def render(path, out, cell=None, width=800):
    """Draw the top cell of a GDS file (or the cell named) to a PNG of the given width; returns its height."""
    if width < 16:
        raise RenderError(f"width {width} px is too small")
    try:
        layout = gds.read(path)
        top = gds.top_cell(layout, cell)
    except gds.GdsError as error:
        raise RenderError(f"{path}: {error}") from None
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise RenderError(f"{path}: cell {top.name} is empty")

    # Imported here, so that a klayout wheel without the lay module fails only this command.
    try:
        import klayout.lay as lay
    except ImportError as error:
        raise RenderError(f"klayout.lay cannot be imported: {error}") from None

    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()

    frame = box.enlarged(box.width() * MARGIN, box.width() * MARGIN)
    height = max(1, round(width * frame.height() / frame.width()))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 0, 1, 0, frame, False)
    if not out.is_file() or out.stat().st_size == 0:
        raise RenderError(f"{out}: no image was written")
    return height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jonlay.render",
                                     description="Draw a cell of a GDS file to a PNG in the kit's layer colours.")
    parser.add_argument("gds", type=Path, metavar="FILE.gds")
    parser.add_argument("png", type=Path, metavar="OUT.png")
    parser.add_argument("--cell", help="draw this cell instead of the top cell")
    parser.add_argument("--width", type=int, default=800, help="image width in pixels (default 800)")
    arguments = parser.parse_args(argv)
    try:
        height = render(arguments.gds, arguments.png, arguments.cell, arguments.width)
    except (RenderError, tech.KitError) as error:
        print(f"render failed: {error}", file=sys.stderr)
        return 1
    size = arguments.png.stat().st_size
    print(f"{arguments.png}: {arguments.width} x {height} px, {size / 1024:.1f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
