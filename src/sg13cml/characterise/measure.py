# Characterisation of cells at one corner
import json
import re
from pathlib import Path

from ..template import CANVAS
from . import decks
from .cells import BIAS, cell as describe, sense, side_states, when
from .ngspice import TIMEOUT_SECONDS, Run, run_all

SLEWS = (10e-12, 25e-12, 50e-12, 100e-12, 200e-12)
LOADS = (1e-15, 5e-15, 15e-15, 35e-15, 75e-15)
HEIGHT_UM = CANVAS.cell_height
MIN_SWING = 0.1
SETTLED_SHARE = 0.05


class CharacterisationError(RuntimeError):
    pass


def area(cell_name, lef_template):
    """Width times row height, from the SIZE of the cell's LEF macro."""
    path = Path(lef_template.format(cell=cell_name))
    if not path.is_file():
        raise FileNotFoundError(f"LEF {path} does not exist")
    text = path.read_text()
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell_name)}\s*$(.*?)^\s*END\s+{re.escape(cell_name)}\s*$", text, re.M | re.S)
    if not macro:
        raise CharacterisationError(f"{path} has no MACRO {cell_name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise CharacterisationError(f"{path}: MACRO {cell_name} has no SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    if abs(height - HEIGHT_UM) > 1e-6:
        raise CharacterisationError(f"{path}: {cell_name} is {height} um high, not {HEIGHT_UM} um")
    return round(width * HEIGHT_UM, 6)


def state_index(cell, state):
    for index, candidate in enumerate(cell.states()):
        if candidate == state:
            return index
    raise KeyError(f"{cell.name}: no legal state {state}")


def read_static(cell, corner, values):
    """Levels, supply power and input currents of each state."""
    low, high = decks.levels(corner)
    states = []
    for index, state in enumerate(cell.states()):
        inputs = {}
        drive = 0.0
        for pin in cell.input_pins():
            current = values[f"s{index}_i_{pin.lower()}"]
            level = high if state.get(pin.removesuffix("_N")) == (0 if pin.endswith("_N") else 1) else low
            inputs[pin] = current
            drive -= level * current
        supply = values[f"s{index}_supply"]
        if supply <= 0:
            raise CharacterisationError(f"{cell.name} at {corner.name}: state {index} draws no supply power ({supply} W)")
        states.append({
            "state": state,
            "when": when(state) if state else "",
            "supply_w": supply,
            "leakage_w": supply + drive,
            "inputs_a": inputs,
            "levels_v": {pin: values[f"s{index}_v_{pin.lower()}"] for pin in cell.output_pins() + [BIAS]},
        })
    return states


def switching(cell, states, pin, rising, side):
    """Start and end level of each output pin that switches on this edge; checks them against the function."""
    before = {**side, pin: 0 if rising else 1}
    after = {**side, pin: 1 if rising else 0}
    first, last = states[state_index(cell, before)], states[state_index(cell, after)]
    thresholds = {}
    for output in cell.functions:
        old, new = cell.value(output, before), cell.value(output, after)
        if old == new:
            continue
        for target, polarity in ((output, 1), (output + "_N", -1)):
            start, end = first["levels_v"][target], last["levels_v"][target]
            step = (end - start) * (1 if new > old else -1) * polarity
            if step < MIN_SWING:
                raise CharacterisationError(
                    f"{cell.name}: {target} goes from {start:.4f} V to {end:.4f} V when {pin} "
                    f"{'rises' if rising else 'falls'}, which its function does not give")
            thresholds[target] = (start, end)
    return before, after, thresholds


def points(cell, load):
    """Every output loaded with the same capacitance, as the two wires of a pair drive the same inputs."""
    return [{output: load for output in cell.output_pins()}]


def plan_runs(cell, corner, files, states, folder, slews=SLEWS, loads=LOADS):
    runs = []
    for pin in cell.inputs:
        for side_number, side in enumerate(side_states(cell, pin)):
            for rising in (True, False):
                before, after, thresholds = switching(cell, states, pin, rising, side)
                for slew_index, slew in enumerate(slews):
                    point_list = [point for load in loads for point in points(cell, load)]
                    deck, expected, plan = decks.edge_deck(cell, corner, files, pin, rising, slew, side, point_list,
                                                           thresholds)
                    name = f"{pin}_{'rise' if rising else 'fall'}_side{side_number}_slew{slew_index}"
                    runs.append({"run": Run(folder / name, deck, expected), "pin": pin, "rising": rising,
                                 "before": before, "after": after, "thresholds": thresholds,
                                 "slew_index": slew_index, "plan": plan})
    return runs


def covered(cell, runs, grid=(SLEWS, LOADS)):
    """Raises unless every side state of every input was run on both edges at every slew and load."""
    slews, loads = grid
    measured = set()
    for run in runs:
        side = tuple(sorted((name, bit) for name, bit in run["before"].items() if name != run["pin"]))
        for point in run["plan"]:
            measured |= {(run["pin"], side, run["rising"], run["slew_index"], load) for load in point["loads"].values()}

    # The arcs carry no when, so each table must hold the slowest of all side states.
    for pin in cell.inputs:
        for side in side_states(cell, pin):
            key = tuple(sorted(side.items()))
            for rising in (True, False):
                missing = [(slew, load) for index, slew in enumerate(slews) for load in loads
                           if (pin, key, rising, index, load) not in measured]
                if missing:
                    slew, load = missing[0]
                    raise CharacterisationError(
                        f"{cell.name}: no {'rise' if rising else 'fall'} of {pin} was run with {when(side) or 'no side input'}"
                        f" at {len(missing)} grid points, the first at {slew * 1e12:g} ps and {load * 1e15:g} fF")


def worst(values):
    """Largest of the measured values; at least one is needed."""
    if not values:
        raise CharacterisationError("no measurement for a table entry")
    return max(values)


def mean(values):
    if not values:
        raise CharacterisationError("no measurement for a table entry")
    return sum(values) / len(values)


def empty(grid):
    slews, loads = grid
    return [[[] for _ in loads] for _ in slews]


def assemble(cell, corner, states, runs, results, grid=(SLEWS, LOADS)):
    """Measured values in table places: delay and slew of each load condition, energy and input charge."""
    if len(runs) != len(results):
        raise CharacterisationError(f"{cell.name}: {len(results)} results for {len(runs)} runs")
    vdd = corner.vdd
    low, high = decks.levels(corner)
    capacitances = list(grid[1])
    delays, slews, energies, supplies, charges = {}, {}, {}, {}, {}
    for run, values in zip(runs, results):
        first = states[state_index(cell, run["before"])]
        last = states[state_index(cell, run["after"])]
        row = run["slew_index"]
        for point in run["plan"]:
            loaded, stop, middle = point["loads"], point["stop"], point["middle"]

            # check each output settled, then file its delay and slew
            for output, (delay_name, slew_name, end_name) in point["outputs"].items():
                start, end = run["thresholds"][output]
                if abs(values[end_name] - end) > SETTLED_SHARE * abs(end - start):
                    raise CharacterisationError(
                        f"{run['run'].folder}: {output} ends at {values[end_name]:.4f} V, not at {end:.4f} V")
                if output not in loaded:
                    continue
                column = capacitances.index(loaded[output])
                edge = "rise" if end > start else "fall"
                for table, name in ((delays, delay_name), (slews, slew_name)):
                    if values[name] <= 0:
                        raise CharacterisationError(f"{run['run'].folder}: {name} is {values[name]:.4g} s")
                    table.setdefault((run["pin"], output, edge), empty(grid))[row][column].append(values[name])
            if set(loaded) != set(cell.output_pins()):
                continue

            # Take the static power of the state before and after the input's middle off the
            # supply energy, and C VDD^2 for each rising output as sign-off's arcs check does,
            # although a CML output swings less than VDD and its partner returns the charge.
            column = capacitances.index(loaded[cell.output_pins()[0]])
            static = first["supply_w"] * middle + last["supply_w"] * (stop - middle)
            beyond = -vdd * values[point["supply"]] - static
            charged = sum(loaded[output] * vdd ** 2 for output, (start, end) in run["thresholds"].items() if end > start)

            # File the edge's energy under the true output only, so that a power tool does not
            # count the same edge once for each wire of the pair.
            for output in cell.functions:
                if output not in run["thresholds"]:
                    continue
                start, end = run["thresholds"][output]
                key = (run["pin"], output, "rise" if end > start else "fall")
                energies.setdefault(key, empty(grid))[row][column].append(beyond - charged)
                supplies.setdefault(key, empty(grid))[row][column].append(beyond)

            # take the input capacitance as charge over the drive swing
            for source, name in point["charges"].items():
                before = first["inputs_a"][source] * middle + last["inputs_a"][source] * (stop - middle)
                charge = values[name] - before
                source_rises = run["rising"] != source.endswith("_N")
                delivered = -charge if source_rises else charge
                if delivered <= 0:
                    raise CharacterisationError(f"{run['run'].folder}: {source} takes a charge of {delivered:.4g} C on its edge")
                charges.setdefault((source, "rise" if source_rises else "fall"), []).append(delivered / (high - low))
    return delays, slews, energies, supplies, charges


def tables(cell, corner, states, runs, results, grid=(SLEWS, LOADS)):
    """Arcs, internal energy and input capacitance of a cell for its Liberty."""
    covered(cell, runs, grid)
    delays, slews, energies, supplies, charges = assemble(cell, corner, states, runs, results, grid)

    # give both pins of each pair the same slowest tables
    arcs = []
    for pin in cell.inputs:
        for output in cell.functions:
            direction = sense(cell, output, pin)
            if direction is None:
                continue
            for related, inverted_input in ((pin, False), (pin + "_N", True)):
                for target, inverted_output in ((output, False), (output + "_N", True)):
                    arc = {"related_pin": related, "pin": target,
                           "sense": flip(direction, inverted_input != inverted_output)}
                    for edge in ("rise", "fall"):
                        key = (pin, target, edge)
                        if key not in delays:
                            raise CharacterisationError(f"{cell.name}: no {edge} of {target} from {pin} was measured")
                        arc[f"cell_{edge}"] = reduce(delays[key], worst)
                        arc[f"{edge}_transition"] = reduce(slews[key], worst)
                    arcs.append(arc)

    # average the energy over side states
    power = []
    for pin in cell.inputs:
        for output in cell.functions:
            if sense(cell, output, pin) is None:
                continue
            entry = {"related_pin": pin, "pin": output}
            for edge in ("rise", "fall"):
                if (pin, output, edge) not in energies:
                    raise CharacterisationError(f"{cell.name}: no energy of a {edge} of {output} from {pin}")
                entry[f"{edge}_power"] = reduce(energies[(pin, output, edge)], mean)
                entry[f"{edge}_supply_beyond_static"] = reduce(supplies[(pin, output, edge)], mean)
            power.append(entry)
    capacitance = {}
    for source in cell.input_pins():
        capacitance[source] = {edge: mean(charges.get((source, edge), [])) for edge in ("rise", "fall")}
    return arcs, power, capacitance


def bias_capacitance(cell, static):
    value = static["c_bias"]
    if value <= 0:
        raise CharacterisationError(f"{cell.name}: {BIAS} capacitance is {value:.4g} F")
    return {"rise": value, "fall": value}


def flip(direction, inverted):
    if not inverted or direction == "non_unate":
        return direction
    return {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[direction]


def reduce(table, function):
    return [[function(entry) for entry in row] for row in table]


def characterise(names, corner, netlist_template, lef_template, folder, workers=2, timeout=TIMEOUT_SECONDS,
                 report=print, grid=(SLEWS, LOADS)):
    """Characterises the named cells at one corner; returns one result dict a cell."""
    folder = Path(folder) / corner.name
    cells = [describe(name) for name in names]
    files = {cell.name: decks.netlists(cell, netlist_template) for cell in cells}
    areas = {cell.name: area(cell.name, lef_template) for cell in cells}

    # solve the static states of every cell
    report(f"characterise: static states of {len(cells)} cells at {corner.name}")
    static_jobs = []
    for cell in cells:
        deck, expected = decks.static_deck(cell, corner, files[cell.name])
        static_jobs.append(Run(folder / cell.name / "static", deck, expected))
    static_values = run_all(static_jobs, workers, timeout, report=report)
    states = {cell.name: read_static(cell, corner, values) for cell, values in zip(cells, static_values)}

    # run the input edges of every cell
    planned = {cell.name: plan_runs(cell, corner, files[cell.name], states[cell.name], folder / cell.name, *grid)
               for cell in cells}
    jobs = [run["run"] for cell in cells for run in planned[cell.name]]
    report(f"characterise: {len(jobs)} edge runs at {corner.name}, {workers} at a time")
    values = run_all(jobs, workers, timeout, report=report)

    # build each cell's tables
    results = []
    position = 0
    for cell, static in zip(cells, static_values):
        count = len(planned[cell.name])
        arcs, power, capacitance = tables(cell, corner, states[cell.name], planned[cell.name],
                                          values[position:position + count], grid)
        position += count
        if not cell.bias_output:
            capacitance[BIAS] = bias_capacitance(cell, static)
        result = {
            "cell": cell.name,
            "corner": corner.name,
            "vdd": corner.vdd,
            "temp": corner.temp,
            "area_um2": areas[cell.name],
            "functions": dict(cell.functions),
            "bias_output": cell.bias_output,
            "netlists": [str(path) for path in files[cell.name]],
            "slews_s": list(grid[0]) if cell.inputs else [],
            "loads_f": list(grid[1]) if cell.inputs else [],
            "states": states[cell.name],
            "leakage_w": mean([state["leakage_w"] for state in states[cell.name]]),
            "capacitance_f": capacitance,
            "arcs": arcs,
            "power": power,
        }
        path = folder / cell.name / "result.json"
        path.write_text(json.dumps(result, indent=1) + "\n")
        results.append(result)
    return results
