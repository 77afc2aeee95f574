# Characteriser command line
import argparse
import json
import sys
import time
from pathlib import Path

from .. import liberty
from .corners import CORNERS, corner as find_corner
from .measure import characterise
from .ngspice import TIMEOUT_SECONDS


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m sg13cml.characterise",
                                     description="Characterise CML cells with ngspice and write Liberty.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--corner", action="append", required=True, choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/lib", help="folder of the Liberty files")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice", help="netlist of each cell")
    parser.add_argument("--lef", default="build/lef/{cell}.lef", help="LEF of each cell, for its area")
    parser.add_argument("--work", default="build/char", help="folder of the ngspice runs")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_SECONDS, help="seconds before a run fails")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    names = list(dict.fromkeys(options.cells))
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner_name in dict.fromkeys(options.corner):
        corner = find_corner(corner_name)
        started = time.monotonic()
        results = characterise(names, corner, options.netlist, options.lef, options.work, options.jobs,
                               options.timeout, report=lambda text: print(text, flush=True))
        path = out / f"sg13cml_{corner.name}.lib"
        path.write_text(liberty.write(corner.name, results))
        summary = Path(options.work) / corner.name / "results.json"
        summary.write_text(json.dumps(results, indent=1) + "\n")
        print(f"characterise: wrote {path} in {time.monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
