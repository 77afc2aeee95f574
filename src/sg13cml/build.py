# GDS build of the library cells
import argparse
import sys
from pathlib import Path
from typing import Dict, Optional

import pya

from .draw import Drawing
from .cells import CELLS, MODULES
from .records import parameters


def settings_from(texts) -> Dict[str, str]:
    """PCell values from NAME=VALUE texts, checked against every cell's parameters."""
    known = {name for module in MODULES.values() for name in parameters(module.RECORD.sizes)}
    found = {}
    for text in texts:
        name, equals, value = text.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or not name or not value:
            raise ValueError(f"--set {text!r}: expected NAME=VALUE, for example sink_w=16u")
        if name not in known:
            raise ValueError(f"--set {name}: no cell has this parameter; known: {', '.join(sorted(known))}")
        found[name] = value
    return found


def cell_size(name: str, settings: Dict[str, str]):
    """The cell's sizes with those settings it has, parsed by its PCell; None when it has none."""
    module = MODULES[name]
    values = parameters(module.RECORD.sizes)
    own = {key: value for key, value in settings.items() if key in values}
    if not own:
        return None
    values.update(own)
    return module.size_from(values)


def build_cell(name: str, settings: Optional[Dict[str, str]] = None) -> pya.Layout:
    """Draw one cell flat in a fresh layout, with PCell values in place of the record's."""
    if name not in CELLS:
        raise ValueError(f"cell: no cell named {name!r}; known cells are {', '.join(sorted(CELLS))}")
    module = MODULES[name]
    size = cell_size(name, settings or {}) or module.RECORD.sizes
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    drawing = Drawing(cell)
    module.draw(drawing, size)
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
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="a PCell value such as sink_w=16u for every cell that has the parameter (repeatable)")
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
    try:
        settings = settings_from(arguments.set)
    except ValueError as error:
        parser.error(str(error))
    folder.mkdir(parents=True, exist_ok=True)
    for name in names or sorted(CELLS):
        path = folder / f"{name}.gds"
        print(f"building {name} -> {path}", flush=True)
        try:
            layout = build_cell(name, settings)
        except ValueError as error:
            print(f"build: {name}: {error}", file=sys.stderr, flush=True)
            return 1
        write_gds(layout, path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
