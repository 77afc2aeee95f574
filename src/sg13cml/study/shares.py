# Mismatch shares of a bench figure
import argparse
import csv
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from ..characterise.corners import CORNERS, model_lines
from ..characterise.ngspice import Run, run_all

BENCH = "benches/two_level_levels.sp"
CELLS = ("cells/cml_bias_1.spice", "cells/cml_buf_1.spice")
KIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")
WHOLE = "whole"
MIN_SAMPLES = 3

# figure name ending, printed unit and scale from the bench's unit
UNITS = {"_v": ("mV", 1e3), "_pct": ("pct", 1.0)}


def numbered(prefix, first, last):
    return [f"{prefix}{number}" for number in range(first, last + 1)]


# Each kit device of the study's subcircuits goes in exactly one group, by subcircuit and instance.
# A device added to a cell fails the study until it is entered here.
GROUPS = {
    "sinks": {"cml_bias_1": ["XM3", "XM4"], "cml_buf_1": ["XM3"], "two_level_stack": ["XM7"]},
    "divider": {"cml_bias_1": ["XR5"] + numbered("XR", 7, 41)},
    "loads": {"cml_buf_1": numbered("XR", 1, 4), "two_level_stack": numbered("XR", 1, 4)},
    "amplifier": {"cml_bias_1": numbered("XM", 8, 25) + numbered("XR", 42, 50)},
    "pairs": {"cml_buf_1": ["XM1", "XM2"], "two_level_stack": numbered("XM", 1, 6)},
    "replica": {"cml_bias_1": numbered("XM", 1, 2) + numbered("XM", 5, 7) + numbered("XR", 1, 4)},
}


# The second operating point of the bench sometimes needs source stepping after both gmin methods give up.
# Those two warnings are no failure, since a failed source stepping prints its own.
GMIN_STEPPING = re.compile(r"^Warning: (Dynamic|True) gmin stepping failed\s*$")


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    subckt: str
    name: str
    model: str
    last_line: int

    @property
    def key(self):
        return self.subckt, self.name

    def __str__(self):
        return f"{self.subckt or 'top level'} {self.name} ({self.model})"


@dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float


@dataclass(frozen=True)
class Summary:
    groups: dict
    whole: Spread

    @property
    def root_sum(self):
        return math.sqrt(sum(spread.sigma ** 2 for spread in self.groups.values()))

    @property
    def ratio(self):
        return self.root_sum / self.whole.sigma

    def share_pct(self, sigma):
        return 100 * sigma ** 2 / self.whole.sigma ** 2


def mismatch_lines(corner):
    """The corner's model lines with the kit's mismatch sections."""
    # These sections give a held rppd the mean of its varying value, about 0.6 % above the plain res_typ
    # section at w=0.5u l=2.38u, so absolute levels sit a little off those of the plain corners.
    return model_lines(corner, mismatch=True)


def uncommented(text):
    return re.split(r";|\s\$\s|//", text, maxsplit=1)[0]


def statements(lines):
    """Netlist statements as (first line, last line, text), with + lines joined and comments dropped."""
    current = None
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and current:
            current[1] = index
            current[2] += " " + uncommented(stripped[1:])
            continue
        if current:
            yield tuple(current)
        current = [index, index, uncommented(stripped)]
    if current:
        yield tuple(current)


def devices(lines):
    """The kit devices in lines, each with its subcircuit (None at top level)."""
    found = []
    subckts = []
    control = False
    for first, last, text in statements(lines):
        words = re.sub(r"\s*=\s*", "=", text).split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt" and len(words) > 1:
            subckts.append(words[1].lower())
        elif keyword == ".ends":
            if not subckts:
                raise StudyError(f"line {first + 1}: .ends without .subckt")
            subckts.pop()
        elif keyword in (".include", ".inc", ".lib"):
            raise StudyError(f"line {first + 1}: {words[0]} hides its devices from the study; "
                             "pass cell netlists with --cells instead")
        elif keyword.startswith("x"):
            nodes = [word for word in words if "=" not in word]
            model = nodes[-1].lower()
            if model not in KIT_MODELS:
                continue
            subckt = subckts[-1] if subckts else None
            device = Device(subckt, words[0].upper(), model, last)
            if any(word.lower().startswith("mm_ok=") for word in words):
                raise StudyError(f"{device} already sets mm_ok, which the study must own")
            found.append(device)
    if subckts:
        raise StudyError(f".subckt {subckts[-1]} has no .ends")
    return found


def assign(found, groups=None):
    """The group of each device; every device in exactly one group, every entry a device."""
    groups = GROUPS if groups is None else groups
    if WHOLE in groups:
        raise StudyError(f"no group may be called {WHOLE}")
    present = {device.key: device for device in found}
    if len(present) != len(found):
        twice = sorted({str(device) for device in found if sum(other.key == device.key for other in found) > 1})
        raise StudyError(f"devices defined twice: {', '.join(twice)}")

    # collect the table's entries
    owners = {}
    for group, members in groups.items():
        for subckt, names in members.items():
            for name in names:
                owners.setdefault((subckt.lower(), name.upper()), []).append(group)
    absent = [f"{group}: {subckt} {name}" for (subckt, name), names in owners.items() if (subckt, name) not in present
              for group in names]
    if absent:
        raise StudyError(f"{len(absent)} group entries name no device in the deck: {', '.join(absent)}")
    doubled = [f"{subckt} {name} in {' and '.join(names)}" for (subckt, name), names in owners.items()
               if len(names) > 1]
    if doubled:
        raise StudyError(f"devices in more than one group: {', '.join(doubled)}")
    unassigned = [str(device) for device in found if device.key not in owners]
    if unassigned:
        raise StudyError(f"{len(unassigned)} devices in no group: {', '.join(unassigned)}; "
                         f"add each to GROUPS in {Path(__file__).name}")
    return {device: owners[device.key][0] for device in found}


def held(lines, found, varying):
    """lines with mm_ok=0 on each device of found that is not in varying."""
    # Put mm_ok=0 on a new + line, because an inline comment on the device's last line would swallow it.
    after = {device.last_line for device in found if device not in varying}
    edited = []
    for index, line in enumerate(lines):
        edited.append(line)
        if index in after:
            edited.append("+ mm_ok=0")
    return edited


def spread(values):
    if len(values) < MIN_SAMPLES:
        raise StudyError(f"{len(values)} samples give no useful sigma; take at least {MIN_SAMPLES}")
    return Spread(statistics.fmean(values), statistics.stdev(values))


def summarise(values):
    """Spread of each group and of the whole from their figures, one a seed."""
    summary = Summary({group: spread(numbers) for group, numbers in values.items() if group != WHOLE},
                      spread(values[WHOLE]))
    if summary.whole.sigma == 0:
        raise StudyError("the whole has zero sigma, so the mismatch models are not varying")
    return summary


def unit_of(figure):
    for ending, unit in UNITS.items():
        if figure.lower().endswith(ending):
            return unit
    raise StudyError(f"figure {figure} ends in none of {', '.join(UNITS)}, so its unit is unknown")


def study(corner_name, samples, figure, out, bench=BENCH, cells=CELLS, jobs=2, groups=None, program="ngspice",
          report=print):
    """Figures of each group's runs and of the whole's, one a seed from 1 to samples."""
    if corner_name not in CORNERS:
        raise StudyError(f"unknown corner {corner_name!r}; known: {', '.join(CORNERS)}")
    if samples < MIN_SAMPLES:
        raise StudyError(f"{samples} samples give no useful sigma; take at least {MIN_SAMPLES}")
    if jobs < 1:
        raise StudyError("--jobs must be at least 1")
    unit_of(figure)
    corner = CORNERS[corner_name]
    groups = GROUPS if groups is None else groups

    # read the bench and the cells
    missing = [str(path) for path in [bench, *cells] if not Path(path).is_file()]
    if missing:
        raise StudyError(f"missing {', '.join(missing)}")
    title, body = (Path(bench).read_text().split("\n", 1) + [""])[:2]
    lines = [line for path in cells for line in Path(path).read_text().splitlines()] + body.splitlines()

    # assign the devices
    found = devices(lines)
    group_of = assign(found, groups)
    report(f"{len(found)} devices in {len(groups)} groups: "
           + ", ".join(f"{group} {sum(owner == group for owner in group_of.values())}" for group in groups))

    # write one run a group and seed
    # A held device draws no random number, so seed N of a group run gives its devices other draws than
    # seed N of the whole. Each group's sigma is therefore an estimate of its own, not a paired one.
    header = mismatch_lines(corner)
    runs, owners = [], []
    for group in [*groups, WHOLE]:
        varying = set(found) if group == WHOLE else {device for device in found if group_of[device] == group}
        netlist = held(lines, found, varying)
        for seed in range(1, samples + 1):
            deck = [title, *header, f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
                    *netlist, ""]
            runs.append(Run(Path(out) / group / f"seed_{seed:03d}", "\n".join(deck), (figure,)))
            owners.append(group)

    report(f"{figure} at {corner.name}: {len(groups)} groups and the whole, seeds 1 to {samples}, "
           f"{len(runs)} runs, {jobs} at once")
    results = run_all(runs, workers=jobs, program=program, report=report, tolerated=GMIN_STEPPING)
    values = {}
    for group, result in zip(owners, results):
        values.setdefault(group, []).append(result[figure.lower()])
    return values


def table(summary, figure):
    """Printed lines and CSV rows of a summary."""
    unit, scale = unit_of(figure)
    text = [f"{'group':<12}{'sigma ' + unit:>12}{'share %':>10}"]
    rows = [["group", f"sigma_{unit.lower()}", "variance_share_pct", f"mean_{unit.lower()}"]]
    for group, entry in [*summary.groups.items(), ("root_sum", None), (WHOLE, summary.whole)]:
        sigma = summary.root_sum if entry is None else entry.sigma
        share = summary.share_pct(sigma)
        mean = "" if entry is None else f"{entry.mean * scale:.4f}"
        text.append(f"{group:<12}{sigma * scale:>12.2f}{share:>10.1f}")
        rows.append([group, f"{sigma * scale:.4f}", f"{share:.2f}", mean])

    # add the ratio and the three-sigma range of the whole
    whole = summary.whole
    low, high = ((whole.mean + sign * 3 * whole.sigma) * scale for sign in (-1, 1))
    text.append(f"root sum / whole {summary.ratio:.3f}")
    text.append(f"whole mean {whole.mean * scale:.2f} {unit}, mean - 3 sigma {low:.2f} {unit}, "
                f"mean + 3 sigma {high:.2f} {unit}")
    return text, rows


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m sg13cml.study.shares",
                                     description="Split the mismatch sigma of a bench figure by device group.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True, help="seeds 1 to SAMPLES for every group")
    parser.add_argument("--figure", required=True, help="name the bench prints as 'name = number'")
    parser.add_argument("--out", required=True, help="folder of the runs and of shares.csv")
    parser.add_argument("--bench", default=BENCH)
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help="schematic netlists of the cells")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    return parser.parse_args(argv)


def main(argv=None, program="ngspice"):
    options = arguments(argv)
    try:
        values = study(options.corner, options.samples, options.figure, options.out, options.bench, options.cells,
                       options.jobs, program=program, report=lambda text: print(text, flush=True))
        summary = summarise(values)
    except (RuntimeError, OSError, ValueError) as error:
        print(f"shares: {error}", file=sys.stderr, flush=True)
        return 1

    # print and write the table
    text, rows = table(summary, options.figure)
    print("\n".join(text), flush=True)
    path = Path(options.out) / "shares.csv"
    with open(path, "w", newline="") as file:
        file.write(f"# generated by python -m sg13cml.study.shares --corner {options.corner} "
                   f"--samples {options.samples} --figure {options.figure} --bench {options.bench}\n")
        csv.writer(file).writerows(rows)
    print(f"shares: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
