# Specify blocks from Liberty tables
import argparse
import re
import sys
from pathlib import Path

from . import liberty

DIGITS = 4


def cell_group(library, name):
    found = library.find("cell", name)
    if len(found) != 1:
        raise ValueError(f"Liberty {library.names[0]} has {len(found)} cells {name}")
    return found[0]


def arcs(library, name):
    """Tables of each combinational arc of a cell: (related pin, pin) to {table name: values}."""
    return {(related, pin): {kind: liberty.values(group) for kind, group in groups.items()}
            for related, pin, groups in liberty.delay_groups(cell_group(library, name))}


def pick(reference, others):
    """Middle entry of the reference table, moved into the range that every table covers."""
    rows = len(reference)
    middle = reference[rows // 2][len(reference[0]) // 2]
    tables = [reference, *others]
    least = max(min(min(row) for row in table) for table in tables)
    greatest = min(max(max(row) for row in table) for table in tables)
    if least > greatest:
        raise ValueError(f"the tables share no range: {least} to {greatest}")
    value = min(max(middle, least), greatest)
    written = round(value, DIGITS)
    if written < least:
        written += 10 ** -DIGITS
    if written > greatest:
        written -= 10 ** -DIGITS
    if not least <= written <= greatest:
        raise ValueError(f"no {DIGITS}-digit delay lies between {least} and {greatest}")
    return written


def specify(name, libraries):
    """Specify lines of a cell; the first library gives the values, all of them the ranges."""
    reference, *others = [arcs(library, name) for library in libraries]
    for other in others:
        if set(other) != set(reference):
            raise ValueError(f"{name}: the libraries give different arcs")
    if not reference:
        return []
    lines = ["  specify"]
    for related, pin in sorted(reference):
        delays = [pick(reference[(related, pin)][kind], [other[(related, pin)][kind] for other in others])
                  for kind in ("cell_rise", "cell_fall")]
        lines.append(f"    ({related} => {pin}) = ({delays[0]:.{DIGITS}f}, {delays[1]:.{DIGITS}f});")
    lines.append("  endspecify")
    return lines


def update(text, name, libraries):
    """Model text with its specify block replaced, or added before endmodule."""
    block = specify(name, libraries)
    module = re.search(rf"^\s*module\s+{re.escape(name)}\b.*?^\s*endmodule\b", text, re.M | re.S)
    if not module:
        raise ValueError(f"no module {name}")
    body = module.group(0)
    existing = re.search(r"\n[ \t]*specify\b.*?\bendspecify[ \t]*\n", body, re.S)
    insert = "\n" + "\n".join(block) + "\n" if block else "\n"
    if existing:
        body = body[:existing.start()] + insert + body[existing.end():]
    elif block:
        ending = re.search(r"\n[ \t]*endmodule\b", body)
        body = body[:ending.start()] + "\n" + insert.rstrip("\n") + body[ending.start():]
    return text[:module.start()] + body + text[module.end():]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13cml.verilog",
                                     description="Write the specify block of Verilog cell models from Liberty.")
    parser.add_argument("models", nargs="+", metavar="CELL.v")
    parser.add_argument("--lib", action="append", required=True,
                        help="Liberty file; the first gives the delays, every one the range they must lie in")
    options = parser.parse_args(argv)
    libraries = [liberty.parse(Path(path).read_text()) for path in options.lib]
    for model in options.models:
        path = Path(model)
        name = path.stem
        path.write_text(update(path.read_text(), name, libraries))
        print(f"verilog: wrote the specify block of {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
