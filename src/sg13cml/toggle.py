# Toggle rate of a cell
import itertools
import math
import numbers
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .characterise.cells import CELLS, HIGH_OFFSET, LOW_OFFSET
from .characterise.decks import ports_of
from .characterise.ngspice import TIMEOUT_SECONDS, Run, SimulationError, run

# search range, scan step and halvings of the last step (14.8 MHz, at most 6 + 7 runs)
LOWEST_GHZ = 0.5
HIGHEST_GHZ = 10.0
SCAN_STEP_GHZ = 1.9
HALVINGS = 7
MIN_SWING_V = 0.30

# Two 50 ps ramps fill a period at 10 GHz. Faster rates would give the pulse a negative
# width, so the deck refuses them rather than drive an input that never reaches its levels.
RAMP_SECONDS = 50e-12
SETTLE_PERIODS = 5
TIME_STEP = "0.5p"

LOAD_CELL = "cml_buf_1"
BIAS_CELL = "cml_bias_1"
HIGH = f"{{vdd-{HIGH_OFFSET:g}}}"
LOW = f"{{vdd-{LOW_OFFSET:g}}}"


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Toggled:
    """A cell whose Y follows the input pair drive while the other pairs stay at held."""
    cell: str
    drive: str
    held: tuple = ()
    about: str = ""

    def __post_init__(self):
        if self.cell not in CELLS:
            raise ValueError(f"no cell {self.cell!r} to toggle")
        described = CELLS[self.cell]
        held = dict(self.held)
        if sorted([self.drive, *held]) != sorted(described.inputs) or len(held) != len(self.held):
            raise ValueError(f"{self.cell}: toggling {self.drive} and holding {' '.join(held) or 'nothing'} "
                             f"does not cover its inputs {' '.join(described.inputs)} once each")
        if any(bit not in (0, 1) for bit in held.values()):
            raise ValueError(f"{self.cell}: held levels {held} are not 0 or 1")
        follows = [described.value("Y", {**held, self.drive: bit}) for bit in (0, 1)]
        if follows != [0, 1]:
            raise ValueError(f"{self.cell}: with {held} held, Y does not follow {self.drive}")

    @property
    def cells(self):
        return tuple(dict.fromkeys((self.cell, LOAD_CELL, BIAS_CELL)))


BUFFER = Toggled("cml_buf_1", "A", about="drive the buffer at the library levels and load it with one buffer input")
MUX = Toggled("cml_mux2_1", "S", (("A0", 0), ("A1", 1)),
              about="toggle S with A0 low and A1 high at the library levels, and load Y with one buffer input")


@dataclass(frozen=True)
class Toggle:
    rate_ghz: float
    swing_below_v: float
    above_ghz: float
    swing_above_v: float

    @property
    def step_ghz(self):
        return self.above_ghz - self.rate_ghz


def resolution(scan_step=SCAN_STEP_GHZ, halvings=HALVINGS):
    return scan_step / 2 ** halvings


def scan_rates(lowest=LOWEST_GHZ, highest=HIGHEST_GHZ, scan_step=SCAN_STEP_GHZ):
    """lowest, lowest + scan_step and so on, ending on highest."""
    count = math.ceil((highest - lowest) / scan_step - 1e-9)
    return [lowest + k * scan_step for k in range(count)] + [highest]


def checked(swings, rate_ghz):
    """Both output swings as floats; anything else is a failed run."""
    try:
        values = tuple(swings)
    except TypeError:
        raise SimulationError(f"{rate_ghz:g} GHz: swing is {swings!r}, not a pair of numbers") from None
    if len(values) != 2 or not all(isinstance(value, numbers.Real) and not isinstance(value, bool) for value in values):
        raise SimulationError(f"{rate_ghz:g} GHz: swing is {swings!r}, not a pair of numbers")
    if not all(math.isfinite(value) for value in values):
        raise SimulationError(f"{rate_ghz:g} GHz: swing {values} is not finite")
    return tuple(float(value) for value in values)


def search(swing, lowest=LOWEST_GHZ, highest=HIGHEST_GHZ, scan_step=SCAN_STEP_GHZ, halvings=HALVINGS,
           minimum=MIN_SWING_V, report=print):
    """Highest rate below the first failing one at which both swings from swing(rate_ghz) are at least minimum.

    The rates from lowest up are tried in steps of scan_step until one fails, and the step between the
    last passing rate and that failing one is then halved halvings times. The answer passed, a rate at
    most scan_step / 2**halvings above it failed, and every scan rate below it passed. A failing window
    narrower than the scan step can fall between two scan rates and be missed. The lowest rate must pass
    and some rate up to the highest must fail, or the search raises.
    """
    if not 0 < lowest < highest:
        raise ValueError(f"rates {lowest} to {highest} GHz are not an increasing positive range")
    if not (isinstance(scan_step, numbers.Real) and math.isfinite(scan_step) and scan_step > 0):
        raise ValueError(f"scan step must be a positive number of GHz, not {scan_step!r}")
    if not isinstance(halvings, int) or isinstance(halvings, bool) or halvings < 1:
        raise ValueError(f"halvings must be a whole number of at least 1, not {halvings!r}")

    def measure(rate_ghz):
        values = checked(swing(rate_ghz), rate_ghz)
        passes = min(values) >= minimum
        report(f"  rate {rate_ghz:.4f} GHz: Y {values[0]:.4f} V, Y_N {values[1]:.4f} V, "
               f"{'passes' if passes else 'falls short'}")
        return passes, min(values)

    # scan up to the first failing rate
    rates = scan_rates(lowest, highest, scan_step)
    passes, below = measure(lowest)
    if not passes:
        raise SearchError(f"the lowest rate {lowest:g} GHz already swings only {below:.4f} V, under {minimum:g} V")
    passing = lowest
    for rate in rates[1:]:
        passes, smaller = measure(rate)
        if not passes:
            failing, above = rate, smaller
            break
        passing, below = rate, smaller
    else:
        raise SearchError(f"the highest rate {highest:g} GHz still swings {below:.4f} V, not under {minimum:g} V")

    # halve the last step
    for _ in range(halvings):
        middle = (passing + failing) / 2
        passes, smaller = measure(middle)
        if passes:
            passing, below = middle, smaller
        else:
            failing, above = middle, smaller
    return Toggle(passing, below, failing, above)


def check_netlists(paths, toggled=BUFFER):
    """Each cell of the bench is defined in exactly one of the files, with the characteriser's port order."""
    for name in toggled.cells:
        found = []
        for path in paths:
            try:
                found.append([port.upper() for port in ports_of(path, name)])
            except ValueError:
                continue
        if len(found) != 1:
            raise SearchError(f"{', '.join(str(path) for path in paths)} holds {len(found)} .subckt {name}, "
                              "expected one")
        expected = list(CELLS[name].ports)
        if found[0] != expected:
            raise SearchError(f"ports of {name} are {' '.join(found[0])}, expected {' '.join(expected)}")


def deck(rate_ghz, header, netlists, toggled=BUFFER):
    """The cell toggling at rate_ghz in its fixture; prints y_swing and yn_swing."""
    if not 0 < rate_ghz <= 0.5e-9 / RAMP_SECONDS * (1 + 1e-9):
        raise ValueError(f"{rate_ghz} GHz leaves no room for two {RAMP_SECONDS * 1e12:g} ps ramps in a period")
    period = 1e-9 / rate_ghz
    width = max(period / 2 - RAMP_SECONDS, 0.0)

    # Sample each output just before an input edge, after the settling periods,
    # so that the feedthrough spikes of the input edges do not count as swing.
    top = SETTLE_PERIODS * period
    bottom = (SETTLE_PERIODS + 0.5) * period
    stop = (SETTLE_PERIODS + 1) * period

    drive = toggled.drive
    ports = ["0" if port == "VSS" else port for port in CELLS[toggled.cell].ports]
    lines = [f"* {toggled.cell} toggling at {rate_ghz:.6g} GHz", *header]
    lines += [f'.include "{Path(path).resolve()}"' for path in netlists]
    lines += [
        "",
        "* feed the bias cell from its own supply",
        "vbias VDDBIAS 0 {vdd}",
        f"xbias VBIAS VDDBIAS 0 {BIAS_CELL}",
        "",
        f"* {toggled.about}",
        "vdd VDD 0 {vdd}",
        "vload VDDLOAD 0 {vdd}",
    ]
    for pin, bit in toggled.held:
        lines += [f"v{pin.lower()} {pin} 0 {HIGH if bit else LOW}", f"v{pin.lower()}n {pin}_N 0 {LOW if bit else HIGH}"]
    lines += [
        f"v{drive.lower()} {drive} 0 dc {HIGH} pulse({HIGH} {LOW} 0 {RAMP_SECONDS:.6g} {RAMP_SECONDS:.6g} "
        f"{width:.9g} {period:.9g})",
        f"v{drive.lower()}n {drive}_N 0 dc {LOW} pulse({LOW} {HIGH} 0 {RAMP_SECONDS:.6g} {RAMP_SECONDS:.6g} "
        f"{width:.9g} {period:.9g})",
        f"xdut {' '.join(ports)} {toggled.cell}",
        f"xload Y Y_N Z Z_N VBIAS VDDLOAD 0 {LOAD_CELL}",
        "",
        ".control",
        f"tran {TIME_STEP} {stop:.9g}",
        "",
        f"* sample both outputs before the falling and the rising edge of {drive}",
        f"meas tran y_high find v(y) at={top:.9g}",
        f"meas tran yn_low find v(y_n) at={top:.9g}",
        f"meas tran y_low find v(y) at={bottom:.9g}",
        f"meas tran yn_high find v(y_n) at={bottom:.9g}",
        "let y_swing = y_high - y_low",
        "let yn_swing = yn_high - yn_low",
        "print y_swing yn_swing",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulated(header, netlists, folder, timeout=TIMEOUT_SECONDS, program="ngspice", toggled=BUFFER):
    """Swing function for search: one ngspice run per call, each in its own folder under folder."""
    runs = itertools.count()

    def swing(rate_ghz):
        job = Run(Path(folder) / f"{next(runs):02d}_{rate_ghz:.4f}ghz", deck(rate_ghz, header, netlists, toggled),
                  ("y_swing", "yn_swing"))
        values = run(job, timeout, program)
        return values["y_swing"], values["yn_swing"]

    return swing


BENCH_ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")


def bench_main(bench, toggled=BUFFER):
    """The toggle bench as a signoff command bench: search the rate of toggled on the netlist
    and header that signoff names, print the key = value lines, and return the exit status."""
    missing = [name for name in BENCH_ENVIRONMENT if not os.environ.get(name)]
    if missing:
        print(f"{bench}: {', '.join(missing)} not set; run it as a signoff command bench", file=sys.stderr)
        return 1
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"]) / "toggle"

    try:
        # check the inputs
        if not header.is_file():
            raise FileNotFoundError(f"header {header} does not exist")
        check_netlists([netlist], toggled)

        # scan and bisect
        held = ", ".join(f"{pin} {'high' if bit else 'low'}" for pin, bit in toggled.held)
        held = f" ({held})" if held else ""
        print(f"toggle search of {toggled.cell} through {toggled.drive}{held} at {os.environ['SIGNOFF_CORNER']}, "
              f"{LOWEST_GHZ:g} to {HIGHEST_GHZ:g} GHz in steps of {SCAN_STEP_GHZ:g} GHz, then {HALVINGS} halvings "
              f"to {resolution() * 1e3:.1f} MHz", flush=True)
        found = search(simulated([f'.include "{header.resolve()}"'], [netlist], folder, toggled=toggled),
                       report=lambda line: print(line, flush=True))
    except (RuntimeError, OSError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1

    # report
    print(f"smaller swing {found.swing_below_v:.4f} V at {found.rate_ghz:.4f} GHz "
          f"and {found.swing_above_v:.4f} V at {found.above_ghz:.4f} GHz")
    print(f"toggle_ghz = {found.rate_ghz:.4f}")
    print(f"swing_below_v = {found.swing_below_v:.4f}")
    print(f"swing_above_v = {found.swing_above_v:.4f}")
    return 0
