# Verilog models with an input pair that is not complementary
import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sg13cml.records import RECORDS

ROOT = Path(__file__).resolve().parents[1]
LOGIC = sorted(name for name, record in RECORDS.items() if record.pairs("input"))
# levels of (true, complement) that no CML driver gives: both pins alike, and the complement left open
BROKEN = (("1", "1"), ("0", "0"), ("1", "z"), ("0", "z"))
ROW = re.compile(r"^ROW (\S+) ([01xz]+)$")


def steps(record):
    """(label, {pin: level}) of every state with one input pair broken and the others legal."""
    pairs = record.pairs("input")
    found = []
    for broken in pairs:
        others = [pair for pair in pairs if pair != broken]
        for levels, states in itertools.product(BROKEN, itertools.product("01", repeat=len(others))):
            pins = dict(zip(broken, levels))
            for (true, complement), state in zip(others, states):
                pins[true], pins[complement] = state, "1" if state == "0" else "0"
            found.append((",".join(f"{pin}={pins[pin]}" for true, complement in pairs for pin in (true, complement)), pins))
    return found


def outputs(record):
    return [pin for pair in record.pairs("output") for pin in pair]


def bench(record):
    """An Icarus bench that prints every output after each state of steps()."""
    inputs = [pin for pair in record.pairs("input") for pin in pair]
    links = [f".{pin}({pin.lower()})" for pin in inputs + outputs(record)]
    links += [".VBIAS(vbias)", ".VDD(vdd)", ".VSS(vss)"]
    lines = ["`timescale 1ns/1ps", "module model_bench;",
             f"  reg {', '.join(pin.lower() for pin in inputs)};",
             f"  wire {', '.join(pin.lower() for pin in outputs(record))};",
             "  wire vbias = 1'b1;", "  supply1 vdd;", "  supply0 vss;",
             f"  {record.name} dut ({', '.join(links)});", "  initial begin"]
    for label, pins in steps(record):
        sets = " ".join(f"{pin.lower()} = 1'b{level};" for pin, level in pins.items())
        shown = ", ".join(pin.lower() for pin in outputs(record))
        lines.append(f"    {sets} #1 $display(\"ROW {label} %b\", {{{shown}}});")
    lines += ["  end", "endmodule", ""]
    return "\n".join(lines)


def read_rows(text, labels, width):
    """{label: output levels} of the bench's print-out; every label once, or ValueError."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("ROW"):
            continue
        match = ROW.match(line)
        if not match or len(match.group(2)) != width:
            raise ValueError(f"cannot read {line!r}")
        if match.group(1) in found:
            raise ValueError(f"{match.group(1)} is printed twice")
        found[match.group(1)] = match.group(2)
    missing = [label for label in labels if label not in found]
    if missing or len(found) != len(labels):
        raise ValueError(f"the bench printed {len(found)} of {len(labels)} states; first missing: {missing[:1]}")
    return found


def simulate(record, model, folder):
    """Output levels of the model in every state of steps()."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not on PATH, so the Verilog models cannot be simulated")
    (folder / "bench.v").write_text(bench(record))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.v", str(model)],
                              cwd=folder, capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return read_rows(run.stdout, [label for label, _ in steps(record)], len(outputs(record)))


def valid(record, levels):
    """Each state in which the model gives an output other than x."""
    names = outputs(record)
    return [f"{label} gives " + " ".join(f"{pin}={level}" for pin, level in zip(names, shown))
            for label, shown in levels.items() if shown != "x" * len(names)]


def test_every_logic_cell_is_simulated():
    assert LOGIC == ["cml_buf_1", "cml_mux2_1"]


@pytest.mark.parametrize("name", LOGIC)
def test_broken_input_pair_gives_x(tmp_path, name):
    record = RECORDS[name]
    print(f"simulate cells/{name}.v in {len(steps(record))} states with one input pair alike or open")
    assert valid(record, simulate(record, ROOT / "cells" / f"{name}.v", tmp_path)) == []


def test_states_of_the_mux():
    labels = [label for label, _ in steps(RECORDS["cml_mux2_1"])]
    assert len(labels) == len(set(labels)) == 3 * 4 * 4
    assert "A0=1,A0_N=1,A1=0,A1_N=1,S=1,S_N=0" in labels
    assert "A0=1,A0_N=0,A1=1,A1_N=0,S=0,S_N=z" in labels
    assert "A0=1,A0_N=0,A1=1,A1_N=0,S=1,S_N=0" not in labels


def test_missing_or_garbled_row_fails():
    labels = ["A=1,A_N=1", "A=0,A_N=0"]
    assert read_rows("ROW A=1,A_N=1 xx\nROW A=0,A_N=0 10\n", labels, 2) == {"A=1,A_N=1": "xx", "A=0,A_N=0": "10"}
    for text in ("ROW A=1,A_N=1 xx\n",
                 "ROW A=1,A_N=1 xx\nROW A=0,A_N=0 1\n",
                 "ROW A=1,A_N=1 xx\nROW A=0,A_N=0 1?\n",
                 "ROW A=1,A_N=1 xx\nROW A=1,A_N=1 xx\nROW A=0,A_N=0 10\n",
                 "ROW A=1,A_N=1 xx\nROW A=0,A_N=0 10\nROW A=1,A_N=z xx\n",
                 ""):
        with pytest.raises(ValueError):
            read_rows(text, labels, 2)


def test_one_valid_output_is_named():
    record = RECORDS["cml_buf_1"]
    assert valid(record, {"A=1,A_N=1": "xx", "A=0,A_N=0": "x0"}) == ["A=0,A_N=0 gives Y=x Y_N=0"]
    assert valid(record, {"A=1,A_N=1": "1x", "A=0,A_N=0": "xx"}) == ["A=1,A_N=1 gives Y=1 Y_N=x"]


def test_planted_complement_dont_care_is_named(tmp_path):
    copy = tmp_path / "copy"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "cml_buf_1.v", copy / "cells")
    patch = ROOT / "tests" / "faults" / "buf_complement_ignored.patch"
    applied = subprocess.run(["patch", "-p1", "--input", str(patch)], cwd=copy, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    record = RECORDS["cml_buf_1"]
    assert valid(record, simulate(record, copy / "cells" / "cml_buf_1.v", tmp_path)) == [
        "A=1,A_N=1 gives Y=1 Y_N=1", "A=0,A_N=0 gives Y=0 Y_N=0",
        "A=1,A_N=z gives Y=1 Y_N=x", "A=0,A_N=z gives Y=0 Y_N=x"]
