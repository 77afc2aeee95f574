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
    "replica_tail_v", "replica_sink_drain_v", "replica_vdsat_v", "replica_margin_v", "replica_tail_ua",
    "buf_tail_v", "buf_sink_drain_v", "buf_vdsat_v", "buf_margin_v", "buf_tail_ua", "margin_v",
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


def without_y_n(name, ports):
    """The stand-in cells less their line that drives Y_N, with Y_N dropped from the ports line too."""
    stub = stand_in(name, "byn ")
    assert stub.count(ports) == 1, f"no single line {ports!r}"
    return stub.replace(ports, ports.replace(" Y_N", "", 1))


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


def test_op_reads_each_sink_at_its_tail(split_runs):
    forward, backward = split_runs
    for result in (forward, backward):
        # the drain of the state with the lesser margin, which has the higher tail here
        assert result["buf_sink_drain_v"] == pytest.approx(0.45, abs=1e-6)
        assert result["replica_sink_drain_v"] == pytest.approx(result["replica_tail_v"], abs=1e-6)


def test_op_margin_just_above_zero(tmp_path, vdsat):
    result = run_op(tmp_path, "inside", op_levels(stub_rtail=round(vdsat + 0.002, 6)))
    assert 0.0015 < result["margin_v"] < 0.0025


@pytest.mark.parametrize("left_out, deck_edit", [
    (("btail ",), None),
    (("vrtail ",), None),
    ((), lambda body: body.replace("xdut.tail", "xdut.tial")),
    ((), lambda body: body.replace("xbias.rtail", "xbias.rtial")),
], ids=["buffer_without_tail", "bias_without_rtail", "deck_probes_a_missing_net", "deck_probes_a_missing_rtail"])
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
    stub = without_y_n("bench_chain_cells.sp", ".subckt cml_buf_1 A A_N Y Y_N VBIAS VDD VSS")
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


# Buffer with one load

EDGES = ("y_fall", "y_rise", "yn_rise", "yn_fall")
LEVELS = ("swing_v", "swing_max_v", "high_drop_v", "low_drop_v")
BUFFER = {"buf_1": (*LEVELS, "supply_ua", "delay_ps", *EDGES), "buf_1_levels": LEVELS}

# The bench keeps the A-high levels as six-digit shell variables, so a level can be 5 uV off.
TOLERANCE = {"supply_ua": 1e-3, "delay_ps": 0.05, "off_share_pct": 1e-4, **{edge: 0.05e-12 for edge in EDGES}}
LEVEL_TOLERANCE = 1e-5

# Drops below VDD (Y high, Y_N high, Y low, Y_N low), each pick in both orders
DROPS = {
    "y_worse": (0.020, 0.010, 0.380, 0.400),
    "y_n_worse": (0.010, 0.020, 0.400, 0.380),
    "high_y_low_n_swing_n": (0.030, 0.010, 0.410, 0.370),
    "high_n_low_y_swing_y": (0.010, 0.030, 0.370, 0.410),
    "close_y_worse": (0.0201, 0.0200, 0.3800, 0.3802),
    "close_n_worse": (0.0200, 0.0201, 0.3802, 0.3800),
}

# Edge delays in ps (y_fall, y_rise, yn_rise, yn_fall), each edge the largest once
DELAYS = {
    "y_fall": (40, 30, 20, 10),
    "y_rise": (10, 40, 30, 20),
    "yn_rise": (20, 10, 40, 30),
    "yn_fall": (30, 20, 10, 40),
}


def drop_levels(drops):
    y_high, yn_high, y_low, yn_low = drops
    return {
        "stub_y_high_drop": y_high, "stub_yn_high_drop": yn_high,
        "stub_y_low_drop": y_low, "stub_yn_low_drop": yn_low,
    }


def buffer_levels(drops=DROPS["y_worse"], delays=DELAYS["y_fall"], supply=(150e-6, 170e-6)):
    levels = {**drop_levels(drops), "stub_supply_a_high": supply[0], "stub_supply_a_low": supply[1]}
    levels.update({f"stub_{edge}": delay for edge, delay in zip(EDGES, delays)})
    return levels


def level_figures(levels):
    """The stand-in's swings and worst levels, worked out in Python."""
    drops = {name: levels[f"stub_{name}_drop"] for name in ("y_high", "yn_high", "y_low", "yn_low")}
    swings = (drops["y_low"] - drops["y_high"], drops["yn_low"] - drops["yn_high"])
    return {
        "swing_v": min(swings), "swing_max_v": max(swings),
        "high_drop_v": max(drops["y_high"], drops["yn_high"]),
        "low_drop_v": min(drops["y_low"], drops["yn_low"]),
    }


def buffer_figures(levels):
    """The stand-in buffer's figures, worked out in Python."""
    figures = {
        **level_figures(levels),
        "supply_ua": 1e6 * (levels["stub_supply_a_high"] + levels["stub_supply_a_low"]) / 2,
        "delay_ps": max(levels[f"stub_{edge}"] for edge in EDGES),
    }
    figures.update({edge: 1e-12 * levels[f"stub_{edge}"] for edge in EDGES})
    return figures


def misses(result, levels, figures=buffer_figures):
    """Names of the figures in result that are off from the worked-out ones."""
    expected = figures(levels)
    return [name for name in result
            if abs(result[name] - expected[name]) > TOLERANCE.get(name, LEVEL_TOLERANCE)]


def run_buffer(tmp_path, name, bench, levels, stub=None, **options):
    stub = stand_in("bench_buf_1_cells.sp") if stub is None else stub
    return simulate(tmp_path, name, bench, stub, levels, BUFFER[bench], **options)


@pytest.mark.parametrize("bench", BUFFER)
@pytest.mark.parametrize("case", DROPS)
def test_buffer_picks_levels_in_both_orders(tmp_path, bench, case):
    # swap the two supply currents every other case
    supply = (150e-6, 170e-6) if list(DROPS).index(case) % 2 else (170e-6, 150e-6)
    levels = buffer_levels(DROPS[case], supply=supply)
    result = run_buffer(tmp_path, case, bench, levels)
    print(f"{bench}, {case}: {result}")
    assert not misses(result, levels)


@pytest.mark.parametrize("largest", DELAYS)
def test_buf_1_picks_the_largest_delay(tmp_path, largest):
    levels = buffer_levels(delays=DELAYS[largest])
    result = run_buffer(tmp_path, largest, "buf_1", levels)
    print(f"{largest} largest: delay_ps = {result['delay_ps']:.3f}")
    assert result["delay_ps"] == pytest.approx(1e12 * result[largest], abs=0.05)
    assert not misses(result, levels)


# Each edit swaps one pick of the bench, and at least one case must then give a wrong figure.
SWAPS = {
    "swing": ("if swing_yn lt swing_y", "if swing_yn gt swing_y", ("swing_v", "swing_max_v")),
    "high": ("if yn_high lt $y_high", "if yn_high gt $y_high", ("high_drop_v",)),
    "low": ("if $yn_low gt y_low", "if $yn_low lt y_low", ("low_drop_v",)),
    "y_rise": ("if y_rise gt y_fall", "if y_rise lt y_fall", ("delay_ps",)),
    "yn_rise": ("if yn_rise gt delay_ps", "if yn_rise lt delay_ps", ("delay_ps",)),
    "yn_fall": ("if yn_fall gt delay_ps", "if yn_fall lt delay_ps", ("delay_ps",)),
    "supply": ("($supply_high - i(vdd)) / 2", "(-i(vdd))", ("supply_ua",)),
}


@pytest.mark.parametrize("bench, swap", [("buf_1", swap) for swap in SWAPS]
                         + [("buf_1_levels", swap) for swap in ("swing", "high", "low")])
def test_buffer_swapped_pick_is_caught(tmp_path, bench, swap):
    old, new, figures = SWAPS[swap]

    def swapped(body):
        assert body.count(old) == 1, f"{bench} has no single line with {old!r}"
        return body.replace(old, new)

    cases = [buffer_levels(drops=drops) for drops in DROPS.values()]
    if "delay_ps" in figures:
        cases = [buffer_levels(delays=delays) for delays in DELAYS.values()]
    caught = 0
    for number, levels in enumerate(cases):
        wrong = misses(run_buffer(tmp_path, f"case_{number}", bench, levels, edit=swapped), levels)
        print(f"case {number}: {', '.join(wrong) or 'no figure'} off")
        assert set(wrong) <= set(figures)
        caught += bool(wrong)
    assert caught


@pytest.mark.parametrize("bench", BUFFER)
def test_buffer_fails_without_y_n(tmp_path, bench):
    stub = without_y_n("bench_buf_1_cells.sp", ".subckt cml_buf_1 A A_N Y Y_N VBIAS VDD VSS")
    with pytest.raises(SimulationError):
        run_buffer(tmp_path, "no_y_n", bench, buffer_levels(), stub=stub)


@pytest.mark.parametrize("bench", BUFFER)
def test_buffer_fails_on_a_buffer_that_leaves_y_undriven(tmp_path, bench):
    with pytest.raises(SimulationError):
        run_buffer(tmp_path, "no_y", bench, buffer_levels(), stub=stand_in("bench_buf_1_cells.sp", "by "))


def test_buf_1_fails_when_y_n_does_not_switch(tmp_path):
    levels = buffer_levels(drops=(0.020, 0.200, 0.380, 0.200))
    with pytest.raises(SimulationError):
        run_buffer(tmp_path, "stuck", "buf_1", levels)


@pytest.mark.parametrize("bench", BUFFER)
@pytest.mark.parametrize("level", ["stub_yn_low_drop", "stub_yn_fall", "stub_supply_a_low"])
def test_buffer_fails_on_a_missing_level(tmp_path, bench, level):
    levels = buffer_levels()
    del levels[level]
    with pytest.raises(SimulationError):
        run_buffer(tmp_path, "no_level", bench, levels)


# Two-level stack

TWO_LEVEL = (*LEVELS, "off_share_pct")
STACK_START, STACK_END = ".subckt two_level_stack ", ".ends two_level_stack\n"

# Off shares in percent (D0 high, D0 low), each state the larger once
SHARES = {
    "d0_high_larger": (4.0, 2.5),
    "d0_low_larger": (2.5, 4.0),
}


def two_level_levels(drops=DROPS["y_worse"], shares=SHARES["d0_high_larger"]):
    return {**drop_levels(drops), "stub_share_d0_high": shares[0], "stub_share_d0_low": shares[1]}


def two_level_figures(levels):
    """The stand-in stack's figures, worked out in Python."""
    return {
        **level_figures(levels),
        "off_share_pct": max(levels["stub_share_d0_high"], levels["stub_share_d0_low"]),
    }


def without_stack(body):
    """The deck less its own two_level_stack, which the stand-in cells replace."""
    assert body.count(STACK_START) == 1, f"no single line starts with {STACK_START!r}"
    assert body.count(STACK_END) == 1, f"no single line {STACK_END.strip()!r}"
    head, rest = body.split(STACK_START)
    return head + rest.split(STACK_END)[1]


def run_two_level(tmp_path, name, levels, stub=None, edit=None):
    stub = stand_in("bench_two_level_cells.sp") if stub is None else stub
    edits = without_stack if edit is None else lambda body: edit(without_stack(body))
    return simulate(tmp_path, name, "two_level_levels", stub, levels, TWO_LEVEL, edit=edits)


def test_two_level_edit_needs_the_stack_once():
    body = (BENCHES / "two_level_levels.sp").read_text()
    assert STACK_START not in without_stack(body)
    for name, changed in (("renamed", body.replace("two_level_stack", "two_level_mux")), ("twice", body + body)):
        print(f"deck with its stack {name}")
        with pytest.raises(AssertionError):
            without_stack(changed)


@pytest.mark.parametrize("share", SHARES)
@pytest.mark.parametrize("case", DROPS)
def test_two_level_picks_in_both_orders(tmp_path, case, share):
    levels = two_level_levels(DROPS[case], SHARES[share])
    result = run_two_level(tmp_path, f"{case}_{share}", levels)
    print(f"{case}, {share}: {result}")
    assert not misses(result, levels, two_level_figures)


@pytest.mark.parametrize("levels, name, past", [
    (two_level_levels(drops=(0.010, 0.020, 0.329, 0.360)), "low_drop_v", 0.329),
    (two_level_levels(drops=(0.010, 0.031, 0.400, 0.380)), "high_drop_v", 0.031),
    (two_level_levels(drops=(0.010, 0.020, 0.309, 0.380)), "swing_v", 0.299),
    (two_level_levels(drops=(0.010, 0.020, 0.461, 0.400)), "swing_max_v", 0.451),
    (two_level_levels(shares=(2.5, 5.01)), "off_share_pct", 5.01),
], ids=["low_drop_under_0.33", "high_drop_over_0.03", "swing_under_0.30", "swing_over_0.45", "share_over_5"])
def test_two_level_just_past_each_limit(tmp_path, levels, name, past):
    result = run_two_level(tmp_path, "past", levels)
    print(f"{name} = {result[name]:.6f}")
    assert result[name] == pytest.approx(past, abs=TOLERANCE.get(name, LEVEL_TOLERANCE))
    assert not misses(result, levels, two_level_figures)


# The stack bench has the buffer's three level picks word for word, and a share pick of its own.
TWO_LEVEL_SWAPS = {
    **{swap: SWAPS[swap] for swap in ("swing", "high", "low")},
    "share": ("if $share_high gt share_low", "if $share_high lt share_low", ("off_share_pct",)),
}


@pytest.mark.parametrize("swap", TWO_LEVEL_SWAPS)
def test_two_level_swapped_pick_is_caught(tmp_path, swap):
    old, new, figures = TWO_LEVEL_SWAPS[swap]

    def swapped(body):
        assert body.count(old) == 1, f"two_level_levels has no single line with {old!r}"
        return body.replace(old, new)

    # take the share orders in turn over the level cases
    shares = list(SHARES.values())
    cases = [two_level_levels(drops, shares[number % 2]) for number, drops in enumerate(DROPS.values())]
    caught = 0
    for number, levels in enumerate(cases):
        wrong = misses(run_two_level(tmp_path, f"case_{number}", levels, edit=swapped), levels, two_level_figures)
        print(f"case {number}: {', '.join(wrong) or 'no figure'} off")
        assert set(wrong) <= set(figures)
        caught += bool(wrong)
    assert caught


def test_two_level_fails_on_a_stack_without_y_n(tmp_path):
    stub = without_y_n("bench_two_level_cells.sp", ".subckt two_level_stack D0 D0_N D1 D1_N S S_N Y Y_N VBIAS VDD VSS")
    with pytest.raises(SimulationError):
        run_two_level(tmp_path, "no_y_n", two_level_levels(), stub=stub)


@pytest.mark.parametrize("line", ["by ", "byn "], ids=["y", "y_n"])
def test_two_level_fails_on_a_stack_output_left_undriven(tmp_path, line):
    with pytest.raises(SimulationError):
        run_two_level(tmp_path, "undriven", two_level_levels(), stub=stand_in("bench_two_level_cells.sp", line))


@pytest.mark.parametrize("level", ["stub_yn_low_drop", "stub_y_high_drop", "stub_share_d0_low"])
def test_two_level_fails_on_a_missing_level(tmp_path, level):
    levels = two_level_levels()
    del levels[level]
    with pytest.raises(SimulationError):
        run_two_level(tmp_path, "no_level", levels)


@pytest.mark.parametrize("side", ["0", "1"])
def test_two_level_fails_on_a_stack_without_a_select_source(tmp_path, side):
    # Put a resistor where the source was, so that the run fails on the deck's probe and not on a floating node.
    line = f"vsel{side} SEL{side} TAIL 0"
    stub = stand_in("bench_two_level_cells.sp")
    assert stub.count(line) == 1
    stub = stub.replace(line, f"rsel{side} SEL{side} TAIL 1m")
    with pytest.raises(SimulationError):
        run_two_level(tmp_path, "no_select_source", two_level_levels(), stub=stub)


# Mux levels and delays

# Input states are named by the digits of S, A0 and A1. Y follows A1 with S high and A0 with S low.
STATES = tuple(f"{sel}{zero}{one}" for sel in "01" for zero in "01" for one in "01")
Y_HIGH_STATES = tuple(state for state in STATES if state[2 if state[0] == "1" else 1] == "1")
Y_LOW_STATES = tuple(state for state in STATES if state not in Y_HIGH_STATES)

MUX_EDGES = (
    "a0_y_fall", "a0_y_rise", "a0_yn_rise", "a0_yn_fall",
    "a1_y_rise", "a1_y_fall", "a1_yn_fall", "a1_yn_rise",
    "s_y_fall", "s_yn_rise", "s_y_rise", "s_yn_fall",
)
MUX_ARCS = {"delay_a0_ps": MUX_EDGES[0:4], "delay_a1_ps": MUX_EDGES[4:8], "delay_s_ps": MUX_EDGES[8:12],
            "delay_data_ps": MUX_EDGES[0:8], "delay_ps": MUX_EDGES}
MUX = {"mux2_1": (*LEVELS, "supply_ua", *MUX_EDGES, *MUX_ARCS), "mux2_1_levels": LEVELS}
MUX_TOLERANCE = {**TOLERANCE, **{edge: 0.05e-12 for edge in MUX_EDGES}, **{arc: 0.05 for arc in MUX_ARCS}}

HIGH_DROPS = (0.010, 0.013, 0.016, 0.019)
LOW_DROPS = (0.370, 0.380, 0.390, 0.400)
MUX_SUPPLY = tuple(150e-6 + 2e-6 * step for step in range(8))
MUX_DELAYS = tuple(30 + 2 * step for step in range(12))

# Offsets of Y_N's high and low drops from Y's. Between them, each pick finds its extreme on Y once
# and on Y_N once: the worst high, the worst low, the smaller and the larger swing.
MIXES = {
    "yn_narrow": (0.002, -0.004),
    "yn_wide": (-0.002, 0.004),
    "yn_worse_high": (0.002, 0.004),
    "yn_better_high": (-0.002, -0.004),
}


def rotated(values, steps):
    steps %= len(values)
    return tuple(values[steps:]) + tuple(values[:steps])


def mux_levels(mix=(0.002, -0.004), turn=0, supply=MUX_SUPPLY, delays=MUX_DELAYS,
               high=HIGH_DROPS, low=LOW_DROPS):
    """Stand-in mux levels: Y's drops rotated by turn over its states, Y_N's offset by mix and rotated
    by two more, the supply currents rotated by twice turn."""
    high_offset, low_offset = mix
    levels = {}
    for states, y_drops, yn_drops in (
        (Y_HIGH_STATES, rotated(high, turn), rotated([drop + low_offset for drop in low], turn + 2)),
        (Y_LOW_STATES, rotated(low, turn + 1), rotated([drop + high_offset for drop in high], turn + 3)),
    ):
        for state, y_drop, yn_drop in zip(states, y_drops, yn_drops):
            levels[f"stub_y_{state}"] = round(y_drop, 6)
            levels[f"stub_yn_{state}"] = round(yn_drop, 6)
    levels.update({f"stub_supply_{state}": current for state, current in zip(STATES, rotated(supply, 2 * turn))})
    levels.update({f"stub_{edge}": delay for edge, delay in zip(MUX_EDGES, delays)})
    return levels


def mux_figures(levels):
    """The stand-in mux's figures, worked out in Python from its drops in each state."""
    y_high = [levels[f"stub_y_{state}"] for state in Y_HIGH_STATES]
    y_low = [levels[f"stub_y_{state}"] for state in Y_LOW_STATES]
    yn_high = [levels[f"stub_yn_{state}"] for state in Y_LOW_STATES]
    yn_low = [levels[f"stub_yn_{state}"] for state in Y_HIGH_STATES]
    figures = {
        "swing_v": min(min(y_low) - max(y_high), min(yn_low) - max(yn_high)),
        "swing_max_v": max(max(y_low) - min(y_high), max(yn_low) - min(yn_high)),
        "high_drop_v": max(y_high + yn_high),
        "low_drop_v": min(y_low + yn_low),
        "supply_ua": 1e6 * max(levels[f"stub_supply_{state}"] for state in STATES),
    }
    figures.update({edge: 1e-12 * levels[f"stub_{edge}"] for edge in MUX_EDGES})
    figures.update({arc: max(levels[f"stub_{edge}"] for edge in edges) for arc, edges in MUX_ARCS.items()})
    return figures


def mux_misses(result, levels):
    expected = mux_figures(levels)
    return [name for name in result
            if abs(result[name] - expected[name]) > MUX_TOLERANCE.get(name, LEVEL_TOLERANCE)]


def run_mux(tmp_path, name, bench, levels, stub=None, **options):
    stub = stand_in("bench_mux2_1_cells.sp") if stub is None else stub
    return simulate(tmp_path, name, bench, stub, levels, MUX[bench], **options)


def test_mux_mixes_put_each_extreme_on_both_outputs():
    # Check the cases themselves, so that a change to them cannot leave a pick in one order only
    sides = {"high": set(), "low": set(), "swing": set(), "swing_max": set()}
    for mix in MIXES.values():
        levels = mux_levels(mix)
        y_high = [levels[f"stub_y_{state}"] for state in Y_HIGH_STATES]
        y_low = [levels[f"stub_y_{state}"] for state in Y_LOW_STATES]
        yn_high = [levels[f"stub_yn_{state}"] for state in Y_LOW_STATES]
        yn_low = [levels[f"stub_yn_{state}"] for state in Y_HIGH_STATES]
        sides["high"].add(max(yn_high) > max(y_high))
        sides["low"].add(min(yn_low) < min(y_low))
        sides["swing"].add(min(yn_low) - max(yn_high) < min(y_low) - max(y_high))
        sides["swing_max"].add(max(yn_low) - min(yn_high) > max(y_low) - min(y_high))
    print(sides)
    assert all(found == {True, False} for found in sides.values())


@pytest.mark.parametrize("bench", MUX)
@pytest.mark.parametrize("turn", range(4))
@pytest.mark.parametrize("mix", MIXES)
def test_mux_picks_levels_in_both_orders(tmp_path, bench, mix, turn):
    levels = mux_levels(MIXES[mix], turn)
    result = run_mux(tmp_path, f"{mix}_{turn}", bench, levels)
    print(f"{bench}, {mix}, turn {turn}: {result}")
    assert not mux_misses(result, levels)


@pytest.mark.parametrize("turn", range(12))
def test_mux_picks_the_largest_delays(tmp_path, turn):
    levels = mux_levels(delays=rotated(MUX_DELAYS, turn))
    largest = MUX_EDGES[(len(MUX_EDGES) - 1 - turn) % len(MUX_EDGES)]
    result = run_mux(tmp_path, f"turn_{turn}", "mux2_1", levels)
    print(f"{largest} largest: " + ", ".join(f"{arc} = {result[arc]:.3f}" for arc in MUX_ARCS))
    assert result["delay_ps"] == pytest.approx(1e12 * result[largest], abs=0.05)
    assert not mux_misses(result, levels)


def test_mux_delays_differ_from_the_other_arcs_middles(tmp_path):
    # Let each state's levels differ, so that an arc timed at another arc's middle would be off
    levels = mux_levels(delays=(40,) * 12)
    result = run_mux(tmp_path, "middles", "mux2_1", levels)
    for edge in MUX_EDGES:
        assert result[edge] == pytest.approx(40e-12, abs=0.05e-12), edge


@pytest.mark.parametrize("bench, levels, name, past", [
    *[(bench, mux_levels(mix=(-0.002, 0.004), low=(0.329, 0.380, 0.390, 0.400)), "low_drop_v", 0.329) for bench in MUX],
    *[(bench, mux_levels(mix=(-0.002, 0.004), high=(0.010, 0.013, 0.016, 0.031)), "high_drop_v", 0.031) for bench in MUX],
    *[(bench, mux_levels(mix=(-0.002, 0.004), low=(0.318, 0.380, 0.390, 0.400)), "swing_v", 0.299) for bench in MUX],
    *[(bench, mux_levels(mix=(0.002, -0.004), low=(0.370, 0.380, 0.390, 0.461)), "swing_max_v", 0.451) for bench in MUX],
    ("mux2_1", mux_levels(supply=(*MUX_SUPPLY[:7], 200.1e-6)), "supply_ua", 200.1),
    ("mux2_1", mux_levels(delays=(*MUX_DELAYS[:7], 80.1, *MUX_DELAYS[8:11], 60)), "delay_data_ps", 80.1),
    ("mux2_1", mux_levels(delays=(*MUX_DELAYS[:11], 120.1)), "delay_ps", 120.1),
], ids=[f"{bench}_{case}" for case in ("low_drop_under_0.33", "high_drop_over_0.03", "swing_under_0.30",
                                         "swing_over_0.45") for bench in MUX]
   + ["supply_over_200", "data_delay_over_80", "delay_over_120"])
def test_mux_just_past_each_limit(tmp_path, bench, levels, name, past):
    result = run_mux(tmp_path, "past", bench, levels)
    print(f"{bench}: {name} = {result[name]:.6f}")
    assert result[name] == pytest.approx(past, abs=MUX_TOLERANCE.get(name, LEVEL_TOLERANCE))
    assert not mux_misses(result, levels)


# Each edit spoils one pick or slot of the bench, and at least one case must then give a wrong figure.
MUX_SWAPS = {
    "swing": ("if swing_yn lt swing_v", "if swing_yn gt swing_v", ("swing_v",)),
    "swing_max": ("if swing_max_yn gt swing_max_v", "if swing_max_yn lt swing_max_v", ("swing_max_v",)),
    "high": ("if vecmin(yn_level[4,7]) lt", "if vecmin(yn_level[4,7]) gt", ("high_drop_v",)),
    "low": ("if vecmax(yn_level[0,3]) gt", "if vecmax(yn_level[0,3]) lt", ("low_drop_v",)),
    "y_high_least": ("let swing_v = vecmin(y_level[0,3])", "let swing_v = vecmax(y_level[0,3])", ("swing_v",)),
    "y_high_slice": ("let swing_v = vecmin(y_level[0,3])", "let swing_v = vecmin(y_level[0,2])", ("swing_v",)),
    "slot": ("let slot = 4 * (1 - selected)", "let slot = 4 * selected", (*LEVELS, *MUX_EDGES, *MUX_ARCS)),
    "deselected": ("let deselected = $one + $sel * ($zero - $one)", "let deselected = $zero + $sel * ($one - $zero)",
                   (*LEVELS, "supply_ua", *MUX_EDGES, *MUX_ARCS)),
    "supply": ("1e6 * vecmax(supply)", "1e6 * vecmin(supply)", ("supply_ua",)),
    "a0_arc": ("vecmax(edges[0,3])", "vecmin(edges[0,3])", ("delay_a0_ps",)),
    "s_arc": ("vecmax(edges[8,11])", "vecmax(edges[8,10])", ("delay_s_ps",)),
    "data_arcs": ("vecmax(edges[0,7])", "vecmax(edges[0,3])", ("delay_data_ps",)),
    "all_arcs": ("1e12 * vecmax(edges)\n", "1e12 * vecmax(edges[0,7])\n", ("delay_ps",)),
    "a1_middle": ("(y_level[3] + y_level[7]) / 2", "(y_level[3] + y_level[4]) / 2",
                  ("a1_y_rise", "a1_y_fall", "delay_a1_ps", "delay_data_ps", "delay_ps")),
}
LEVEL_SWAPS = ("swing", "swing_max", "high", "low", "y_high_least", "y_high_slice", "slot", "deselected")


@pytest.mark.parametrize("bench, swap", [("mux2_1", swap) for swap in MUX_SWAPS]
                         + [("mux2_1_levels", swap) for swap in LEVEL_SWAPS])
def test_mux_spoilt_pick_is_caught(tmp_path, bench, swap):
    old, new, figures = MUX_SWAPS[swap]

    def spoilt(body):
        assert body.count(old) == 1, f"{bench} has no single line with {old!r}"
        return body.replace(old, new)

    cases = [mux_levels(MIXES[mix], turn) for mix in MIXES for turn in (0, 3)]
    if any(name.startswith("delay") or name in MUX_EDGES for name in figures):
        cases = [mux_levels(delays=rotated(MUX_DELAYS, turn)) for turn in (0, 4, 9)]
    caught = 0
    for number, levels in enumerate(cases):
        # A middle taken from the wrong states can leave an edge uncrossed, which fails the run.
        try:
            wrong = mux_misses(run_mux(tmp_path, f"case_{number}", bench, levels, edit=spoilt), levels)
        except SimulationError as error:
            print(f"case {number}: run failed, {error}")
            caught += 1
            continue
        print(f"case {number}: {', '.join(wrong) or 'no figure'} off")
        assert set(wrong) <= set(figures)
        caught += bool(wrong)
    assert caught


@pytest.mark.parametrize("bench", MUX)
def test_mux_fails_without_y_n(tmp_path, bench):
    stub = stand_in("bench_mux2_1_cells.sp")
    ports = ".subckt cml_mux2_1 A0 A0_N A1 A1_N S S_N Y Y_N VBIAS VDD VSS"
    assert stub.count(ports) == 1
    stub = stub.replace(ports, ports.replace(" Y_N", "", 1))
    start = stub.index("byn Y_N")
    stub = stub[:start] + stub[stub.index(".ends cml_mux2_1"):]
    with pytest.raises(SimulationError):
        run_mux(tmp_path, "no_y_n", bench, mux_levels(), stub=stub)


@pytest.mark.parametrize("bench", MUX)
def test_mux_fails_on_a_mux_that_leaves_y_undriven(tmp_path, bench):
    stub = stand_in("bench_mux2_1_cells.sp")
    start = stub.index("by Y VSS")
    stub = stub[:start] + stub[stub.index("byn Y_N"):]
    with pytest.raises(SimulationError):
        run_mux(tmp_path, "no_y", bench, mux_levels(), stub=stub)


def test_mux_fails_when_the_select_arc_does_not_switch(tmp_path):
    # Y and Y_N keep their A0 levels after S rises, so no select edge crosses its middle
    levels = mux_levels()
    for state in ("110", "111"):
        levels[f"stub_y_{state}"] = levels["stub_y_010"]
        levels[f"stub_yn_{state}"] = levels["stub_yn_010"]
    with pytest.raises(SimulationError):
        run_mux(tmp_path, "stuck", "mux2_1", levels)


@pytest.mark.parametrize("bench", MUX)
@pytest.mark.parametrize("level", ["stub_yn_101", "stub_y_000", "stub_s_yn_fall", "stub_supply_111"])
def test_mux_fails_on_a_missing_level(tmp_path, bench, level):
    levels = mux_levels()
    del levels[level]
    with pytest.raises(SimulationError):
        run_mux(tmp_path, "no_level", bench, levels)


# Mux steering

STEERING_STATES = tuple(f"{kind}_{state}_{unit}" for state in STATES
                        for kind, unit in (("lower_s", "ua"), ("lower_sn", "ua"), ("off", "pct")))
STEERING = (
    *STEERING_STATES, "off_share_pct", "tail_v", "margin_v", "sink_drain_v", "vdsat_v", "tail_ua",
    "level_share_s0_pct", "level_share_s1_pct", "share_ratio_s0", "share_ratio_s1", "share_error_pct",
    "current_error_pct",
)
STEERING_LIMITS = {"off_share_pct": 5.0, "share_error_pct": 10.0, "current_error_pct": 2.0}

# The states whose output levels show the leak of each select state: Y high with the deselected input
# opposite, and Y high with it equal.
LEAK_STATES = {"s0": ("010", "011"), "s1": ("101", "111")}


def steering_levels(feeds=None, feed_off=0.75, vbias=0.5, bypass=0.0, drain=0.0, leaks=(2.0, 2.0)):
    """Stand-in steering levels. feeds maps a state to its selected feed level (0.55 V otherwise), and
    leaks gives the off shares in percent that the outputs show for S low and S high."""
    levels = {"stub_vbias": vbias, "stub_feed_off": feed_off, "stub_bypass": bypass, "stub_drain": drain}
    for state in STATES:
        levels[f"stub_feed_{state}"] = (feeds or {}).get(state, 0.55)
        high = state in Y_HIGH_STATES
        levels[f"stub_y_{state}"] = 0.010 if high else 0.400
        levels[f"stub_yn_{state}"] = 0.400 if high else 0.010
    for (opposite, equal), leak in zip(LEAK_STATES.values(), leaks):
        both = levels[f"stub_y_{equal}"] + levels[f"stub_yn_{equal}"]
        levels[f"stub_y_{opposite}"] = levels[f"stub_y_{equal}"] + leak / 100 * both
    return levels


def level_shares(levels):
    """The off shares in percent that the stand-in's output levels show, for S low and S high."""
    shares = []
    for opposite, equal in LEAK_STATES.values():
        both = levels[f"stub_y_{equal}"] + levels[f"stub_yn_{equal}"]
        shares.append(100 * (levels[f"stub_y_{opposite}"] - levels[f"stub_y_{equal}"]) / both)
    return shares


def steering_figures(result, levels):
    """The bench's figures worked out in Python from its own per-state currents and the stand-in's levels."""
    figures = {}
    errors = []
    for state in STATES:
        select_high = state[0] == "1"
        on_side, off_side = ("lower_s", "lower_sn") if select_high else ("lower_sn", "lower_s")
        lower = result[f"lower_s_{state}_ua"] + result[f"lower_sn_{state}_ua"]
        figures[f"off_{state}_pct"] = 100 * result[f"{off_side}_{state}_ua"] / lower
        added = 1e6 * (levels["stub_bypass"] if select_high else 0.0)
        taken = 1e6 * (0.0 if select_high else levels["stub_drain"])
        supply = lower + added
        errors += [abs(lower - supply) / supply, abs(lower + added - taken - supply) / supply]
    figures["off_share_pct"] = max(figures[f"off_{state}_pct"] for state in STATES)
    figures["current_error_pct"] = 100 * max(errors)
    shares = level_shares(levels)
    figures["level_share_s0_pct"], figures["level_share_s1_pct"] = shares
    figures["share_ratio_s0"] = figures["off_010_pct"] / shares[0]
    figures["share_ratio_s1"] = figures["off_101_pct"] / shares[1]
    figures["share_error_pct"] = 100 * max(abs(figures["share_ratio_s0"] - 1), abs(figures["share_ratio_s1"] - 1))
    return figures


def steering_misses(result, levels):
    expected = steering_figures(result, levels)
    return [name for name, value in expected.items() if abs(result[name] - value) > 1e-4 * max(1.0, abs(value))]


def run_steering(tmp_path, name, levels, stub=None, **options):
    stub = stand_in("bench_mux2_1_steering_cells.sp") if stub is None else stub
    return simulate(tmp_path, name, "mux2_1_steering", stub, levels, STEERING, **options)


def tuned(tmp_path, make_levels, figure, target, start, step, tolerance, steps=8):
    """The result and levels of make_levels(x), with x moved by the secant method until figure lies within
    tolerance above target, in at most steps runs after the first two."""
    points = []
    for number, x in enumerate((start, start + step)):
        result = run_steering(tmp_path, f"tune_{number}", make_levels(x))
        points.append((x, result[figure]))
    for number in range(steps):
        (x0, f0), (x1, f1) = points[-2:]
        x = x1 - (f1 - target - tolerance / 2) * (x1 - x0) / (f1 - f0)
        levels = make_levels(round(x, 7))
        result = run_steering(tmp_path, f"tune_{number + 2}", levels)
        print(f"step {number}: x = {x:.6f}, {figure} = {result[figure]:.6f}")
        if 0 < result[figure] - target <= tolerance:
            return result, levels
        points.append((x, result[figure]))
    pytest.fail(f"{figure} did not come within {tolerance} above {target} in {steps} steps")


@pytest.fixture(scope="module")
def steering_reference(tmp_path_factory):
    """The stand-in with every selected feed at one level."""
    levels = steering_levels()
    result = run_steering(tmp_path_factory.mktemp("steering"), "reference", levels)
    assert not steering_misses(result, levels)
    return result


@pytest.mark.parametrize("state", ["010", "001", "111", "110"], ids=["slot_0", "slot_5", "slot_3", "slot_7"])
def test_steering_picks_the_state_with_the_lowest_feed(tmp_path, steering_reference, state):
    levels = steering_levels(feeds={state: 0.45})
    result = run_steering(tmp_path, state, levels)
    print(f"lowest feed in {state}: off_share_pct = {result['off_share_pct']:.4f}, tail_v = {result['tail_v']:.4f}")
    assert not steering_misses(result, levels)

    # Check that the share comes from this state and from its off device
    others = [result[f"off_{other}_pct"] for other in STATES if other != state]
    assert result["off_share_pct"] == pytest.approx(result[f"off_{state}_pct"], abs=1e-4)
    assert result["off_share_pct"] > max(others) + 0.5
    for other in STATES:
        on, off = result[f"lower_sn_{other}_ua"], result[f"lower_s_{other}_ua"]
        if other[0] == "1":
            on, off = off, on
        assert off < 0.2 * on, other

    # Check the tail, the margin and the tail current of that state
    sums = {other: result[f"lower_s_{other}_ua"] + result[f"lower_sn_{other}_ua"] for other in STATES}
    assert result["tail_ua"] == pytest.approx(sums[state], abs=1e-3)
    assert all(abs(sums[other] - sums[state]) > 0.05 for other in STATES if other != state)
    assert result["tail_v"] < steering_reference["tail_v"] - 0.05
    assert result["sink_drain_v"] == pytest.approx(result["tail_v"], abs=1e-6)
    assert result["margin_v"] == pytest.approx(result["tail_v"] - result["vdsat_v"], abs=1e-6)


@pytest.mark.parametrize("ratios", [(1.05, 0.97), (0.97, 1.05), (1.03, 1.04), (0.95, 0.96)],
                         ids=["s0_high", "s1_high", "s1_high_both_over", "s0_low_both_under"])
def test_steering_share_check_in_both_orders(tmp_path, steering_reference, ratios):
    copies = (steering_reference["off_010_pct"], steering_reference["off_101_pct"])
    levels = steering_levels(leaks=[copy / ratio for copy, ratio in zip(copies, ratios)])
    result = run_steering(tmp_path, "ratios", levels)
    print(f"ratios {ratios}: share_error_pct = {result['share_error_pct']:.4f}")
    assert result["share_ratio_s0"] == pytest.approx(ratios[0], abs=1e-5)
    assert result["share_ratio_s1"] == pytest.approx(ratios[1], abs=1e-5)
    assert result["share_error_pct"] == pytest.approx(100 * max(abs(ratio - 1) for ratio in ratios), abs=1e-3)
    assert not steering_misses(result, levels)


@pytest.mark.parametrize("ratios", [(1.101, 1.0), (1.0, 0.899)], ids=["s0_over", "s1_under"])
def test_steering_share_check_just_past_its_limit(tmp_path, steering_reference, ratios):
    copies = (steering_reference["off_010_pct"], steering_reference["off_101_pct"])
    result = run_steering(tmp_path, "past", steering_levels(leaks=[copy / ratio for copy, ratio in zip(copies, ratios)]))
    print(f"share_error_pct = {result['share_error_pct']:.4f}")
    assert result["share_error_pct"] == pytest.approx(10.1, abs=1e-3)


@pytest.mark.parametrize("bypass, drain", [(2e-6, 0.0), (0.0, 2e-6), (2e-6, 3e-6), (3e-6, 2e-6)],
                         ids=["lower_pair_only", "sink_only", "sink_larger", "lower_pair_larger"])
def test_steering_current_check_in_both_orders(tmp_path, bypass, drain):
    levels = steering_levels(bypass=bypass, drain=drain)
    result = run_steering(tmp_path, "currents", levels)
    print(f"bypass {bypass}, drain {drain}: current_error_pct = {result['current_error_pct']:.4f}")
    assert result["current_error_pct"] > 0.5
    assert not steering_misses(result, levels)


def test_steering_current_check_just_past_its_limit(tmp_path, steering_reference):
    lower = steering_reference["lower_s_100_ua"] + steering_reference["lower_sn_100_ua"]
    # The sink keeps its current, so the bypass takes its share from the lower pair
    bypass = 1e-6 * lower * 0.0201
    result = run_steering(tmp_path, "past", steering_levels(bypass=bypass))
    print(f"current_error_pct = {result['current_error_pct']:.5f}")
    assert result["current_error_pct"] == pytest.approx(2.01, abs=1e-3)


def test_steering_off_share_just_past_its_limit(tmp_path):
    result, levels = tuned(tmp_path, lambda feed: steering_levels(feeds={"101": feed}), "off_share_pct",
                           5.0, 0.50, -0.02, 0.03)
    assert result["off_share_pct"] == pytest.approx(result["off_101_pct"], abs=1e-6)
    assert not steering_misses(result, levels)


def test_steering_margin_just_below_zero(tmp_path):
    points = []
    for feed in (0.30, 0.26):
        points.append((feed, run_steering(tmp_path, f"margin_{feed}", steering_levels(feeds={"000": feed}))["margin_v"]))
    (feed0, margin0), (feed1, margin1) = points
    feed = feed1 - (margin1 + 0.002) * (feed1 - feed0) / (margin1 - margin0)
    result = run_steering(tmp_path, "past", steering_levels(feeds={"000": round(feed, 6)}))
    print(f"feed {feed:.4f} V: margin_v = {result['margin_v']:.5f} V, tail_v = {result['tail_v']:.4f} V")
    assert -0.004 < result["margin_v"] < 0


def test_steering_tail_just_below_its_limit(tmp_path):
    points = []
    for feed in (0.30, 0.26):
        points.append((feed, run_steering(tmp_path, f"tail_{feed}", steering_levels(feeds={"110": feed}))["tail_v"]))
    (feed0, tail0), (feed1, tail1) = points
    feed = feed1 - (tail1 - 0.219) * (feed1 - feed0) / (tail1 - tail0)
    result = run_steering(tmp_path, "past", steering_levels(feeds={"110": round(feed, 6)}))
    print(f"feed {feed:.4f} V: tail_v = {result['tail_v']:.5f} V")
    assert 0.217 < result["tail_v"] < 0.22


@pytest.mark.parametrize("old, new", [
    ("TAIL", "FOOT"), ("FEED0", "FOOT0"), ("FEED1", "FOOT1"),
], ids=["mux_without_tail", "mux_without_feed0", "mux_without_feed1"])
def test_steering_fails_on_a_missing_net(tmp_path, old, new):
    stub = stand_in("bench_mux2_1_steering_cells.sp")
    start = stub.index(".subckt cml_mux2_1")
    stub = stub[:start] + stub[start:].replace(old, new)
    with pytest.raises(SimulationError):
        run_steering(tmp_path, "missing", steering_levels(), stub=stub)


@pytest.mark.parametrize("old, new", [
    ("xdut.feed1", "xdut.feed2"), ("xdut.tail 0 1\nxsink", "xdut.tial 0 1\nxsink"),
], ids=["deck_probes_a_missing_feed", "deck_probes_a_missing_tail"])
def test_steering_fails_when_the_deck_probes_a_missing_net(tmp_path, old, new):
    def misspelt(body):
        assert body.count(old) == 1
        return body.replace(old, new)

    with pytest.raises(SimulationError):
        run_steering(tmp_path, "misspelt", steering_levels(), edit=misspelt)


def test_steering_fails_without_y_n(tmp_path):
    stub = stand_in("bench_mux2_1_steering_cells.sp")
    ports = ".subckt cml_mux2_1 A0 A0_N A1 A1_N S S_N Y Y_N VBIAS VDD VSS"
    assert stub.count(ports) == 1
    stub = stub.replace(ports, ports.replace(" Y_N", "", 1))
    stub = stub[:stub.index("byn Y_N")] + ".ends cml_mux2_1\n"
    with pytest.raises(SimulationError):
        run_steering(tmp_path, "no_y_n", steering_levels(), stub=stub)


@pytest.mark.parametrize("level", ["stub_feed_011", "stub_feed_off", "stub_drain", "stub_y_101"])
def test_steering_fails_on_a_missing_level(tmp_path, level):
    levels = steering_levels()
    del levels[level]
    with pytest.raises(SimulationError):
        run_steering(tmp_path, "no_level", levels)


def test_steering_fails_when_the_outputs_show_no_leak(tmp_path):
    with pytest.raises(SimulationError):
        run_steering(tmp_path, "no_leak", steering_levels(leaks=(0.0, 2.0)))


# Mux steering on the project's schematic cells

def schematic_cells():
    return "\n".join((ROOT / "cells" / f"{cell}.spice").read_text()
                     for cell in ("cml_bias_1", "cml_buf_1", "cml_mux2_1"))


@pytest.fixture(scope="module")
def schematic_steering(tmp_path_factory):
    result = simulate(tmp_path_factory.mktemp("schematic"), "as_drawn", "mux2_1_steering", schematic_cells(), {},
                      STEERING)
    print(f"schematic: off_share_pct = {result['off_share_pct']:.4f}, share_error_pct = "
          f"{result['share_error_pct']:.4f}, current_error_pct = {result['current_error_pct']:.6f}")
    return result


def test_steering_copies_agree_on_the_schematic(schematic_steering):
    assert 0.5 < schematic_steering["off_share_pct"] < 5
    assert schematic_steering["share_error_pct"] < 3
    assert schematic_steering["current_error_pct"] < 0.01


# Each edit is a mistake in the copies, and the named check must then miss its limit.
COPY_MISTAKES = {
    "s_source_at_vss": ((("xlowers LOWERS S LOWTAIL 0", "xlowers LOWERS S 0 0"),), "share_error_pct"),
    "gates_swapped": ((("xlowers LOWERS S LOWTAIL", "xlowers LOWERS S_N LOWTAIL"),
                       ("xlowersn LOWERSN S_N LOWTAIL", "xlowersn LOWERSN S LOWTAIL")), "share_error_pct"),
    "s_half_width": ((("xlowers LOWERS S LOWTAIL 0 sg13_lv_nmos w=8u l=0.13u ng=4",
                       "xlowers LOWERS S LOWTAIL 0 sg13_lv_nmos w=4u l=0.13u ng=2"),), "share_error_pct"),
    "sn_double_width": ((("xlowersn LOWERSN S_N LOWTAIL 0 sg13_lv_nmos w=8u l=0.13u ng=4",
                          "xlowersn LOWERSN S_N LOWTAIL 0 sg13_lv_nmos w=16u l=0.13u ng=8"),), "share_error_pct"),
    "s_drain_on_feed0": ((("elowers LOWERS 0 xdut.feed1 0 1", "elowers LOWERS 0 xdut.feed0 0 1"),), "share_error_pct"),
    "s_drain_and_source_swapped": ((("elowers LOWERS 0 xdut.feed1 0 1",
                                     "elowers LOWERS 0 xdut.tail 0 1\nelowfeed LOWFEED 0 xdut.feed1 0 1"),
                                    ("xlowers LOWERS S LOWTAIL 0", "xlowers LOWERS S LOWFEED 0")), "share_error_pct"),
    "pair_half_width": ((("xlowers LOWERS S LOWTAIL 0 sg13_lv_nmos w=8u l=0.13u ng=4",
                          "xlowers LOWERS S LOWTAIL 0 sg13_lv_nmos w=4u l=0.13u ng=2"),
                         ("xlowersn LOWERSN S_N LOWTAIL 0 sg13_lv_nmos w=8u l=0.13u ng=4",
                          "xlowersn LOWERSN S_N LOWTAIL 0 sg13_lv_nmos w=4u l=0.13u ng=2")), "current_error_pct"),
    "sink_short": ((("xsink SINK VBIAS 0 0 sg13_lv_nmos w=8u l=0.6u ng=2",
                     "xsink SINK VBIAS 0 0 sg13_lv_nmos w=8u l=0.3u ng=2"),), "current_error_pct"),
}


@pytest.mark.parametrize("mistake", COPY_MISTAKES)
def test_steering_checks_catch_a_wrong_copy(tmp_path, schematic_steering, mistake):
    edits, figure = COPY_MISTAKES[mistake]

    def wrong(body):
        for old, new in edits:
            assert body.count(old) == 1, f"no single {old!r}"
            body = body.replace(old, new)
        return body

    result = simulate(tmp_path, mistake, "mux2_1_steering", schematic_cells(), {}, STEERING, edit=wrong)
    print(f"{mistake}: off_share_pct = {result['off_share_pct']:.4f} (drawn {schematic_steering['off_share_pct']:.4f}), "
          f"share_error_pct = {result['share_error_pct']:.3f}, current_error_pct = {result['current_error_pct']:.3f}")
    assert result[figure] > STEERING_LIMITS[figure]
