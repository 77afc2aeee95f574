# Bench decks against stand-in cells
import os
from pathlib import Path

import pytest

from sg13cml.characterise.corners import corner, model_lines
from sg13cml.characterise.ngspice import Run, SimulationError, run

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2

OPERATING_POINT = (
    "replica_tail_v", "replica_vdsat_v", "replica_margin_v", "replica_tail_ua",
    "buf_tail_v", "buf_vdsat_v", "buf_margin_v", "buf_tail_ua", "margin_v",
)
CHAIN = ("third_high_drop_v", "third_low_drop_v", "third_swing_v", "third_swing_max_v")


@pytest.fixture(scope="module", autouse=True)
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's models and OSDI files cannot be loaded")


def stand_in(name, *left_out):
    """A stand-in cells file, less the lines that start with each of left_out."""
    text = (CASES / name).read_text()
    for start in left_out:
        text = without(text, start)
    return text


def deck(bench, stub, levels, models=True, edit=None):
    """The bench's deck with the stand-in cells, their levels and the typical models after its title."""
    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    if edit:
        body = edit(body)
    header = [f".param vdd={VDD}", ".temp 25"]
    if models:
        header += model_lines(corner("typ_1p20V_25C"))
    header += [f".param {name}={value}" for name, value in levels.items()]
    return "\n".join([title, *header, stub, body])


def simulate(tmp_path, name, bench, stub, levels, expected, **options):
    print(f"run {bench} on stand-in cells: {name}")
    return run(Run(tmp_path / name, deck(bench, stub, levels, **options), expected), timeout=120)


def without(text, start):
    """text less its one line that starts with start."""
    lines = text.splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1, f"no single line starts with {start!r}"
    return "".join(kept)


# Operating point

def op_levels(**changes):
    levels = {
        "stub_vbias": 0.55, "stub_rtail": 0.50,
        "stub_tail_a_high": 0.45, "stub_tail_a_low": 0.45,
        "stub_supply_a_high": 150e-6, "stub_supply_a_low": 150e-6,
        "stub_pull_a_high": 0.0, "stub_pull_a_low": 0.0,
    }
    levels.update(changes)
    return levels


def run_op(tmp_path, name, levels, stub=None, **options):
    stub = stand_in("bench_op_cells.sp") if stub is None else stub
    return simulate(tmp_path, name, "operating_point", stub, levels, OPERATING_POINT, **options)


def mirrored(levels):
    """The same levels with the buffer's two input states swapped."""
    swapped = dict(levels)
    for key in ("stub_tail", "stub_supply", "stub_pull"):
        swapped[f"{key}_a_high"], swapped[f"{key}_a_low"] = levels[f"{key}_a_low"], levels[f"{key}_a_high"]
    return swapped


# The state with the lower tail has the larger margin, because its pull lowers VBIAS and so VDSAT.
SPLIT = op_levels(
    stub_tail_a_high=0.40, stub_tail_a_low=0.45,
    stub_supply_a_high=150e-6, stub_supply_a_low=160e-6,
    stub_pull_a_high=3e-6, stub_pull_a_low=-6e-6,
)


@pytest.fixture(scope="module")
def split_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("split")
    return run_op(folder, "forward", SPLIT), run_op(folder, "mirrored", mirrored(SPLIT))


def test_op_picks_lower_tail_and_lesser_margin_in_both_orders(split_runs):
    forward, backward = split_runs

    # Take each state's VDSAT from the replica copy, which shares VBIAS with the A-high state
    vdsat_pulled_down, vdsat_pulled_up = forward["replica_vdsat_v"], backward["replica_vdsat_v"]
    print(f"VDSAT {vdsat_pulled_down:.4f} V with VBIAS pulled down, {vdsat_pulled_up:.4f} V pulled up")
    assert 0.45 - vdsat_pulled_up < 0.40 - vdsat_pulled_down - 0.005

    for result in (forward, backward):
        assert result["buf_tail_v"] == pytest.approx(0.40, abs=1e-6)
        assert result["buf_vdsat_v"] == pytest.approx(vdsat_pulled_up, abs=1e-5)
        assert result["buf_margin_v"] == pytest.approx(0.45 - vdsat_pulled_up, abs=1e-5)
        assert result["buf_tail_ua"] == pytest.approx(160.0, abs=1e-3)
        assert result["margin_v"] == pytest.approx(result["buf_margin_v"], abs=1e-5)


def test_op_reports_the_replica(split_runs):
    forward, _ = split_runs
    assert forward["replica_tail_v"] == pytest.approx(0.50, abs=1e-6)
    assert forward["replica_margin_v"] == pytest.approx(0.50 - forward["replica_vdsat_v"], abs=1e-6)
    assert 20 < forward["replica_tail_ua"] < 400


@pytest.mark.parametrize("order", ["forward", "mirrored"])
def test_op_picks_the_replica_when_its_margin_is_less(tmp_path, order):
    levels = op_levels(stub_rtail=0.35, stub_tail_a_high=0.45, stub_tail_a_low=0.42,
                       stub_supply_a_high=140e-6, stub_supply_a_low=150e-6)
    if order == "mirrored":
        levels = mirrored(levels)
    result = run_op(tmp_path, order, levels)
    assert result["buf_tail_v"] == pytest.approx(0.42, abs=1e-6)
    assert result["buf_tail_ua"] == pytest.approx(150.0, abs=1e-3)
    assert result["replica_margin_v"] < result["buf_margin_v"]
    assert result["margin_v"] == pytest.approx(result["replica_margin_v"], abs=1e-5)


@pytest.fixture(scope="module")
def vdsat(tmp_path_factory):
    """VDSAT of the copies at the default VBIAS."""
    result = run_op(tmp_path_factory.mktemp("vdsat"), "vdsat", op_levels())
    assert result["buf_vdsat_v"] == pytest.approx(result["replica_vdsat_v"], abs=1e-5)
    return result["replica_vdsat_v"]


@pytest.mark.parametrize("level, figure", [
    ("stub_rtail", "replica_margin_v"),
    ("stub_tail_a_high", "buf_margin_v"),
    ("stub_tail_a_low", "buf_margin_v"),
])
def test_op_margin_just_below_zero(tmp_path, vdsat, level, figure):
    tail = round(vdsat - 0.002, 6)
    result = run_op(tmp_path, "past", op_levels(**{level: tail}))
    print(f"{level} = {tail} V: margin_v = {result['margin_v']:.5f} V")
    assert -0.0025 < result["margin_v"] < -0.0015
    assert result["margin_v"] == pytest.approx(result[figure], abs=1e-5)


def test_op_margin_just_above_zero(tmp_path, vdsat):
    result = run_op(tmp_path, "inside", op_levels(stub_rtail=round(vdsat + 0.002, 6)))
    assert 0.0015 < result["margin_v"] < 0.0025


@pytest.mark.parametrize("left_out, deck_edit", [
    (("btail ",), None),
    (("vrtail ",), None),
    ((), lambda body: body.replace("xdut.tail", "xdut.tial")),
], ids=["buffer_without_tail", "bias_without_rtail", "deck_probes_a_missing_net"])
def test_op_fails_on_a_missing_net(tmp_path, left_out, deck_edit):
    with pytest.raises(SimulationError):
        run_op(tmp_path, "missing", op_levels(), stub=stand_in("bench_op_cells.sp", *left_out), edit=deck_edit)


def test_op_fails_without_the_kit_models(tmp_path):
    with pytest.raises(SimulationError):
        run_op(tmp_path, "no_models", op_levels(), models=False)


def test_op_fails_on_a_missing_level(tmp_path):
    levels = op_levels()
    del levels["stub_tail_a_low"]
    with pytest.raises(SimulationError):
        run_op(tmp_path, "no_level", levels)


# Chain of three buffers

def chain_levels(y_high, yn_high, y_low, yn_low, gain=0.0):
    return {
        "stub_y_high_drop": y_high, "stub_yn_high_drop": yn_high,
        "stub_y_low_drop": y_low, "stub_yn_low_drop": yn_low, "stub_gain": gain,
    }


def run_chain(tmp_path, name, levels, stub=None, **options):
    stub = stand_in("bench_chain_cells.sp") if stub is None else stub
    return simulate(tmp_path, name, "buf_1_chain", stub, levels, CHAIN, **options)


def third_stage(y_high, yn_high, y_low, yn_low, gain=0.0, stages=3):
    """The stand-in chain's figures at its last stage, worked out in Python."""
    drops = {}
    for state, a_drop in (("high", 0.03), ("low", 0.33)):
        y_set, yn_set = (y_high, yn_low) if state == "high" else (y_low, yn_high)
        for _ in range(stages):
            y, yn = y_set + gain * a_drop, yn_set + gain * a_drop
            a_drop = y
        drops[state] = (y, yn)
    (y_h, yn_l), (y_l, yn_h) = drops["high"], drops["low"]
    swings = (y_l - y_h, yn_l - yn_h)
    return {
        "third_high_drop_v": max(y_h, yn_h), "third_low_drop_v": min(y_l, yn_l),
        "third_swing_v": min(swings), "third_swing_max_v": max(swings),
    }


@pytest.mark.parametrize("drops", [
    (0.010, 0.020, 0.400, 0.380),
    (0.020, 0.010, 0.380, 0.400),
    (0.020, 0.010, 0.400, 0.380),
    (0.010, 0.020, 0.380, 0.400),
], ids=["worse_n", "worse_p", "high_p_low_n", "high_n_low_p"])
def test_chain_picks_in_both_orders(tmp_path, drops):
    result = run_chain(tmp_path, "picks", chain_levels(*drops))
    for name, value in third_stage(*drops).items():
        assert result[name] == pytest.approx(value, abs=2e-6), name


def test_chain_reads_the_third_stage(tmp_path):
    drops = (0.010, 0.020, 0.400, 0.380)
    result = run_chain(tmp_path, "gain", chain_levels(*drops, gain=0.1))
    expected = third_stage(*drops, gain=0.1)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=2e-6), name

    # Check that the first and second stages would print other figures
    for stages in (1, 2):
        other = third_stage(*drops, gain=0.1, stages=stages)
        print(f"stage {stages} would give {other}")
        assert all(abs(other[name] - expected[name]) > 1e-4 for name in expected), stages


@pytest.mark.parametrize("drops, name, past", [
    ((0.010, 0.020, 0.329, 0.360), "third_low_drop_v", 0.329),
    ((0.010, 0.031, 0.400, 0.380), "third_high_drop_v", 0.031),
    ((0.010, 0.020, 0.309, 0.380), "third_swing_v", 0.299),
    ((0.010, 0.020, 0.461, 0.400), "third_swing_max_v", 0.451),
], ids=["low_drop_under_0.33", "high_drop_over_0.03", "swing_under_0.30", "swing_over_0.45"])
def test_chain_just_past_each_limit(tmp_path, drops, name, past):
    result = run_chain(tmp_path, "past", chain_levels(*drops))
    print(f"{name} = {result[name]:.6f} V")
    assert result[name] == pytest.approx(past, abs=2e-6)


def test_chain_fails_on_a_buffer_without_y_n(tmp_path):
    stub = stand_in("bench_chain_cells.sp", "byn ")
    ports = ".subckt cml_buf_1 A A_N Y Y_N VBIAS VDD VSS"
    assert ports in stub
    stub = stub.replace(ports, ".subckt cml_buf_1 A A_N Y VBIAS VDD VSS")
    with pytest.raises(SimulationError):
        run_chain(tmp_path, "no_y_n", chain_levels(0.010, 0.020, 0.400, 0.380), stub=stub)


def test_chain_fails_on_a_buffer_that_leaves_y_undriven(tmp_path):
    with pytest.raises(SimulationError):
        run_chain(tmp_path, "no_y", chain_levels(0.010, 0.020, 0.400, 0.380), stub=stand_in("bench_chain_cells.sp", "by "))


def test_chain_fails_on_a_missing_level(tmp_path):
    levels = chain_levels(0.010, 0.020, 0.400, 0.380)
    del levels["stub_gain"]
    with pytest.raises(SimulationError):
        run_chain(tmp_path, "no_level", levels)
