# GDS build of the library cells
import argparse
import sys
from pathlib import Path

import pya

from .draw import Drawing
from .cells import CELLS


def build_cell(name: str) -> pya.Layout:
    """Draw one cell flat in a fresh layout."""
    if name not in CELLS:
        raise ValueError(f"cell: no cell named {name!r}; known cells are {', '.join(sorted(CELLS))}")
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    drawing = Drawing(cell)
    CELLS[name](drawing)
    drawing.merge()
    return layout


def write_gds(layout: pya.Layout, path: Path):
    """Write GDS without time stamps, so that two builds give equal files."""
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m sg13cml.build",
        description="Write the cells' GDS: python -m sg13cml.build --out build/gds [CELL ...]"
        " or python -m sg13cml.build build/gds [CELL ...].",
    )
    parser.add_argument("--out", type=Path, help="output folder, for example build/gds")
    parser.add_argument("names", nargs="*", help="the output folder unless --out gives it, then cells (default: all)")
    arguments = parser.parse_args(argv)

    names = list(arguments.names)
    folder = arguments.out
    if folder is None:
        if not names:
            parser.error("give the output folder, with --out or as the first argument")
        folder = Path(names.pop(0))
    for name in names:
        if name not in CELLS:
            parser.error(f"no cell named {name!r}; known cells are {', '.join(sorted(CELLS))}")
    folder.mkdir(parents=True, exist_ok=True)
    for name in names or sorted(CELLS):
        path = folder / f"{name}.gds"
        print(f"building {name} -> {path}", flush=True)
        write_gds(build_cell(name), path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
