# Cell datasheets
import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty
from .liberty import complement
from .characterise.corners import FAST_COLD
from .records import COMPLEMENT, RECORDS

FAST = FAST_COLD.name
TARGET_SLEW_PS = 50.0
HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLED = re.compile(r"^(?P<corner>[^,]+), (?P<statistic>\S+) of (?P<count>\d+) samples$")
NOT_APPLICABLE = "n/a"


class DatasheetError(ValueError):
    pass


# Operating points measured outside the sign-off corners
@dataclass(frozen=True)
class Point:
    name: str
    process: str
    vdd: float
    temp: float
    about: str


POINTS = {
    FAST: Point(FAST, FAST_COLD.process, FAST_COLD.vdd, FAST_COLD.temp,
                "fast cold point of the bias loop's own bench, not a sign-off corner"),
}


# Rows of the specification shown in each datasheet
@dataclass
class Line:
    label: str
    row: str
    points: dict = field(default_factory=dict)


LINES = {
    "cml_bias_1": [
        Line("supply current", "bias_1_supply"),
        Line("tail current of one 1x sink", "bias_1_tail"),
        Line("replica tail node", "bias_1_replica_tail"),
        Line("replica sink VDS less VDSAT", "bias_1_replica_margin"),
        Line("loop phase margin", "bias_1_phase_margin", {FAST: "bias_1_phase_margin_fast"}),
        Line("VBIAS disturbance after an edge", "bias_1_disturbance", {FAST: "bias_1_disturbance_fast"}),
        Line("VBIAS settling time", "bias_1_settle", {FAST: "bias_1_settle_fast"}),
    ],
    "cml_buf_1": [
        Line("supply current", "buf_1_supply"),
        Line("tail current", "buf_1_tail_current"),
        Line("smaller swing", "buf_1_swing"),
        Line("larger swing", "buf_1_swing_max"),
        Line("smaller swing under mismatch", "buf_1_swing_mismatch"),
        Line("larger swing under mismatch", "buf_1_swing_max_mismatch"),
        Line("VDD less low output under mismatch", "buf_1_low_level"),
        Line("VDD less high output under mismatch", "buf_1_high_level"),
        Line("tail node", "buf_1_tail_node"),
        Line("sink VDS less VDSAT", "buf_1_sink_margin"),
        Line("delay, one buffer load", "buf_1_delay"),
        Line("maximum toggle rate", "buf_1_toggle"),
        Line("smaller swing, third buffer of a chain", "buf_1_chain_swing"),
        Line("larger swing, third buffer of a chain", "buf_1_chain_swing_max"),
        Line("VDD less low output, third buffer of a chain", "buf_1_chain_low_level"),
        Line("VDD less high output, third buffer of a chain", "buf_1_chain_high_level"),
    ],
    "cml_mux2_1": [
        Line("supply current", "mux2_1_supply"),
        Line("tail current", "mux2_1_tail_current"),
        Line("smaller swing", "mux2_1_swing"),
        Line("larger swing", "mux2_1_swing_max"),
        Line("smaller swing under mismatch", "mux2_1_swing_mismatch"),
        Line("larger swing under mismatch", "mux2_1_swing_max_mismatch"),
        Line("VDD less low output under mismatch", "mux2_1_low_level"),
        Line("VDD less high output under mismatch", "mux2_1_high_level"),
        Line("off lower device's share of the tail", "mux2_1_off_share"),
        Line("tail node", "mux2_1_tail_node"),
        Line("sink VDS less VDSAT", "mux2_1_sink_margin"),
        Line("sink VDS less VDSAT under mismatch", "mux2_1_sink_margin_mismatch"),
        Line("delay from A0 or A1, one buffer load", "mux2_1_data_delay"),
        Line("worst delay, one buffer load", "mux2_1_delay"),
        Line("maximum toggle rate through S", "mux2_1_toggle"),
    ],
}


# Words for each cell
SUMMARIES = {
    "cml_bias_1": ("cml_bias_1 is the replica-biased VBIAS generator of a row. It has no logic. "
                   "You place one in every row, and its amplifier moves VBIAS until a copy of two 1x two-level "
                   "stacks swings VDD/3. Copies of their off devices add the stacks' leak to that current, so "
                   "every tail sink on the row's bias line carries the current that a two-level cell needs. "
                   "VBIAS is a gate voltage referred to the VSS of cml_bias_1, so a cell whose VSS sits above the "
                   "bias cell's carries less tail current and swings less; a VSS difference of a few tens of "
                   "millivolts already takes the swing under its 0.30 V minimum. Strap the row's VSS rail to the "
                   "power grid at short intervals, with cml_bias_1 inside the strapped row. The VBIAS disturbance "
                   "below is taken after an ideal input ramp; a buffer driven by another CML cell moves VBIAS "
                   "further."),
    "cml_buf_1": ("cml_buf_1 is the 1x CML buffer. Y follows A and Y_N is its complement. "
                  "Its input pair steers the current of one 1x tail sink on VBIAS between two rppd load "
                  "resistors, so the supply current stays nearly constant while the buffer switches."),
    "cml_mux2_1": ("cml_mux2_1 is the 1x CML multiplexer. Y is A1 while S is 1 and A0 while S is 0, and Y_N is its "
                   "complement. The S pair on the lower level steers the current of one 1x tail sink into the A1 "
                   "pair or the A0 pair, whose drains share one load pair. Its tail sits at the replica's tail node, "
                   "so the S arc is the slow one and the sink has little headroom at the slow corner."),
}


@dataclass(frozen=True)
class CellText:
    summary: str
    pins: dict
    functions: dict


def cell_text(name):
    """Summary, pin descriptions and functions of a cell, the last two from its record."""
    if name not in SUMMARIES or name not in LINES or name not in RECORDS:
        raise DatasheetError(f"no datasheet text for cell {name}; add it to SUMMARIES and LINES")
    record = RECORDS[name]
    functions = {}
    for output, function in record.functions.items():
        functions[output] = function
        functions[output + COMPLEMENT] = complement(function)
    return CellText(SUMMARIES[name], {port.name: port.about for port in record.ports}, functions)


# Configuration
@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    libs: list


@dataclass
class Spec:
    name: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    about: str
    corners: list | None
    figure: str = ""
    samples: int = 0


@dataclass
class Config:
    corners: list
    specs: dict
    ports: dict


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def load_config(path, root="."):
    """Corners, spec rows and ports of a sign-off configuration and the files it includes, whose paths are
    relative to the project's root."""
    top = read_toml(path)
    included = top.get("include", [])
    documents = [read_toml(Path(root) / name) for name in ([included] if isinstance(included, str) else included)]
    documents.append(top)

    corners = {}
    specs = {}
    ports = {}
    for document in documents:
        for kind in ("corner", "spec", "cell"):
            if any("name" not in entry for entry in document.get(kind, [])):
                raise DatasheetError(f"{path}: a [[{kind}]] entry has no name")
        for entry in document.get("corner", []):
            corners.setdefault(entry["name"], {}).update(entry)
        for entry in document.get("spec", []):
            if entry["name"] in specs:
                raise DatasheetError(f"{path}: spec row {entry['name']} is given twice")
            for key in ("min", "max"):
                if key in entry and (isinstance(entry[key], bool) or not isinstance(entry[key], int | float)):
                    raise DatasheetError(f"{path}: {key} of spec row {entry['name']} is not a number")
            specs[entry["name"]] = Spec(entry["name"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                                        bool(entry.get("stretch", False)), entry.get("about", ""),
                                        entry.get("corners"), entry.get("figure", ""), int(entry.get("samples", 0)))
        for entry in document.get("cell", []):
            if "ports" in entry:
                ports[entry["name"]] = entry["ports"].split()

    # merge the locked and the project's halves of each corner
    merged = []
    for name, entry in corners.items():
        missing = [key for key in ("process", "vdd", "temp", "lib") if key not in entry]
        if missing:
            raise DatasheetError(f"{path}: corner {name} has no {', '.join(missing)}")
        merged.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), list(entry["lib"])))
    if not merged:
        raise DatasheetError(f"{path}: no corners")
    return Config(merged, specs, ports)


# Sign-off values
@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """Values of each row, in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no values file {path}; it is written by signoff run")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle, strict=True)
        try:
            header = next(reader, None)
            if header != HEADER:
                raise DatasheetError(f"{path}: header is {header}, expected {','.join(HEADER)}")
            for fields in reader:
                where = f"{path}:{reader.line_num}"
                if len(fields) != len(HEADER):
                    raise DatasheetError(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
                row, place, text, unit, netlist = (item.strip() for item in fields)
                if not row or not place:
                    raise DatasheetError(f"{where}: empty row name or place")
                try:
                    value = float(text)
                except ValueError:
                    raise DatasheetError(f"{where}: value {text!r} of row {row} is not a number") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{where}: value {text!r} of row {row} is not a finite number")
                rows.setdefault(row, []).append(Value(row, place, value, unit, netlist))
        except csv.Error as error:
            raise DatasheetError(f"{path}:{reader.line_num}: {error}") from error
    if not rows:
        raise DatasheetError(f"{path} holds no values")
    return rows


# Measured figures
@dataclass
class Measured:
    lower: float
    upper: float
    statistic: str = ""
    count: int = 0


def spread(numbers):
    """Lower and upper of a sampled pair, whatever order they come in."""
    if len(numbers) != 2:
        raise DatasheetError(f"expected two values, found {len(numbers)}")
    return min(numbers), max(numbers)


def place_of(where, corners):
    """Column, statistic and sample count that a values.csv place names."""
    if where in corners:
        return where, "", 0
    match = SAMPLED.match(where)
    if match:
        column = match["corner"] if match["corner"] in corners else where
        return column, match["statistic"], int(match["count"])
    return where, "", 0


def row_columns(row, entries, corners, point=None):
    """Measured figure in each column of one row."""
    grouped = {}
    for entry in entries:
        if point is not None and (entry.where == point or entry.where in corners):
            # a command bench with no corner reports its one point under every corner
            key = (point, "", 0, point)
        else:
            key = (*place_of(entry.where, corners), entry.where)
        grouped.setdefault(key, []).append(entry.value)

    found = {}
    for (column, statistic, count, where), numbers in grouped.items():
        if statistic == "3sigma":
            try:
                lower, upper = spread(numbers)
            except DatasheetError as error:
                raise DatasheetError(f"row {row} at {where!r}: {error}") from None
            measured = Measured(lower, upper, statistic, count)
        elif column == point:
            if max(numbers) - min(numbers) > 1e-9 * max(abs(number) for number in numbers):
                raise DatasheetError(f"row {row} gives different values at {point} from its runs: "
                                     f"{', '.join(map(str, numbers))}")
            measured = Measured(numbers[0], numbers[0])
        elif len(numbers) != 1:
            raise DatasheetError(f"row {row} has {len(numbers)} values at {where!r}, expected one")
        else:
            measured = Measured(numbers[0], numbers[0], statistic, count)
        if column in found:
            raise DatasheetError(f"row {row} has values of two kinds in column {column}")
        found[column] = measured
    return found


def met(measured, spec):
    if spec.minimum is not None and measured.lower < spec.minimum:
        return False
    if spec.maximum is not None and measured.upper > spec.maximum:
        return False
    return True


def number(value):
    """Four significant digits, without exponent or trailing zeros."""
    if value == 0:
        return "0"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def limit_text(spec):
    if spec.minimum is not None and spec.maximum is not None:
        if spec.minimum == spec.maximum:
            return f"exactly {number(spec.minimum)}"
        return f"{number(spec.minimum)} to {number(spec.maximum)}"
    if spec.minimum is not None:
        return f"at least {number(spec.minimum)}"
    if spec.maximum is not None:
        return f"at most {number(spec.maximum)}"
    return "none"


def figure_text(measured):
    if measured.lower == measured.upper:
        return number(measured.lower)
    return f"{number(measured.lower)} to {number(measured.upper)}"


@dataclass
class Result:
    label: str
    unit: str
    columns: dict
    limit: str
    held: str
    missed: list
    rows: list
    netlists: set
    samples: str


def combine(parts):
    """One text when every part agrees, else the first with the others named."""
    first = parts[0][1]
    if all(text == first for _, text in parts):
        return first
    others = ", ".join(f"{name}: {text}" for name, text in parts[1:] if text != first)
    return f"{first} ({others})"


def measure(line, values, config):
    """Datasheet line of one Line from the rows of values.csv."""
    corners = [corner.name for corner in config.corners]
    rows = [(None, line.row), *line.points.items()]
    columns = {}
    limits = []
    held = []
    missed = []
    units = set()
    netlists = set()
    for point, row in rows:
        if row not in config.specs:
            raise DatasheetError(f"row {row} is not a [[spec]] row of the configuration")
        spec = config.specs[row]
        entries = values[row]
        found = row_columns(row, entries, corners, point)

        # require every corner the row is held at
        if point is None:
            for corner in spec.corners or corners:
                if corner not in found:
                    raise DatasheetError(f"row {row} has no value at corner {corner}")

        for entry in entries:
            if spec.unit and entry.unit != spec.unit:
                raise DatasheetError(f"row {row} is in {entry.unit!r} in values.csv but in {spec.unit!r} "
                                     "in the configuration")
            units.add(entry.unit)
            netlists.add(entry.netlist)
        for column, measured in found.items():
            if column in columns:
                raise DatasheetError(f"line {line.label!r} has two values in column {column}")
            columns[column] = measured
            if not met(measured, spec):
                missed.append(column)
        name = point or "corners"
        limits.append((name, limit_text(spec)))
        held.append((name, "stated" if spec.stretch else "binding"))

    if len(units) != 1:
        raise DatasheetError(f"line {line.label!r} mixes units {', '.join(sorted(units))}")
    sampled = sorted({(measured.statistic, measured.count) for measured in columns.values() if measured.statistic})
    samples = ", ".join(f"{count} samples" if statistic == "3sigma" else f"{statistic} of {count} samples"
                        for statistic, count in sampled)
    return Result(line.label, units.pop(), columns, combine(limits), combine(held), missed,
                  [row for _, row in rows], netlists, samples)


# Liberty
def time_scale_ps(library):
    text = library.attribute("time_unit")
    match = re.fullmatch(r"(\d+(?:\.\d*)?)(ps|ns|us)", text or "")
    if not match:
        raise DatasheetError(f"Liberty {library.names[0]}: cannot read time_unit {text!r}")
    return float(match[1]) * {"ps": 1.0, "ns": 1e3, "us": 1e6}[match[2]]


def capacitance_scale_ff(library):
    unit = library.attribute("capacitive_load_unit")
    scales = {"ff": 1.0, "pf": 1e3}
    if not isinstance(unit, list) or len(unit) != 2 or unit[1].lower() not in scales:
        raise DatasheetError(f"Liberty {library.names[0]}: cannot read capacitive_load_unit {unit!r}")
    return float(unit[0]) * scales[unit[1].lower()]


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no Liberty file {path}")
    try:
        return liberty.parse(path.read_text())
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from error


def find_cell(libraries, name):
    """Cell group of a corner's Liberty files, which must hold it once."""
    found = [group for _, library in libraries for group in library.find("cell", name)]
    if len(found) != 1:
        paths = ", ".join(str(path) for path, _ in libraries)
        raise DatasheetError(f"Liberty {paths} holds {len(found)} cells {name}, expected one")
    library = next(library for _, library in libraries if library.find("cell", name))
    return library, found[0]


def axis(table, library, key):
    """index_1 or index_2 of a table, or of its template."""
    value = table.attribute(key)
    if value is None:
        templates = [group for kind in ("lu_table_template", "power_lut_template")
                     for group in library.find(kind, table.names[0] if table.names else None)]
        value = templates[0].attribute(key) if templates else None
    if value is None:
        raise DatasheetError(f"Liberty table {table.kind} has no {key}")
    items = value if isinstance(value, list) else [value]
    return [float(item) for text in items for item in text.split(",") if item.strip()]


def nearest(points, target):
    """Index of the point nearest the target; of two equally near, the larger."""
    return min(range(len(points)), key=lambda index: (abs(points[index] - target), -points[index]))


def worse(rise, fall):
    """Larger of the rising and falling delay at each load."""
    if len(rise) != len(fall):
        raise DatasheetError(f"rise and fall rows differ in length: {len(rise)} and {len(fall)}")
    return [max(up, down) for up, down in zip(rise, fall)]


@dataclass
class Arc:
    related: str
    pin: str
    slew_ps: float
    loads_ff: list
    delays_ps: list


def arcs(library, cell):
    """Worst delay of each arc at every load, at the input slew nearest TARGET_SLEW_PS."""
    time_ps = time_scale_ps(library)
    load_ff = capacitance_scale_ff(library)
    try:
        arc_groups = liberty.delay_groups(cell)
    except ValueError as error:
        raise DatasheetError(str(error)) from error
    found = []
    for related, pin, groups in arc_groups:
        tables = {kind: (axis(group, library, "index_1"), axis(group, library, "index_2"), liberty.values(group))
                  for kind, group in groups.items()}
        slews, loads, rise = tables["cell_rise"]
        if tables["cell_fall"][:2] != (slews, loads):
            raise DatasheetError(f"{cell.names[0]}: arc {related} to {pin} has rise and fall "
                                 "tables on different indexes")
        fall = tables["cell_fall"][2]
        if len(rise) != len(slews) or any(len(row) != len(loads) for row in rise + fall):
            raise DatasheetError(f"{cell.names[0]}: arc {related} to {pin} has a table "
                                 f"that is not {len(slews)} by {len(loads)}")
        index = nearest([slew * time_ps for slew in slews], TARGET_SLEW_PS)
        delays = worse(rise[index], fall[index])
        found.append(Arc(related, pin, slews[index] * time_ps, [load * load_ff for load in loads],
                         [delay * time_ps for delay in delays]))
    return found


@dataclass
class Pin:
    name: str
    direction: str
    capacitance_ff: float | None
    function: str | None


def pins(library, cell):
    load_ff = capacitance_scale_ff(library)
    found = {}
    for group in cell.find("pg_pin"):
        kind = group.attribute("pg_type", "")
        found[group.names[0]] = Pin(group.names[0], {"primary_power": "power", "primary_ground": "ground"}
                                    .get(kind, kind), None, None)
    for group in cell.find("pin"):
        direction = group.attribute("direction")
        if direction is None:
            raise DatasheetError(f"{cell.names[0]}/{group.names[0]}: pin without direction")
        capacitance = group.attribute("capacitance")
        found[group.names[0]] = Pin(group.names[0], direction,
                                    None if capacitance is None else float(capacitance) * load_ff,
                                    group.attribute("function"))
    return found


def thresholds(library):
    """Delay thresholds of a library, in percent of the swing."""
    found = []
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall"):
        text = library.attribute(key)
        if text is None:
            raise DatasheetError(f"Liberty {library.names[0]} has no {key}")
        found.append(float(text))
    return found


def liberty_read(reader, library, cell, files):
    """A reader's result, with a number that does not parse blamed on the corner's files."""
    try:
        return reader(library, cell)
    except DatasheetError:
        raise
    except ValueError as error:
        paths = ", ".join(str(path) for path, _ in files)
        raise DatasheetError(f"{paths}: cell {cell.names[0]}: {error}") from error


def check_conditions(library, corner, path):
    for key, expected in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        text = library.attribute(key)
        if text is None or abs(float(text) - expected) > 1e-9:
            raise DatasheetError(f"{path}: {key} is {text}, but corner {corner.name} has {expected}")


# reStructuredText
def simple_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def heading(text, mark):
    return [text, mark * len(text), ""]


def join_words(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def pin_section(name, text, ports, found, corner):
    lines = heading("Pins", "-")
    rows = []
    for port in ports:
        pin = found[port]
        capacitance = NOT_APPLICABLE if pin.capacitance_ff is None else f"{pin.capacitance_ff:.1f}"
        rows.append([port, pin.direction, capacitance, text.pins[port]])
    lines += simple_table(["pin", "direction", f"capacitance at {corner} (fF)", "description"], rows)
    lines.append("")
    functions = {pin.name: pin.function for pin in found.values() if pin.function is not None}
    if functions:
        said = join_words(f"{pin} the function {function}" for pin, function in functions.items())
        lines += [f"The Liberty gives {said}.", ""]
    else:
        lines += [f"{name} has no logic function, so its Liberty gives none.", ""]
    return lines


def condition_section(corners, others):
    lines = heading("Operating conditions", "-")
    rows = [[corner.name, corner.process, number(corner.vdd), number(corner.temp), "sign-off corner"]
            for corner in corners]
    for column in others:
        if column in POINTS:
            point = POINTS[column]
            rows.append([point.name, point.process, number(point.vdd), number(point.temp), point.about])
        else:
            rows.append([column, NOT_APPLICABLE, NOT_APPLICABLE, NOT_APPLICABLE,
                         "place named by sign-off, not known to the datasheet"])
    return lines + simple_table(["point", "process", "VDD (V)", "temperature (C)", "use"], rows) + [""]


def figure_section(name, results, columns, specs):
    lines = heading("Measured figures", "-")
    netlists = set().union(*(result.netlists for result in results))
    if netlists == {"layout"}:
        lines.append(f"Every figure is measured by sign-off on the netlist that ``signoff extract`` writes "
                     f"(build/extracted/{name}.spice).")
    else:
        lines.append(f"The figures are measured by sign-off on these netlists: {join_words(sorted(netlists))}.")
    lines.append("A binding row must be met for sign-off to pass. A stated row is printed and gates nothing.")
    if any(measured.statistic == "3sigma" for result in results for measured in result.columns.values()):
        lines.append("Under device mismatch, a figure is the range from the mean less three sigma to the mean plus "
                     "three sigma of its samples. A minimum is held against the lower end and a maximum against "
                     "the upper end.")
    lines.append("")

    # one line a figure
    rows = []
    for result in results:
        figures = [figure_text(result.columns[column]) if column in result.columns else NOT_APPLICABLE
                   for column in columns]
        outcome = "met" if not result.missed else f"missed at {join_words(result.missed)}"
        label = f"{result.label} ({result.samples})" if result.samples else result.label
        rows.append([label, result.unit, *figures, result.limit, result.held, outcome])
    lines += simple_table(["figure", "unit", *columns, "limit", "held as", "result"], rows)
    lines += ["", "The figures are these rows of the specification:", ""]

    # name the rows behind them
    rows = [[row, result.label, specs[row].about or "no definition in the configuration"]
            for result in results for row in result.rows]
    return lines + simple_table(["row", "figure", "definition"], rows) + [""]


def delay_section(name, corners, cells, libraries):
    lines = heading("Delay", "-")
    delays = {corner.name: liberty_read(arcs, *cells[corner.name], libraries[corner.name]) for corner in corners}
    arc_names = {corner: [(arc.related, arc.pin) for arc in found] for corner, found in delays.items()}
    if len({tuple(found) for found in arc_names.values()}) != 1:
        raise DatasheetError(f"{name}: the Liberty files give different arcs: {arc_names}")
    if not any(delays.values()):
        return lines + [f"{name} has no timing arcs.", ""]
    loads = {tuple(arc.loads_ff) for found in delays.values() for arc in found}
    if len(loads) != 1:
        raise DatasheetError(f"{name}: the Liberty tables use different loads: "
                             f"{'; '.join(', '.join(map(number, load)) for load in sorted(loads))}")

    # say which slew and threshold
    slews = {corner: sorted({arc.slew_ps for arc in found}) for corner, found in delays.items()}
    if len({tuple(picked) for picked in slews.values()}) == 1:
        said = f"{join_words(number(slew) + ' ps' for slew in next(iter(slews.values())))} at every corner"
    else:
        said = join_words(f"{join_words(number(slew) + ' ps' for slew in picked)} at {corner}"
                          for corner, picked in slews.items())
    shares = {share for corner in corners for share in thresholds(cells[corner.name][0])}
    share = join_words(f"{number(value)} %" for value in sorted(shares))
    lines += [f"The delays are read from the Liberty tables. Each is the worse of the rising and the falling "
              f"output edge, in ps, at each output load of the tables and at the table's input slew nearest "
              f"{number(TARGET_SLEW_PS)} ps, which is {said}. Delay is taken where an edge crosses {share} "
              "of its swing.", ""]

    # one line an arc and corner
    [load_list] = loads
    rows = [[f"{arc.related} to {arc.pin}", corner.name, *(f"{delay:.1f}" for delay in arc.delays_ps)]
            for corner in corners for arc in delays[corner.name]]
    return lines + simple_table(["arc", "corner", *(f"{number(load)} fF" for load in load_list)], rows) + [""]


def render(name, config, values, libraries, run, values_path):
    """Text of one cell's datasheet."""
    text = cell_text(name)
    if name not in config.ports:
        raise DatasheetError(f"cell {name} has no ports in the configuration")
    corners = config.corners

    # collect the rows that the datasheet needs
    needed = [row for line in LINES[name] for row in [line.row, *line.points.values()]]
    missing = [row for row in needed if row not in values]
    if missing:
        raise DatasheetError(f"{values_path} has no row {', '.join(missing)}, which the datasheet of {name} needs")
    results = [measure(line, values, config) for line in LINES[name]]

    # put the corners first, then other points as found
    columns = [corner.name for corner in corners]
    for result in results:
        for column in result.columns:
            if column not in columns:
                columns.append(column)

    # find the cell in each corner's Liberty
    cells = {}
    for corner in corners:
        library, cell = find_cell(libraries[corner.name], name)
        check_conditions(library, corner, ", ".join(str(path) for path, _ in libraries[corner.name]))
        cells[corner.name] = (library, cell)

    # check the pins against the configuration and the record
    found = liberty_read(pins, *cells[corners[0].name], libraries[corners[0].name])
    ports = config.ports[name]
    if set(found) != set(ports):
        raise DatasheetError(f"{name}: the Liberty has pins {' '.join(found)}, the configuration {' '.join(ports)}")
    if set(text.pins) != set(ports):
        raise DatasheetError(f"{name}: the record has pins {' '.join(text.pins)}, the cell has {' '.join(ports)}")
    functions = {pin.name: pin.function for pin in found.values() if pin.function is not None}
    if functions != text.functions:
        raise DatasheetError(f"{name}: the Liberty gives functions {functions}, the record {text.functions}")

    # write the sections
    lines = [".. Generated by python -m sg13cml.datasheet. Edit its inputs or the generator, not this file.", ""]
    lines += heading(name, "=")
    libs = [str(path) for corner in corners for path, _ in libraries[corner.name]]
    lines += [text.summary, "",
              f"This datasheet is generated by ``python -m sg13cml.datasheet``. The measured figures are the "
              f"sign-off values of {run}, read from {values_path}. The pin capacitances and delays come from "
              f"the Liberty files {join_words(libs)}.", ""]
    lines += pin_section(name, text, ports, found, corners[0].name)
    lines += condition_section(corners, columns[len(corners):])
    lines += figure_section(name, results, columns, config.specs)
    lines += delay_section(name, corners, cells, libraries)
    return "\n".join(lines)


def generate(names, config_path, values_path, run):
    """Datasheet text of each named cell."""
    if not run or not run.strip():
        raise DatasheetError("name the run that made the values (--run)")
    config = load_config(config_path)
    if names is None:
        names = list(config.ports)
    values = read_values(values_path)
    libraries = {corner.name: [(path, read_library(path)) for path in corner.libs] for corner in config.corners}
    return {name: render(name, config, values, libraries, run.strip(), values_path) for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13cml.datasheet",
                                     description="Write doc/cells/CELL.rst from sign-off values and Liberty.")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to write; default: every [[cell]] of the configuration")
    parser.add_argument("--run", required=True,
                        help='the run that made the values, e.g. "the clean-clone CI run of commit 1a2b3c4"')
    parser.add_argument("--config", default="signoff/cml.toml")
    parser.add_argument("--values", default="build/signoff/cml/spec/values.csv")
    parser.add_argument("--out", default="doc/cells")
    options = parser.parse_args(argv)
    names = options.cells or None
    try:
        texts = generate(names, options.config, options.values, options.run)
    except (ValueError, KeyError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr, flush=True)
        return 1

    # write only once every cell has been generated
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        path = out / f"{name}.rst"
        path.write_text(text)
        print(f"datasheet: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
