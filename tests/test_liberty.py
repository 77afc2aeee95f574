# Liberty writer and reader
import math

import pytest

from sg13cml import liberty

SLEWS = [10e-12, 200e-12]
LOADS = [1e-15, 75e-15]


def grid(base):
    return [[base * (1 + row + 2 * column) for column in range(2)] for row in range(2)]


def buffer(corner="typ_1p20V_25C", vdd=1.2, temp=25.0):
    arcs = []
    for related, pin, sense in (("A", "Y", "positive_unate"), ("A_N", "Y", "negative_unate"),
                                ("A", "Y_N", "negative_unate"), ("A_N", "Y_N", "positive_unate")):
        arcs.append({"related_pin": related, "pin": pin, "sense": sense, "cell_rise": grid(20e-12),
                     "rise_transition": grid(30e-12), "cell_fall": grid(21e-12), "fall_transition": grid(31e-12)})
    return {
        "cell": "cml_buf_1", "corner": corner, "vdd": vdd, "temp": temp, "area_um2": 77.4144,
        "functions": {"Y": "A"}, "bias_output": False,
        "slews_s": SLEWS, "loads_f": LOADS,
        "states": [{"when": "!A&A_N", "leakage_w": 182.0e-6}, {"when": "A&!A_N", "leakage_w": 184.0e-6}],
        "leakage_w": 183.0e-6,
        "capacitance_f": {"A": {"rise": 14e-15, "fall": 14.2e-15}, "A_N": {"rise": 14e-15, "fall": 14.2e-15},
                          "VBIAS": {"rise": 13e-15, "fall": 13e-15}},
        "arcs": arcs,
        "power": [{"related_pin": "A", "pin": "Y", "rise_power": grid(-1.4e-15), "fall_power": grid(-1.5e-15)}],
    }


def bias(corner="typ_1p20V_25C"):
    return {"cell": "cml_bias_1", "corner": corner, "vdd": 1.2, "temp": 25.0, "area_um2": 193.536,
            "functions": {}, "bias_output": True, "slews_s": [],
            "loads_f": [], "states": [{"when": "", "leakage_w": 297.8e-6}], "leakage_w": 297.8e-6,
            "capacitance_f": {}, "arcs": [], "power": []}


def pin(cell, name):
    [found] = cell.find("pin", name)
    return found


def test_written_library_reads_back():
    print("write a library of two cells and read it back")
    library = liberty.parse(liberty.write("typ_1p20V_25C", [buffer(), bias()]))
    assert library.names == ["sg13cml_typ_1p20V_25C"]
    assert library.attribute("time_unit") == "1ns"
    assert library.attribute("leakage_power_unit") == "1nW"
    assert library.attribute("capacitive_load_unit") == ["1", "pf"]
    assert ("voltage_map", ["VDD", "1.2"]) in library.attributes
    assert library.attribute("input_threshold_pct_rise") == "50"
    assert library.attribute("slew_lower_threshold_pct_fall") == "20"
    assert library.attribute("slew_upper_threshold_pct_rise") == "80"
    assert [group.names[0] for group in library.find("cell")] == ["cml_bias_1", "cml_buf_1"]

    [cell] = library.find("cell", "cml_buf_1")
    assert float(cell.attribute("area")) == pytest.approx(77.4144)
    assert float(cell.attribute("cell_leakage_power")) == pytest.approx(183000)
    assert {group.attribute("when"): float(group.attribute("value")) for group in cell.find("leakage_power")} == {
        "!A&A_N": pytest.approx(182000), "A&!A_N": pytest.approx(184000)}
    assert float(pin(cell, "A").attribute("capacitance")) == pytest.approx(0.0141)
    assert pin(cell, "VBIAS").attribute("direction") == "input"
    assert pin(cell, "VBIAS").attribute("is_analog") == "true"
    assert pin(cell, "Y").attribute("function") == "A"
    assert pin(cell, "Y_N").attribute("function") == "!A"
    senses = {(timing.attribute("related_pin"), output): timing.attribute("timing_sense")
              for output in ("Y", "Y_N") for timing in pin(cell, output).find("timing")}
    assert senses == {("A", "Y"): "positive_unate", ("A_N", "Y"): "negative_unate",
                      ("A", "Y_N"): "negative_unate", ("A_N", "Y_N"): "positive_unate"}
    [rise] = pin(cell, "Y").find("timing")[0].find("cell_rise")
    assert liberty.values(rise) == [[pytest.approx(0.02), pytest.approx(0.06)], [pytest.approx(0.04), pytest.approx(0.08)]]
    assert rise.attribute("index_1") == ["0.01, 0.2"]
    assert rise.attribute("index_2") == ["0.001, 0.075"]
    [power] = pin(cell, "Y").find("internal_power")
    assert liberty.values(power.find("rise_power")[0])[0][0] == pytest.approx(-0.0014)
    assert pin(cell, "Y_N").find("internal_power") == []

    [generator] = library.find("cell", "cml_bias_1")
    assert pin(generator, "VBIAS").attribute("direction") == "output"
    assert generator.find("leakage_power") == []


def test_complement_of_compound_function():
    result = buffer()
    result["cell"] = "cml_and2_1"
    result["functions"] = {"Y": "A&B"}
    library = liberty.parse(liberty.write("typ_1p20V_25C", [result]))
    assert pin(library.find("cell")[0], "Y_N").attribute("function") == "!(A&B)"


def test_writing_is_deterministic_in_either_order():
    first = liberty.write("typ_1p20V_25C", [buffer(), bias()])
    second = liberty.write("typ_1p20V_25C", [bias(), buffer()])
    assert first == second


def test_table_of_wrong_shape_fails():
    result = buffer()
    result["arcs"][0]["cell_rise"] = [[1e-11, 2e-11]]
    with pytest.raises(ValueError, match="2 by 2"):
        liberty.write("typ_1p20V_25C", [result])


def test_not_a_number_fails():
    result = buffer()
    result["arcs"][0]["cell_fall"][1][1] = math.nan
    with pytest.raises(ValueError):
        liberty.write("typ_1p20V_25C", [result])


def test_limits_are_the_largest_slew_and_load():
    [cell] = liberty.parse(liberty.write("typ_1p20V_25C", [buffer()])).find("cell")
    for name in ("A", "A_N"):
        assert float(pin(cell, name).attribute("max_transition")) == pytest.approx(0.2)
    for name in ("Y", "Y_N"):
        assert float(pin(cell, name).attribute("max_capacitance")) == pytest.approx(0.075)
    assert pin(cell, "VBIAS").attribute("max_transition") is None


@pytest.mark.parametrize("slews, loads", [
    ([200e-12, 10e-12], LOADS), (SLEWS, [75e-15, 1e-15]), ([10e-12, 10e-12], LOADS), ([0.0, 200e-12], LOADS),
])
def test_index_that_does_not_rise_fails(slews, loads):
    result = buffer()
    result["slews_s"], result["loads_f"] = slews, loads
    with pytest.raises(ValueError, match="must be positive and rise"):
        liberty.write("typ_1p20V_25C", [result])


@pytest.mark.parametrize("corner, vdd, temp, passes", [
    ("typ_1p20V_25C", 1.2, 25.0, True), ("typ_1p20V_25C", 1.2, 26.0, False), ("typ_1p20V_25C", 1.2, 125.0, False),
    ("slow_1p08V_125C", 1.08, 125.0, True), ("slow_1p08V_125C", 1.08, 25.0, False),
])
def test_result_at_another_temperature_fails(corner, vdd, temp, passes):
    result = buffer(corner, vdd, temp)
    if passes:
        library = liberty.parse(liberty.write(corner, [result]))
        assert float(library.attribute("nom_temperature")) == temp
        assert float(library.find("operating_conditions")[0].attribute("temperature")) == temp
    else:
        with pytest.raises(ValueError, match="another corner"):
            liberty.write(corner, [result])


def test_cells_of_other_corners_or_grids_fail():
    with pytest.raises(ValueError, match="corner"):
        liberty.write("typ_1p20V_25C", [buffer(), bias("slow_1p08V_125C")])
    with pytest.raises(ValueError, match="corner"):
        liberty.write("typ_1p20V_25C", [buffer(vdd=1.08)])
    other = buffer()
    other["cell"] = "cml_and2_1"
    other["slews_s"] = [10e-12, 100e-12]
    with pytest.raises(ValueError, match="grids"):
        liberty.write("typ_1p20V_25C", [buffer(), other])
    with pytest.raises(ValueError):
        liberty.write("typ_1p20V_25C", [])


@pytest.mark.parametrize("text", [
    "",
    "  \n/* nothing but a comment */\n",
    "library (x) { cell (a) { area : 1; }",
    "library (x) { cell (a) { area : 1; } } }",
    "library (x) { cell (a) { area : 1; } } library (y) { }",
    "cell (a) { area : 1; }",
    "library (x) { } area : 1;",
    "library (x) { cell (a) { area ; 1 } }",
    "library (x) { area : ; }",
    "library (x) { area : }",
    "library (x) { area :",
    "library (x) { area",
    "library (x) { area }",
    "library (x) { ; }",
    "library (x) { cell (a",
    "library (x) { cell (a, ) { } }",
    "library (x) { cell (a b) { } }",
    "library (x { }",
    "library x { }",
    'library (x) { cell (a) { pin (Y) { function : "A&B; } } }',
    "library (x) { /* not closed }",
    "library (x) { pin (Y[1) { } }",
])
def test_garbled_liberty_fails(text):
    with pytest.raises(liberty.LibertyError, match="^Liberty.+"):
        liberty.parse(text)


@pytest.mark.parametrize("inside, passes", [(liberty.MAX_DEPTH - 1, True), (liberty.MAX_DEPTH, False)])
def test_groups_nested_too_deep_fail(inside, passes):
    text = "library (x) {" + " g () {" * inside + " }" * inside + " }"
    if passes:
        liberty.parse(text)
    else:
        with pytest.raises(liberty.LibertyError, match="nest deeper"):
            liberty.parse(text)


def test_truncated_library_fails():
    text = liberty.write("typ_1p20V_25C", [buffer(), bias()]).rstrip()
    print(f"parse {len(range(1, len(text), 23))} cuts of a {len(text)}-character library")
    for cut in range(1, len(text), 23):
        with pytest.raises(liberty.LibertyError):
            liberty.parse(text[:cut])


def test_quoted_symbols_and_bus_names_read():
    library = liberty.parse('library (x) { cell (a) { when : ")"; pin (Q[3:0]) { direction : output } } }')
    [cell] = library.find("cell")
    assert cell.attribute("when") == ")"
    assert [group.names for group in cell.find("pin")] == [["Q[3:0]"]]


@pytest.mark.parametrize("table", [
    'lu_table_template (t) { index_1 ("1, 2"); }',
    'cell_rise (t) { values : "1, 2"; }',
    'cell_rise (t) { values ("1, x"); }',
    'cell_rise (t) { values ("1, 2", "3"); }',
    'cell_rise (t) { values ("1, nan"); }',
    'cell_rise (t) { values ("1, "); }',
])
def test_garbled_table_fails(table):
    library = liberty.parse(f"library (x) {{ {table} }}")
    with pytest.raises(liberty.LibertyError, match=".+"):
        liberty.values(library.groups[0])


@pytest.mark.parametrize("timing, message", [
    ('cell_rise (t) { values ("1"); } cell_fall (t) { values ("1"); }', "without related_pin"),
    ('related_pin : "A"; cell_rise (t) { values ("1"); }', "0 cell_fall tables"),
    ('related_pin : "A"; cell_rise (t) { values ("1"); } cell_rise (t) { values ("1"); } '
     'cell_fall (t) { values ("1"); }', "2 cell_rise tables"),
])
def test_arc_without_pin_or_tables_fails(timing, message):
    library = liberty.parse(f"library (x) {{ cell (a) {{ pin (Y) {{ timing () {{ {timing} }} }} }} }}")
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.delay_groups(library.groups[0])
