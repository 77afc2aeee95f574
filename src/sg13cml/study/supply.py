# Supply current against the kit cell
import argparse
import math
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import loop
from ..characterise.cells import CELLS, HIGH_OFFSET, LOW_OFFSET
from ..characterise.corners import CORNERS, model_lines
from ..characterise.ngspice import Run, parse, run_all
from ..datasheet import heading, join_words, simple_table

CELL = "cml_buf_1"
BIAS_CELL = "cml_bias_1"
KIT_CELL = "sg13g2_buf_1"
SIDES = ("cml", "kit")

# drivers and loads of both sides
CML_BUFFER = "cml_buf_1"
KIT_BUFFER = "sg13g2_buf_1"
KIT_BUFFER_PORTS = ("X", "A", "VDD", "VSS")

EDGE_SECONDS = 20e-12
STEP_SECONDS = 0.5e-12
LEAD_SECONDS = 4e-9
HIGHEST_HZ = 10e9

# The spectrum is taken on a uniform grid of this step, and ngspice's fourier on the same number of
# points, so that both read the same piecewise-linear waveform and agree to far better than 1 %.
GRID_SECONDS = 0.5e-12

# PRBS7 (x^7 + x^6 + 1) from a stated seed, 32 bits of it repeated
PATTERN_SEED = 0b1011011
PATTERN_BITS = 32

# limits of the self-checks
FOURIER_TOLERANCE = 0.01
HAND_TOLERANCE = 0.002
MEAN_TOLERANCE = 0.02
PEAK_TOLERANCE = 0.001
LEAST_TOLERANCE = 0.001
DELAY_TOLERANCE = 0.5e-12

# columns of the waveform file, after the time
COLUMNS = (
    ("cml_supply", "i(vcell)"),
    ("kit_supply", "i(vkcell)"),
    ("tail", "v(xcell.tail)"),
    ("y", "v(y)"),
    ("y_n", "v(y_n)"),
)


def edge_columns(pin):
    """Columns of the edge file, for the second timing of both cells from the toggling pin."""
    name = pin.lower()
    return (
        (name, f"v({name})"),
        (f"{name}_n", f"v({name}_n)"),
        ("y", "v(y)"),
        ("y_n", "v(y_n)"),
        (f"kit_{name}", f"v(k{name})"),
        ("kit_y", "v(kx)"),
    )


EDGE_COLUMNS = edge_columns("A")


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stimulus:
    name: str
    kind: str
    clock_hz: float
    periods: int
    title: str
    pin: str = "A"
    held: tuple = ()

    @property
    def window(self):
        return self.periods / self.clock_hz


@dataclass(frozen=True)
class Supply:
    name: str
    resistance: float
    inductance: float
    decoupling: float
    title: str


STIMULI = (
    Stimulus("square_1ghz", "square", 1e9, 8, "square wave at 1 GHz"),
    Stimulus("square_2ghz", "square", 2e9, 16, "square wave at 2 GHz"),
    Stimulus("pattern_1ghz", "pattern", 1e9, PATTERN_BITS, "pseudo-random pattern at 1 GHz"),
)

SUPPLIES = (
    Supply("ideal", 0.0, 0.0, 0.0, "ideal source at the cell"),
    Supply("network", 20.0, 200e-12, 1e-12, "20 Ohm and 200 pH from the source, 1 pF at the cell"),
)


@dataclass(frozen=True)
class Comparison:
    """A CML cell beside its kit cell: the inputs, named alike on both, the kit cell's port order,
    the stimuli and the report's own sentences."""
    cell: str
    kit_cell: str
    pins: tuple
    kit_ports: tuple
    stimuli: tuple
    folder: str
    opening: str
    stimuli_text: str
    plotted: str
    notes: str = ""
    tail_least: bool = False

    def suffix(self, pin):
        # keep the buffer's one driver under its old names
        return "" if len(self.pins) == 1 else f"_{pin.lower()}"

    @property
    def netlist_cells(self):
        return tuple(dict.fromkeys((self.cell, BIAS_CELL, CML_BUFFER, self.kit_cell, KIT_BUFFER)))

    @property
    def expected(self):
        return EXPECTED + (("cml_tail_least",) if self.tail_least else ())


BUFFER = Comparison(
    cell=CELL,
    kit_cell=KIT_CELL,
    pins=("A",),
    kit_ports=KIT_BUFFER_PORTS,
    stimuli=STIMULI,
    folder="build/study/supply",
    opening=(f"{CELL} steers a constant tail current, so its supply current should stay nearly flat while the "
             f"kit's {KIT_CELL} draws a spike of charge at every edge."),
    stimuli_text="The stimuli are a square wave at 1 and 2 GHz and a pseudo-random pattern at 1 GHz.",
    plotted="the 1 GHz square wave",
)

MUX = Comparison(
    cell="cml_mux2_1",
    kit_cell="sg13g2_mux2_1",
    pins=("A0", "A1", "S"),
    kit_ports=("X", "A0", "A1", "S", "VDD", "VSS"),
    stimuli=(
        Stimulus("select_1ghz", "square", 1e9, 8, "S toggling at 1 GHz", "S", (("A0", 0), ("A1", 1))),
        Stimulus("select_2ghz", "square", 2e9, 16, "S toggling at 2 GHz", "S", (("A0", 0), ("A1", 1))),
        Stimulus("pattern_1ghz", "pattern", 1e9, PATTERN_BITS, "pseudo-random pattern on A1 at 1 GHz", "A1",
                 (("A0", 0), ("S", 1))),
    ),
    folder="build/study/supply_mux",
    opening=("cml_mux2_1 steers one tail current through the selected pair, so its supply current should stay "
             "nearly flat while the kit's sg13g2_mux2_1 draws a spike of charge at every edge."),
    stimuli_text=("The stimuli are S toggling as a square wave at 1 and 2 GHz, with A0 held low and A1 held high "
                  "so that Y follows S, and a pseudo-random pattern at 1 GHz on A1, with S held high and A0 "
                  "held low."),
    plotted="S toggling at 1 GHz",
    notes=("Each delay is timed at the pins of the cell under test, from the input that toggles (S, or A1 for the "
           "pattern) to the output. The CML cell's inputs and outputs are timed where the pair crosses and the "
           "kit cell's at VDD/2. The least tail voltage is the lowest that the node reaches in the window, where "
           "the tail sink has the least headroom."),
    tail_least=True,
)

COMPARISONS = {comparison.cell: comparison for comparison in (BUFFER, MUX)}


def prbs7(seed=PATTERN_SEED, count=PATTERN_BITS):
    """Bits of the PRBS7 generator x^7 + x^6 + 1 from a nonzero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError(f"seed: a PRBS7 seed is a nonzero 7-bit number, got {seed}")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


# Stimulus waveforms

def levels(side, vdd):
    if side == "cml":
        return vdd - LOW_OFFSET, vdd - HIGH_OFFSET
    return 0.0, vdd


@dataclass(frozen=True)
class Drive:
    text: str
    first: float
    second: float


def pulse(stimulus, first, second):
    """A square wave that toggles from the start, its first edge a quarter period in."""
    period = 1 / stimulus.clock_hz
    width = period / 2 - EDGE_SECONDS
    text = (f"dc {first:g} pulse({first:g} {second:g} {period / 4:g} {EDGE_SECONDS:g} {EDGE_SECONDS:g} "
            f"{width:g} {period:g})")
    return Drive(text, first, second)


def pattern_points(bits, bit_seconds, low, high):
    """Points of a PWL source that plays the pattern's last bits as the lead and then the
    pattern, so that the window holds one whole period of it."""
    leading = round(LEAD_SECONDS / bit_seconds)
    if leading < 1 or abs(leading * bit_seconds - LEAD_SECONDS) > 1e-15 or leading > len(bits):
        raise StudyError(f"the lead of {LEAD_SECONDS:g} s is not a whole number of bits of the pattern")
    sequence = bits[-leading:] + bits
    level = {0: low, 1: high}
    points = [(0.0, level[sequence[0]])]
    for index in range(1, len(sequence)):
        if sequence[index] != sequence[index - 1]:
            edge = index * bit_seconds
            points += [(edge, level[sequence[index - 1]]), (edge + EDGE_SECONDS, level[sequence[index]])]
    return points


def pattern(bits, bit_seconds, low, high):
    points = pattern_points(bits, bit_seconds, low, high)
    first = points[0][1]
    second = high if first == low else low
    text = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return Drive(f"dc {first:g} pwl({text})", first, second)


def drives(stimulus, vdd):
    """The CML driver's A_IN and A_IN_N and the kit driver's input."""
    cml_low, cml_high = levels("cml", vdd)
    kit_low, kit_high = levels("kit", vdd)
    if stimulus.kind == "square":
        return pulse(stimulus, cml_high, cml_low), pulse(stimulus, cml_low, cml_high), pulse(stimulus, kit_high, kit_low)
    if stimulus.kind != "pattern":
        raise StudyError(f"unknown stimulus kind {stimulus.kind!r}")
    bits = prbs7()
    inverse = [1 - bit for bit in bits]
    bit_seconds = 1 / stimulus.clock_hz
    return (
        pattern(bits, bit_seconds, cml_low, cml_high),
        pattern(inverse, bit_seconds, cml_low, cml_high),
        pattern(bits, bit_seconds, kit_low, kit_high),
    )


def held(bit, vdd):
    """A CML pair's two sources and the kit input's source, held at bit."""
    cml_low, cml_high = levels("cml", vdd)
    kit_low, kit_high = levels("kit", vdd)
    if bit not in (0, 1):
        raise StudyError(f"a held input is 0 or 1, got {bit!r}")
    first, second, kit = (cml_high, cml_low, kit_high) if bit else (cml_low, cml_high, kit_low)
    return tuple(Drive(f"dc {level:g}", level, level) for level in (first, second, kit))


def supply_lines(name, node, supply):
    """The cell's supply: a source straight at node, or through the stated network."""
    if supply.resistance == 0 and supply.inductance == 0 and supply.decoupling == 0:
        return [f"v{name} {node} 0 {{vdd}}"]
    return [
        f"v{name} {node}_SOURCE 0 {{vdd}}",
        f"r{name} {node}_SOURCE {node}_RAIL {supply.resistance:g}",
        f"l{name} {node}_RAIL {node} {supply.inductance:g}",
        f"c{name} {node} 0 {supply.decoupling:g}",
    ]


# Deck

def stop_time(stimulus):
    return LEAD_SECONDS + stimulus.window


def fourier_harmonics(stimulus):
    """Harmonics of the window's own frequency that reach HIGHEST_HZ, the DC term included."""
    return round(HIGHEST_HZ * stimulus.window) + 1


def instance(name, ports, nodes, cell):
    """An instance line with the nodes given by port name, in the subcircuit's port order."""
    if sorted(ports) != sorted(nodes):
        raise StudyError(f"{name}: nodes for {' '.join(sorted(nodes))}, but {cell} has the ports {' '.join(ports)}")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def input_drives(comparison, stimulus, vdd):
    """Each input's CML pair of sources and kit source, the toggling one first."""
    if stimulus.pin not in comparison.pins:
        raise StudyError(f"{stimulus.name}: {comparison.cell} has no input {stimulus.pin}")
    levels_of = dict(stimulus.held)
    if sorted([stimulus.pin, *levels_of]) != sorted(comparison.pins) or len(levels_of) != len(stimulus.held):
        raise StudyError(f"{stimulus.name}: toggles {stimulus.pin} and holds {' '.join(levels_of) or 'nothing'}, "
                         f"but {comparison.cell} has the inputs {' '.join(comparison.pins)}")
    found = {stimulus.pin: drives(stimulus, vdd)}
    for pin in comparison.pins:
        if pin != stimulus.pin:
            found[pin] = held(levels_of[pin], vdd)
    return found


def deck(corner, stimulus, supply, netlists, comparison=BUFFER):
    vdd = corner.vdd
    sources = input_drives(comparison, stimulus, vdd)
    cml_a, cml_a_n, kit_a = sources[stimulus.pin]
    toggled = stimulus.pin.lower()
    start, stop = LEAD_SECONDS, stop_time(stimulus)
    grid = round(stimulus.window / GRID_SECONDS)
    harmonics = fourier_harmonics(stimulus)
    probes = " ".join(vector for _, vector in COLUMNS)
    edge_probes = " ".join(vector for _, vector in edge_columns(stimulus.pin))
    buffer_ports, cell_ports = CELLS[CML_BUFFER].ports, CELLS[comparison.cell].ports

    # wire the drivers, one per input and side
    cml_drivers, kit_drivers = [], []
    for pin in comparison.pins:
        name, suffix = pin.lower(), comparison.suffix(pin)
        rail, kit_rail = f"VDDDRIVE{suffix.upper()}", f"KVDDDRIVE{suffix.upper()}"
        first, second, kit = sources[pin]
        cml_drivers += [
            f"vdrive{suffix}_supply {rail} 0 {{vdd}}",
            f"v{name} {pin}_IN 0 {first.text}",
            f"v{name}n {pin}_IN_N 0 {second.text}",
            instance(f"xdrive{suffix}", buffer_ports, {"A": f"{pin}_IN", "A_N": f"{pin}_IN_N", "Y": pin,
                                                       "Y_N": f"{pin}_N", "VBIAS": "VBIAS", "VDD": rail, "VSS": "0"},
                     CML_BUFFER),
        ]
        kit_drivers += [
            f"vkdrive{suffix}_supply {kit_rail} 0 {{vdd}}",
            f"vk{name} K{pin}_IN 0 {kit.text}",
            instance(f"xkdrive{suffix}", KIT_BUFFER_PORTS, {"X": f"K{pin}", "A": f"K{pin}_IN", "VDD": kit_rail,
                                                            "VSS": "0"}, KIT_BUFFER),
        ]
    cell_nodes = {port: port for port in cell_ports}
    cell_nodes.update(VDD="VDDCELL", VSS="0")
    kit_nodes = {pin: f"K{pin}" for pin in comparison.pins}
    kit_nodes.update(X="KX", VDD="KVDDCELL", VSS="0")
    level_rail = f"kvdddrive{comparison.suffix(stimulus.pin)}"

    lines = [
        f"supply study: {comparison.cell} beside {comparison.kit_cell}, {stimulus.title}, {supply.title}, {corner.name}",
        *model_lines(corner),
        f".temp {corner.temp:g}",
        f".param vdd={vdd:g}",
        *[f'.include "{Path(netlists[name]).resolve()}"' for name in comparison.netlist_cells],
        "",
        "* bias the CML cells from their own supply",
        "vbias_supply VDDBIAS 0 {vdd}",
        instance("xbias", CELLS[BIAS_CELL].ports, {"VBIAS": "VBIAS", "VDD": "VDDBIAS", "VSS": "0"}, BIAS_CELL),
        "",
        "* drive the CML cell through a buffer of its own kind",
        *cml_drivers,
        "",
        "* supply the CML cell and load it with one input of its own kind",
        *supply_lines("cell", "VDDCELL", supply),
        instance("xcell", cell_ports, cell_nodes, comparison.cell),
        "vload_supply VDDLOAD 0 {vdd}",
        instance("xload", buffer_ports, {"A": "Y", "A_N": "Y_N", "Y": "Z", "Y_N": "Z_N", "VBIAS": "VBIAS",
                                         "VDD": "VDDLOAD", "VSS": "0"}, CML_BUFFER),
        "",
        "* drive, supply and load the kit cell alike",
        *kit_drivers,
        *supply_lines("kcell", "KVDDCELL", supply),
        instance("xkcell", comparison.kit_ports, kit_nodes, comparison.kit_cell),
        "vkload_supply KVDDLOAD 0 {vdd}",
        instance("xkload", KIT_BUFFER_PORTS, {"X": "KZ", "A": "KX", "VDD": "KVDDLOAD", "VSS": "0"}, KIT_BUFFER),
        "",
        ".control",
        "* take the static supply currents in both input states",
        "op",
        "let cml_dc_first = -i(vcell)",
        "let kit_dc_first = -i(vkcell)",
        f"let kit_level = v({level_rail}) / 2",
        "print cml_dc_first kit_dc_first kit_level",
        f"alter v{toggled} dc = {cml_a.second:g}",
        f"alter v{toggled}n dc = {cml_a_n.second:g}",
        f"alter vk{toggled} dc = {kit_a.second:g}",
        "op",
        "let cml_dc_second = -i(vcell)",
        "let kit_dc_second = -i(vkcell)",
        "print cml_dc_second kit_dc_second",
        f"alter v{toggled} dc = {cml_a.first:g}",
        f"alter v{toggled}n dc = {cml_a_n.first:g}",
        f"alter vk{toggled} dc = {kit_a.first:g}",
        "",
        "* run the lead and the window",
        f"tran {STEP_SECONDS:g} {stop:g} 0 {STEP_SECONDS:g}",
        f"meas tran cml_pp pp i(vcell) from={start:g} to={stop:g}",
        f"meas tran kit_pp pp i(vkcell) from={start:g} to={stop:g}",
        f"meas tran cml_tail_pp pp v(xcell.tail) from={start:g} to={stop:g}",
        *([f"meas tran cml_tail_least min v(xcell.tail) from={start:g} to={stop:g}"] if comparison.tail_least else []),
        "let cml_common_mode = (v(y) + v(y_n)) / 2",
        f"meas tran cml_common_mode_pp pp cml_common_mode from={start:g} to={stop:g}",
        "",
        "* time both edges of both cells from the first input edge in the window",
        f"let cml_in = v({toggled}) - v({toggled}_n)",
        "let cml_out = v(y) - v(y_n)",
        f"meas tran cml_rise trig cml_in val=0 rise=1 td={start:g} targ cml_out val=0 rise=1 td={start:g}",
        f"meas tran cml_fall trig cml_in val=0 fall=1 td={start:g} targ cml_out val=0 fall=1 td={start:g}",
        f"meas tran kit_rise trig v(k{toggled}) val={vdd / 2:g} rise=1 td={start:g} "
        f"targ v(kx) val={vdd / 2:g} rise=1 td={start:g}",
        f"meas tran kit_fall trig v(k{toggled}) val={vdd / 2:g} fall=1 td={start:g} "
        f"targ v(kx) val={vdd / 2:g} fall=1 td={start:g}",
        "",
        "* analyse the window with ngspice's own fourier, on the grid of the study's FFT",
        f"set nfreqs={harmonics}",
        f"set fourgridsize={grid}",
        "set polydegree=1",
        f"fourier {1 / stimulus.window:.9g} i(vcell) i(vkcell)",
        "",
        "* write the waveforms",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"wrdata waves.txt {probes}",
        f"wrdata edges.txt {edge_probes}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


EXPECTED = ("cml_dc_first", "kit_dc_first", "kit_level", "cml_dc_second", "kit_dc_second", "cml_pp", "kit_pp",
            "cml_tail_pp", "cml_common_mode_pp", "cml_rise", "cml_fall", "kit_rise", "kit_fall")


# Reading ngspice's output

def read_waves(path, columns=COLUMNS):
    """A wrdata file as a dict of arrays, with the time under 'time'."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise StudyError(f"{path}: empty")
    heading = lines[0].split()
    expected = ["time"] + [vector for _, vector in columns]
    if [word.lower() for word in heading] != expected:
        raise StudyError(f"{path}: heading {' '.join(heading)!r}, expected {' '.join(expected)!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(expected):
            raise StudyError(f"{path}, line {number}: {len(words)} values, expected {len(expected)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise StudyError(f"{path}, line {number}: cannot read {line.strip()!r}") from None
    if len(rows) < 2:
        raise StudyError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise StudyError(f"{path}: a value is not a finite number")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise StudyError(f"{path}: time does not increase on every line")
    waves = {"time": table[:, 0]}
    for index, (name, _) in enumerate(columns, 1):
        waves[name] = table[:, index]
    return waves


FOURIER_HEADING = re.compile(r"^Fourier analysis for (\S+):\s*$")
FOURIER_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_fourier(text, vector, harmonics, fundamental_hz):
    """Magnitudes that ngspice's fourier printed for vector, index 0 (the mean) to harmonics - 1."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if (match := FOURIER_HEADING.match(line)) and match.group(1).lower() == vector.lower()]
    if len(starts) != 1:
        raise StudyError(f"ngspice output has {len(starts)} fourier tables for {vector}, expected 1")
    magnitudes = []
    for line in lines[starts[0] + 1:]:
        if len(magnitudes) == harmonics:
            break
        if FOURIER_HEADING.match(line):
            break
        match = FOURIER_ROW.match(line)
        if not match:
            if magnitudes:
                raise StudyError(f"fourier table of {vector}: cannot read {line.strip()!r}")
            continue
        try:
            index, frequency, magnitude = int(match.group(1)), float(match.group(2)), float(match.group(3))
        except ValueError:
            raise StudyError(f"fourier table of {vector}: cannot read {line.strip()!r}") from None
        if index != len(magnitudes):
            raise StudyError(f"fourier table of {vector}: harmonic {index} where {len(magnitudes)} was due")
        if abs(frequency - index * fundamental_hz) > 1e-6 * max(fundamental_hz, frequency):
            raise StudyError(f"fourier table of {vector}: harmonic {index} at {frequency:g} Hz, "
                             f"expected {index * fundamental_hz:g} Hz")
        magnitudes.append(abs(magnitude))
    if len(magnitudes) != harmonics:
        raise StudyError(f"fourier table of {vector}: {len(magnitudes)} harmonics, expected {harmonics}")
    return magnitudes


# Figures

def check_covers(time, start, stop):
    if time[0] > start + 1e-18 or time[-1] < stop - 1e-18:
        raise StudyError(f"the waveform covers {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")


def inside(waves, name, start, stop):
    """Values on [start, stop], with the ends interpolated onto the edges."""
    time, values = waves["time"], waves[name]
    check_covers(time, start, stop)
    return np.concatenate((np.interp([start, stop], time, values), values[(time > start) & (time < stop)]))


def peak_to_peak(waves, name, start, stop):
    window = inside(waves, name, start, stop)
    return float(window.max() - window.min())


def least(waves, name, start, stop):
    return float(inside(waves, name, start, stop).min())


def spectrum(time, values, start, stop, fundamental_hz, highest_hz=HIGHEST_HZ, grid_seconds=GRID_SECONDS):
    """Mean and the magnitude (peak) at each harmonic of fundamental_hz up to highest_hz, from numpy's
    FFT of the waveform taken on a uniform grid over a window of whole periods."""
    span = stop - start
    if span <= 0:
        raise StudyError(f"the window {start:g} to {stop:g} s is empty")
    periods = span * fundamental_hz
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise StudyError(f"the window of {span:g} s holds {periods:.6g} periods of {fundamental_hz:g} Hz, "
                         "not a whole number")
    points = round(span / grid_seconds)
    if abs(points * grid_seconds - span) > 1e-6 * grid_seconds:
        raise StudyError(f"the grid step of {grid_seconds:g} s does not divide the window of {span:g} s")
    nyquist = 0.5 / grid_seconds
    count = math.floor(highest_hz / fundamental_hz + 1e-9)
    if count < 1:
        raise StudyError(f"no harmonic of {fundamental_hz:g} Hz lies at or below {highest_hz:g} Hz")
    if count * fundamental_hz >= nyquist:
        raise StudyError(f"harmonic at {count * fundamental_hz:g} Hz lies at or above the sampling limit "
                         f"of {nyquist:g} Hz")
    check_covers(time, start, stop)
    grid = start + np.arange(points) * grid_seconds
    transform = np.fft.rfft(np.interp(grid, time, values)) / points
    bins = [round(harmonic * periods) for harmonic in range(1, count + 1)]
    return float(transform[0].real), [float(2 * abs(transform[index])) for index in bins]


def crossing(time, values, level, rising, after):
    """First time after the time after at which values cross level in the given sense, linearly
    interpolated, as ngspice's meas takes it with td."""
    below = values < level
    if rising:
        found = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        found = np.nonzero(~below[:-1] & below[1:])[0]
    for index in found:
        first, second = values[index], values[index + 1]
        moment = time[index] + (level - first) / (second - first) * (time[index + 1] - time[index])
        if moment > after:
            return float(moment)
    raise StudyError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def delays(edges, kit_level, after, pin="A"):
    """Rise and fall delays of both cells from the toggling input's first edge after the time after."""
    name = pin.lower()
    signals = {
        "cml": (edges[name] - edges[f"{name}_n"], edges["y"] - edges["y_n"], 0.0),
        "kit": (edges[f"kit_{name}"], edges["kit_y"], kit_level),
    }
    found = {}
    for side, (driven, output, level) in signals.items():
        for sense, rising in (("rise", True), ("fall", False)):
            found[f"{side}_{sense}"] = (crossing(edges["time"], output, level, rising, after)
                                        - crossing(edges["time"], driven, level, rising, after))
    return found


def hand_check(current=100e-6, fundamental_hz=1e9, periods=4):
    """Fundamental of a square-wave current of amplitude current from the spectrum code,
    against the hand value 2 I / pi; returns both."""
    period = 1 / fundamental_hz
    time = np.arange(0, periods * period + GRID_SECONDS / 2, GRID_SECONDS / 4)
    values = np.where((time % period) < period / 2, current, 0.0)
    _, magnitudes = spectrum(time, values, 0.0, periods * period, fundamental_hz)
    return magnitudes[0], 2 * current / math.pi


@dataclass
class Figures:
    mean: float
    peak_to_peak: float
    harmonics: list
    delay: float
    tail: float = None
    common_mode: float = None
    tail_least: float = None


@dataclass
class Checks:
    fourier: float
    mean: float
    peak: float
    delay: float
    least: float = 0.0


def analyse(folder, stimulus, log_text=None, values=None, comparison=BUFFER):
    """Figures of both sides and the deviations of the self-checks, from one run's folder."""
    folder = Path(folder)
    if log_text is None:
        log = folder / "run.log"
        if not log.is_file():
            raise StudyError(f"no ngspice log {log}")
        log_text = log.read_text(errors="replace")
    if values is None:
        values = parse(log_text, comparison.expected, source=str(folder / "run.log"))
    waves = read_waves(folder / "waves.txt")
    start, stop = LEAD_SECONDS, stop_time(stimulus)

    figures = {}
    worst = {"fourier": 0.0, "mean": 0.0, "peak": 0.0, "delay": 0.0, "least": 0.0}
    for side in SIDES:
        # take every harmonic of the window, of which the clock's are each periods-th
        window_hz = 1 / stimulus.window
        current = -waves[f"{side}_supply"]
        own_mean, own = spectrum(waves["time"], current, start, stop, window_hz)
        harmonics = own[stimulus.periods - 1::stimulus.periods]
        swing = peak_to_peak(waves, f"{side}_supply", start, stop)
        delay = max(values[f"{side}_rise"], values[f"{side}_fall"])
        figures[side] = Figures(own_mean, swing, harmonics, delay)

        # compare the FFT with ngspice's fourier over the same window
        vector = "i(vcell)" if side == "cml" else "i(vkcell)"
        printed = read_fourier(log_text, vector, fourier_harmonics(stimulus), window_hz)
        pairs = [(abs(own_mean), printed[0])] + list(zip(own, printed[1:]))
        largest = max(printed[1:])
        if not largest > 0:
            raise StudyError(f"{folder}: ngspice's fourier gives no harmonic of {vector}; the cell draws no varying current")
        for mine, theirs in pairs:
            if theirs >= 0.01 * largest:
                worst["fourier"] = max(worst["fourier"], abs(mine - theirs) / theirs)

        # compare the peak to peak with ngspice's meas
        worst["peak"] = max(worst["peak"], deviation(swing, values[f"{side}_pp"], f"{folder}: {side}_pp"))

    # compare the CML cell's mean with its static current
    static = (values["cml_dc_first"] + values["cml_dc_second"]) / 2
    worst["mean"] = deviation(figures["cml"].mean, static, f"{folder}: the static current of {comparison.cell}")

    # add the CML cell's internal excursions, checked against ngspice's meas
    waves["common_mode"] = (waves["y"] + waves["y_n"]) / 2
    for name in ("tail", "common_mode"):
        excursion = peak_to_peak(waves, name, start, stop)
        setattr(figures["cml"], name, excursion)
        worst["peak"] = max(worst["peak"], deviation(excursion, values[f"cml_{name}_pp"], f"{folder}: cml_{name}_pp"))
    if comparison.tail_least:
        lowest = least(waves, "tail", start, stop)
        figures["cml"].tail_least = lowest
        worst["least"] = deviation(lowest, values["cml_tail_least"], f"{folder}: cml_tail_least")

    # time both cells again from the edge file
    edges = read_waves(folder / "edges.txt", edge_columns(stimulus.pin))
    for name, delay in delays(edges, values["kit_level"], start, stimulus.pin).items():
        worst["delay"] = max(worst["delay"], abs(delay - values[name]))
    return figures, Checks(**worst)


def deviation(ours, theirs, what):
    """Relative deviation of ours from a second method's figure, which must be positive."""
    if not theirs > 0:
        raise StudyError(f"{what} is {theirs:g}, where a positive figure was due")
    return abs(ours - theirs) / theirs


def check(checks, name):
    """Raise when a self-check is past its limit."""
    limits = {"fourier": FOURIER_TOLERANCE, "mean": MEAN_TOLERANCE, "peak": PEAK_TOLERANCE, "least": LEAST_TOLERANCE}
    for field, limit in limits.items():
        deviation = getattr(checks, field)
        if not deviation <= limit:
            raise StudyError(f"{name}: the {field} check is {100 * deviation:.3f} % off, limit {100 * limit:g} %")
    if not checks.delay <= DELAY_TOLERANCE:
        raise StudyError(f"{name}: the delay check is {checks.delay * 1e12:.3f} ps off, "
                         f"limit {DELAY_TOLERANCE * 1e12:g} ps")


# Runs

def job_folder(out, corner, stimulus, supply):
    return Path(out) / corner.name / f"{stimulus.name}_{supply.name}"


def cases(corners, stimuli=STIMULI, supplies=SUPPLIES):
    return [(corner, stimulus, supply) for corner in corners for stimulus in stimuli for supply in supplies]


def check_netlists(netlists, comparison=BUFFER):
    """Every netlist that the comparison includes is there and has its cell's ports in the deck's order."""
    for name in comparison.netlist_cells:
        if name not in netlists or not Path(netlists[name]).is_file():
            raise StudyError(f"no netlist {netlists.get(name, 'given')} for {name}")
    wanted = {name: CELLS[name].ports for name in comparison.netlist_cells if name in CELLS}
    wanted.update({comparison.kit_cell: comparison.kit_ports, KIT_BUFFER: KIT_BUFFER_PORTS})
    for name in comparison.netlist_cells:
        try:
            words = loop.subcircuit(Path(netlists[name]).read_text(errors="replace"), name)[0].split()
        except loop.LoopError as error:
            raise StudyError(f"{netlists[name]}: {error}") from None
        ports = tuple(word for word in words[2:] if "=" not in word)
        if tuple(port.upper() for port in ports) != wanted[name]:
            raise StudyError(f"{netlists[name]}: {name} has the ports {' '.join(ports) or 'none'}, "
                             f"expected {' '.join(wanted[name])}")


def jobs(out, netlists, corners, stimuli=None, supplies=SUPPLIES, comparison=BUFFER):
    stimuli = comparison.stimuli if stimuli is None else stimuli
    check_netlists(netlists, comparison)
    return [Run(job_folder(out, corner, stimulus, supply), deck(corner, stimulus, supply, netlists, comparison),
                comparison.expected)
            for corner, stimulus, supply in cases(corners, stimuli, supplies)]


def study(out, netlists, corners, jobs_at_once, program="ngspice", report=print, stimuli=None, supplies=SUPPLIES,
          comparison=BUFFER):
    """Run every corner, stimulus and supply; returns {(corner, stimulus, supply): (figures, checks)}."""
    stimuli = comparison.stimuli if stimuli is None else stimuli
    runs = jobs(out, netlists, corners, stimuli, supplies, comparison)
    report(f"supply: {len(runs)} ngspice runs, {jobs_at_once} at once, into {out}")
    values = run_all(runs, workers=jobs_at_once, program=program, report=report)
    results = {}
    for (corner, stimulus, supply), run, printed in zip(cases(corners, stimuli, supplies), runs, values):
        figures, checks = analyse(run.folder, stimulus, values=printed, comparison=comparison)
        check(checks, str(run.folder))
        results[corner.name, stimulus.name, supply.name] = (figures, checks)
    return results


# Report

def decibels(ours, theirs):
    if ours <= 0 or theirs <= 0:
        return "n/a"
    return f"{20 * math.log10(ours / theirs):+.1f} dB"


def result_rows(results, corners, stimulus, supply, comparison=BUFFER):
    count = round(HIGHEST_HZ / stimulus.clock_hz)

    def both(corner):
        if (corner, stimulus.name, supply.name) not in results:
            raise StudyError(f"no result of {stimulus.name} with the {supply.name} supply at {corner}")
        figures, _ = results[corner, stimulus.name, supply.name]
        for side in SIDES:
            if len(figures[side].harmonics) != count:
                raise StudyError(f"{side} side of {stimulus.name}, {supply.name}, {corner}: "
                                 f"{len(figures[side].harmonics)} harmonics, expected {count}")
        return figures["cml"], figures["kit"]

    rows = []
    microamps = lambda value: f"{value * 1e6:.2f} uA"
    for label, pick, unit in (("mean supply current", "mean", microamps),
                              ("peak-to-peak supply current", "peak_to_peak", microamps)):
        row = [label]
        for corner in corners:
            cml, kit = both(corner)
            ours, theirs = getattr(cml, pick), getattr(kit, pick)
            row += [unit(ours), unit(theirs), f"{ours / theirs:.3f}"]
        rows.append(row)
    for index in range(count):
        row = [f"{(index + 1) * stimulus.clock_hz / 1e9:g} GHz"]
        for corner in corners:
            cml, kit = both(corner)
            row += [microamps(cml.harmonics[index]), microamps(kit.harmonics[index]),
                    decibels(cml.harmonics[index], kit.harmonics[index])]
        rows.append(row)
    excursions = [("tail node, peak to peak", "tail")]
    if comparison.tail_least:
        excursions.append(("tail node, least", "tail_least"))
    excursions.append(("output common mode, peak to peak", "common_mode"))
    for label, pick in excursions:
        row = [label]
        for corner in corners:
            cml, _ = both(corner)
            value = getattr(cml, pick)
            if value is None:
                raise StudyError(f"{comparison.cell} at {corner}, {stimulus.name}, {supply.name}: no {label}")
            row += [f"{value * 1e3:.1f} mV", "", ""]
        rows.append(row)
    source = "" if len(comparison.pins) == 1 else f" from {stimulus.pin}"
    row = [f"worse delay{source} at the crossing"]
    for corner in corners:
        cml, kit = both(corner)
        row += [f"{cml.delay * 1e12:.1f} ps", f"{kit.delay * 1e12:.1f} ps", f"{cml.delay / kit.delay:.3f}"]
    rows.append(row)
    return rows


def write_report(path, results, corners, run_name, plot_path, hand, comparison=BUFFER):
    cell, kit_cell = comparison.cell, comparison.kit_cell
    each = "" if len(comparison.pins) == 1 else f" at each of {join_words(comparison.pins)}"
    header = ["figure"]
    for corner in corners:
        header += [f"{cell}, {corner}", f"{kit_cell}, {corner}", "CML against kit"]
    lines = [
        *heading(f"Supply current of {cell} against {kit_cell}", "="),
        f".. Generated by python -m sg13cml.study.supply (make study) from {run_name}. Do not edit.",
        "",
        f"{comparison.opening} This study measures both on extracted netlists and "
        "gives the mean and peak-to-peak supply current and the magnitude at each harmonic of the clock up to "
        f"{HIGHEST_HZ / 1e9:g} GHz. The figures are reported, not pass marks. You can rerun the study with "
        "``make study``.",
        "",
        *heading("Bench", "-"),
        "Each ngspice run holds both cells. The study makes one run per corner, stimulus and supply, so that the "
        "runs can go in parallel.",
        "",
        *simple_table(["item", "CML side", "kit side"], [
            ["cell", f"{cell}, extracted by signoff extract",
             f"{kit_cell}, extracted from the kit's GDS by signoff extract (Magic with the kit's set-up)"],
            ["driver", f"one {CML_BUFFER} on its own supply{each}", f"one {KIT_BUFFER} on its own supply{each}"],
            ["load", f"one {CML_BUFFER} input on its own supply", f"one {KIT_BUFFER} input on its own supply"],
            ["bias", f"{BIAS_CELL}, extracted, on its own supply", "none"],
            ["driver's input", f"VDD - {HIGH_OFFSET:g} V and VDD - {LOW_OFFSET:g} V, {EDGE_SECONDS * 1e12:g} ps edges",
             f"0 and VDD, {EDGE_SECONDS * 1e12:g} ps edges"],
        ]),
        "",
        f"{comparison.stimuli_text} The pattern is the "
        f"first {PATTERN_BITS} bits of PRBS7 (x^7 + x^6 + 1) from the seed {PATTERN_SEED:#09b}, "
        f"{''.join(str(bit) for bit in prbs7())}, repeated. Every run starts with a lead of "
        f"{LEAD_SECONDS * 1e9:g} ns, which for the pattern plays its last bits, and is then analysed over a window "
        "of whole periods: 8 periods of the 1 GHz square wave, 16 of the 2 GHz one and one repetition of the "
        f"pattern. The spectrum is numpy's FFT of the current resampled every {GRID_SECONDS * 1e12:g} ps over that "
        f"window. The time step is {STEP_SECONDS * 1e12:g} ps.",
        "",
        "The supply current is that of the cell alone, either from an ideal source at its VDD pin or from an "
        f"ideal source through a network of {SUPPLIES[1].resistance:g} Ohm and {SUPPLIES[1].inductance * 1e12:g} pH "
        f"in series with {SUPPLIES[1].decoupling * 1e12:g} pF from the cell's VDD to ground. The network is the "
        "same for both cells, and its figures are the current at its source, which is what reaches a shared "
        "supply. The tail node and the output common mode are those of the CML cell under test.",
        "",
        *([comparison.notes, ""] if comparison.notes else []),
    ]
    for stimulus in comparison.stimuli:
        for supply in SUPPLIES:
            title = f"{stimulus.title[0].upper()}{stimulus.title[1:]}, {supply.title}"
            lines += [*heading(title, "-"),
                      *simple_table(header, result_rows(results, corners, stimulus, supply, comparison)), ""]

    # self-checks
    fields = ("fourier", "mean", "peak", "delay") + (("least",) if comparison.tail_least else ())
    worst = {field: max(getattr(checks, field) for _, checks in results.values()) for field in fields}
    rows = [
        ["FFT against ngspice's fourier over the same window, every harmonic of at least 1 % of the largest",
         f"{100 * worst['fourier']:.4f} %", f"{100 * FOURIER_TOLERANCE:g} %"],
        [f"mean current of {cell} against its static current, the mean of both input states",
         f"{100 * worst['mean']:.3f} %", f"{100 * MEAN_TOLERANCE:g} %"],
        ["peak to peak against ngspice's meas pp over the same window",
         f"{100 * worst['peak']:.5f} %", f"{100 * PEAK_TOLERANCE:g} %"],
    ]
    if comparison.tail_least:
        rows.append(["least tail voltage against ngspice's meas min over the same window",
                     f"{100 * worst['least']:.5f} %", f"{100 * LEAST_TOLERANCE:g} %"])
    rows += [
        ["rise and fall delays of both cells from the waveforms against ngspice's meas",
         f"{worst['delay'] * 1e12:.4f} ps", f"{DELAY_TOLERANCE * 1e12:g} ps"],
        ["fundamental of a 100 uA square wave from the spectrum code against 2 I / pi",
         f"{100 * abs(hand[0] - hand[1]) / hand[1]:.4f} %", f"{100 * HAND_TOLERANCE:g} %"],
    ]
    lines += [
        *heading("Checks of the study's figures", "-"),
        "Every run is checked, and the study stops when a check is past its limit.",
        "",
        *simple_table(["check", "worst deviation", "limit"], rows),
        "",
        *heading("Plot", "-"),
        f"``make study`` also draws the supply current of both cells over one period of {comparison.plotted} and "
        f"their spectra, at both corners with the ideal source, into {plot_path}.",
        "",
    ]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def plot(path, out, corners, comparison=BUFFER):
    """Supply current over the last period of the first stimulus, and its spectrum."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    stimulus, supply = comparison.stimuli[0], SUPPLIES[0]
    figure, axes = pyplot.subplots(2, len(corners), figsize=(6 * len(corners), 7), squeeze=False)
    for column, corner in enumerate(corners):
        waves = read_waves(job_folder(out, CORNERS[corner], stimulus, supply) / "waves.txt")
        stop = stop_time(stimulus)
        start = stop - 1 / stimulus.clock_hz
        inside = (waves["time"] >= start) & (waves["time"] <= stop)
        time = (waves["time"][inside] - start) * 1e12
        for side, name in (("cml", comparison.cell), ("kit", comparison.kit_cell)):
            current = -waves[f"{side}_supply"]
            axes[0][column].plot(time, current[inside] * 1e6, label=name)
            _, harmonics = spectrum(waves["time"], current, LEAD_SECONDS, stop, stimulus.clock_hz)
            frequencies = np.arange(1, len(harmonics) + 1) * stimulus.clock_hz / 1e9
            shift = -0.15 if side == "cml" else 0.15
            axes[1][column].bar(frequencies + shift, 20 * np.log10(np.array(harmonics) / 1e-6), width=0.3, label=name)
        axes[0][column].set(title=f"{corner}, {stimulus.title}", xlabel="time in the period (ps)",
                            ylabel="supply current (uA)")
        axes[1][column].set(xlabel="harmonic (GHz)", ylabel="magnitude (dB re 1 uA)")
        for axis in axes[:, column]:
            axis.grid(True, alpha=0.3)
            axis.legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)


def commit_name(root="."):
    """Short hash of HEAD, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"cannot name the commit: {error}") from None
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m sg13cml.study.supply",
                                     description="supply current of a CML cell against its kit cell")
    parser.add_argument("--cell", choices=sorted(COMPARISONS), default=CELL)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: both corners")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted CML cells")
    parser.add_argument("--kit", action="append", default=[],
                        help="an extracted kit cell, named by its file; default build/study/kit/CELL.spice")
    parser.add_argument("--out", help="default: build/study/supply for cml_buf_1, build/study/supply_mux for cml_mux2_1")
    parser.add_argument("--report", help="default: doc/study/CELL.rst")
    parser.add_argument("--plot", help="default: build/study/CELL.png")
    parser.add_argument("--command", help="the command named in the report's run, default this one")
    parser.add_argument("--jobs", type=int, default=2)
    return parser.parse_args(argv)


def netlist_paths(comparison, extracted, kits):
    """Netlist of every cell of the comparison: CML cells from the extracted folder, kit cells by file name."""
    given = {Path(path).stem: Path(path) for path in kits}
    for name, path in given.items():
        if name not in (comparison.kit_cell, KIT_BUFFER):
            raise StudyError(f"--kit {path}: {name} is not a kit cell of the study of {comparison.cell}")
    found = {}
    for name in comparison.netlist_cells:
        if name in (comparison.kit_cell, KIT_BUFFER):
            found[name] = given.get(name, Path("build/study/kit") / f"{name}.spice")
        else:
            found[name] = Path(extracted) / f"{name}.spice"
    return found


def main(argv=None, program="ngspice"):
    argv = sys.argv[1:] if argv is None else list(argv)
    options = arguments(argv)
    comparison = COMPARISONS[options.cell]
    corners = options.corner or list(CORNERS)
    out = options.out or comparison.folder
    report_path = options.report or f"doc/study/{comparison.cell}.rst"
    plot_path = options.plot or f"build/study/{comparison.cell}.png"
    command = options.command or shlex.join(["python", "-m", "sg13cml.study.supply", *argv])
    try:
        netlists = netlist_paths(comparison, options.extracted, options.kit)
        run_name = f"the run of {command} in {out} on {commit_name()}"

        # check the spectrum code against the hand value
        hand = hand_check()
        if abs(hand[0] - hand[1]) > HAND_TOLERANCE * hand[1]:
            raise StudyError(f"the spectrum code gives {hand[0]:.6g} A for a square wave's fundamental, "
                             f"against 2 I / pi = {hand[1]:.6g} A")
        print(f"supply: square-wave fundamental {hand[0] * 1e6:.4f} uA against 2 I / pi = {hand[1] * 1e6:.4f} uA",
              flush=True)

        results = study(out, netlists, [CORNERS[name] for name in corners], options.jobs, program=program,
                        report=lambda text: print(text, flush=True), comparison=comparison)
        write_report(report_path, results, corners, run_name, plot_path, hand, comparison)
        print(f"supply: wrote {report_path}", flush=True)
        plot(plot_path, out, corners, comparison)
        print(f"supply: drew {plot_path}", flush=True)
    except (RuntimeError, OSError, ValueError, KeyError, ImportError) as error:
        print(f"supply: {error}", file=sys.stderr, flush=True)
        return 1

    # print the summary against the kit
    stimulus = comparison.stimuli[0]
    for corner in corners:
        for supply in SUPPLIES:
            figures, _ = results[corner, stimulus.name, supply.name]
            cml, kit = figures["cml"], figures["kit"]
            ratio = cml.peak_to_peak / kit.peak_to_peak
            harmonics = ", ".join(f"{ghz} GHz {decibels(cml.harmonics[ghz - 1], kit.harmonics[ghz - 1])}"
                                  for ghz in range(2, len(cml.harmonics) + 1, 2))
            print(f"supply: {corner}, {supply.name}, {stimulus.title}: peak to peak {ratio:.3f} of the kit's, "
                  f"{harmonics}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
