# Specify blocks from Liberty
from pathlib import Path

import pytest

from sg13cml import liberty, verilog

ROOT = Path(__file__).resolve().parents[1]
MODEL = """// CML buffer
module cml_buf_1 (A, A_N, Y, Y_N, VBIAS, VDD, VSS);
  input A;
  output Y;
  buf (Y, A);
endmodule
"""


def library(rise, fall, name="typ"):
    """A one-arc library whose tables hold the given rows of delays in ns."""
    def table(kind, rows):
        body = ", ".join(f'"{", ".join(str(value) for value in row)}"' for row in rows)
        return f"{kind} (t) {{ values ({body}); }}"
    return liberty.parse(f"""library ({name}) {{ cell (cml_buf_1) {{ pin (Y) {{ direction : output;
      timing () {{ related_pin : "A"; {table("cell_rise", rise)} {table("cell_fall", fall)} }} }} }} }}""")


SQUARE = [[0.01, 0.02, 0.03], [0.02, 0.04, 0.06], [0.03, 0.05, 0.08]]


def test_specify_block_is_added_and_replaced():
    print("write the specify block twice")
    once = verilog.update(MODEL, "cml_buf_1", [library(SQUARE, SQUARE)])
    assert "  specify\n    (A => Y) = (0.0400, 0.0400);\n  endspecify\nendmodule" in once
    twice = verilog.update(once, "cml_buf_1", [library([[value * 2 for value in row] for row in SQUARE], SQUARE)])
    assert twice.count("specify\n") == 2
    assert "(A => Y) = (0.0800, 0.0400);" in twice


def square(least, middle, greatest):
    return [[least, least, least], [least, middle, greatest], [greatest, greatest, greatest]]


@pytest.mark.parametrize("others, expected", [
    ([square(0.05, 0.06, 0.09)], 0.05),
    ([square(0.01, 0.02, 0.03)], 0.03),
    ([square(0.02, 0.03, 0.07), square(0.035, 0.05, 0.06)], 0.04),
    ([square(0.035, 0.05, 0.06), square(0.02, 0.03, 0.07)], 0.04),
    ([square(0.045, 0.05, 0.06), square(0.02, 0.03, 0.07)], 0.045),
    ([square(0.02, 0.03, 0.07), square(0.045, 0.05, 0.06)], 0.045),
])
def test_delay_is_moved_into_every_range(others, expected):
    assert verilog.pick(square(0.01, 0.04, 0.08), others) == pytest.approx(expected)


def test_rounded_delay_stays_in_range():
    assert verilog.pick(square(0.04005, 0.04006, 0.0401), []) == pytest.approx(0.0401)
    assert verilog.pick(square(0.0399, 0.03996, 0.03999), []) == pytest.approx(0.0399)
    with pytest.raises(ValueError, match="digit"):
        verilog.pick(square(0.04001, 0.04002, 0.04004), [])


def test_tables_without_common_range_fail():
    with pytest.raises(ValueError, match="share no range"):
        verilog.pick(square(0.01, 0.015, 0.02), [square(0.03, 0.035, 0.04)])


def test_libraries_with_other_arcs_fail():
    other = liberty.parse("library (slow) { cell (cml_buf_1) { pin (Y) { direction : output; } } }")
    with pytest.raises(ValueError, match="different arcs"):
        verilog.specify("cml_buf_1", [library(SQUARE, SQUARE), other])


def test_missing_module_or_table_fails():
    with pytest.raises(ValueError, match="no module"):
        verilog.update(MODEL.replace("cml_buf_1", "cml_other_1"), "cml_buf_1", [library(SQUARE, SQUARE)])
    missing = liberty.parse('library (x) { cell (cml_buf_1) { pin (Y) { timing () { related_pin : "A"; } } } }')
    with pytest.raises(ValueError, match="cell_rise"):
        verilog.specify("cml_buf_1", [missing])


def test_committed_models_carry_generated_specify():
    libraries = sorted((ROOT / "lib").glob("sg13cml_*.lib"))
    if len(libraries) != 2:
        pytest.fail(f"expected two committed Liberty files, found {len(libraries)}")
    parsed = [liberty.parse(path.read_text()) for path in sorted(libraries, key=lambda path: "typ" not in path.name)]
    for model in sorted((ROOT / "cells").glob("*.v")):
        print(f"compare the specify block of {model.name}")
        text = model.read_text()
        assert verilog.update(text, model.stem, parsed) == text
