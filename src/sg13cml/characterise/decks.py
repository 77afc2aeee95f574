# ngspice decks around a cell
import re
from pathlib import Path

from .cells import BIAS, HIGH_OFFSET, LOW_OFFSET, cell as describe
from .corners import model_lines

OPTIONS = ".option method=gear reltol=1e-4 trtol=0.5 abstol=1e-13 chgtol=1e-17 seed=1"
MAX_STEP_SECONDS = 10e-12

# Run each edge about 13 time constants of a 3 kOhm load past its end, so that the
# supply charge is integrated to a settled state and the energy is not cut short.
SETTLE_SECONDS = 1.5e-9
SETTLE_PER_FARAD = 40e-12 / 1e-15
START_SECONDS = 50e-12
AC_HERTZ = 1e6


def levels(corner):
    return corner.vdd - LOW_OFFSET, corner.vdd - HIGH_OFFSET


def ports_of(path, name):
    """Port list of subcircuit name in a SPICE file, continuation lines joined."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"netlist {path} does not exist")
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"netlist {path} has no .subckt {name}")


def fixture_cells(lines):
    return [line.split()[-1] for line in lines if line.strip().lower().startswith("x")]


def netlists(cell, template):
    """The cell's netlist and those of the cells in its fixture, each checked for its ports."""
    files = []
    for name in [cell.name, *fixture_cells(cell.fixture)]:
        path = Path(template.format(cell=name)).resolve()
        ports = ports_of(path, name)
        expected = list(describe(name).ports)
        if [port.upper() for port in ports] != expected:
            raise ValueError(f"{path}: ports of {name} are {' '.join(ports)}, expected {' '.join(expected)}")
        if path not in files:
            files.append(path)
    return files


def header(title, corner, files):
    lines = [f"* {title}", *model_lines(corner), OPTIONS, f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f'.include "{path}"' for path in files]
    return lines


def instance(cell):
    return f"xdut {' '.join(cell.ports)} {cell.name}"


def supplies():
    return ["vvdd VDD 0 {vdd}", "vvss VSS 0 0"]


def input_sources(cell, state, corner):
    low, high = levels(corner)
    lines = []
    for pin, bit in state.items():
        lines.append(f"v{pin} {pin} 0 {high if bit else low:.6g}")
        lines.append(f"v{pin}_N {pin}_N 0 {low if bit else high:.6g}")
    return lines


def rename_nodes(line, old, new):
    return re.sub(rf"(?<![\w.]){re.escape(old)}(?![\w.])", new, line)


def static_deck(cell, corner, files):
    """One operating point of every legal state; for cells with a VBIAS input also its capacitance."""
    lines = header(f"{cell.name} static at {corner.name}", corner, files)
    control = ["set numdgt=12", "op"]
    expected = []
    states = cell.states()

    # solve every state at once, each in its own copy of the fixture
    for index, state in enumerate(states):
        lines.append(f".subckt state{index}")
        lines += [instance(cell), *supplies(), *cell.fixture, *input_sources(cell, state, corner)]
        lines += [".ends", f"xs{index} state{index}"]
        prefix = f"v.xs{index}"
        control.append(f"let s{index}_supply = -{corner.vdd:g} * i({prefix}.vvdd)")
        expected.append(f"s{index}_supply")
        for pin in cell.input_pins():
            control.append(f"let s{index}_i_{pin.lower()} = i({prefix}.v{pin.lower()})")
            expected.append(f"s{index}_i_{pin.lower()}")
        for pin in cell.output_pins() + [BIAS]:
            control.append(f"let s{index}_v_{pin.lower()} = v(xs{index}.{pin.lower()})")
            expected.append(f"s{index}_v_{pin.lower()}")
    # Drive VBIAS through a unity copy of the fixture's node, so that the AC source
    # sees only the cell's own bias input and not the fixture's loop capacitor.
    if not cell.bias_output:
        fixture = [rename_nodes(line, BIAS, "VBIASFIX") for line in cell.fixture]
        lines.append(".subckt biascap")
        lines += [instance(cell), *supplies(), *fixture, *input_sources(cell, states[0], corner)]
        lines += ["ecopy VCOPY 0 VBIASFIX 0 1", "vac VBIAS VCOPY dc 0 ac 1", ".ends", "xcap biascap"]
    control += [f"print {name}" for name in expected]
    if not cell.bias_output:
        control += [f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}",
                    f"let c_bias = -imag(i(v.xcap.vac)) / (2 * pi * {AC_HERTZ:g})",
                    "print c_bias"]
        expected.append("c_bias")
    lines += [".control", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines), tuple(expected)


def settle(load):
    return SETTLE_SECONDS + SETTLE_PER_FARAD * load


def ramp(slew):
    """Full-swing time of a straight ramp whose 20 % to 80 % time is slew."""
    return slew / 0.6


def edge_deck(cell, corner, files, pin, rising, slew, side, points, thresholds):
    """Transients of one input edge at several output loads.

    points: list of dicts of output pin to load capacitance; thresholds: output pin to
    (start level, end level) for each output pin that switches on this edge.
    """
    low, high = levels(corner)
    start, stop = (low, high) if rising else (high, low)
    begin = START_SECONDS
    finish = begin + ramp(slew)
    lines = header(f"{cell.name} {pin} {'rise' if rising else 'fall'} at slew {slew * 1e12:g} ps at {corner.name}",
                   corner, files)
    lines += [instance(cell), *supplies(), *cell.fixture, *input_sources(cell, side, corner)]

    # drive the pair with opposite straight ramps
    lines.append(f"v{pin} {pin} 0 pwl(0 {start:.6g} {begin:.6g} {start:.6g} {finish:.6g} {stop:.6g} 1 {stop:.6g})")
    lines.append(f"v{pin}_N {pin}_N 0 pwl(0 {stop:.6g} {begin:.6g} {stop:.6g} {finish:.6g} {start:.6g} 1 {start:.6g})")
    outputs = cell.output_pins()
    lines += [f"cload_{output} {output} 0 0" for output in outputs]

    # measure each load in its own transient
    middle = (low + high) / 2
    control = []
    expected = []
    plan = []
    for index, loads in enumerate(points):
        unknown = set(loads) - set(outputs)
        if unknown:
            raise ValueError(f"loads on {sorted(unknown)}, which are no outputs of {cell.name}")
        stop_time = float(f"{finish + settle(max(loads.values(), default=0.0)):.6g}")
        control += [f"alter cload_{output} = {loads.get(output, 0.0):.6g}" for output in outputs]
        control.append(f"tran {MAX_STEP_SECONDS:.6g} {stop_time:.6g} 0 {MAX_STEP_SECONDS:.6g}")
        key = f"k{index}"
        names = {}
        for output, (level_start, level_end) in thresholds.items():
            out = output.lower()
            edge = "rise" if level_end > level_start else "fall"
            lower, upper = sorted((level_start, level_end))
            twenty, eighty = lower + 0.2 * (upper - lower), lower + 0.8 * (upper - lower)
            first, second = (twenty, eighty) if edge == "rise" else (eighty, twenty)
            control += [
                f"meas tran {key}_d_{out} trig v({pin.lower()}) val={middle:.6g} {'rise' if rising else 'fall'}=1"
                f" targ v({out}) val={(level_start + level_end) / 2:.6g} {edge}=1",
                f"meas tran {key}_s_{out} trig v({out}) val={first:.6g} {edge}=1 targ v({out}) val={second:.6g} {edge}=1",
                f"meas tran {key}_e_{out} find v({out}) at={stop_time - MAX_STEP_SECONDS:.6g}",
            ]
            names[output] = (f"{key}_d_{out}", f"{key}_s_{out}", f"{key}_e_{out}")
            expected += list(names[output])

        # integrate the supply and input charge
        control.append(f"meas tran {key}_qdd integ i(vvdd) from=0 to={stop_time:.6g}")
        expected.append(f"{key}_qdd")
        charges = {}
        for source in (pin, pin + "_N"):
            charges[source] = f"{key}_q_{source.lower()}"
            control.append(f"meas tran {charges[source]} integ i(v{source.lower()}) from=0 to={stop_time:.6g}")
            expected.append(charges[source])
        control.append("destroy all")
        plan.append({"loads": loads, "stop": stop_time, "middle": (begin + finish) / 2, "outputs": names,
                     "supply": f"{key}_qdd", "charges": charges})
    lines += [".control", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines), tuple(expected), plan
