# Liberty writer and reader
import bisect
import math
import re
from dataclasses import dataclass, field

from .characterise.corners import corner as find_corner

DELAY_TEMPLATE = "delay_template_5x5"
POWER_TEMPLATE = "energy_template_5x5"
NS = 1e-9
PF = 1e-12
PJ = 1e-12
NW = 1e-9


def number(value):
    if value != value or value in (float("inf"), float("-inf")):
        raise ValueError(f"cannot write {value} into Liberty")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index(values, unit):
    return ", ".join(number(value / unit) for value in values)


def table(name, template, slews, loads, values, unit, indent):
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise ValueError(f"table {name} is not {len(slews)} by {len(loads)}")
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{", ".join(number(value / unit) for value in row)}"' for row in values)
    return [f"{pad}{name} ({template}) {{",
            f'{pad}  index_1 ("{index(slews, NS)}");',
            f'{pad}  index_2 ("{index(loads, PF)}");',
            f"{pad}  values ( \\",
            f"{rows});",
            f"{pad}}}"]


def header(corner_name, vdd, temp, slews, loads):
    lines = [
        f"library (sg13cml_{corner_name}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_voltage : {number(vdd)};",
        f"  nom_temperature : {number(temp)};",
        f"  operating_conditions ({corner_name}) {{",
        "    process : 1;",
        f"    voltage : {number(vdd)};",
        f"    temperature : {number(temp)};",
        "  }",
        f"  default_operating_conditions : {corner_name};",
        f"  voltage_map (VDD, {number(vdd)});",
        "  voltage_map (VSS, 0);",
    ]

    # thresholds as shares of the CML levels
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    lines.append("  slew_derate_from_library : 1;")

    # table templates
    if slews:
        for group, template, first in (("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
                                       ("power_lut_template", POWER_TEMPLATE, "input_transition_time")):
            lines += [f"  {group} ({template}) {{",
                      f"    variable_1 : {first};",
                      "    variable_2 : total_output_net_capacitance;",
                      f'    index_1 ("{index(slews, NS)}");',
                      f'    index_2 ("{index(loads, PF)}");',
                      "  }"]
    return lines


def supply_pins():
    return ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
            "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]


def related():
    return ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]


def complement(function):
    return f"!{function}" if re.fullmatch(r"\w+", function) else f"!({function})"


def cell_lines(result, bias_pin="VBIAS"):
    slews, loads = result["slews_s"], result["loads_f"]
    lines = [f"  cell ({result['cell']}) {{", f"    area : {number(result['area_um2'])};",
             f"    cell_leakage_power : {number(result['leakage_w'] / NW)};"]
    for state in result["states"]:
        if state["when"]:
            lines += ["    leakage_power () {", f'      when : "{state["when"]}";',
                      f"      value : {number(state['leakage_w'] / NW)};", "    }"]
    lines += supply_pins()

    # input pins
    capacitance = result["capacitance_f"]
    for pin in sorted(capacitance, key=lambda name: (name == bias_pin, name)):
        rise, fall = capacitance[pin]["rise"], capacitance[pin]["fall"]
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin == bias_pin:
            lines.append("      is_analog : true;")
        lines += related()
        lines += [f"      capacitance : {number((rise + fall) / 2 / PF)};",
                  f"      rise_capacitance : {number(rise / PF)};",
                  f"      fall_capacitance : {number(fall / PF)};"]
        if pin != bias_pin:
            lines.append(f"      max_transition : {number(max(slews) / NS)};")
        lines.append("    }")
    if result["bias_output"]:
        lines += [f"    pin ({bias_pin}) {{", "      direction : output;", "      is_analog : true;", *related(), "    }"]

    # output pins with their arcs and energy
    outputs = []
    for output, function in result["functions"].items():
        outputs += [(output, function), (output + "_N", complement(function))]
    for pin, function in outputs:
        lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function}";', *related(),
                  f"      max_capacitance : {number(max(loads) / PF)};"]
        for arc in result["arcs"]:
            if arc["pin"] != pin:
                continue
            lines += ["      timing () {", f'        related_pin : "{arc["related_pin"]}";',
                      f"        timing_sense : {arc['sense']};", "        timing_type : combinational;"]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table(name, DELAY_TEMPLATE, slews, loads, arc[name], NS, 8)
            lines.append("      }")
        for entry in result["power"]:
            if entry["pin"] != pin:
                continue
            lines += ["      internal_power () {", f'        related_pin : "{entry["related_pin"]}";']
            for name in ("rise_power", "fall_power"):
                lines += table(name, POWER_TEMPLATE, slews, loads, entry[name], PJ, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write(corner_name, results):
    """Liberty text of one corner from the characteriser's results."""
    if not results:
        raise ValueError("no cell to write")
    grids = {(tuple(result["slews_s"]), tuple(result["loads_f"])) for result in results if result["slews_s"]}
    if len(grids) > 1:
        raise ValueError("cells of one library use different grids")
    slews, loads = next(iter(grids)) if grids else ((), ())
    for name, axis in (("input slews", slews), ("output loads", loads)):
        if any(value <= 0 for value in axis) or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise ValueError(f"{name} of a Liberty index must be positive and rise: {list(axis)}")
    corner = find_corner(corner_name)
    for result in results:
        if result["corner"] != corner.name or result["vdd"] != corner.vdd or result["temp"] != corner.temp:
            raise ValueError(f"{result['cell']} was characterised at another corner than {corner.name}")
    lines = header(corner.name, corner.vdd, corner.temp, slews, loads)
    for result in sorted(results, key=lambda item: item["cell"]):
        lines += cell_lines(result)
    lines += ["}", ""]
    return "\n".join(lines)


# Reader
class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    names: list
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def attribute(self, name, default=None):
        for key, value in self.attributes:
            if key == name:
                return value
        return default

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]


MAX_DEPTH = 50

# A bus range such as A[8:0] is one word, colon included.
LEXEME = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|((?:\[[^\]\s{}();,"]*\]|[^\s{}();:,"\[])+))',
                    re.S)


def lex(text):
    """Tokens of a Liberty text as (kind, text, line)."""
    breaks = [index for index, character in enumerate(text) if character == "\n"]
    position = 0
    found = []
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match or match.end() == position:
            rest = text[position:].lstrip()
            if rest:
                line = bisect.bisect(breaks, len(text) - len(rest)) + 1
                raise LibertyError(f"Liberty line {line}: cannot read {rest[:20]!r}")
            break
        position = match.end()
        comment, string, joined, symbol, word = match.groups()
        line = bisect.bisect(breaks, match.start(match.lastindex)) + 1
        if word is not None and word.startswith("/*"):
            raise LibertyError(f"Liberty line {line}: comment is not closed")
        if string is not None:
            found.append(("string", string[1:-1], line))
        elif symbol is not None:
            found.append(("symbol", symbol, line))
        elif word is not None:
            found.append(("word", word, line))
    return found


def parse(text):
    """Top group of a Liberty file; attributes keep their text, lists of values stay lists."""
    items = lex(text)
    position = 0

    def at(symbol):
        return position < len(items) and items[position][:2] == ("symbol", symbol)

    def take(wanted):
        nonlocal position
        if position >= len(items):
            raise LibertyError(f"Liberty ends where {wanted} was expected")
        position += 1
        return items[position - 1]

    def value(wanted):
        kind, found, line = take(wanted)
        if kind == "symbol":
            raise LibertyError(f"Liberty line {line}: expected {wanted}, found {found!r}")
        return found

    # Take the semicolon that ends an attribute where there is one; the kit's own
    # Liberty files leave it off at the end of a line.
    def end():
        nonlocal position
        if at(";"):
            position += 1

    def statement(parent, depth):
        nonlocal position
        kind, word, line = take("a statement")
        if kind != "word":
            raise LibertyError(f"Liberty line {line}: expected a statement, found {word!r}")

        # simple attribute
        if at(":"):
            position += 1
            parent.attributes.append((word, value(f"a value of {word}")))
            end()
            return
        kind, found, after = take(f"':' or '(' after {word}")
        if (kind, found) != ("symbol", "("):
            raise LibertyError(f"Liberty line {after}: expected ':' or '(' after {word}, found {found!r}")

        # arguments of a group or complex attribute
        arguments = []
        if at(")"):
            position += 1
        else:
            while True:
                arguments.append(value(f"an argument of {word}"))
                kind, found, after = take(f"')' after the arguments of {word}")
                if (kind, found) == ("symbol", ")"):
                    break
                if (kind, found) != ("symbol", ","):
                    raise LibertyError(f"Liberty line {after}: expected ',' or ')' in {word} (...), found {found!r}")

        # group body up to its closing brace
        if not at("{"):
            end()
            parent.attributes.append((word, arguments))
            return
        position += 1
        group = Group(word, arguments)
        if depth >= MAX_DEPTH:
            raise LibertyError(f"Liberty line {line}: groups nest deeper than {MAX_DEPTH}")
        while not at("}"):
            if position >= len(items):
                raise LibertyError(f"Liberty ends inside {word} ({', '.join(arguments)}) of line {line}")
            statement(group, depth + 1)
        position += 1
        parent.groups.append(group)

    root = Group("root", [])
    while position < len(items):
        statement(root, 0)
    if root.attributes or [group.kind for group in root.groups] != ["library"]:
        kinds = [key for key, _ in root.attributes] + [group.kind for group in root.groups]
        raise LibertyError(f"Liberty: expected one library group at the top, found {', '.join(kinds) or 'nothing'}")
    return root.groups[0]


def values(group):
    """Table of floats from a values (...) attribute."""
    rows = group.attribute("values")
    if rows is None:
        raise LibertyError(f"Liberty: {group.kind} has no values")
    if not isinstance(rows, list) or not rows:
        raise LibertyError(f"Liberty: values of {group.kind} are not a list of rows")
    table = []
    for row in rows:
        try:
            table.append([float(item) for item in row.split(",")])
        except ValueError:
            raise LibertyError(f"could not convert {row!r} of {group.kind} values to numbers") from None
        if not all(map(math.isfinite, table[-1])):
            raise LibertyError(f"Liberty: {group.kind} values hold {row!r}, which is not finite")
    if len({len(row) for row in table}) != 1:
        raise LibertyError(f"Liberty: rows of {group.kind} values differ in length")
    return table


def delay_groups(cell):
    """(related pin, pin, {"cell_rise": group, "cell_fall": group}) of each timing arc of a cell group."""
    found = []
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            related = timing.attribute("related_pin")
            if related is None:
                raise LibertyError(f"{cell.names[0]}/{pin.names[0]}: timing group without related_pin")
            groups = {}
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.find(kind)
                if len(tables) != 1:
                    raise LibertyError(f"{cell.names[0]}: arc {related} to {pin.names[0]} has "
                                     f"{len(tables)} {kind} tables")
                groups[kind] = tables[0]
            found.append((related, pin.names[0], groups))
    return found
