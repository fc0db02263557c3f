# ==============================================================================
# plot.py                 Plot of the drawn comparator and coil bias
# ==============================================================================
import argparse
import io
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch
from PIL import Image

REPOSITORY = Path(__file__).resolve().parent.parent
OUTPUT     = REPOSITORY / "doc" / "figures" / "layout.png"
CELLS      = ["comparator=build/gds/comparator.gds", "coil_bias=build/gds/coil_bias.gds"]

# drawing order, bottom first: name, GDS layer, datatype, colour
LAYERS = [
    ("NWell",     31,  0, "#bdbdbd"),
    ("Activ",     1,   0, "#2ca02c"),
    ("GatPoly",   5,   0, "#d62728"),
    ("Metal1",    8,   0, "#1f77b4"),
    ("Metal2",    10,  0, "#9467bd"),
    ("Metal3",    30,  0, "#ff7f0e"),
    ("Metal4",    50,  0, "#8b4513"),
    ("Metal5",    67,  0, "#bcbd22"),
    ("MIM",       36,  0, "#e377c2"),
    ("TopMetal1", 126, 0, "#000000"),
]


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def top_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise LayoutError(f"{path}: not a readable GDS file ({error})") from error

    tops = {cell.name: cell for cell in library.top_level()}
    if name not in tops:
        found = ", ".join(sorted(tops)) or "none"
        raise LayoutError(f"{path}: no top cell {name} (top cells: {found})")
    return tops[name]


def cell_box_um(cell):
    box = cell.bounding_box()
    if box is None:
        raise LayoutError(f"cell {cell.name} is empty")
    return box


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def draw_cell(axes, cell):
    (x0, y0), (x1, y1) = cell_box_um(cell)
    width, height = x1 - x0, y1 - y0

    for name, layer, datatype, colour in LAYERS:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        collection = PolyCollection([polygon.points for polygon in polygons], facecolors=colour,
                                    edgecolors=colour, linewidths=0.3, alpha=0.45,
                                    antialiased=False)
        axes.add_collection(collection)

    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {width:.2f} x {height:.2f} um", fontsize=10)
    return width, height


def plot(cells, output):
    figure, panels = plt.subplots(1, len(cells), figsize=(5 * len(cells), 4.5), dpi=100,
                                  squeeze=False)

    for axes, cell in zip(panels[0], cells):
        width, height = draw_cell(axes, cell)
        print(f"{cell.name}: {width:.3f} x {height:.3f} um")

    handles = [Patch(facecolor=colour, alpha=0.45, label=name) for name, _, _, colour in LAYERS]
    figure.legend(handles=handles, loc="lower center", ncol=len(LAYERS), fontsize=8,
                  frameon=False)
    figure.tight_layout(rect=(0, 0.06, 1, 1))

    # Unsmoothed fills and an octree palette keep the file small and the
    # legend's colours distinct. A median-cut palette greyed out the legend.
    image = io.BytesIO()
    figure.savefig(image, format="png")
    plt.close(figure)
    image.seek(0)

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    palette = Image.open(image).convert("RGB").quantize(colors=256, method=Image.Quantize.FASTOCTREE)
    palette.save(output, optimize=True)
    return output


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot drawn cells from their GDS files.")
    parser.add_argument("cells", nargs="*", default=CELLS, metavar="CELL=GDS",
                        help="top cell and its GDS file, relative to the repository")
    parser.add_argument("--out", default=str(OUTPUT), help="PNG file to write")
    arguments = parser.parse_args(argv)

    try:
        cells = []
        for entry in arguments.cells:
            name, separator, path = entry.partition("=")
            if not separator or not name or not path:
                raise LayoutError(f"{entry}: expected CELL=GDS")
            cell = top_cell(REPOSITORY / path, name)
            cell_box_um(cell)
            cells.append(cell)
    except LayoutError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1

    output = plot(cells, REPOSITORY / arguments.out)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
