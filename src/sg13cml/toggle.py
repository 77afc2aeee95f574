# Toggle rate of cml_buf_1
import itertools
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

from .characterise.cells import CELLS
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

FIXTURE_CELLS = ("cml_buf_1", "cml_bias_1")


class SearchError(RuntimeError):
    pass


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


def check_netlists(paths):
    """Each fixture cell is defined in exactly one of the files, with the characteriser's port order."""
    for name in FIXTURE_CELLS:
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


def deck(rate_ghz, header, netlists):
    """cml_buf_1 toggling at rate_ghz in the buf_1 fixture; prints y_swing and yn_swing."""
    if not 0 < rate_ghz <= 0.5e-9 / RAMP_SECONDS * (1 + 1e-9):
        raise ValueError(f"{rate_ghz} GHz leaves no room for two {RAMP_SECONDS * 1e12:g} ps ramps in a period")
    period = 1e-9 / rate_ghz
    width = max(period / 2 - RAMP_SECONDS, 0.0)

    # Sample each output just before an input edge, after the settling periods,
    # so that the feedthrough spikes of the input edges do not count as swing.
    top = SETTLE_PERIODS * period
    bottom = (SETTLE_PERIODS + 0.5) * period
    stop = (SETTLE_PERIODS + 1) * period

    lines = [f"* cml_buf_1 toggling at {rate_ghz:.6g} GHz", *header]
    lines += [f'.include "{Path(path).resolve()}"' for path in netlists]
    lines += [
        "",
        "* feed the bias cell from its own supply",
        "vbias VDDBIAS 0 {vdd}",
        "xbias VBIAS VDDBIAS 0 cml_bias_1",
        "",
        "* drive the buffer at the library levels and load it with one buffer input",
        "vdd VDD 0 {vdd}",
        "vload VDDLOAD 0 {vdd}",
        f"va A 0 dc {{vdd-0.03}} pulse({{vdd-0.03}} {{vdd-0.33}} 0 {RAMP_SECONDS:.6g} {RAMP_SECONDS:.6g} "
        f"{width:.9g} {period:.9g})",
        f"van A_N 0 dc {{vdd-0.33}} pulse({{vdd-0.33}} {{vdd-0.03}} 0 {RAMP_SECONDS:.6g} {RAMP_SECONDS:.6g} "
        f"{width:.9g} {period:.9g})",
        "xdut A A_N Y Y_N VBIAS VDD 0 cml_buf_1",
        "xload Y Y_N Z Z_N VBIAS VDDLOAD 0 cml_buf_1",
        "",
        ".control",
        f"tran {TIME_STEP} {stop:.9g}",
        "",
        "* sample both outputs before the falling and the rising edge of A",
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


def simulated(header, netlists, folder, timeout=TIMEOUT_SECONDS, program="ngspice"):
    """Swing function for search: one ngspice run per call, each in its own folder under folder."""
    runs = itertools.count()

    def swing(rate_ghz):
        job = Run(Path(folder) / f"{next(runs):02d}_{rate_ghz:.4f}ghz", deck(rate_ghz, header, netlists),
                  ("y_swing", "yn_swing"))
        values = run(job, timeout, program)
        return values["y_swing"], values["yn_swing"]

    return swing
