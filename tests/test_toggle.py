# Toggle rate search
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sg13cml.characterise import corner
from sg13cml.characterise.corners import model_lines, spiceinit_lines
from sg13cml.characterise.ngspice import SimulationError, parse
from stand_ins import fake_ngspice
from sg13cml.toggle import (BUFFER, HALVINGS, HIGHEST_GHZ, LOWEST_GHZ, MIN_SWING_V, MUX, SCAN_STEP_GHZ, SearchError,
                            Toggled, check_netlists, deck, resolution, scan_rates, search, simulated)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
RUNNER = ROOT / "benches" / "buf_1_toggle.py"
MUX_RUNNER = ROOT / "benches" / "mux2_1_toggle.py"
STEP = resolution()
SCAN = scan_rates()
TYPICAL = corner("typ_1p20V_25C")


class Fake:
    """Swing function with a pass band below threshold, recording the rates it was asked for."""

    def __init__(self, threshold, passing=(0.4, 0.4), failing=(0.2, 0.2)):
        self.threshold = threshold
        self.passing = passing
        self.failing = failing
        self.rates = []

    def __call__(self, rate_ghz):
        self.rates.append(rate_ghz)
        return self.passing if rate_ghz <= self.threshold else self.failing


def runs_to(threshold):
    """Runs of a search whose first failing scan rate is the first above threshold."""
    return next(k for k, rate in enumerate(SCAN) if rate > threshold) + 1 + HALVINGS


def bisection(swing, lowest=LOWEST_GHZ, highest=HIGHEST_GHZ, steps=9):
    """The search as it was before the scan: nine halvings of the whole range."""
    passing, failing = lowest, highest
    for _ in range(steps):
        middle = (passing + failing) / 2
        if min(swing(middle)) >= MIN_SWING_V:
            passing = middle
        else:
            failing = middle
    return passing, failing


def test_scan_rates_and_run_count():
    print(f"scan {[round(rate, 4) for rate in SCAN]} GHz, then {HALVINGS} halvings to {STEP * 1e3:.1f} MHz")
    assert SCAN[0] == LOWEST_GHZ and SCAN[-1] == HIGHEST_GHZ
    assert all(0 < high - low <= SCAN_STEP_GHZ + 1e-9 for low, high in zip(SCAN, SCAN[1:]))
    assert len(SCAN) + HALVINGS <= 13
    assert STEP <= 0.020
    assert scan_rates(1.0, 2.0, 5.0) == [1.0, 2.0]
    assert scan_rates(1.0, 3.0, 0.5) == [1.0, 1.5, 2.0, 2.5, 3.0]


# Answer against a known threshold
@pytest.mark.parametrize("threshold", [LOWEST_GHZ + STEP / 3, 3.217, SCAN[2], SCAN[2] + STEP / 3,
                                       HIGHEST_GHZ - STEP / 3, HIGHEST_GHZ - 1e-3])
def test_answer_within_one_step_of_threshold(threshold):
    swing = Fake(threshold)
    found = search(swing)
    print(f"threshold {threshold:.4f} GHz, found {found.rate_ghz:.4f} GHz after {len(swing.rates)} runs")
    assert found.rate_ghz <= threshold < found.above_ghz
    assert found.step_ghz == pytest.approx(STEP)
    assert (found.swing_below_v, found.swing_above_v) == (0.4, 0.2)
    assert len(swing.rates) == runs_to(threshold) <= 13
    assert swing.rates[:runs_to(threshold) - HALVINGS] == SCAN[:runs_to(threshold) - HALVINGS]


@pytest.mark.parametrize("passing, failing", [((0.31, 0.45), (0.29, 0.35)), ((0.45, 0.31), (0.35, 0.29)),
                                              ((0.31, 0.45), (0.35, 0.29)), ((0.45, 0.31), (0.29, 0.35))],
                         ids=["y_smaller", "y_n_smaller", "y_then_y_n", "y_n_then_y"])
def test_smaller_output_swing_counts_in_both_orders(passing, failing):
    found = search(Fake(4.0, passing=passing, failing=failing))
    assert found.rate_ghz <= 4.0 < found.above_ghz
    assert (found.swing_below_v, found.swing_above_v) == (0.31, 0.29)


@pytest.mark.parametrize("passing, passes", [((MIN_SWING_V, 0.4), True), ((0.4, MIN_SWING_V - 1e-4), False)])
def test_swing_just_at_and_just_under_minimum(passing, passes):
    swing = Fake(5.0, passing=passing)
    if passes:
        assert search(swing).rate_ghz <= 5.0
    else:
        with pytest.raises(SearchError, match="lowest rate"):
            search(swing)


@pytest.mark.parametrize("short", [(MIN_SWING_V - 1e-6, 0.4), (0.4, MIN_SWING_V - 1e-6)])
def test_swing_just_under_minimum_is_the_first_failing_rate(short):
    swing = Fake(5.0, passing=(MIN_SWING_V, MIN_SWING_V), failing=short)
    found = search(swing)
    assert found.rate_ghz <= 5.0 < found.above_ghz
    assert (found.swing_below_v, found.swing_above_v) == (MIN_SWING_V, MIN_SWING_V - 1e-6)


# Scan must find a passing and a failing rate
def test_lowest_rate_failing_raises():
    swing = Fake(LOWEST_GHZ - 1e-6)
    with pytest.raises(SearchError, match="lowest rate"):
        search(swing)
    assert swing.rates == [LOWEST_GHZ]


def test_no_failing_rate_up_to_the_highest_raises():
    swing = Fake(HIGHEST_GHZ)
    with pytest.raises(SearchError, match="highest rate"):
        search(swing)
    assert swing.rates == SCAN


@pytest.mark.parametrize("lowest, highest, scan_step, halvings", [
    (3.0, 3.0, 1.9, 7), (4.0, 2.0, 1.9, 7), (0.0, 10.0, 1.9, 7), (0.5, 10.0, 0.0, 7), (0.5, 10.0, -1.9, 7),
    (0.5, 10.0, float("nan"), 7), (0.5, 10.0, "1.9", 7), (0.5, 10.0, 1.9, 0), (0.5, 10.0, 1.9, 2.5),
    (0.5, 10.0, 1.9, True),
])
def test_bad_range_step_or_halvings_fail(lowest, highest, scan_step, halvings):
    swing = Fake(1.0)
    with pytest.raises(ValueError):
        search(swing, lowest, highest, scan_step, halvings)
    assert swing.rates == []


# Swing that recovers above a failing rate
@pytest.mark.parametrize("bands, expected", [
    # fails from 3 to 5 GHz, so the scan stops at 4.3 GHz, where bisection's 5.25 GHz leads to the upper edge
    (((0.5, 3.0), (5.0, 7.0)), 3.0),
    # fails only from 4 to 4.5 GHz, which the scan meets at 4.3 GHz
    (((0.5, 4.0), (4.5, 7.0)), 4.0),
])
def test_swing_that_recovers_gives_the_rate_below_the_first_failure(bands, expected):
    def swing(rate_ghz):
        return (0.4, 0.4) if any(low <= rate_ghz <= high for low, high in bands) else (0.1, 0.1)

    found = search(swing)
    old = bisection(swing)
    print(f"pass bands {bands}: found {found.rate_ghz:.4f} GHz, bisection of the whole range {old[0]:.4f} GHz")
    assert found.rate_ghz <= expected < found.above_ghz
    assert found.step_ghz == pytest.approx(STEP)
    assert old[0] <= 7.0 < old[1]


def test_failing_window_narrower_than_the_scan_step_is_missed():
    # fails from 2.5 to 4.0 GHz only, between the scan rates 2.4 and 4.3 GHz
    assert any(rate < 2.5 for rate in SCAN) and not any(2.5 <= rate <= 4.0 for rate in SCAN)

    def swing(rate_ghz):
        return (0.1, 0.1) if 2.5 < rate_ghz < 4.0 or rate_ghz > 7.0 else (0.4, 0.4)

    found = search(swing)
    print(f"found {found.rate_ghz:.4f} GHz")
    assert found.rate_ghz <= 7.0 < found.above_ghz


# Failed or garbled runs
@pytest.mark.parametrize("garbage", [None, 0.4, "0.4 0.4", (0.4,), (0.4, 0.4, 0.4), (float("nan"), 0.4),
                                     (0.4, float("inf")), ("0.4", 0.4), (True, 0.4)])
@pytest.mark.parametrize("at_run", [0, 1, 4])
def test_garbled_swing_fails(garbage, at_run):
    rates = []

    def swing(rate_ghz):
        rates.append(rate_ghz)
        return garbage if len(rates) > at_run else Fake(3.0)(rate_ghz)

    with pytest.raises(SimulationError):
        search(swing)
    assert len(rates) == at_run + 1


@pytest.mark.parametrize("at_run", [0, 1, 6])
def test_failed_run_propagates(at_run):
    rates = []

    def swing(rate_ghz):
        rates.append(rate_ghz)
        if len(rates) > at_run:
            raise SimulationError(f"run {len(rates)}: ngspice exited with 1")
        return Fake(3.0)(rate_ghz)

    with pytest.raises(SimulationError, match=f"run {at_run + 1}:"):
        search(swing)


# Deck and its runs
def test_deck_samples_before_input_edges():
    text = deck(2.0, ["* header"], [ROOT / "cells" / "cml_buf_1.spice"])
    lines = text.splitlines()
    assert lines[0] == "* cml_buf_1 toggling at 2 GHz"
    assert "va A 0 dc {vdd-0.03} pulse({vdd-0.03} {vdd-0.33} 0 5e-11 5e-11 2e-10 5e-10)" in lines
    assert "van A_N 0 dc {vdd-0.33} pulse({vdd-0.33} {vdd-0.03} 0 5e-11 5e-11 2e-10 5e-10)" in lines
    assert "tran 0.5p 3e-09" in lines
    assert "meas tran y_high find v(y) at=2.5e-09" in lines
    assert "meas tran y_low find v(y) at=2.75e-09" in lines
    assert "xbias VBIAS VDDBIAS 0 cml_bias_1" in lines


@pytest.mark.parametrize("rate_ghz, fits", [(HIGHEST_GHZ, True), (HIGHEST_GHZ * 1.001, False), (0.0, False),
                                            (-1.0, False)])
def test_deck_needs_room_for_both_ramps(rate_ghz, fits):
    if fits:
        assert "5e-11 5e-11 0 1e-10)" in deck(rate_ghz, [], [])
    else:
        with pytest.raises(ValueError):
            deck(rate_ghz, [], [])


def test_simulated_reads_each_run_from_its_own_folder(tmp_path):
    program = fake_ngspice(tmp_path, f"cat {CASES / 'toggle_run_passing.out'}")
    swing = simulated(["* header"], [], tmp_path / "runs", program=program)
    assert swing(3.0) == (0.3047613, 0.3027295)
    assert swing(3.0) == (0.3047613, 0.3027295)
    folders = sorted(path.name for path in (tmp_path / "runs").iterdir())
    assert folders == ["00_3.0000ghz", "01_3.0000ghz"]
    assert (tmp_path / "runs" / "00_3.0000ghz" / "run.sp").read_text().startswith("* cml_buf_1 toggling at 3 GHz")


@pytest.mark.parametrize("case", ["toggle_run_nan.out", "toggle_run_missing.out", "toggle_run_meas_failed.out"])
def test_simulated_fails_on_garbled_log(tmp_path, case):
    program = fake_ngspice(tmp_path, f"cat {CASES / case}")
    with pytest.raises(SimulationError):
        simulated(["* header"], [], tmp_path / "runs", program=program)(3.0)


def test_simulated_fails_when_ngspice_fails(tmp_path):
    program = fake_ngspice(tmp_path, f"cat {CASES / 'toggle_run_passing.out'}; exit 1")
    with pytest.raises(SimulationError, match="exited with 1"):
        simulated(["* header"], [], tmp_path / "runs", program=program)(3.0)


# Netlist checks
def test_netlists_need_both_cells(tmp_path):
    check_netlists([ROOT / "cells" / "cml_buf_1.spice", ROOT / "cells" / "cml_bias_1.spice"])
    with pytest.raises(SearchError, match="cml_bias_1"):
        check_netlists([CASES / "toggle_buf_only.spice"])
    with pytest.raises(FileNotFoundError):
        check_netlists([tmp_path / "nothing.spice"])


def test_netlist_with_other_port_order_fails(tmp_path):
    text = (ROOT / "cells" / "cml_bias_1.spice").read_text()
    swapped = tmp_path / "cml_bias_1.spice"
    swapped.write_text(text.replace(".subckt cml_bias_1 VBIAS VDD VSS", ".subckt cml_bias_1 VDD VBIAS VSS"))
    assert swapped.read_text() != text
    with pytest.raises(SearchError, match="ports of cml_bias_1"):
        check_netlists([ROOT / "cells" / "cml_buf_1.spice", swapped])


# Command bench runner, with a stand-in ngspice on PATH
RATE_SCRIPT = """rate=$(head -1 run.sp | awk '{print $5}')
awk -v rate="$rate" 'BEGIN { s = (rate <= 3.3) ? 0.35 : 0.25; printf "y_swing = %g\\nyn_swing = %g\\n", s, s + 0.01 }'"""


def runner(tmp_path, netlist, program_body, environment=None, script=RUNNER):
    fake_ngspice(tmp_path, program_body)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    variables = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "dir"),
                 "SIGNOFF_CORNER": "typ_1p20V_25C"}
    variables.update(environment or {})
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), PATH=f"{tmp_path}:{os.environ['PATH']}", **variables)
    env = {name: value for name, value in env.items() if value}
    process = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=env, capture_output=True, text=True,
                             timeout=120)
    print(process.stdout + process.stderr)
    return process


@pytest.fixture
def both_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "cml_buf_1.spice").read_text() + (ROOT / "cells" / "cml_bias_1.spice").read_text())
    return netlist


def test_runner_prints_rate_and_swings(tmp_path, both_cells):
    process = runner(tmp_path, both_cells, RATE_SCRIPT)
    assert process.returncode == 0
    figures = parse(process.stdout, ("toggle_ghz", "swing_below_v", "swing_above_v"), source="runner")
    assert figures["toggle_ghz"] <= 3.3 < figures["toggle_ghz"] + STEP
    assert (figures["swing_below_v"], figures["swing_above_v"]) == (0.35, 0.25)
    assert len(list((tmp_path / "dir" / "toggle").iterdir())) == runs_to(3.3)


@pytest.mark.parametrize("netlist, body, environment", [
    ("both", RATE_SCRIPT + "; exit 1", None),
    ("both", "echo 'y_swing = 0.35'", None),
    ("both", "echo 'y_swing = 0.35'; echo 'yn_swing = 0.35'", None),
    (CASES / "toggle_buf_only.spice", RATE_SCRIPT, None),
    ("both", RATE_SCRIPT, {"SIGNOFF_HEADER": ""}),
    ("both", RATE_SCRIPT, {"SIGNOFF_HEADER": "/nonexistent/header.spice"}),
])
def test_runner_fails_without_figures(tmp_path, both_cells, netlist, body, environment):
    process = runner(tmp_path, both_cells if netlist == "both" else netlist, body, environment)
    assert process.returncode != 0
    assert "toggle_ghz" not in process.stdout


# Second method on the extracted cells
@pytest.fixture(scope="module")
def extracted():
    netlists = [EXTRACTED / f"{name}.spice" for name in ("cml_buf_1", "cml_bias_1")]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing; run make extract first")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be loaded")
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    return netlists


@pytest.fixture(scope="module")
def searched(extracted, tmp_path_factory):
    header = [*model_lines(TYPICAL), f".temp {TYPICAL.temp:g}", f".param vdd={TYPICAL.vdd:g}"]
    print(f"search the extracted cml_buf_1 at {TYPICAL.name}")
    return search(simulated(header, extracted, tmp_path_factory.mktemp("search")))


def fixed_rate_runs(case, netlists, found_ghz, tmp_path_factory, label, names):
    """Run the separate meas deck tests/cases/CASE at 0.9 and 1.1 times the rate found; the figures NAMES by factor."""
    template = (CASES / case).read_text()
    cells = "\n".join(f'.include "{path}"' for path in netlists)
    results = {}
    for factor in (0.9, 1.1):
        rate = factor * found_ghz
        folder = tmp_path_factory.mktemp(f"{label}_{factor}")
        text = template.replace("@MODELS@", "\n".join(model_lines(TYPICAL))).replace("@CELLS@", cells)
        text = text.replace("@TEMP@", f"{TYPICAL.temp:g}").replace("@VDD@", f"{TYPICAL.vdd:g}")
        (folder / "fixed.sp").write_text(text.replace("@RATE_GHZ@", f"{rate:.6g}"))
        (folder / ".spiceinit").write_text("\n".join(spiceinit_lines()) + "\n")
        print(f"run {case} at {rate:.4f} GHz")
        process = subprocess.run(["ngspice", "-b", "fixed.sp"], cwd=folder, capture_output=True, text=True,
                                 timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
        assert process.returncode == 0, process.stdout + process.stderr
        results[factor] = parse(process.stdout, names, source=str(folder))
        print(f"  {results[factor]}")
    return results


@pytest.fixture(scope="module")
def fixed(extracted, searched, tmp_path_factory):
    """The separate meas deck at 0.9 and 1.1 times the rate found, by factor."""
    return fixed_rate_runs("toggle_fixed.sp", extracted, searched.rate_ghz, tmp_path_factory, "fixed",
                           ("y_swing", "yn_swing", "y_peak", "yn_peak"))


def test_fixed_rate_deck_brackets_the_search(searched, fixed):
    print(f"search found {searched.rate_ghz:.4f} GHz")
    below, above = fixed[0.9], fixed[1.1]
    assert below["y_swing"] >= MIN_SWING_V and below["yn_swing"] >= MIN_SWING_V
    assert min(above["y_swing"], above["yn_swing"]) < MIN_SWING_V


@pytest.mark.xfail(strict=False, reason="peak to peak over a period counts the input feedthrough and the output's "
                                        "travel after the input edge, so it stays above 0.30 V at 1.1x the rate found")
def test_peak_to_peak_brackets_the_search(searched, fixed):
    below, above = fixed[0.9], fixed[1.1]
    assert below["y_peak"] >= MIN_SWING_V and below["yn_peak"] >= MIN_SWING_V
    assert min(above["y_peak"], above["yn_peak"]) < MIN_SWING_V


def test_netlist_defining_a_cell_twice_fails():
    with pytest.raises(SearchError, match="holds 2 .subckt cml_bias_1"):
        check_netlists([ROOT / "cells" / "cml_buf_1.spice", ROOT / "cells" / "cml_bias_1.spice",
                        ROOT / "cells" / "cml_bias_1.spice"])


# Decks of each toggled cell
def test_buffer_deck_is_unchanged():
    print("compare the buffer's deck with the one written before the mux was added")
    assert deck(2.0, ["* header"], []) == (CASES / "toggle_buf_1_deck.sp").read_text()
    assert deck(2.0, ["* header"], [], BUFFER) == (CASES / "toggle_buf_1_deck.sp").read_text()


def test_mux_deck_toggles_select_with_data_apart():
    text = deck(2.0, ["* header"], [ROOT / "cells" / "cml_mux2_1.spice"], MUX)
    lines = text.splitlines()
    assert lines[0] == "* cml_mux2_1 toggling at 2 GHz"
    assert f'.include "{ROOT / "cells" / "cml_mux2_1.spice"}"' in lines

    # A0 low, A1 high, so that Y follows S
    assert "va0 A0 0 {vdd-0.33}" in lines and "va0n A0_N 0 {vdd-0.03}" in lines
    assert "va1 A1 0 {vdd-0.03}" in lines and "va1n A1_N 0 {vdd-0.33}" in lines
    assert "vs S 0 dc {vdd-0.03} pulse({vdd-0.03} {vdd-0.33} 0 5e-11 5e-11 2e-10 5e-10)" in lines
    assert "vsn S_N 0 dc {vdd-0.33} pulse({vdd-0.33} {vdd-0.03} 0 5e-11 5e-11 2e-10 5e-10)" in lines
    assert "xdut A0 A0_N A1 A1_N S S_N Y Y_N VBIAS VDD 0 cml_mux2_1" in lines
    assert "xload Y Y_N Z Z_N VBIAS VDDLOAD 0 cml_buf_1" in lines
    assert "xbias VBIAS VDDBIAS 0 cml_bias_1" in lines
    assert "meas tran y_high find v(y) at=2.5e-09" in lines
    assert "meas tran y_low find v(y) at=2.75e-09" in lines
    sources = [line.split()[1] for line in lines if line.startswith("v")]
    assert sorted(sources) == sorted(["VDDBIAS", "VDD", "VDDLOAD", "A0", "A0_N", "A1", "A1_N", "S", "S_N"])


@pytest.mark.parametrize("drive, held, message", [
    ("S", (("A0", 1), ("A1", 0)), "does not follow"),
    ("S", (("A0", 1), ("A1", 1)), "does not follow"),
    ("S", (("A0", 0), ("A1", 0)), "does not follow"),
    ("S", (("A0", 0),), "once each"),
    ("S", (("A0", 0), ("A1", 1), ("A1", 1)), "once each"),
    ("A0", (("A1", 1), ("S", 1)), "does not follow"),
    ("S", (("A0", 0), ("A1", 2)), "not 0 or 1"),
    ("B", (("A0", 0), ("A1", 1)), "once each"),
])
def test_mux_held_levels_must_let_y_follow_the_driven_pair(drive, held, message):
    with pytest.raises(ValueError, match=message):
        Toggled("cml_mux2_1", drive, held)


def test_toggled_cell_must_be_known():
    with pytest.raises(ValueError, match="no cell"):
        Toggled("nokit_mux2_1", "S", (("A0", 0), ("A1", 1)))
    assert Toggled("cml_mux2_1", "A0", (("A1", 1), ("S", 0))).cells == ("cml_mux2_1", "cml_buf_1", "cml_bias_1")
    assert BUFFER.cells == ("cml_buf_1", "cml_bias_1")


def test_simulated_writes_the_mux_deck(tmp_path):
    program = fake_ngspice(tmp_path, f"cat {CASES / 'toggle_run_passing.out'}")
    swing = simulated(["* header"], [], tmp_path / "runs", program=program, toggled=MUX)
    assert swing(3.0) == (0.3047613, 0.3027295)
    text = (tmp_path / "runs" / "00_3.0000ghz" / "run.sp").read_text()
    assert text.startswith("* cml_mux2_1 toggling at 3 GHz")
    assert "\nvs S 0 dc {vdd-0.03} pulse(" in text


def test_mux_netlists_need_all_three_cells(tmp_path):
    cells = [ROOT / "cells" / f"{name}.spice" for name in ("cml_mux2_1", "cml_buf_1", "cml_bias_1")]
    check_netlists(cells, MUX)
    for left_out in range(3):
        name = ("cml_mux2_1", "cml_buf_1", "cml_bias_1")[left_out]
        with pytest.raises(SearchError, match=f"holds 0 .subckt {name}"):
            check_netlists(cells[:left_out] + cells[left_out + 1:], MUX)

    # the same ports in another order
    text = cells[0].read_text()
    swapped = tmp_path / "cml_mux2_1.spice"
    swapped.write_text(text.replace(".subckt cml_mux2_1 A0 A0_N A1 A1_N S S_N", ".subckt cml_mux2_1 S S_N A0 A0_N A1 A1_N"))
    assert swapped.read_text() != text
    with pytest.raises(SearchError, match="ports of cml_mux2_1"):
        check_netlists([swapped, *cells[1:]], MUX)


@pytest.fixture
def mux_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{name}.spice").read_text()
                               for name in ("cml_mux2_1", "cml_buf_1", "cml_bias_1")))
    return netlist


def test_mux_runner_prints_rate_and_swings(tmp_path, mux_cells):
    process = runner(tmp_path, mux_cells, RATE_SCRIPT, script=MUX_RUNNER)
    assert process.returncode == 0
    assert process.stdout.startswith("toggle search of cml_mux2_1 through S (A0 low, A1 high) at typ_1p20V_25C")
    figures = parse(process.stdout, ("toggle_ghz", "swing_below_v", "swing_above_v"), source="runner")
    assert figures["toggle_ghz"] <= 3.3 < figures["toggle_ghz"] + STEP
    assert (figures["swing_below_v"], figures["swing_above_v"]) == (0.35, 0.25)
    folders = sorted((tmp_path / "dir" / "toggle").iterdir())
    assert len(folders) == runs_to(3.3)
    assert all((folder / "run.sp").read_text().startswith("* cml_mux2_1 toggling at") for folder in folders)


@pytest.mark.parametrize("netlist, body, environment", [
    ("mux", RATE_SCRIPT + "; exit 1", None),
    ("mux", "echo 'y_swing = 0.35'", None),
    ("mux", "echo 'y_swing = 0.35'; echo 'yn_swing = 0.35'", None),
    ("buffer", RATE_SCRIPT, None),
    ("mux", RATE_SCRIPT, {"SIGNOFF_HEADER": ""}),
    ("mux", RATE_SCRIPT, {"SIGNOFF_DIR": ""}),
    ("mux", RATE_SCRIPT, {"SIGNOFF_HEADER": "/nonexistent/header.spice"}),
])
def test_mux_runner_fails_without_figures(tmp_path, mux_cells, both_cells, netlist, body, environment):
    process = runner(tmp_path, mux_cells if netlist == "mux" else both_cells, body, environment, script=MUX_RUNNER)
    assert process.returncode != 0
    assert "toggle_ghz" not in process.stdout


# Second method on the extracted mux
@pytest.fixture(scope="module")
def extracted_mux():
    netlists = [EXTRACTED / f"{name}.spice" for name in ("cml_mux2_1", "cml_buf_1", "cml_bias_1")]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing; run make extract first")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be loaded")
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    return netlists


@pytest.fixture(scope="module")
def searched_mux(extracted_mux, tmp_path_factory):
    header = [*model_lines(TYPICAL), f".temp {TYPICAL.temp:g}", f".param vdd={TYPICAL.vdd:g}"]
    print(f"search the extracted cml_mux2_1 through S at {TYPICAL.name}")
    return search(simulated(header, extracted_mux, tmp_path_factory.mktemp("search_mux"), toggled=MUX))


def test_mux_fixed_rate_deck_brackets_the_search(extracted_mux, searched_mux, tmp_path_factory):
    results = fixed_rate_runs("toggle_mux2_1_fixed.sp", extracted_mux, searched_mux.rate_ghz, tmp_path_factory,
                              "fixed_mux", ("y_swing", "yn_swing"))
    print(f"search found {searched_mux.rate_ghz:.4f} GHz")
    below, above = results[0.9], results[1.1]
    assert below["y_swing"] >= MIN_SWING_V and below["yn_swing"] >= MIN_SWING_V
    assert min(above["y_swing"], above["yn_swing"]) < MIN_SWING_V
