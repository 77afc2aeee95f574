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
