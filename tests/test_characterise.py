# Characteriser parts without ngspice
import re
import tomllib
from pathlib import Path

import pytest

from sg13cml import liberty
from sg13cml.characterise import CELLS, FIXTURE, HIGH_OFFSET, LOW_OFFSET, cell, corner
from sg13cml.characterise import decks, measure
from sg13cml.characterise.cells import Cell, evaluate, sense, side_states, when
from sg13cml.characterise.measure import CharacterisationError, assemble, mean, read_static, switching, worst
from sg13cml.characterise.ngspice import Run, SimulationError, parse, run, run_all
from stand_ins import fake_ngspice

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = corner("typ_1p20V_25C")
BUFFER = cell("cml_buf_1")


# Fixture and levels against the sign-off configuration
def test_fixture_and_levels_follow_signoff_configuration():
    print("compare the fixture and drive levels with signoff/cml.toml")
    config = tomllib.loads((ROOT / "signoff" / "cml.toml").read_text())
    library = config["library"]
    assert library["fixture"].split("\n") == list(FIXTURE)
    for pin in BUFFER.input_pins():
        assert library["levels"][pin] == [f"vdd - {LOW_OFFSET}", f"vdd - {HIGH_OFFSET}"]
    for entry in config["cell"]:
        described = CELLS[entry["name"]]
        if "ports" in entry:
            assert entry["ports"].split() == list(described.ports)
        if "legal" in entry:
            assert entry["legal"] == " & ".join(f"({pin} ^ {pin}_N)" for pin in described.inputs)
    assert set(library["cells"]) <= set(CELLS)


def test_unknown_cell_and_corner_fail():
    with pytest.raises(KeyError):
        cell("cml_nothing_1")
    with pytest.raises(KeyError):
        corner("nokit_typ")


# Function expressions
@pytest.mark.parametrize("text, state, value", [
    ("A", {"A": 1}, 1), ("!A", {"A": 1}, 0), ("A'", {"A": 0}, 1),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0), ("(A|B)&C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 0), ("A*B+C", {"A": 0, "B": 1, "C": 1}, 1),
])
def test_function_values(text, state, value):
    assert evaluate(text, state) == value


@pytest.mark.parametrize("text", ["A&", "(A", "A$B", "A B)", ""])
def test_garbled_function_fails(text):
    with pytest.raises(ValueError):
        evaluate(text, {"A": 1, "B": 0})


def test_senses_and_side_states():
    inverter = Cell("inv", ("A", "A_N", "Y", "Y_N", "VBIAS", "VDD", "VSS"), ("A",), {"Y": "!A"})
    xor = Cell("xor", ("A", "A_N", "B", "B_N", "Y", "Y_N", "VBIAS", "VDD", "VSS"), ("A", "B"), {"Y": "A^B"})
    both = Cell("and", ("A", "A_N", "B", "B_N", "Y", "Y_N", "VBIAS", "VDD", "VSS"), ("A", "B"), {"Y": "A&B"})
    assert sense(BUFFER, "Y", "A") == "positive_unate"
    assert sense(inverter, "Y", "A") == "negative_unate"
    assert sense(xor, "Y", "A") == "non_unate"
    assert side_states(both, "A") == [{"B": 1}]
    assert side_states(xor, "B") == [{"A": 0}, {"A": 1}]
    assert when({"A": 1}) == "A&!A_N"
    assert when({"A": 0}) == "!A&A_N"


def test_ports_must_match_pairs():
    broken = Cell("broken", ("A", "Y", "Y_N", "VBIAS", "VDD", "VSS"), ("A",), {"Y": "A"})
    with pytest.raises(ValueError):
        broken.check()


# ngspice output
def test_parse_reads_expected_values():
    text = "Doing analysis at TEMP = 25.0\nk0_d_y              =  1.713051e-11 targ=  7.5e-11 trig=  5.8e-11\ns0_supply = 1.8e-04\n"
    assert parse(text, ("k0_d_y", "s0_supply")) == {"k0_d_y": 1.713051e-11, "s0_supply": 1.8e-04}


@pytest.mark.parametrize("text", [
    "s0_supply = 1.8e-04\n",
    "k0_d_y = 1e-11\nError: measure  k0_d_y  find(AT) : out of interval\ns0_supply = 1.8e-04\n",
    "k0_d_y = nan\ns0_supply = 1.8e-04\n",
    "k0_d_y = 1e-11\nk0_d_y = 2e-11\ns0_supply = 1.8e-04\n",
    "k0_d_y = 1e-11\ns0_supply = 1.8e-04\nmeas k1 failed!\n",
    "",
    "\x00\x01\x02\n",
    "k0_d_y = 1e-11\ns0_supply = -inf\n",
    "k0_d_y =\ns0_supply = 1.8e-04\n",
    "k0_d_y = 1.5abc\ns0_supply = 1.8e-04\n",
    "k0_d_y = 1.5.3\ns0_supply = 1.8e-04\n",
    "k0_d_y = 1,5\ns0_supply = 1.8e-04\n",
    "k0_d_y = 1e-11\ns0_supply = 1.8e-",
    "k0_d_y = 1e-11\ns0_supply = 1.8e-04.5\n",
])
def test_parse_fails_on_missing_or_garbled_output(text):
    with pytest.raises(SimulationError, match="^ngspice output: .+"):
        parse(text, ("k0_d_y", "s0_supply"))


def test_run_past_time_out_fails(tmp_path):
    program = fake_ngspice(tmp_path, "sleep 5")
    with pytest.raises(SimulationError, match="time-out"):
        run(Run(tmp_path / "slow", "* deck\n", ("x",)), timeout=0.3, program=program)


def test_run_within_time_out_passes(tmp_path):
    program = fake_ngspice(tmp_path, "echo 'x = 1.5'")
    assert run(Run(tmp_path / "quick", "* deck\n", ("x",)), timeout=30, program=program) == {"x": 1.5}


def test_failed_run_and_missing_program_fail(tmp_path):
    program = fake_ngspice(tmp_path, "echo 'x = 1.5'; exit 1")
    with pytest.raises(SimulationError, match="exited"):
        run(Run(tmp_path / "failed", "* deck\n", ("x",)), timeout=30, program=program)
    with pytest.raises(SimulationError, match="cannot start"):
        run(Run(tmp_path / "missing", "* deck\n", ("x",)), timeout=30, program=str(tmp_path / "nothing"))


def test_run_all_needs_a_worker_and_own_folders(tmp_path):
    program = fake_ngspice(tmp_path, "echo 'x = 1.5'")
    jobs = [Run(tmp_path / "one", "* deck\n", ("x",)), Run(tmp_path / "two", "* deck\n", ("x",))]
    assert run_all(jobs, workers=1, program=program, report=print) == [{"x": 1.5}, {"x": 1.5}]
    with pytest.raises(ValueError):
        run_all(jobs, workers=0, program=program)
    with pytest.raises(ValueError):
        run_all([jobs[0], Run(tmp_path / "one", "* other\n", ("x",))], program=program)


# Netlists and LEF
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        decks.netlists(BUFFER, str(tmp_path / "{cell}.spice"))


def test_netlist_with_other_port_order_fails(tmp_path):
    (tmp_path / "cml_buf_1.spice").write_text(".subckt cml_buf_1 A_N A Y Y_N VBIAS VDD VSS\n.ends\n")
    (tmp_path / "cml_bias_1.spice").write_text(".subckt cml_bias_1 VBIAS VDD VSS\n.ends\n")
    with pytest.raises(ValueError, match="ports"):
        decks.netlists(BUFFER, str(tmp_path / "{cell}.spice"))


def test_netlist_without_subcircuit_fails(tmp_path):
    (tmp_path / "cml_buf_1.spice").write_text("* nothing here\n")
    with pytest.raises(ValueError, match="no .subckt"):
        decks.netlists(BUFFER, str(tmp_path / "{cell}.spice"))


def test_netlists_include_fixture_cell(tmp_path):
    (tmp_path / "cml_buf_1.spice").write_text(".subckt cml_buf_1 A A_N Y Y_N\n+ VBIAS VDD VSS\n.ends\n")
    (tmp_path / "cml_bias_1.spice").write_text(".subckt cml_bias_1 VBIAS VDD VSS\n.ends\n")
    files = decks.netlists(BUFFER, str(tmp_path / "{cell}.spice"))
    assert [path.name for path in files] == ["cml_buf_1.spice", "cml_bias_1.spice"]


@pytest.mark.parametrize("height, passes", [(10.08, True), (10.08 + 2e-6, False), (10.08 - 2e-6, False)])
def test_area_needs_row_height(tmp_path, height, passes):
    (tmp_path / "cml_buf_1.lef").write_text(f"MACRO cml_buf_1\n  SIZE 7.68 BY {height:.6f} ;\nEND cml_buf_1\n")
    if passes:
        assert measure.area("cml_buf_1", str(tmp_path / "{cell}.lef")) == pytest.approx(7.68 * 10.08)
    else:
        with pytest.raises(CharacterisationError):
            measure.area("cml_buf_1", str(tmp_path / "{cell}.lef"))


def test_missing_lef_or_size_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.area("cml_buf_1", str(tmp_path / "{cell}.lef"))
    (tmp_path / "cml_buf_1.lef").write_text("MACRO cml_buf_1\nEND cml_buf_1\n")
    with pytest.raises(CharacterisationError):
        measure.area("cml_buf_1", str(tmp_path / "{cell}.lef"))


# Static states and edges
def static_values(low=0.79, high=1.197, supply=1.8e-4):
    values = {}
    for index, (y, y_n) in enumerate(((low, high), (high, low))):
        values.update({f"s{index}_supply": supply, f"s{index}_i_a": 1e-14, f"s{index}_i_a_n": 1e-14,
                       f"s{index}_v_y": y, f"s{index}_v_y_n": y_n, f"s{index}_v_vbias": 0.6})
    return values


@pytest.mark.parametrize("supply, passes", [(1e-12, True), (0.0, False), (-1e-12, False)])
def test_static_state_needs_supply_power(supply, passes):
    if passes:
        assert read_static(BUFFER, TYPICAL, static_values(supply=supply))[0]["supply_w"] == supply
    else:
        with pytest.raises(CharacterisationError):
            read_static(BUFFER, TYPICAL, static_values(supply=supply))


def test_leakage_counts_the_input_sources():
    values = static_values()
    values["s1_i_a"] = -1e-6
    states = read_static(BUFFER, TYPICAL, values)
    assert states[1]["leakage_w"] == pytest.approx(1.8e-4 + 1.17e-6 - 0.87e-14)


@pytest.mark.parametrize("swing, passes", [(measure.MIN_SWING + 1e-4, True), (measure.MIN_SWING - 1e-4, False)])
def test_edge_needs_minimum_swing(swing, passes):
    states = read_static(BUFFER, TYPICAL, static_values(low=1.197 - swing))
    if passes:
        assert switching(BUFFER, states, "A", True, {})[2] == {"Y": (1.197 - swing, 1.197), "Y_N": (1.197, 1.197 - swing)}
    else:
        with pytest.raises(CharacterisationError):
            switching(BUFFER, states, "A", True, {})


def test_swapped_outputs_fail():
    states = read_static(BUFFER, TYPICAL, static_values(low=1.197, high=0.79))
    with pytest.raises(CharacterisationError, match="function"):
        switching(BUFFER, states, "A", True, {})


# Tables from measured values
def edge(delay, slew=None, charge=None, energy=0.0, rising=True):
    """One edge of A at one load on both outputs; energy is the supply energy beyond static."""
    states = read_static(BUFFER, TYPICAL, static_values())
    _, _, thresholds = switching(BUFFER, states, "A", rising, {})
    outputs, values = {}, {}
    for output in ("Y", "Y_N"):
        names = tuple(f"k0_{kind}_{output.lower()}" for kind in "dse")
        outputs[output] = names
        values.update({names[0]: delay, names[1]: 2 * delay if slew is None else slew,
                       names[2]: thresholds[output][1]})
    if charge is None:
        charge = -4.2e-15 if rising else 4.2e-15
    values.update({"k0_qdd": -(1.8e-4 * 2e-9 + energy) / 1.2, "k0_q_a": charge, "k0_q_a_n": -charge})
    plan = [{"loads": {"Y": 1e-15, "Y_N": 1e-15}, "stop": 2e-9, "middle": 1e-10, "outputs": outputs,
             "supply": "k0_qdd", "charges": {"A": "k0_q_a", "A_N": "k0_q_a_n"}}]
    run = {"run": Run(Path("edge"), "", ()), "pin": "A", "rising": rising, "before": {"A": 1 - rising},
           "after": {"A": int(rising)}, "thresholds": thresholds, "slew_index": 0, "plan": plan}
    return states, run, values


GRID = ((10e-12,), (1e-15,))


@pytest.mark.parametrize("first, second", [(3e-11, 2e-11), (2e-11, 3e-11)])
def test_delay_is_slowest_of_the_runs_of_an_entry(first, second):
    states, run, values = edge(first)
    _, other, other_values = edge(second)
    table = assemble(BUFFER, TYPICAL, states, [run, other], [values, other_values], GRID)[0][("A", "Y", "rise")]
    assert worst(table[0][0]) == 3e-11


@pytest.mark.parametrize("first, second", [(3e-11, 2e-11), (2e-11, 3e-11)])
def test_tables_take_slowest_run_and_mean_energy(first, second):
    print("two rises and two falls of A on one grid point, slower run first and last")
    runs, results = [], []
    for rising, scale in ((True, 1), (False, 2)):
        for delay, energy in ((first, 1e-15), (second, 3e-15)):
            states, run, values = edge(scale * delay, energy=energy, rising=rising)
            runs.append(run)
            results.append(values)
    arcs, power, capacitance = measure.tables(BUFFER, TYPICAL, states, runs, results, GRID)

    # Y rises with A, Y_N with the fall of A, which is twice as slow here
    slowest = {"Y": {"rise": 3e-11, "fall": 6e-11}, "Y_N": {"rise": 6e-11, "fall": 3e-11}}
    for arc in arcs:
        for edge_name in ("rise", "fall"):
            assert arc[f"cell_{edge_name}"] == [[slowest[arc["pin"]][edge_name]]]
            assert arc[f"{edge_name}_transition"] == [[2 * slowest[arc["pin"]][edge_name]]]
    [entry] = power
    for edge_name in ("rise", "fall"):
        assert entry[f"{edge_name}_supply_beyond_static"] == [[pytest.approx(2e-15, abs=1e-21)]]
        assert entry[f"{edge_name}_power"] == [[pytest.approx(2e-15 - 1e-15 * 1.2 ** 2, abs=1e-21)]]
    assert capacitance["A"]["rise"] == pytest.approx(4.2e-15 / 0.3, rel=1e-6, abs=0)


def test_tables_invert_sense_for_each_complement():
    runs, results = [], []
    for rising in (True, False):
        states, run, values = edge(2e-11, rising=rising)
        runs.append(run)
        results.append(values)
    arcs, _, _ = measure.tables(BUFFER, TYPICAL, states, runs, results, GRID)
    assert {(arc["related_pin"], arc["pin"]): arc["sense"] for arc in arcs} == {
        ("A", "Y"): "positive_unate", ("A_N", "Y"): "negative_unate",
        ("A", "Y_N"): "negative_unate", ("A_N", "Y_N"): "positive_unate"}


@pytest.mark.parametrize("direction, inverted, flipped", [
    ("positive_unate", False, "positive_unate"), ("positive_unate", True, "negative_unate"),
    ("negative_unate", False, "negative_unate"), ("negative_unate", True, "positive_unate"),
    ("non_unate", True, "non_unate"),
])
def test_flip(direction, inverted, flipped):
    assert measure.flip(direction, inverted) == flipped


@pytest.mark.parametrize("value, passes", [(1e-18, True), (0.0, False), (-1e-18, False)])
def test_bias_capacitance_must_be_positive(value, passes):
    if passes:
        assert measure.bias_capacitance(BUFFER, {"c_bias": value}) == {"rise": value, "fall": value}
    else:
        with pytest.raises(CharacterisationError):
            measure.bias_capacitance(BUFFER, {"c_bias": value})


def test_worst_mean_and_empty():
    assert worst([1.0, 2.0]) == worst([2.0, 1.0]) == 2.0
    assert mean([1.0, 2.0]) == mean([2.0, 1.0]) == 1.5
    with pytest.raises(CharacterisationError):
        worst([])
    with pytest.raises(CharacterisationError):
        mean([])


def test_energy_takes_off_static_and_rising_load():
    states, run, values = edge(2e-11)
    _, _, energies, supplies, charges = assemble(BUFFER, TYPICAL, states, [run], [values], GRID)
    assert supplies[("A", "Y", "rise")][0][0] == [pytest.approx(0.0, abs=1e-21)]
    assert energies[("A", "Y", "rise")][0][0] == [pytest.approx(-1e-15 * 1.2 ** 2, abs=1e-21)]
    assert charges[("A", "rise")] == [pytest.approx((4.2e-15 + 1e-14 * 2e-9) / 0.3, rel=1e-9, abs=0)]
    assert charges[("A_N", "fall")] == [pytest.approx((4.2e-15 - 1e-14 * 2e-9) / 0.3, rel=1e-9, abs=0)]


@pytest.mark.parametrize("share, passes", [(measure.SETTLED_SHARE * 0.98, True), (measure.SETTLED_SHARE * 1.02, False)],
                         ids=["inside", "past"])
@pytest.mark.parametrize("side", [-1, 1], ids=["undershoot", "overshoot"])
@pytest.mark.parametrize("output", ["Y", "Y_N"])
@pytest.mark.parametrize("rising", [True, False], ids=["A_rise", "A_fall"])
def test_output_must_settle(rising, output, side, share, passes):
    states, run, values = edge(2e-11, rising=rising)
    start, end = run["thresholds"][output]
    values[f"k0_e_{output.lower()}"] = end + side * share * (end - start)
    if passes:
        assemble(BUFFER, TYPICAL, states, [run], [values], GRID)
    else:
        with pytest.raises(CharacterisationError, match=f"{output} ends at"):
            assemble(BUFFER, TYPICAL, states, [run], [values], GRID)


@pytest.mark.parametrize("delay, slew, passes", [
    (1e-18, 1e-18, True), (0.0, 2e-11, False), (2e-11, 0.0, False), (-1e-18, 2e-11, False), (2e-11, -1e-18, False),
])
def test_delay_and_slew_must_be_positive(delay, slew, passes):
    states, run, values = edge(delay, slew=slew)
    if passes:
        assemble(BUFFER, TYPICAL, states, [run], [values], GRID)
    else:
        with pytest.raises(CharacterisationError, match=r"_[ds]_y(_n)? is "):
            assemble(BUFFER, TYPICAL, states, [run], [values], GRID)


def test_charge_against_the_edge_fails():
    states, run, values = edge(2e-11, charge=1e-15)
    with pytest.raises(CharacterisationError, match="charge"):
        assemble(BUFFER, TYPICAL, states, [run], [values], GRID)


def test_deck_has_fixture_levels_and_ramp():
    files = [ROOT / "cells" / "cml_buf_1.spice", ROOT / "cells" / "cml_bias_1.spice"]
    deck, expected, plan = decks.edge_deck(BUFFER, TYPICAL, files, "A", True, 60e-12, {}, [{"Y": 1e-15, "Y_N": 1e-15}],
                                           {"Y": (0.79, 1.197), "Y_N": (1.197, 0.79)})
    lines = deck.splitlines()
    assert all(line in lines for line in FIXTURE)
    assert "vA A 0 pwl(0 0.87 5e-11 0.87 1.5e-10 1.17 1 1.17)" in lines
    assert "vA_N A_N 0 pwl(0 1.17 5e-11 1.17 1.5e-10 0.87 1 0.87)" in lines
    assert any(line.startswith("meas tran k0_d_y trig v(a) val=1.02 rise=1 targ v(y) val=0.9935 rise=1")
               for line in lines)
    assert plan[0]["middle"] == pytest.approx(1e-10, rel=1e-9, abs=0)


# Two-level mux on a stand-in with unequal side states
MUX = cell("cml_mux2_1")
MUX_SIDES = {"A0": [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}], "A1": [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}],
             "S": [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]}


def mux_states(low=0.87, high=1.197, supply=1.8e-4):
    values = {}
    for index, state in enumerate(MUX.states()):
        y = MUX.value("Y", state)
        values.update({f"s{index}_supply": supply, f"s{index}_v_vbias": 0.6,
                       f"s{index}_v_y": high if y else low, f"s{index}_v_y_n": low if y else high})
        values.update({f"s{index}_i_{pin.lower()}": 1e-14 for pin in MUX.input_pins()})
    return read_static(MUX, TYPICAL, values)


def mux_edge(states, pin, rising, side, delay, energy=0.0):
    """One edge of pin in one side state at one load; energy is the supply energy beyond static."""
    before, after, thresholds = switching(MUX, states, pin, rising, side)
    outputs, values = {}, {}
    for output in ("Y", "Y_N"):
        names = tuple(f"k0_{kind}_{output.lower()}" for kind in "dse")
        outputs[output] = names
        values.update({names[0]: delay, names[1]: 2 * delay, names[2]: thresholds[output][1]})
    charge = -4.2e-15 if rising else 4.2e-15
    values.update({"k0_qdd": -(1.8e-4 * 2e-9 + energy) / 1.2, f"k0_q_{pin.lower()}": charge,
                   f"k0_q_{pin.lower()}_n": -charge})
    plan = [{"loads": {"Y": 1e-15, "Y_N": 1e-15}, "stop": 2e-9, "middle": 1e-10, "outputs": outputs, "supply": "k0_qdd",
             "charges": {pin: f"k0_q_{pin.lower()}", f"{pin}_N": f"k0_q_{pin.lower()}_n"}}]
    run = {"run": Run(Path(f"{pin}_{rising}_{side}"), "", ()), "pin": pin, "rising": rising, "before": before,
           "after": after, "thresholds": thresholds, "slew_index": 0, "plan": plan}
    return run, values


def mux_runs(states, delays, energies=None, skip=()):
    """Every edge of every side state; delays and energies map (pin, side number, rising) to a value."""
    runs, results = [], []
    for pin, sides in MUX_SIDES.items():
        for number, side in enumerate(sides):
            for rising in (True, False):
                key = (pin, number, rising)
                if key in skip:
                    continue
                run, values = mux_edge(states, pin, rising, side, delays.get(key, 2e-11), (energies or {}).get(key, 0.0))
                runs.append(run)
                results.append(values)
    return runs, results


def test_mux_side_states_and_senses():
    print("side states and senses of cml_mux2_1 from its function")
    for pin, sides in MUX_SIDES.items():
        assert side_states(MUX, pin) == sides
    assert sense(MUX, "Y", "A0") == sense(MUX, "Y", "A1") == "positive_unate"
    assert sense(MUX, "Y", "S") == "non_unate"


@pytest.mark.parametrize("slower", [0, 1], ids=["first_side_slower", "second_side_slower"])
def test_mux_tables_take_the_slowest_side_state(slower):
    states = mux_states()
    delays = {}
    for pin, slow, fast in (("A0", 3e-11, 2e-11), ("A1", 3e-11, 2e-11), ("S", 5e-11, 4e-11)):
        for rising in (True, False):
            delays[(pin, slower, rising)] = slow
            delays[(pin, 1 - slower, rising)] = fast

    # Y rises with S in the first side state and with the fall of S in the second, so that
    # each edge of Y from S meets one slow and one fast run.
    energies = {("S", 0, True): 1e-15, ("S", 1, False): 3e-15}
    runs, results = mux_runs(states, delays, energies)
    arcs, power, _ = measure.tables(MUX, TYPICAL, states, runs, results, GRID)

    found = {(arc["related_pin"], arc["pin"]): arc for arc in arcs}
    assert len(found) == len(arcs) == 12
    for related in ("A0", "A0_N", "A1", "A1_N"):
        for output in ("Y", "Y_N"):
            assert found[(related, output)]["cell_rise"] == found[(related, output)]["cell_fall"] == [[3e-11]]
    for related in ("S", "S_N"):
        for output in ("Y", "Y_N"):
            arc = found[(related, output)]
            print(f"{related} to {output}: {arc['sense']}, rise {arc['cell_rise']}, fall {arc['cell_fall']}")
            assert arc["sense"] == "non_unate"
            assert arc["cell_rise"] == arc["cell_fall"] == [[5e-11]]
            assert arc["rise_transition"] == [[1e-10]]

    # energy of a rise of Y from S is the mean of its two side states
    [select] = [entry for entry in power if entry["related_pin"] == "S"]
    assert select["rise_supply_beyond_static"] == [[pytest.approx(2e-15, abs=1e-21)]]


@pytest.mark.parametrize("skip", [("A0", 1, True), ("A1", 0, False), ("S", 1, True), ("S", 0, False)],
                         ids=lambda key: f"{key[0]}_side{key[1]}_{'rise' if key[2] else 'fall'}")
def test_mux_missing_side_state_fails(skip):
    states = mux_states()
    runs, results = mux_runs(states, {}, skip=(skip,))
    pin, number, rising = skip
    with pytest.raises(CharacterisationError, match=f"no {'rise' if rising else 'fall'} of {pin} was run with "
                                                    f"{re.escape(when(MUX_SIDES[pin][number]))}"):
        measure.tables(MUX, TYPICAL, states, runs, results, GRID)


def test_mux_missing_load_fails():
    states = mux_states()
    runs, results = mux_runs(states, {})
    with pytest.raises(CharacterisationError, match="at 1 grid points, the first at 10 ps and 5 fF"):
        measure.tables(MUX, TYPICAL, states, runs, results, ((10e-12,), (1e-15, 5e-15)))


def test_fewer_results_than_runs_fail():
    states = mux_states()
    runs, results = mux_runs(states, {})
    with pytest.raises(CharacterisationError, match="11 results for 12 runs"):
        assemble(MUX, TYPICAL, states, runs, results[:-1], GRID)


def test_mux_library_has_no_when_on_arcs():
    print("write the stand-in mux into Liberty and read its arcs back")
    states = mux_states()
    runs, results = mux_runs(states, {("S", 0, True): 5e-11})
    arcs, power, capacitance = measure.tables(MUX, TYPICAL, states, runs, results, GRID)
    result = {"cell": MUX.name, "corner": TYPICAL.name, "vdd": TYPICAL.vdd, "temp": TYPICAL.temp, "area_um2": 169.344,
              "functions": dict(MUX.functions), "bias_output": False, "slews_s": list(GRID[0]), "loads_f": list(GRID[1]),
              "states": states, "leakage_w": 1.8e-4, "capacitance_f": capacitance, "arcs": arcs, "power": power}
    [group] = liberty.parse(liberty.write(TYPICAL.name, [result])).find("cell")
    [output] = group.find("pin", "Y")
    timings = {timing.attribute("related_pin"): timing for timing in output.find("timing")}
    assert sorted(timings) == ["A0", "A0_N", "A1", "A1_N", "S", "S_N"]
    assert all(timing.attribute("when") is None for timing in timings.values())
    assert timings["S"].attribute("timing_sense") == timings["S_N"].attribute("timing_sense") == "non_unate"
    assert liberty.values(timings["S"].find("cell_rise")[0]) == [[pytest.approx(0.05)]]
    assert liberty.values(timings["S"].find("cell_fall")[0]) == [[pytest.approx(0.02)]]
