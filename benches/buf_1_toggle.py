# Toggle rate bench of cml_buf_1
import os
import sys
from pathlib import Path

from sg13cml.toggle import (HALVINGS, HIGHEST_GHZ, LOWEST_GHZ, SCAN_STEP_GHZ, check_netlists, resolution, search,
                            simulated)

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")


def main():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"buf_1_toggle: {', '.join(missing)} not set; run it as a signoff command bench", file=sys.stderr)
        return 1
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"]) / "toggle"

    try:
        # check the inputs
        if not header.is_file():
            raise FileNotFoundError(f"header {header} does not exist")
        check_netlists([netlist])

        # scan and bisect
        print(f"toggle search of cml_buf_1 at {os.environ['SIGNOFF_CORNER']}, {LOWEST_GHZ:g} to {HIGHEST_GHZ:g} GHz "
              f"in steps of {SCAN_STEP_GHZ:g} GHz, then {HALVINGS} halvings to {resolution() * 1e3:.1f} MHz",
              flush=True)
        found = search(simulated([f'.include "{header.resolve()}"'], [netlist], folder),
                       report=lambda line: print(line, flush=True))
    except (RuntimeError, OSError, ValueError) as error:
        print(f"buf_1_toggle: {error}", file=sys.stderr)
        return 1

    # report
    print(f"smaller swing {found.swing_below_v:.4f} V at {found.rate_ghz:.4f} GHz "
          f"and {found.swing_above_v:.4f} V at {found.above_ghz:.4f} GHz")
    print(f"toggle_ghz = {found.rate_ghz:.4f}")
    print(f"swing_below_v = {found.swing_below_v:.4f}")
    print(f"swing_above_v = {found.swing_above_v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
