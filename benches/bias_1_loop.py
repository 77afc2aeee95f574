# Bias loop bench of cml_bias_1
import argparse
import os
import sys
from pathlib import Path

from sg13cml import loop
from sg13cml.characterise.cells import CELLS
from sg13cml.characterise.corners import CORNERS, FAST_COLD, model_lines
from sg13cml.characterise.ngspice import Run, SimulationError, run_all
from sg13cml.records import record

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
OWN_CORNERS = {**CORNERS, FAST_COLD.name: FAST_COLD}
LOADS = {"one": 1, "row": loop.ROW_LENGTH}
PORTS = {name: list(CELLS[name].ports) for name in ("cml_bias_1", "cml_buf_1")}
BIAS_SIZES = record("cml_bias_1").sizes


def arguments(argv):
    parser = argparse.ArgumentParser(description="phase margin and VBIAS disturbance of the replica-bias loop")
    parser.add_argument("--corner", choices=sorted(OWN_CORNERS),
                        help="write this corner's model lines instead of including SIGNOFF_HEADER")
    parser.add_argument("--netlist", action="append", type=Path,
                        help="netlist holding cml_bias_1 and cml_buf_1 (repeatable); default SIGNOFF_NETLIST, "
                             "else build/extracted")
    parser.add_argument("--folder", type=Path, help="run folder; default SIGNOFF_DIR, else build/loop/CORNER")
    return parser.parse_args(argv)


def header(options):
    """Model, temperature and vdd lines, and the corner's name."""
    if options.corner:
        corner = OWN_CORNERS[options.corner]
        return [*model_lines(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"], corner.name
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        raise loop.LoopError("no --corner and no SIGNOFF_HEADER")
    if not Path(path).is_file():
        raise loop.LoopError(f"SIGNOFF_HEADER {path} does not exist")
    return [f'.include "{path}"'], os.environ.get("SIGNOFF_CORNER") or Path(path).parent.name


def netlist_files(options):
    if options.netlist:
        return options.netlist
    if os.environ.get("SIGNOFF_NETLIST"):
        return [Path(os.environ["SIGNOFF_NETLIST"])]
    return [EXTRACTED / "cml_bias_1.spice", EXTRACTED / "cml_buf_1.spice"]


def subcircuits(files):
    """Text of cml_bias_1 and cml_buf_1, each found in exactly one of the files."""
    found = {}
    for path in files:
        if not path.is_file():
            raise loop.LoopError(f"netlist {path} does not exist")
        text = path.read_text()
        for name in PORTS:
            if any(defined.lower() == name for defined in loop.names_in(text)):
                if name in found:
                    raise loop.LoopError(f"{name} is defined in {found[name][0]} and in {path}")
                found[name] = (path, "\n".join(loop.subcircuit(text, name)) + "\n")
    missing = [name for name in PORTS if name not in found]
    if missing:
        raise loop.LoopError(f"no {' or '.join(missing)} in {', '.join(map(str, files))}"
                             " (list both cells in the bench's cell key)")

    # check the port order that the deck's instances use
    for name, (path, text) in found.items():
        ports = [word.upper() for word in text.splitlines()[0].split()[2:] if "=" not in word]
        if ports != PORTS[name]:
            raise loop.LoopError(f"{path}: ports of {name} are {' '.join(ports)}, expected {' '.join(PORTS[name])}")
    return {name: (path, text) for name, (path, text) in found.items()}


def main(argv=None):
    options = arguments(argv)
    lines, corner_name = header(options)
    folder = options.folder or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR")
                                else ROOT / "build" / "loop" / corner_name)

    # open the loop at the replica sinks' gates
    cells = subcircuits(netlist_files(options))
    for name, (path, _) in cells.items():
        print(f"bias_1_loop: {name} from {path}")
    # The replica's sinks must copy the buffer's sink, so take their length from it.
    opened, sinks = loop.open_loop(cells["cml_bias_1"][1], sink_length=loop.sink_length(cells["cml_buf_1"][1]))
    print(f"bias_1_loop: loop opened at the gates of {' '.join(sinks)} at {corner_name}")

    # run both loads
    jobs = []
    for load, count in LOADS.items():
        run_folder = folder / load
        run_folder.mkdir(parents=True, exist_ok=True)
        for stale in (loop.GAIN_FILE, loop.WAVE_FILE):
            (run_folder / stale).unlink(missing_ok=True)
        title = f"bias_1_loop: cml_bias_1 loop with {count} cml_buf_1 on VBIAS at {corner_name}"
        text = loop.deck(title, lines, opened, cells["cml_buf_1"][1], count)
        jobs.append(Run(run_folder, text, ("vbias_op", "deck_done")))
    # read the loop's DC error and the amplifier's output range on the closed loop
    run_folder = folder / "amplifier"
    title = f"bias_1_loop: cml_bias_1 amplifier range at {corner_name}"
    jobs.append(Run(run_folder, loop.amplifier_deck(title, lines, cells["cml_bias_1"][1], BIAS_SIZES),
                    loop.AMPLIFIER_FIGURES))
    print(f"bias_1_loop: {len(jobs)} ngspice runs in {folder}")
    printed = run_all(jobs, workers=2, report=print)

    # measure and print
    results = {load: loop.measure(job.folder) for load, job in zip(LOADS, jobs)}
    for name, value in loop.figures(results["one"], results["row"]).items():
        print(f"{name} = {value:.6g}")
    for name, value in loop.amplifier_figures(printed[-1]).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.LoopError, SimulationError, OSError, ValueError, KeyError) as error:
        print(f"bias_1_loop failed: {error}", file=sys.stderr)
        sys.exit(1)
