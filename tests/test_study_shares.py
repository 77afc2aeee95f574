# Mismatch share study against stand-in cells
import csv
import math
import os
import re
import shutil
from pathlib import Path

import pytest

from sg13cml.characterise import ngspice
from sg13cml.characterise.ngspice import SimulationError
from sg13cml.study import shares
from sg13cml.study.shares import GROUPS, StudyError, assign, devices, held, statements, summarise, table
from stand_ins import fake_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CELLS = [str(CASES / "study_cells.spice")]
BENCH = str(CASES / "study_bench.sp")

CASE_GROUPS = {
    "sink": {"study_bias": ["XM1"], "study_buf": ["XM2"]},
    "loads": {"study_bias": ["XR1"], "study_buf": ["XR1"], "study_stack": ["XR1"]},
    "pairs": {"study_bias": ["XM2"], "study_buf": ["XM1"], "study_stack": ["XM1"]},
}

# The stand-in prints 0.3 V plus seed times a step of its group, so that each group's sigma is its step.
STEPPED = """
seed=$(sed -n 's/^\\.option seed=//p' run.sp)
case $(basename $(dirname "$PWD")) in
  sink) step=1 ;;
  loads) step=2 ;;
  pairs) step=2 ;;
  *) step=4 ;;
esac
awk -v seed=$seed -v step=$step 'BEGIN { printf "low_drop_v = %.6e\\n", 0.3 + seed * step / 1000 }'
"""


@pytest.fixture(scope="module", autouse=True)
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's models and OSDI files cannot be named")


def case_lines():
    title, body = Path(BENCH).read_text().split("\n", 1)
    return Path(CELLS[0]).read_text().splitlines() + body.splitlines()


def held_names(lines):
    """(subckt, instance) of each device statement that carries mm_ok=0."""
    names, subckt = set(), None
    for _, _, text in statements(lines):
        words = text.split()
        if words[0].lower() == ".subckt":
            subckt = words[1].lower()
        elif words[0].lower() == ".ends":
            subckt = None
        elif "mm_ok=0" in words:
            names.add((subckt, words[0].upper()))
    return names


def run_case(tmp_path, body=STEPPED, samples=3, **options):
    program = fake_ngspice(tmp_path, body)
    print(f"run the study on stand-in cells, {samples} samples")
    return shares.study("typ_1p20V_25C", samples, "low_drop_v", tmp_path / "runs", BENCH, CELLS, jobs=2,
                        groups=CASE_GROUPS, program=program, **options)


# Devices and groups

def test_devices_of_case():
    lines = case_lines()
    found = devices(lines)
    print("\n".join(str(device) for device in found))
    assert [(device.subckt, device.name, device.model) for device in found] == [
        ("study_bias", "XR1", "rppd"), ("study_bias", "XM1", "sg13_lv_nmos"), ("study_bias", "XM2", "sg13_lv_nmos"),
        ("study_buf", "XR1", "rppd"), ("study_buf", "XM1", "sg13_lv_nmos"), ("study_buf", "XM2", "sg13_lv_pmos"),
        ("study_stack", "XR1", "rppd"), ("study_stack", "XM1", "sg13_lv_nmos"),
    ]
    assert lines[found[1].last_line] == "+ ng=2 ; two fingers"


def test_real_cells_are_all_assigned():
    lines = [line for name in shares.CELLS for line in (ROOT / name).read_text().splitlines()]
    lines += (ROOT / shares.BENCH).read_text().split("\n", 1)[1].splitlines()
    group_of = assign(devices(lines))
    counts = {group: sum(owner == group for owner in group_of.values()) for group in GROUPS}
    print(counts)
    assert sum(counts.values()) == len(group_of)
    assert all(counts.values())


@pytest.mark.parametrize("left_out", [[("sink", "study_buf", "XM2")],
                                      [("sink", "study_buf", "XM2"), ("pairs", "study_stack", "XM1")]])
def test_unassigned_device_fails(left_out):
    groups = {group: {subckt: list(names) for subckt, names in members.items()}
              for group, members in CASE_GROUPS.items()}
    for group, subckt, name in left_out:
        groups[group][subckt].remove(name)
    with pytest.raises(StudyError, match="in no group") as failure:
        assign(devices(case_lines()), groups)
    print(failure.value)
    for _, subckt, name in left_out:
        assert f"{subckt} {name} " in str(failure.value)


def test_top_level_device_fails():
    lines = case_lines()
    lines.insert(lines.index("vdd VDD 0 {vdd}"), "XR9 VDD 0 0 rppd w=0.5u l=2.38u b=0")
    with pytest.raises(StudyError, match="top level XR9"):
        assign(devices(lines), CASE_GROUPS)


@pytest.mark.parametrize("extra", [("study_buf", "XM9"), ("study_other", "XM1")])
def test_entry_naming_no_device_fails(extra):
    groups = {group: dict(members) for group, members in CASE_GROUPS.items()}
    groups["pairs"] = dict(groups["pairs"])
    groups["pairs"][extra[0]] = groups["pairs"].get(extra[0], []) + [extra[1]]
    with pytest.raises(StudyError, match=f"name no device.*pairs: {extra[0]} {extra[1]}"):
        assign(devices(case_lines()), groups)


def test_device_in_two_groups_fails():
    groups = dict(CASE_GROUPS, sink={"study_bias": ["XM1"], "study_buf": ["XM2", "XM1"]})
    with pytest.raises(StudyError, match="study_buf XM1 in sink and pairs"):
        assign(devices(case_lines()), groups)


def test_device_setting_mm_ok_fails():
    lines = [line.replace("sg13_lv_pmos w=1u", "sg13_lv_pmos mm_ok=1 w=1u") for line in case_lines()]
    with pytest.raises(StudyError, match="study_buf XM2 .* already sets mm_ok"):
        devices(lines)


def test_include_in_bench_fails():
    with pytest.raises(StudyError, match="hides its devices"):
        devices(case_lines() + [".include other.spice"])


# Holding devices at nominal

@pytest.mark.parametrize("group", list(CASE_GROUPS))
def test_hold_marks_exactly_the_devices_outside_group(group):
    lines = case_lines()
    found = devices(lines)
    group_of = assign(found, CASE_GROUPS)
    varying = {device for device in found if group_of[device] == group}
    edited = held(lines, found, varying)
    outside = {device.key for device in found if device not in varying}
    print(f"{group}: held {sorted(outside)}")
    assert held_names(edited) == outside
    assert [line for line in edited if line != "+ mm_ok=0"] == lines
    assert edited.count("+ mm_ok=0") == len(outside)


def test_hold_follows_continuation_lines():
    lines = case_lines()
    found = devices(lines)
    edited = held(lines, found, set())
    at = edited.index("+ ng=2 ; two fingers")
    assert edited[at - 3:at + 2] == ["XM1 VBIAS VBIAS VSS VSS sg13_lv_nmos", "+ w=8u l=0.6u", "* second finger pair",
                                     "+ ng=2 ; two fingers", "+ mm_ok=0"]
    assert held_names(edited) == {device.key for device in found}


def test_whole_holds_nothing():
    lines = case_lines()
    found = devices(lines)
    assert held(lines, found, set(found)) == lines


# Arithmetic

def test_spread_against_hand_calculation():
    # a: mean 2, variance 1; b: mean 5, variance 13; whole: mean 5, variance 21
    summary = summarise({"a": [1.0, 2.0, 3.0], "b": [9.0, 2.0, 4.0], "whole": [10.0, 1.0, 4.0]})
    assert summary.groups["a"].mean == pytest.approx(2.0)
    assert summary.groups["a"].sigma == pytest.approx(1.0)
    assert summary.groups["b"].mean == pytest.approx(5.0)
    assert summary.groups["b"].sigma == pytest.approx(math.sqrt(13))
    assert summary.whole.sigma == pytest.approx(math.sqrt(21))
    assert summary.root_sum == pytest.approx(math.sqrt(14))
    assert summary.ratio == pytest.approx(math.sqrt(14 / 21))
    assert summary.share_pct(summary.groups["b"].sigma) == pytest.approx(1300 / 21)


def test_table_rows_against_hand_calculation():
    summary = summarise({"a": [0.001, 0.002, 0.003], "b": [0.009, 0.002, 0.004], "whole": [0.010, 0.001, 0.004]})
    text, rows = table(summary, "low_drop_v")
    print("\n".join(text))
    assert rows[0] == ["group", "sigma_mv", "variance_share_pct", "mean_mv"]
    assert [row[0] for row in rows[1:]] == ["a", "b", "root_sum", "whole"]
    assert [float(row[1]) for row in rows[1:]] == pytest.approx([1.0, math.sqrt(13), math.sqrt(14), math.sqrt(21)],
                                                                 abs=1e-4)
    assert [float(row[2]) for row in rows[1:]] == pytest.approx([100 / 21, 1300 / 21, 1400 / 21, 100.0], abs=0.01)
    assert rows[3][3] == ""
    assert "mean - 3 sigma -8.75 mV" in text[-1]
    assert "mean + 3 sigma 18.75 mV" in text[-1]


# Means of a hand-made summary in the bench's unit, and as the table must print them
MEANS = {
    "low_drop_v": ({"sinks": 0.3423, "loads": 0.3635, "whole": 0.3501}, "mean_mv",
                   {"sinks": 342.3, "loads": 363.5, "whole": 350.1}, "whole mean 350.10 mV"),
    "off_share_pct": ({"sinks": 2.02, "loads": 3.09, "whole": 2.55}, "mean_pct",
                      {"sinks": 2.02, "loads": 3.09, "whole": 2.55}, "whole mean 2.55 pct"),
}


@pytest.mark.parametrize("figure", MEANS)
def test_table_means_in_the_heading_unit(figure):
    means, heading, printed, line = MEANS[figure]
    spreads = {group: shares.Spread(mean, 0.004 if figure.endswith("_v") else 0.4) for group, mean in means.items()}
    summary = shares.Summary({group: spreads[group] for group in ("sinks", "loads")}, spreads["whole"])
    text, rows = table(summary, figure)
    print("\n".join(text))
    assert rows[0][3] == heading
    column = {row[0]: row[3] for row in rows[1:]}
    assert column.pop("root_sum") == ""
    assert {group: float(value) for group, value in column.items()} == pytest.approx(printed, abs=1e-9)
    assert text[-1].startswith(line + ",")


@pytest.mark.parametrize("group", ["a", "whole"])
def test_fewer_than_three_samples_fail(group):
    values = {"a": [1.0, 2.0, 3.0], "whole": [1.0, 2.0, 4.0]}
    summarise(values)
    values[group] = values[group][:2]
    with pytest.raises(StudyError, match="2 samples"):
        summarise(values)


def test_zero_whole_sigma_fails():
    with pytest.raises(StudyError, match="zero sigma"):
        summarise({"a": [1.0, 2.0, 3.0], "whole": [2.0, 2.0, 2.0]})


def test_unknown_figure_unit_fails():
    with pytest.raises(StudyError, match="unit"):
        shares.unit_of("low_drop")


# Runs with a stand-in ngspice

def test_study_writes_decks_and_collects_figures(tmp_path):
    values = run_case(tmp_path)
    assert values == {
        "sink": pytest.approx([0.301, 0.302, 0.303]), "loads": pytest.approx([0.302, 0.304, 0.306]),
        "pairs": pytest.approx([0.302, 0.304, 0.306]), "whole": pytest.approx([0.304, 0.308, 0.312]),
    }
    deck = (tmp_path / "runs" / "loads" / "seed_002" / "run.sp").read_text().splitlines()
    assert deck[0] == Path(BENCH).read_text().splitlines()[0]
    assert [line.split()[-1] for line in deck[1:4]] == ["mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch"]
    assert deck[4:7] == [".option seed=2", ".temp 25", ".param vdd=1.2"]
    assert held_names(deck) == {("study_bias", "XM1"), ("study_bias", "XM2"), ("study_buf", "XM1"),
                                ("study_buf", "XM2"), ("study_stack", "XM1")}
    assert "mm_ok" not in (tmp_path / "runs" / "whole" / "seed_001" / "run.sp").read_text()


def test_slow_decks_take_worst_case_sections(tmp_path):
    program = fake_ngspice(tmp_path, STEPPED)
    shares.study("slow_1p08V_125C", 3, "low_drop_v", tmp_path / "runs", BENCH, CELLS, groups=CASE_GROUPS,
                 program=program)
    deck = (tmp_path / "runs" / "sink" / "seed_003" / "run.sp").read_text().splitlines()
    assert [line.split()[-1] for line in deck[1:4]] == ["mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch"]
    assert deck[4:7] == [".option seed=3", ".temp 125", ".param vdd=1.08"]


@pytest.mark.parametrize("output", ["", "low_drop_v = abc", "low_drop_v = nan", "Error: vector low_drop_v not found",
                                    "swing_v = 0.3"], ids=["empty", "word", "nan", "error", "other_figure"])
def test_garbled_or_missing_output_fails(tmp_path, output):
    body = f'if [ "$(basename "$PWD")" = seed_002 ] && [ "$(basename $(dirname "$PWD"))" = pairs ]; then\n' \
           f"  echo '{output}'\nelse\n{STEPPED}\nfi"
    with pytest.raises(SimulationError, match="pairs/seed_002"):
        run_case(tmp_path, body)


RECOVERED = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nNote: Source stepping completed"


def test_operating_point_found_by_source_stepping_is_taken(tmp_path):
    body = f"echo '{RECOVERED}'\n{STEPPED}"
    values = run_case(tmp_path, body)
    assert values["sink"] == pytest.approx([0.301, 0.302, 0.303], abs=1e-9)


@pytest.mark.parametrize("warning", ["Warning: source stepping failed", "Warning: Dynamic gmin stepping failed twice",
                                     "Error: no convergence in gmin stepping"])
def test_other_stepping_failures_still_fail(tmp_path, warning):
    body = f"echo '{RECOVERED}'\necho '{warning}'\n{STEPPED}"
    with pytest.raises(SimulationError):
        run_case(tmp_path, body)


def test_characteriser_still_refuses_gmin_warning():
    with pytest.raises(SimulationError, match="gmin stepping failed"):
        ngspice.parse(RECOVERED + "\nlow_drop_v = 0.3", ("low_drop_v",))


def test_failed_ngspice_fails(tmp_path):
    with pytest.raises(SimulationError, match="exited with 1"):
        run_case(tmp_path, STEPPED + "\nexit 1")


def test_two_samples_fail_before_running(tmp_path):
    with pytest.raises(StudyError, match="2 samples"):
        run_case(tmp_path, "exit 1", samples=2)
    assert not (tmp_path / "runs").exists()


def test_main_writes_table(tmp_path, capsys, monkeypatch):
    program = fake_ngspice(tmp_path, STEPPED)
    out = tmp_path / "runs"
    monkeypatch.setattr(shares, "GROUPS", CASE_GROUPS)
    status = shares.main(["--corner", "typ_1p20V_25C", "--samples", "3", "--figure", "low_drop_v", "--out", str(out),
                          "--bench", BENCH, "--cells", *CELLS], program=program)
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    assert "root sum / whole 0.750" in printed
    lines = (out / "shares.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by python -m sg13cml.study.shares")
    rows = list(csv.reader(lines[1:]))
    assert [(row[0], float(row[1]), float(row[2])) for row in rows[1:]] == [
        ("sink", 1.0, 6.25), ("loads", 2.0, 25.0), ("pairs", 2.0, 25.0), ("root_sum", 3.0, 56.25),
        ("whole", 4.0, 100.0),
    ]


@pytest.mark.parametrize("change, message", [
    (("--corner", "nocorner"), "unknown corner 'nocorner'"),
    (("--bench", str(CASES / "study_nothing.sp")), "missing .*study_nothing.sp"),
    (("--cells", str(CASES / "study_nothing.spice")), "missing .*study_nothing.spice"),
    (("--samples", "2"), "2 samples"),
])
def test_main_fails_with_message(tmp_path, capsys, change, message):
    options = {"--corner": "typ_1p20V_25C", "--samples": "3", "--figure": "low_drop_v", "--out": str(tmp_path / "runs"),
               "--bench": BENCH, "--cells": CELLS[0]}
    options[change[0]] = change[1]
    argv = [word for pair in options.items() for word in pair]
    program = fake_ngspice(tmp_path, STEPPED)
    assert shares.main(argv, program=program) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("shares: ")
    assert re.search(message, error)


# Real ngspice: three seeds and two groups, the bias cell against the rest, at typ

def test_real_ngspice_two_groups_at_typ(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    groups = {"bias": {}, "rest": {}}
    for members in GROUPS.values():
        for subckt, names in members.items():
            groups["bias" if subckt == "cml_bias_1" else "rest"].setdefault(subckt, []).extend(names)
    print("run the real bench, 3 seeds, bias cell against the rest")
    values = shares.study("typ_1p20V_25C", 3, "low_drop_v", tmp_path, str(ROOT / shares.BENCH),
                          [str(ROOT / name) for name in shares.CELLS], jobs=2, groups=groups)
    summary = summarise(values)
    print(", ".join(f"{group} {spread.sigma * 1e3:.2f} mV" for group, spread in summary.groups.items())
          + f", whole {summary.whole.sigma * 1e3:.2f} mV")
    for spread in [*summary.groups.values(), summary.whole]:
        assert 0.3 < spread.mean < 0.5
        assert 1e-4 < spread.sigma < 0.03

    # count the held devices of each run
    bias = sum(len(names) for names in groups["bias"].values())
    rest = sum(len(names) for names in groups["rest"].values())
    assert (tmp_path / "bias" / "seed_001" / "run.sp").read_text().count("+ mm_ok=0") == rest
    assert (tmp_path / "rest" / "seed_001" / "run.sp").read_text().count("+ mm_ok=0") == bias
