# Headroom candidates of the tail sink
import argparse
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from ..characterise.corners import CORNERS
from ..characterise.ngspice import parse
from ..datasheet import DatasheetError, Measured, heading, load_config, read_values, row_columns, simple_table
from ..draw import LAYERS
from ..records import RECORDS, parameters
from . import supply
from .shares import GMIN_STEPPING, statements

CONFIG = "signoff/cml.toml"
COPIED = ("signoff", "benches", "cells")
LINKED = ("src", ".venv")
BUFFER = "cml_buf_1"
BIAS_CELL = "cml_bias_1"
CELL_NAMES = (BIAS_CELL, BUFFER)
TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
CORNER_NAMES = (TYPICAL, SLOW)
SAMPLES = 300
OUT = Path("build/headroom")
REPORT = Path("doc/study/headroom.rst")
KIT = Path("build/study/kit") / f"{supply.KIT_CELL}.spice"
FIGURES_FILE = "figures.json"

# sink lines in the candidate's copies
SINK_MODEL = "sg13_lv_nmos"
GROUNDS = ("VSS", "0")
SINK_FILES = ("cells/cml_bias_1.spice", "cells/cml_buf_1.spice", "benches/bias_1.sp", "benches/operating_point.sp",
              "benches/two_level_levels.sp")
SERIES_FILE = "cells/cml_buf_1.spice"
PROBE_FILE = "benches/operating_point.sp"
PROBE = re.compile(r"\bxdut\.foot\b", re.I)
PROBE_TAIL = "xdut.tail"
SINK_PROBE = re.compile(r"^(ebufsink\s+\S+\s+\S+\s+)xdut\.tail\b", re.I | re.M)
FOOT = "FOOT"

# signoff's output
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
TABLE_TOLERANCE = 1e-4
PRINTED_TOLERANCE = 1e-4
SIGMA_TOLERANCE = 0.01
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUMMARY = re.compile(r"^(?P<bench>\S+) (?P<where>\S+)(?P<mismatch> mismatch)?: (?P<figures>\S+=.*)$")
SPREAD = re.compile(rf"^(?P<least>{NUMBER})\.\.(?P<greatest>{NUMBER})\(sigma (?P<sigma>{NUMBER})\)$")
UNITS = {"_v": "V", "_mv": "mV", "_ua": "uA", "_ps": "ps", "_ns": "ns", "_ghz": "GHz", "_mhz": "MHz", "_deg": "deg",
         "_pct": "%", "_um2": "um2"}

# operating-point figures whose spread signoff prints without a statistic
SAMPLED_FIGURES = {"operating_point": ("buf_margin_v", "replica_margin_v", "buf_tail_v", "replica_tail_v")}

# figures that the bias benches print today; any other is shown as an amplifier figure
BIAS_FIGURES = {
    "bias_1": {"tail_ua", "vbias_v", "replica_swing_v", "replica_tail_v", "replica_gate_drop_v", "supply_ua"},
    "bias_1_loop": {"phase_margin_one_deg", "unity_one_mhz", "disturbance_one_mv", "settle_one_ns",
                    "phase_margin_row_deg", "unity_row_mhz", "disturbance_row_mv", "settle_row_ns", "phase_margin_deg",
                    "disturbance_mv", "settle_ns"},
}
FAST_POINT = "fast_1p32V_m40C"

# supply study: the 1 GHz square wave on the ideal supply
STIMULUS = "square_1ghz"
SUPPLY = "ideal"
HARMONICS_GHZ = (2, 4, 8)


class HeadroomError(RuntimeError):
    pass


@dataclass(frozen=True)
class Candidate:
    name: str
    sink_w: str
    sink_l: str
    sink_fingers: str
    series: int

    def settings(self):
        return {"sink_w": self.sink_w, "sink_l": self.sink_l, "sink_fingers": self.sink_fingers,
                "series": str(self.series)}


CANDIDATES = (
    Candidate("sink_8_0p6_series", "8u", "0.6u", "2", 1),
    Candidate("sink_8_0p6", "8u", "0.6u", "2", 0),
    Candidate("sink_16_0p3", "16u", "0.3u", "4", 0),
    Candidate("sink_8_0p3", "8u", "0.3u", "2", 0),
    Candidate("sink_12_0p4", "12u", "0.4u", "4", 0),
    Candidate("sink_16_0p6", "16u", "0.6u", "4", 0),
)
BY_NAME = {candidate.name: candidate for candidate in CANDIDATES}


def build_settings(candidate, known=None):
    """The values that the GDS build sets for a candidate."""
    known = parameters(RECORDS[BUFFER].sizes) if known is None else known
    settings = candidate.settings()
    # Leave series out while cml_buf_1 has no such parameter, because its layout then always holds the
    # series device, which is what series=1 asks for. series=0 is always passed, so it fails until then.
    if "series" not in known and candidate.series == 1:
        del settings["series"]
    return settings


# Schematic and bench rules

def mos(text):
    """Name, nodes and parameters of a kit NMOS instance statement, or None for any other statement."""
    words = re.sub(r"\s*=\s*", "=", text).split()
    if not words or not words[0].lower().startswith("x"):
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or nodes[-1].lower() != SINK_MODEL:
        return None
    return words[0], nodes[:4], words


def is_sink(nodes):
    drain, gate, source, _ = (node.upper() for node in nodes)
    return gate == "VBIAS" and source in GROUNDS and drain not in GROUNDS


def sink_statements(text):
    """(first line, last line, words) of every sink instance in a netlist or deck."""
    found = []
    for first, last, body in statements(text.splitlines()):
        device = mos(body)
        if device and is_sink(device[1]):
            found.append((first, last, device[2]))
    return found


def sink_size(words, source):
    """w, l and ng of a sink instance's words."""
    values = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
    missing = [key for key in ("w", "l", "ng") if key not in values]
    if missing:
        raise HeadroomError(f"{source}: sink {words[0]} has no {', '.join(missing)}")
    return values["w"], values["l"], values["ng"]


def resized(words, candidate, source):
    sink_size(words, source)
    wanted = {"w": candidate.sink_w, "l": candidate.sink_l, "ng": candidate.sink_fingers}
    changed = []
    for word in words:
        key, equals, _ = word.partition("=")
        changed.append(f"{key}={wanted[key.lower()]}" if equals and key.lower() in wanted else word)
    return " ".join(changed)


def rewrite_sinks(text, candidate, source):
    """The text with every sink instance given the candidate's w, l and ng."""
    found = sink_statements(text)
    if not found:
        raise HeadroomError(f"{source}: no sink instance (gate VBIAS, source VSS or 0, drain elsewhere) to rewrite")
    lines = text.splitlines()
    for first, last, words in reversed(found):
        lines[first:last + 1] = [resized(words, candidate, source)]
    return "\n".join(lines) + "\n"


def drop_series(text, source):
    """The text less its one device gated by VDD, whose source node is joined to its drain."""
    lines = text.splitlines()
    found = [(first, last, device) for first, last, body in statements(lines)
             if (device := mos(body)) and device[1][1].upper() == "VDD"]
    if len(found) != 1:
        raise HeadroomError(f"{source}: {len(found)} devices gated by VDD, expected the one series device")
    first, last, (name, nodes, _) = found[0]
    joined, kept = nodes[2], nodes[0]

    # drop the device with the comment lines just above it
    start = first
    while start > 0 and lines[start - 1].lstrip().startswith("*"):
        start -= 1
    if start > 0 and lines[start - 1].strip():
        start = first
    del lines[start:last + 1]
    if 0 < start < len(lines) and not lines[start].strip() and not lines[start - 1].strip():
        del lines[start]

    # join the removed device's source node to its drain
    renamed = 0
    for first, last, body in reversed(list(statements(lines))):
        words = re.sub(r"\s*=\s*", "=", body).split()
        if not words or not words[0].lower().startswith("x"):
            continue
        changed = [kept if "=" not in word and word.upper() == joined.upper() and index > 0 else word
                   for index, word in enumerate(words)]
        if changed != words:
            lines[first:last + 1] = [" ".join(changed)]
            renamed += 1
    if not renamed:
        raise HeadroomError(f"{source}: no device but {name} is on {joined}")
    return "\n".join(lines) + "\n"


def probe_tail(text, source):
    """The operating-point bench with its probes of the buffer's foot moved to its tail."""
    changed, count = PROBE.subn(PROBE_TAIL, text)
    if not count:
        raise HeadroomError(f"{source}: no probe of xdut.foot to move to {PROBE_TAIL}")
    return changed


def add_series(text, source, size=None):
    """The buffer's schematic with an always-on series device, the size of one side of its pair, between
    TAIL and the sink's drain, which becomes FOOT."""
    size = RECORDS[BUFFER].sizes if size is None else size
    lines = text.splitlines()
    found = [(first, last, device) for first, last, body in statements(lines)
             if (device := mos(body)) and is_sink(device[1])]
    if len(found) != 1:
        raise HeadroomError(f"{source}: {len(found)} tail sinks, expected one to put a series device above")
    if any(FOOT in re.sub(r"\s*=\s*", "=", body).upper().split() for _, _, body in statements(lines)):
        raise HeadroomError(f"{source}: a net {FOOT} is there already")
    first, _, (name, nodes, _) = found[0]
    tail = nodes[0]
    words = lines[first].split()
    words[1] = FOOT
    lines[first] = " ".join(words)
    device = (f"XM4 {tail} VDD {FOOT} VSS {SINK_MODEL} w={size.pair_w:g}u l={size.pair_l:g}u "
              f"ng={size.pair_fingers}")
    start = first
    while start > 0 and lines[start - 1].lstrip().startswith("*"):
        start -= 1
    lines[start:start] = ["* hold the sink at the replica's VDS", device, ""]
    return "\n".join(lines) + "\n"


def probe_foot(text, source):
    """The operating-point bench with its copy of the buffer's sink held at the foot."""
    changed, count = SINK_PROBE.subn(lambda match: match.group(1) + "xdut.foot", text)
    if count != 1:
        raise HeadroomError(f"{source}: {count} copies of the buffer's sink held at xdut.tail, expected one")
    return changed


def write_netlists(root, candidate, drawn=None):
    """Rewrite the root's schematics and benches for the candidate; drawn is the series setting of the
    committed cells."""
    drawn = RECORDS[BUFFER].sizes.series if drawn is None else drawn
    for name in SINK_FILES:
        path = Path(root) / name
        text = rewrite_sinks(path.read_text(), candidate, path)
        if candidate.series != drawn and name == SERIES_FILE:
            text = drop_series(text, path) if drawn else add_series(text, path)
        if candidate.series != drawn and name == PROBE_FILE:
            text = probe_tail(text, path) if drawn else probe_foot(text, path)
        path.write_text(text)


# Candidate root

def make_root(project, root):
    """A fresh project root for signoff with copies of what a candidate changes and links to the rest."""
    project, root = Path(project).resolve(), Path(root).resolve()
    if project / "build" not in root.parents:
        raise HeadroomError(f"candidate root {root} is not inside {project / 'build'}")
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(project / name, root / name)
    for name in LINKED:
        (root / name).symlink_to(project / name)


# Signoff runs

@dataclass(frozen=True)
class SignoffRun:
    bench: str
    corner: str = None
    samples: int = 0
    point: str = None

    @property
    def key(self):
        return "_".join([self.bench, self.corner or "own_point"] + ([f"{self.samples}_samples"] if self.samples else []))

    @property
    def out(self):
        return Path("build/signoff") / self.key

    def command(self, cores):
        words = ["signoff", "sim", CONFIG, self.bench]
        if self.corner:
            words += ["--corner", self.corner]
        return words + ["--samples", str(self.samples), "-j", str(cores), "--out", str(self.out)]


def signoff_runs(samples, corners=CORNER_NAMES):
    runs = []
    for corner in corners:
        runs += [SignoffRun("buf_1_levels", corner, samples), SignoffRun("two_level_levels", corner, samples),
                 SignoffRun("operating_point", corner)]
        if samples:
            runs.append(SignoffRun("operating_point", corner, samples))
        runs += [SignoffRun(bench, corner) for bench in ("bias_1", "bias_1_loop", "buf_1", "buf_1_toggle")]
    runs.append(SignoffRun("bias_1_loop_fast", point=FAST_POINT))
    return runs


MISSED_ROW = re.compile(r"^row \S+, missed", re.M)
ROW_LINE = re.compile(r"^row \S+, ", re.M)
JUDGED_ROW = re.compile(r"^row \S+, (?:met|missed)\b", re.M)
SIM_END = "Not a sign-off."


def only_missed(stdout):
    """True when a signoff sim that exited with 1 did so only because rows were measured and missed:
    it printed at least one missed row, no row line other than met or missed, and its closing line."""
    rows = ROW_LINE.findall(stdout)
    return (bool(MISSED_ROW.search(stdout)) and len(rows) == len(JUDGED_ROW.findall(stdout))
            and any(line.startswith(SIM_END) for line in stdout.splitlines()))


def execute(command, cwd, log, environment=None, misses=False):
    """Run a command into a log file; raise when it fails. Returns its output. With misses, a signoff
    sim that exits with 1 only for missed rows counts as run, because a missed row is a figure."""
    environment = dict(os.environ, OMP_NUM_THREADS="1", **(environment or {}))
    try:
        process = subprocess.run(command, cwd=cwd, capture_output=True, text=True, env=environment)
    except FileNotFoundError:
        raise HeadroomError(f"cannot start {command[0]}") from None
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    Path(log).write_text(f"$ {' '.join(command)}\n(in {cwd})\n{process.stdout}\n{process.stderr}")
    if process.returncode == 1 and misses and only_missed(process.stdout):
        return process.stdout
    if process.returncode != 0:
        raise HeadroomError(f"{' '.join(command)} exited with {process.returncode}; see {log}")
    return process.stdout


# Reading signoff's output

def load_rows(path, root):
    """The spec rows of a sign-off configuration and the files it includes, as the datasheets read them."""
    try:
        rows = load_config(path, root).specs
    except DatasheetError as error:
        raise HeadroomError(str(error)) from None
    if not rows:
        raise HeadroomError(f"{path}: no spec rows")
    unnamed = [name for name, row in rows.items() if not row.figure]
    if unnamed:
        raise HeadroomError(f"{path}: spec rows without a figure: {', '.join(unnamed)}")
    return rows


def bench_rows(rows, run):
    """The rows that a run must give values of."""
    found = []
    for row in rows.values():
        if not row.figure.startswith(f"{run.bench}."):
            continue
        if row.samples and not run.samples:
            continue
        if run.corner and row.corners and run.corner not in row.corners:
            continue
        found.append(row)
    return found


@dataclass
class Figure:
    figure: str
    where: str
    kind: str
    value: float
    unit: str
    statistic: str
    source: str
    command: str


def unit_of(name):
    for ending, unit in UNITS.items():
        if name.endswith(ending):
            return unit
    return ""


def cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """Worst value of each measured row of signoff's table.md, keyed by the row's words."""
    path = Path(path)
    if not path.is_file():
        raise HeadroomError(f"no table {path}; signoff sim writes it")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER or set(lines[1]) - set("|-"):
        raise HeadroomError(f"{path}: not signoff's table (first line {lines[0] if lines else 'missing'!r})")
    worst_values = {}
    for number, line in enumerate(lines[2:], 3):
        found = cells(line)
        if len(found) != len(TABLE_HEADER):
            raise HeadroomError(f"{path}:{number}: {len(found)} cells, expected {len(TABLE_HEADER)}")
        about, text = found[0], found[2]
        if not text:
            continue
        if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
            raise HeadroomError(f"{path}:{number}: worst value {text!r} is not a finite number")
        worst_values[about] = float(text)
    return worst_values


def worst(measured, row):
    """The side of a measured figure that its row bounds, the lower for a minimum and the upper for a
    maximum, and 'less', 'plus' or '' (nominal) for its statistic."""
    if not measured.statistic:
        if measured.lower != measured.upper:
            raise HeadroomError(f"row {row.name}: a nominal figure with two values")
        return measured.lower, ""
    if row.minimum is not None and row.maximum is None:
        return measured.lower, "less"
    if row.maximum is not None and row.minimum is None:
        return measured.upper, "plus"
    raise HeadroomError(f"row {row.name} is bounded on {'both sides' if row.minimum is not None else 'no side'}, "
                        "so its sampled figure has no one worse side")


def statistic_text(side, count):
    if not side:
        return "nominal"
    return f"mean {side} three sigma of {count} samples"


def agrees(ours, theirs, tolerance):
    return abs(ours - theirs) <= tolerance * max(abs(ours), abs(theirs))


def row_figures(folder, run, rows, corners, command):
    """Figures of the rows that the run must give, from its values.csv, checked against its table.md."""
    wanted = bench_rows(rows, run)
    if not wanted:
        return []
    try:
        values = read_values(Path(folder) / "values.csv")
    except DatasheetError as error:
        raise HeadroomError(str(error)) from None
    table = read_table(Path(folder) / "table.md")
    found = []
    for row in wanted:
        if row.name not in values:
            raise HeadroomError(f"{folder}/values.csv: no value of row {row.name}")
        try:
            columns = row_columns(row.name, values[row.name], [run.corner] if run.corner else corners)
        except DatasheetError as error:
            raise HeadroomError(f"{folder}/values.csv: {error}") from None
        for where, measured in columns.items():
            value, side = worst(measured, row)
            if row.about not in table:
                raise HeadroomError(f"{folder}/table.md: no worst value of row {row.name}")
            if not agrees(value, table[row.about], TABLE_TOLERANCE):
                raise HeadroomError(f"{folder}: row {row.name} reads {value:.6g} in values.csv but "
                                    f"{table[row.about]:.6g} in table.md")
            found.append(Figure(row.figure, where, "sampled" if side else "nominal", value, row.unit,
                                statistic_text(side, measured.count), f"row {row.name}", command))
    return found


def printed(text, bench):
    """signoff's summary lines of one bench, as {where: {name: value}} and
    {where: {name: (least, greatest, sigma)}}."""
    nominal, spreads = {}, {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or match["bench"] != bench:
            continue
        target = spreads if match["mismatch"] else nominal
        if match["where"] in target:
            raise HeadroomError(f"signoff printed two summary lines of {bench} at {match['where']}")
        figures = target[match["where"]] = {}
        for item in match["figures"].split(", "):
            name, equals, value = item.partition("=")
            if not equals or not name:
                raise HeadroomError(f"cannot read {item!r} in signoff's line {line.strip()!r}")
            figures[name] = spread_values(value, line) if match["mismatch"] else number(value, line)
    return nominal, spreads


def number(text, line):
    if not re.fullmatch(NUMBER, text.strip()):
        raise HeadroomError(f"cannot read the number {text!r} in signoff's line {line.strip()!r}")
    return float(text)


def spread_values(text, line):
    match = SPREAD.match(text.strip())
    if not match:
        raise HeadroomError(f"cannot read the spread {text!r} in signoff's line {line.strip()!r}")
    return float(match["least"]), float(match["greatest"]), float(match["sigma"])


def three_sigma(values):
    """Mean less and plus three sample standard deviations, as signoff takes them, and the deviation."""
    if len(values) < 2:
        raise HeadroomError(f"{len(values)} samples give no standard deviation")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return mean - 3 * sigma, mean + 3 * sigma, sigma


def sample_values(folder, bench, corner, samples, names):
    """Each sample's figures from its run.log in signoff's spec folder."""
    found = {name: [] for name in names}
    for number in range(1, samples + 1):
        log = Path(folder) / bench / f"{corner}_sample_{number}" / "run.log"
        if not log.is_file():
            raise HeadroomError(f"no log {log} of sample {number}")
        values = parse(log.read_text(errors="replace"), names, source=str(log), tolerated=GMIN_STEPPING)
        for name in names:
            found[name].append(values[name])
    return found


def sampled_figures(folder, run, rows, spreads, command):
    """Figures that signoff only spreads, at mean less or plus three sigma, checked against its spread."""
    names = SAMPLED_FIGURES.get(run.bench, ())
    if not names:
        return []
    values = sample_values(folder, run.bench, run.corner, run.samples, names)
    found = []
    for name in names:
        figure = f"{run.bench}.{name}"
        # Bound by the nominal row; a sampled row of the same figure is signoff's own, and merge() checks
        # that the two agree.
        judged = [row for row in rows.values() if row.figure == figure and not row.samples]
        if len(judged) != 1:
            raise HeadroomError(f"{len(judged)} nominal rows of {CONFIG} judge {figure}, expected one")
        lower, upper, sigma = three_sigma(values[name])
        if name not in spreads.get(run.corner, {}):
            raise HeadroomError(f"signoff printed no spread of {figure} at {run.corner}")
        least, greatest, their_sigma = spreads[run.corner][name]
        if not (agrees(sigma, their_sigma, SIGMA_TOLERANCE) and agrees(min(values[name]), least, PRINTED_TOLERANCE)
                and agrees(max(values[name]), greatest, PRINTED_TOLERANCE)):
            raise HeadroomError(f"{figure} at {run.corner}: the samples' logs give {min(values[name]):.5g}.."
                                f"{max(values[name]):.5g} (sigma {sigma:.3g}) but signoff printed "
                                f"{least:.5g}..{greatest:.5g} (sigma {their_sigma:.3g})")
        value, side = worst(Measured(lower, upper, "3sigma", run.samples), judged[0])
        found.append(Figure(figure, run.corner, "sampled", value, judged[0].unit, statistic_text(side, run.samples),
                            f"the samples' run.log, bounded as row {judged[0].name}", command))
    return found


def run_figures(folder, run, rows, corners, stdout, command):
    """Every figure of one signoff run: its rows, its printed figures and those it only spreads."""
    found = row_figures(folder, run, rows, corners, command)
    nominal, spreads = printed(stdout, run.bench)
    if not nominal and not spreads:
        raise HeadroomError(f"signoff printed no figures of {run.bench}")
    for where, figures in nominal.items():
        for name, value in figures.items():
            found.append(Figure(f"{run.bench}.{name}", where, "nominal", value, unit_of(name), "nominal",
                                "printed by signoff", command))
    if run.samples:
        found += sampled_figures(folder, run, rows, spreads, command)
    if run.point:
        for figure in found:
            figure.where = run.point
    return found


def merge(figures, added):
    """Add figures to a dict, keeping the first of two with the same name, place and kind once they agree."""
    for figure in added:
        key = (figure.figure, figure.where, figure.kind)
        if key in figures:
            if not agrees(figures[key].value, figure.value, PRINTED_TOLERANCE):
                raise HeadroomError(f"{figure.figure} at {figure.where} reads {figures[key].value:.6g} from "
                                    f"{figures[key].source} but {figure.value:.6g} from {figure.source}")
            continue
        figures[key] = figure


# Supply current and area

def pick(items, name):
    for item in items:
        if item.name == name:
            return item
    raise HeadroomError(f"the supply study has no case {name}")


def supply_figures(root, kit, cores, report):
    """Peak to peak and harmonics of both cells' supply current on the 1 GHz square wave, ideal supply."""
    root = Path(root)
    extract = ["signoff", "extract", CONFIG, BUFFER, BIAS_CELL, "--out", "build/signoff/extract", "--to",
               "build/extracted", "-j", str(cores)]
    execute(extract, root, root / "logs" / "extract.log")
    netlists = {supply.CELL: root / "build/extracted" / f"{supply.CELL}.spice",
                supply.BIAS_CELL: root / "build/extracted" / f"{supply.BIAS_CELL}.spice", supply.KIT_CELL: kit}
    stimulus, source = pick(supply.STIMULI, STIMULUS), pick(supply.SUPPLIES, SUPPLY)
    results = supply.study(root / "build/study/supply", netlists, [CORNERS[name] for name in CORNER_NAMES], cores,
                           report=report, stimuli=(stimulus,), supplies=(source,))
    command = f"{' '.join(extract)}, then sg13cml.study.supply.study on {STIMULUS} with the {SUPPLY} supply"
    found = []
    for corner in CORNER_NAMES:
        figures, _ = results[corner, STIMULUS, SUPPLY]
        cml, kit_side = figures["cml"], figures["kit"]
        pairs = [("pp", cml.peak_to_peak, kit_side.peak_to_peak)]
        for ghz in HARMONICS_GHZ:
            index = round(ghz * 1e9 / stimulus.clock_hz) - 1
            if index >= min(len(cml.harmonics), len(kit_side.harmonics)):
                raise HeadroomError(f"the supply study at {corner} gives no harmonic at {ghz} GHz")
            pairs.append((f"{ghz}ghz", cml.harmonics[index], kit_side.harmonics[index]))
        for name, ours, theirs in pairs:
            for side, value in (("cml", ours), ("kit", theirs)):
                found.append(Figure(f"supply.{side}_{name}_ua", corner, "nominal", value * 1e6, "uA", "nominal",
                                    f"supply study, {stimulus.title}, {source.title}", command))
    return found


def area_figures(root, command):
    """Area of each cell's prBoundary in its GDS."""
    import pya

    found = []
    for cell in CELL_NAMES:
        path = Path(root) / "build/gds" / f"{cell}.gds"
        if not path.is_file():
            raise HeadroomError(f"no GDS {path}")
        layout = pya.Layout()
        layout.read(str(path))
        top = layout.cell(cell)
        layer = layout.find_layer(*LAYERS["prBoundary"])
        if top is None or layer is None or top.dbbox_per_layer(layer).empty():
            raise HeadroomError(f"{path}: no prBoundary in cell {cell}")
        box = top.dbbox_per_layer(layer)
        found.append(Figure(f"area.{cell}", "layout", "nominal", round(box.width() * box.height(), 4), "um2",
                            "nominal", "prBoundary of the GDS", command))
    return found


# One candidate

def candidate_command(candidate, samples):
    return f"python -m sg13cml.study.headroom --candidate {candidate.name} --samples {samples}"


def measure(project, candidate, samples, cores, report=print):
    """Build, rewrite and measure one candidate in its own root; returns what figures.json holds."""
    project = Path(project).resolve()
    root = project / OUT / candidate.name
    kit = project / KIT
    started = time.monotonic()

    def say(text):
        report(f"headroom {candidate.name}: {text}")

    if not kit.is_file():
        raise HeadroomError(f"no extracted kit cell {kit}; make {KIT} writes it")
    commit = supply.commit_name(project)
    runs = signoff_runs(samples)
    steps = len(runs) + 2

    # set up the root and build the candidate's layout
    say(f"[1/{steps}] root {root}, {commit}")
    make_root(project, root)
    build = [sys.executable, "-m", "sg13cml.build", "--out", "build/gds",
             *[f"--set={name}={value}" for name, value in build_settings(candidate).items()]]
    execute(build, root, root / "logs" / "build.log", {"PYTHONPATH": "src"})
    build_text = "PYTHONPATH=src python " + " ".join(build[1:])
    write_netlists(root, candidate)

    # run every bench
    rows = load_rows(root / CONFIG, root)
    figures = {}
    for number, run in enumerate(runs, 2):
        command = run.command(cores)
        say(f"[{number}/{steps}] {' '.join(command)}")
        began = time.monotonic()
        stdout = execute(command, root, root / "logs" / f"{run.key}.log", misses=True)
        merge(figures, run_figures(root / run.out / "spec", run, rows, list(CORNER_NAMES), stdout, " ".join(command)))
        say(f"    {time.monotonic() - began:.0f} s")

    # add the supply current and the areas
    say(f"[{steps}/{steps}] signoff extract and the supply-current deck")
    merge(figures, supply_figures(root, kit, cores, lambda text: say(f"    {text.strip()}")))
    merge(figures, area_figures(root, build_text))

    result = {
        "candidate": asdict(candidate),
        "commit": commit,
        "command": candidate_command(candidate, samples),
        "samples": samples,
        "seconds": round(time.monotonic() - started),
        "figures": [asdict(figure) for figure in figures.values()],
    }
    (root / FIGURES_FILE).write_text(json.dumps(result, indent=1) + "\n")
    say(f"wrote {root / FIGURES_FILE} after {result['seconds']} s")
    return result


def read_result(path):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise HeadroomError(f"cannot read {path}: {error}") from None
    missing = [key for key in ("candidate", "commit", "command", "samples", "seconds", "figures") if key not in result]
    if missing:
        raise HeadroomError(f"{path}: no {', '.join(missing)}")
    return result


# Report

def find(result, figure, where, kind="nominal"):
    for entry in result["figures"]:
        if entry["figure"] == figure and entry["where"] == where and entry["kind"] == kind:
            if not isinstance(entry.get("value"), (int, float)) or not math.isfinite(entry["value"]):
                raise HeadroomError(f"{result['candidate']['name']}: {figure} at {where} is not a number")
            return entry["value"]
    raise HeadroomError(f"{result['candidate']['name']}: no {kind} figure {figure} at {where} in its {FIGURES_FILE}")


def level_kind(result):
    return "sampled" if result["samples"] else "nominal"


def millivolts(value):
    return f"{value * 1e3:.1f}"


def level_rows(results, bench):
    rows = []
    for result in results:
        row = [result["candidate"]["name"], str(result["samples"])]
        for corner in CORNER_NAMES:
            for name in ("low_drop_v", "high_drop_v", "swing_v", "swing_max_v"):
                row.append(millivolts(find(result, f"{bench}.{name}", corner, level_kind(result))))
        rows.append(row)
    return rows


def level_header():
    header = ["candidate", "samples"]
    for corner in CORNER_NAMES:
        header += [f"VDD less low, {corner}", f"VDD less high, {corner}", f"smaller swing, {corner}",
                   f"larger swing, {corner}"]
    return header


def speed_rows(results):
    rows = []
    for result in results:
        rows.append([result["candidate"]["name"],
                     *[f"{find(result, 'buf_1.delay_ps', corner):.1f}" for corner in CORNER_NAMES],
                     *[f"{find(result, 'buf_1_toggle.toggle_ghz', corner):.3f}" for corner in CORNER_NAMES]])
    return rows


def supply_rows(results):
    rows = []
    for result in results:
        for corner in CORNER_NAMES:
            ours, theirs = (find(result, f"supply.{side}_pp_ua", corner) for side in ("cml", "kit"))
            row = [result["candidate"]["name"], corner, f"{ours:.1f}", f"{theirs:.1f}", f"{ours / theirs:.3f}"]
            for ghz in HARMONICS_GHZ:
                row.append(supply.decibels(find(result, f"supply.cml_{ghz}ghz_ua", corner),
                                           find(result, f"supply.kit_{ghz}ghz_ua", corner)))
            rows.append(row)
    return rows


def margin_rows(results):
    rows = []
    for result in results:
        row = [result["candidate"]["name"]]
        for name in ("buf_margin_v", "replica_margin_v"):
            row += [millivolts(find(result, f"operating_point.{name}", corner)) for corner in CORNER_NAMES]
            row.append(millivolts(find(result, f"operating_point.{name}", SLOW, "sampled")) if result["samples"]
                       else "no samples")
        rows.append(row)
    return rows


def bias_rows(results):
    rows = []
    for result in results:
        rows.append([result["candidate"]["name"],
                     *[f"{find(result, 'bias_1.supply_ua', corner):.1f}" for corner in CORNER_NAMES],
                     *[f"{find(result, 'bias_1_loop.phase_margin_deg', corner):.1f}" for corner in CORNER_NAMES],
                     f"{find(result, 'bias_1_loop_fast.phase_margin_deg', FAST_POINT):.1f}",
                     *[f"{find(result, f'area.{cell}', 'layout'):.1f}" for cell in (BUFFER, BIAS_CELL)]])
    return rows


def amplifier_rows(results):
    """Figures of the bias benches other than today's, one row for each candidate and figure."""
    rows = []
    for result in results:
        extra = {}
        for entry in result["figures"]:
            bench, _, name = entry["figure"].partition(".")
            known = BIAS_FIGURES.get(bench.removesuffix("_fast"))
            if known is None or name in known or entry["kind"] != "nominal":
                continue
            extra.setdefault(entry["figure"], {})[entry["where"]] = entry["value"]
        for figure, places in sorted(extra.items()):
            rows.append([result["candidate"]["name"], figure,
                         *[f"{places[where]:.4g}" if where in places else "" for where in (*CORNER_NAMES, FAST_POINT)]])
    return rows


def candidate_rows(results):
    measured = {result["candidate"]["name"] for result in results}
    rows = []
    for candidate in CANDIDATES:
        rows.append([candidate.name, candidate.sink_w, candidate.sink_l, candidate.sink_fingers,
                     "yes" if candidate.series else "no", "yes" if candidate.name in measured else "not yet"])
    return rows


def run_rows(results):
    return [[result["candidate"]["name"], result["commit"], str(result["samples"]), f"{result['seconds']} s",
             f"``{result['command']}``"] for result in results]


CHOSEN = "Chosen candidate"


def kept_section(path):
    """The chosen candidate's section of an existing page, kept when the page is written again."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    for index in range(len(lines) - 1):
        if lines[index] == CHOSEN and set(lines[index + 1]) == {"-"}:
            return lines[index:]
    return None


def write_report(path, results):
    """The user guide of the headroom study with every measured candidate's tables."""
    if not results:
        raise HeadroomError(f"no candidate has a {FIGURES_FILE} yet")
    order = {candidate.name: index for index, candidate in enumerate(CANDIDATES)}
    results = sorted(results, key=lambda result: order[result["candidate"]["name"]])
    chosen = kept_section(path) or [
        *heading(CHOSEN, "-"),
        "Not chosen yet. The chosen candidate and the reason for it are entered here once every candidate has "
        f"been measured with {SAMPLES} samples.",
    ]
    amplifier = amplifier_rows(results)
    lines = [
        *heading("Tail sink headroom", "="),
        ".. Written by python -m sg13cml.study.headroom --report from build/headroom/*/figures.json. The section "
        f"{CHOSEN!r} is kept when the page is written again.",
        "",
        f"The tail sink of {BUFFER} and the replica sinks of {BIAS_CELL} are sized together, because the replica "
        "sinks copy the cells' sink at the same current density. At the slow corner a two-level stack has little "
        "headroom, so a shorter sink with less VDSAT leaves more of it, while a wider sink adds capacitance at the "
        f"tail node and raises the even harmonics of the supply current. The always-on series device of {BUFFER} "
        "is chosen with the sink.",
        "",
        "Each candidate is drawn by the PCells with its sink sizes in both cells, extracted by signoff and measured "
        "on the extracted netlists against three ends:",
        "",
        "* VDD less the low output at the slow corner, at mean less three sigma, at least 0.33 V.",
        "* The larger swing at the typical corner, at mean plus three sigma, at most 0.45 V.",
        f"* The peak to peak and the even harmonics of the supply current against the kit's {supply.KIT_CELL}.",
        "",
        "The sinks' saturation margin, the bias cell's supply current and loop, and the areas are given beside "
        "them. A candidate that helps one end and costs another is judged with its figures on all three.",
        "",
        *simple_table(["candidate", "sink w", "sink l", "fingers", "series device", "measured"],
                      candidate_rows(results)),
        "",
        *heading("Running the study", "-"),
        "You rebuild and measure one candidate with ``make headroom CANDIDATE=NAME`` and every candidate with "
        f"``make headroom``. SAMPLES sets the mismatch samples ({SAMPLES} by default), JOBS the number of "
        "candidates run at once and CORES the number of ngspice runs of each candidate at once. Every ngspice run "
        "has one thread, and the bias loop bench always runs two at once.",
        "",
        "The runner makes a project root for each candidate in build/headroom/NAME, with copies of signoff/, "
        "benches/ and cells/ and links to src/ and .venv/. In that root it builds the GDS with "
        "``python -m sg13cml.build --set``, gives every sink instance of the schematics and benches the "
        "candidate's size, and runs ``signoff sim`` on each bench at both corners. Where a candidate's series "
        f"setting differs from the committed {BUFFER}'s, its schematic gains or loses the device gated by VDD "
        "between TAIL and the sink's drain (FOOT), and the operating-point bench holds its copy of the sink at "
        "that drain. The root's cells are then extracted by ``signoff extract`` for the supply-current deck "
        "of ``make study`` (1 GHz square wave, ideal supply), and every figure is written to figures.json with "
        "its command. The command that measured each candidate and its commit are listed below.",
        "",
        *simple_table(["candidate", "commit", "samples", "time", "command"], run_rows(results)),
        "",
        "signoff runs sample N with the seed N, so every candidate sees the same seeds, 1 to the number of samples. "
        "A figure under mismatch is signoff's own statistic where it prints one (the sampled rows of values.csv). "
        "The operating-point margins are also taken from each sample's log as the mean less three sample "
        "standard deviations, which must agree with signoff's sampled rows and with the spread that it prints. "
        "With 0 samples signoff leaves the sampled rows out, and the level tables give the nominal levels.",
        "",
        *heading(f"Levels of {BUFFER}", "-"),
        "The levels are in mV, at mean less three sigma for a lower bound and mean plus three sigma for an upper "
        "one.",
        "",
        *simple_table(level_header(), level_rows(results, "buf_1_levels")),
        "",
        *heading("Levels of the two-level stack", "-"),
        f"The stack is the schematic two-level stack of the two_level_levels bench, with the devices of {BUFFER} "
        f"and its sink, on the extracted {BIAS_CELL}.",
        "",
        *simple_table(level_header(), level_rows(results, "two_level_levels")),
        "",
        *heading("Speed", "-"),
        *simple_table(["candidate", *[f"delay (ps), {corner}" for corner in CORNER_NAMES],
                       *[f"toggle rate (GHz), {corner}" for corner in CORNER_NAMES]], speed_rows(results)),
        "",
        *heading("Supply current", "-"),
        f"The peak to peak is in uA, and each harmonic of the 1 GHz square wave is given against {supply.KIT_CELL}.",
        "",
        *simple_table(["candidate", "corner", f"{BUFFER} p-p", f"{supply.KIT_CELL} p-p", "ratio",
                       *[f"{ghz} GHz" for ghz in HARMONICS_GHZ]], supply_rows(results)),
        "",
        *heading("Sink margin", "-"),
        "VDS less VDSAT of the buffer's sink and of the replica's sink, in mV, from the operating-point bench.",
        "",
        *simple_table(["candidate", *[f"buffer, {corner}" for corner in CORNER_NAMES], f"buffer, {SLOW}, mismatch",
                       *[f"replica, {corner}" for corner in CORNER_NAMES], f"replica, {SLOW}, mismatch"],
                      margin_rows(results)),
        "",
        *heading("Bias cell and area", "-"),
        *simple_table(["candidate", *[f"bias supply (uA), {corner}" for corner in CORNER_NAMES],
                       *[f"phase margin (deg), {corner}" for corner in CORNER_NAMES],
                       f"phase margin (deg), {FAST_POINT}", f"{BUFFER} (um2)", f"{BIAS_CELL} (um2)"],
                      bias_rows(results)),
        "",
        *heading("Amplifier", "-"),
    ]
    if amplifier:
        lines += ["Figures that the bias benches print beside their rows.", "",
                  *simple_table(["candidate", "figure", *CORNER_NAMES, FAST_POINT], amplifier)]
    else:
        lines.append("The bias benches printed no amplifier figures at the commits measured.")
    lines += ["", *chosen]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")


# Command line

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m sg13cml.study.headroom",
                                     description="measure the tail sink candidates of cml_buf_1 and cml_bias_1")
    parser.add_argument("--candidate", action="append", choices=list(BY_NAME), help="default: every candidate")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples, 0 or at least 2")
    parser.add_argument("--jobs", type=int, default=1, help="candidates at once")
    parser.add_argument("--cores", type=int, default=1, help="cores of each signoff run and of the supply deck")
    parser.add_argument("--report", type=Path, help=f"write this page from every {FIGURES_FILE}, e.g. {REPORT}")
    parser.add_argument("--report-only", action="store_true", help="write the page without measuring")
    options = parser.parse_args(argv)
    if options.samples < 0 or options.samples == 1:
        parser.error("--samples: 0, or at least 2 for a standard deviation")
    if options.jobs < 1 or options.cores < 1:
        parser.error("--jobs and --cores: at least 1")
    if options.report_only and not options.report:
        parser.error("--report-only needs --report")
    return options


def main(argv=None, project="."):
    options = arguments(argv)
    chosen = [BY_NAME[name] for name in options.candidate] if options.candidate else list(CANDIDATES)
    report = lambda text: print(text, flush=True)
    failed = []
    if not options.report_only:
        report(f"headroom: {len(chosen)} candidates, {options.samples} samples, {options.jobs} at once, "
               f"{options.cores} cores each")
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            futures = {pool.submit(measure, project, candidate, options.samples, options.cores, report): candidate
                       for candidate in chosen}
            for future, candidate in futures.items():
                try:
                    future.result()
                except (RuntimeError, OSError, ValueError, KeyError) as error:
                    report(f"headroom {candidate.name}: failed: {error}")
                    failed.append(candidate.name)
    if failed:
        print(f"headroom: {len(failed)} candidates failed: {', '.join(failed)}", file=sys.stderr, flush=True)
        return 1
    if options.report:
        try:
            results = [read_result(path) for candidate in CANDIDATES
                       if (path := Path(project) / OUT / candidate.name / FIGURES_FILE).is_file()]
            write_report(options.report, results)
        except (HeadroomError, OSError) as error:
            print(f"headroom: {error}", file=sys.stderr, flush=True)
            return 1
        report(f"headroom: wrote {options.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
