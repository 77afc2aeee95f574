# Bias loop bench: break, loop gain, margins and disturbance
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sg13cml import loop
from sg13cml.characterise.corners import FAST_COLD, kit_ngspice
from sg13cml.characterise.ngspice import Run, run

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
CELLS = (CASES / "loop_cells.spice").read_text()
RUNNER = ROOT / "benches" / "bias_1_loop.py"


def two_pole(frequency, dc_gain, first_pole, second_pole):
    return dc_gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))


def two_pole_margin(dc_gain, first_pole, second_pole):
    """(phase margin in degrees, unity-gain frequency) from the quadratic in the square of the frequency."""
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole ** 2 + 1 / second_pole ** 2
    c = 1 - dc_gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / first_pole) + math.atan(unity / second_pole)), unity


# the two-pole case: 1 mS * 100 kOhm, then 1 mS * (2 kOhm || 2 kOhm), poles of 100 kOhm * 1 pF and 1 kOhm * 1 pF
TWO_POLE_GAIN = 100.0
TWO_POLE_POLES = (1 / (2 * math.pi * 100e3 * 1e-12), 1 / (2 * math.pi * 1e3 * 1e-12))


def sweep():
    decades = math.log10(loop.SWEEP_STOP / loop.SWEEP_START)
    return np.logspace(math.log10(loop.SWEEP_START), math.log10(loop.SWEEP_STOP),
                       int(round(decades * loop.POINTS_PER_DECADE)) + 1)


# margin on synthetic loops
def test_margin_second_pole_at_unity():
    # Unity falls on the second pole exactly, so the margin is 135 deg less atan(1000).
    frequency = sweep()
    gain = two_pole(frequency, math.sqrt(2 * (1 + 1e6)), 1e5, 1e8)
    phase_margin, unity = loop.margin(frequency, gain)
    print(f"second pole at unity: {phase_margin:.4f} deg at {unity:.4g} Hz")
    assert phase_margin == pytest.approx(135 - math.degrees(math.atan(1000)), abs=0.05)
    assert unity == pytest.approx(1e8, rel=5e-3)


@pytest.mark.parametrize("target", [59.9, 60.1])
def test_margin_just_past_sixty(target):
    unity, first_pole = 1e7, 1e5
    second_pole = unity / math.tan(math.radians(180 - target - math.degrees(math.atan(unity / first_pole))))
    dc_gain = math.sqrt((1 + (unity / first_pole) ** 2) * (1 + (unity / second_pole) ** 2))
    expected, expected_unity = two_pole_margin(dc_gain, first_pole, second_pole)
    assert expected == pytest.approx(target, abs=1e-9)
    phase_margin, found_unity = loop.margin(sweep(), two_pole(sweep(), dc_gain, first_pole, second_pole))
    print(f"target {target} deg: {phase_margin:.4f} deg")
    assert phase_margin == pytest.approx(target, abs=0.03)
    assert (phase_margin >= 60) == (target >= 60)
    assert found_unity == pytest.approx(expected_unity, rel=5e-3)


@pytest.mark.parametrize("points, expected", [
    ([(1e3, 10, -10), (1e4, 0.1, -110), (1e5, 10, -150), (1e6, 0.1, -150)], (30.0, math.sqrt(1e11))),
    ([(1e3, 10, -80), (1e4, 0.1, -160), (1e5, 10, -60), (1e6, 0.1, -20)], (60.0, math.sqrt(1e7))),
])
def test_margin_takes_least_of_several_crossings(points, expected):
    frequency = np.array([point[0] for point in points])
    gain = np.array([size * np.exp(1j * math.radians(angle)) for _, size, angle in points])
    phase_margin, unity = loop.margin(frequency, gain)
    assert phase_margin == pytest.approx(expected[0])
    assert unity == pytest.approx(expected[1])


def test_margin_never_below_unity_fails():
    with pytest.raises(loop.LoopError, match="stays above unity"):
        loop.margin(sweep(), two_pole(sweep(), 1e9, 1e5, 1e15))


def test_margin_never_above_unity_fails():
    with pytest.raises(loop.LoopError, match="never crosses unity"):
        loop.margin(sweep(), two_pole(sweep(), 0.9, 1e5, 1e8))


def test_margin_positive_feedback_fails():
    with pytest.raises(loop.LoopError, match="not negative feedback"):
        loop.margin(sweep(), -two_pole(sweep(), 100, 1e5, 1e8))


def test_margin_garbled_input_fails():
    with pytest.raises(loop.LoopError):
        loop.margin([1e3, 1e4], [10.0])
    with pytest.raises(loop.LoopError):
        loop.margin([1e4, 1e3], [10.0, 0.1])
    with pytest.raises(loop.LoopError):
        loop.margin([1e3, 1e4], [10.0, float("nan")])


# Tian's gain on a two-port with a known return ratio
def test_tian_on_unilateral_two_port():
    # Nodes x and y joined by the injection source (+ on x); currents into the network are
    # a*vx + b*vy at x and c*vy at y, so the loop gain is b / (a + c).
    a, b, c = 2e-3 + 1e-3j, 0.5 - 0.2j, 1e-3 + 3e-3j
    voltage_v = b / (a + b + c) + c / (a + b + c)
    voltage_i = c * (voltage_v - 1)
    current_v = 1 / (a + b + c)
    current_i = c * current_v
    gain = loop.tian([voltage_v] * 2, [voltage_i] * 2, [current_v] * 2, [current_i] * 2)
    assert gain[0] == pytest.approx(b / (a + c))


# Tian's injection on a small circuit
def two_pole_case(folder, text):
    """Loop gain of a case opened at vbias and vgate by the bench's own break and injections."""
    lines = [text.rstrip(), *loop.break_lines("vbias", "vgate"), ".control", *loop.injection_lines(),
             "let deck_done = 1", "print deck_done", "quit", ".endc", ".end", ""]
    run(Run(folder, "\n".join(lines), ("deck_done",)), timeout=120)
    return loop.loop_gain(folder / loop.GAIN_FILE)


def test_tian_break_matches_two_pole_circuit(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so ngspice's OSDI lines cannot be written")
    print("ngspice: two-stage transconductor loop")
    frequency, gain = two_pole_case(tmp_path, (CASES / "loop_two_pole.sp").read_text())

    first_pole, second_pole = TWO_POLE_POLES
    expected, expected_unity = two_pole_margin(TWO_POLE_GAIN, first_pole, second_pole)
    phase_margin, unity = loop.margin(frequency, gain)
    print(f"two-pole circuit: {phase_margin:.3f} deg at {unity:.4g} Hz, expected {expected:.3f} deg")
    assert abs(gain[0]) == pytest.approx(TWO_POLE_GAIN, rel=1e-3)
    assert phase_margin == pytest.approx(expected, abs=1.0)
    assert unity == pytest.approx(expected_unity, rel=0.01)

    # a gain off by two would be caught
    doubled, _ = two_pole_margin(2 * TWO_POLE_GAIN, first_pole, second_pole)
    assert abs(doubled - expected) > 5


def test_tian_break_sign_swapped_fails(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so ngspice's OSDI lines cannot be written")
    text = (CASES / "loop_two_pole.sp").read_text().replace("g2 0 vbias stage 0 1m", "g2 vbias 0 stage 0 1m")
    frequency, gain = two_pole_case(tmp_path, text)
    with pytest.raises(loop.LoopError, match="not negative feedback"):
        loop.margin(frequency, gain)


# A break turned round must not give the known margin, so that the case above guards both sources.
@pytest.mark.parametrize("old, new", [("iinject 0 vbias", "iinject vbias 0"),
                                      ("vinject vbias vgate", "vinject vgate vbias")])
def test_two_pole_case_rejects_a_break_turned_round(tmp_path, monkeypatch, old, new):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so ngspice's OSDI lines cannot be written")
    right = loop.break_lines

    # turn one source of the break round
    def turned(*arguments):
        lines = right(*arguments)
        assert sum(line.lower().startswith(old) for line in lines) == 1, f"no line {old} in {lines}"
        return [new + line[len(old):] if line.lower().startswith(old) else line for line in lines]

    monkeypatch.setattr(loop, "break_lines", turned)
    print(f"ngspice: two-stage loop with {new}")
    frequency, gain = two_pole_case(tmp_path, (CASES / "loop_two_pole.sp").read_text())
    expected, _ = two_pole_margin(TWO_POLE_GAIN, *TWO_POLE_POLES)
    try:
        phase_margin, _ = loop.margin(frequency, gain)
    except loop.LoopError as error:
        print(f"turned break: {error}")
        return
    print(f"turned break: {phase_margin:.3f} deg, known {expected:.3f} deg")
    assert abs(phase_margin - expected) > 1.0


# loop break in the deck
def test_deck_break_sources_and_port(tmp_path):
    decks = written_decks(tmp_path)
    for load, text in decks.items():
        statements, depth = [], 0
        for line in loop.logical_lines(text):
            word = line.split()[0].lower()
            depth += word == ".subckt"
            if depth == 0:
                statements.append(line.split())
            depth -= word == ".ends"
        sources = {words[0].lower(): [node.upper() for node in words[1:3]] for words in statements
                   if words[0].lower() in ("vinject", "iinject")}
        print(f"{load}: break sources {sources}")

        # voltage source from VBIAS (+) to the break port, current into VBIAS
        assert sources == {"vinject": ["VBIAS", loop.BREAK_PORT], "iinject": ["0", "VBIAS"]}

        # the port reaches only the opened bias cell and the voltage source
        users = [words[0].lower() for words in statements
                 if not words[0].startswith(".") and loop.BREAK_PORT in [word.upper() for word in words[1:]]]
        assert users == ["xbias", "vinject"]
        bias = next(words for words in statements if words[0].lower() == "xbias")
        assert [word.upper() for word in bias[1:]] == ["VBIAS", "VDDBIAS", "0", loop.BREAK_PORT,
                                                       "CML_BIAS_1_OPEN"]

        # the injections step the sources that the break holds
        control = "\n".join(loop.injection_lines())
        assert "i(vinject)" in control and "alter iinject acmag = 1" in control


# loop break in the netlist
def test_open_loop_moves_both_sinks():
    text, sinks = loop.open_loop(CELLS)
    assert sinks == ["X19", "X35"]
    lines = text.splitlines()
    assert lines[0] == ".subckt cml_bias_1_open VBIAS VDD VSS VGATE"
    assert "X19 VSS VGATE rtail VSS sg13_lv_nmos ad=1.36p pd=8.68u w=4u l=0.6u" in lines
    assert "X35 rtail VGATE VSS VSS sg13_lv_nmos w=4u l=0.6u" in lines
    assert "X8 VSS VBIAS VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u w=4u l=4u" in lines
    assert "Cw21 VBIAS rtail 2.8549e-16" in lines
    assert lines[-1] == ".ends cml_bias_1_open"


def test_open_loop_on_schematic():
    _, sinks = loop.open_loop((ROOT / "cells" / "cml_bias_1.spice").read_text())
    assert sinks == ["XM3", "XM4"]


@pytest.mark.parametrize("old, new, message", [
    ("X19 VSS VBIAS rtail", "X19 VSS VBIAS VSS", None),
    ("X19 VSS VBIAS rtail VSS sg13_lv_nmos ad=1.36p pd=8.68u w=4u l=0.6u", "X19 VSS VBIAS rtail VSS sg13_lv_nmos w=4u l=0.5u", "without l="),
    ("X5 vhigh ampd VBIAS", "X5 vhigh VBIAS ampd", "unexpected device"),
    ("X35 rtail VBIAS VSS VSS sg13_lv_nmos", "X35 rtail VBIAS VSS sg13_lv_nmos", "3 nodes"),
    (".ends cml_bias_1\n", "", "no .ends"),
    ("X26 rlow vhigh rcs", "X26 rlow vhigh VGATE", "already has a net"),
    ("X19 VSS VBIAS rtail VSS sg13_lv_nmos ad=1.36p pd=8.68u w=4u l=0.6u", "X19 VSS VBIAS rtail VSS sg13_lv_nmos w=4u l=six", "not a SPICE number"),
    (".subckt cml_bias_1 VBIAS VDD VSS", ".subckt cml_bias_2 VBIAS VDD VSS", "no .subckt"),
])
def test_open_loop_garbled_fails(old, new, message):
    assert old in CELLS
    text = CELLS.replace(old, new)
    if message is None:
        text = text.replace("X35 rtail VBIAS VSS VSS", "X35 VSS VBIAS VSS VSS")
        message = "no replica sink"
    with pytest.raises(loop.LoopError, match=message):
        loop.open_loop(text)


def test_open_loop_twice_defined_fails():
    with pytest.raises(loop.LoopError, match="defined 2 times"):
        loop.open_loop(CELLS + CELLS)


def test_spice_numbers():
    assert loop.spice_number("0.6u") == pytest.approx(0.6e-6)
    assert loop.spice_number("2.38um") == pytest.approx(2.38e-6)
    assert loop.spice_number("1meg") == pytest.approx(1e6)
    assert loop.spice_number("5M") == pytest.approx(5e-3)
    assert loop.spice_number("1e15") == pytest.approx(1e15)
    with pytest.raises(loop.LoopError):
        loop.spice_number("u6")


# disturbance and settling
def decay(size, constant, stop=202e-9, edge=2e-9, shift=0.0):
    time = np.linspace(0, stop, 20201)
    value = 0.5 + np.where(time > edge, shift + size * np.exp(-(time - edge) / constant), 0.0)
    return time, value, edge


def test_disturbance_of_a_decay():
    time, value, edge = decay(5e-3, 10e-9)
    peak, settle = loop.disturbance(time, value, edge)
    assert peak == pytest.approx(5e-3, rel=1e-3)
    assert settle == pytest.approx(10e-9 * math.log(10), abs=0.05e-9)


def test_disturbance_settles_to_a_new_level():
    time, value, edge = decay(5e-3, 10e-9, shift=3e-3)
    peak, settle = loop.disturbance(time, value, edge)
    assert peak == pytest.approx(8e-3, rel=1e-3)
    assert settle == pytest.approx(10e-9 * math.log(5 / 0.8), abs=0.05e-9)


def test_disturbance_of_a_clean_step_settles_at_once():
    time, value, edge = decay(0.0, 10e-9, shift=0.5e-3)
    peak, settle = loop.disturbance(time, value, edge)
    assert peak == pytest.approx(0.5e-3, rel=1e-3)
    assert settle <= 10e-12


def test_disturbance_of_a_small_kick_is_timed():
    time, value, edge = decay(0.2e-3, 1e-9)
    peak, settle = loop.disturbance(time, value, edge)
    assert peak == pytest.approx(0.2e-3, rel=2e-2)
    assert settle == pytest.approx(1e-9 * math.log(10), abs=0.05e-9)


def test_disturbance_without_movement_fails():
    time, value, edge = decay(0.0, 10e-9)
    with pytest.raises(loop.LoopError, match="does not move"):
        loop.disturbance(time, value, edge)


def test_disturbance_not_settled_fails():
    time, value, edge = decay(0.0, 10e-9)
    value = value + 5e-3 * np.clip((time - edge) / 200e-9, 0, None) ** 2
    with pytest.raises(loop.LoopError, match="still moves"):
        loop.disturbance(time, value, edge)
    time, value, edge = decay(5e-3, 10e-9)
    value = value + 2e-3 * np.sin(2 * np.pi * time / 7e-9) * (time > edge)
    with pytest.raises(loop.LoopError):
        loop.disturbance(time, value, edge)


def test_disturbance_moving_before_edge_fails():
    time, value, edge = decay(5e-3, 10e-9)
    value = value + 1e-3 * (time < 1e-9)
    with pytest.raises(loop.LoopError, match="before the edge"):
        loop.disturbance(time, value, edge)


def test_disturbance_edge_outside_window_fails():
    time, value, _ = decay(5e-3, 10e-9)
    with pytest.raises(loop.LoopError, match="outside the window"):
        loop.disturbance(time, value, 300e-9)


# worst of each pair
def result(phase_margin, disturbance, settle):
    return {"phase_margin": phase_margin, "unity": 30e6, "disturbance": disturbance, "settle": settle}


@pytest.mark.parametrize("swap", [False, True])
def test_figures_pick_worst_in_both_orders(swap):
    first, second = result(65.0, 0.2e-3, 3e-9), result(75.0, 0.4e-3, 1e-9)
    one, row = (second, first) if swap else (first, second)
    values = loop.figures(one, row)
    assert values["phase_margin_deg"] == 65.0
    assert values["disturbance_mv"] == pytest.approx(0.4)
    assert values["settle_ns"] == pytest.approx(3.0)
    assert values["phase_margin_one_deg"] == one["phase_margin"]
    assert values["unity_row_mhz"] == pytest.approx(30.0)


# tables that ngspice writes
def test_read_table_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "table.dat"
    names = ["time", "v(vbias)"]
    with pytest.raises(loop.LoopError, match="no data file"):
        loop.read_table(path, names)
    path.write_text(" time v(vdd)\n 0 0.5\n 1e-9 0.5\n")
    with pytest.raises(loop.LoopError, match="heading"):
        loop.read_table(path, names)
    path.write_text(" time v(vbias)\n 0 0.5\n 1e-9 oops\n")
    with pytest.raises(loop.LoopError, match="unreadable"):
        loop.read_table(path, names)
    path.write_text(" time v(vbias)\n 0 0.5\n 1e-9 0.5 0.1\n")
    with pytest.raises(loop.LoopError, match="columns"):
        loop.read_table(path, names)
    path.write_text(" time v(vbias)\n 0 0.5\n")
    with pytest.raises(loop.LoopError, match="fewer than two"):
        loop.read_table(path, names)
    path.write_text(" time v(vbias)\n 0 0.5\n 1e-9 nan\n")
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.read_table(path, names)


def test_measure_without_output_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="no data file"):
        loop.measure(tmp_path)


# runner exit codes
FAKE_DONE = "vbias_op = 0.5\\ndeck_done = 1\\nloop_error_mv = 1.5\\npmos_margin_v = 0.4\\nnmos_margin_v = 0.3\\n"


def runner(tmp_path, fake_output, *arguments, corner="typ_1p20V_25C"):
    """Runs the bench with a stand-in ngspice that prints fake_output and writes no tables."""
    return bench_with(tmp_path, f"printf '{fake_output}'", *arguments, corner=corner)


def bench_with(tmp_path, body, *arguments, corner="typ_1p20V_25C"):
    """Runs the bench with a stand-in ngspice, a shell script of body."""
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PATH"] = f"{program.parent}:{environment['PATH']}"
    environment["PYTHONPATH"] = str(ROOT / "src")
    command = [sys.executable, str(RUNNER), "--corner", corner, "--folder", str(tmp_path / "runs"), *arguments]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def test_runner_fails_on_missing_output_line(tmp_path):
    done = runner(tmp_path, "vbias_op = 0.5\\n", "--netlist", str(CASES / "loop_cells.spice"))
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "deck_done" in done.stderr
    assert "phase_margin" not in done.stdout


def test_runner_fails_without_tables(tmp_path):
    done = runner(tmp_path, FAKE_DONE, "--netlist", str(CASES / "loop_cells.spice"))
    assert done.returncode != 0
    assert "no data file" in done.stderr
    assert "phase_margin" not in done.stdout


def test_runner_fails_without_buffer(tmp_path):
    netlist = tmp_path / "bias_only.spice"
    netlist.write_text(CELLS.split("* cml_buf_1")[0])
    done = runner(tmp_path, "", "--netlist", str(netlist))
    assert done.returncode != 0
    assert "no cml_buf_1" in done.stderr


def test_runner_takes_each_figure_from_its_own_run(tmp_path):
    # Every folder prints amplifier values of its own, so a figure read from the wrong run shows.
    stand_in = CASES / "loop_ngspice.py"
    done = bench_with(tmp_path, f'exec "{sys.executable}" "{stand_in}" "$@"', "--netlist",
                      str(CASES / "loop_cells.spice"))
    print(done.stdout, done.stderr)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    figures = {name: float(value) for name, value in printed.items()}

    # amplifier figures from the amplifier run alone
    assert figures["loop_error_mv"] == -2.5
    assert figures["pmos_margin_v"] == 0.21 and figures["nmos_margin_v"] == 0.18
    assert figures["amp_margin_v"] == 0.18

    # loop figures from each load's tables, against the two-pole margins and the kicks
    one = two_pole_margin(100.0, 1.6e6, 160e6)
    row = two_pole_margin(300.0, 0.8e6, 120e6)
    print(f"known margins: one {one[0]:.3f} deg, row {row[0]:.3f} deg")
    assert figures["phase_margin_one_deg"] == pytest.approx(one[0], abs=0.05)
    assert figures["phase_margin_row_deg"] == pytest.approx(row[0], abs=0.05)
    assert figures["unity_one_mhz"] == pytest.approx(one[1] * 1e-6, rel=2e-3)
    assert figures["unity_row_mhz"] == pytest.approx(row[1] * 1e-6, rel=2e-3)
    assert figures["phase_margin_deg"] == figures["phase_margin_row_deg"]

    # The kick starts one 0.1 ns sample after the edge, so its peak and its decay are one step late.
    for load, size, constant in (("one", 2.0, 5.0), ("row", 3.0, 8.0)):
        assert figures[f"disturbance_{load}_mv"] == pytest.approx(size * math.exp(-0.1 / constant), rel=1e-4)
        assert figures[f"settle_{load}_ns"] == pytest.approx(constant * math.log(10) + 0.1, rel=1e-3)
    assert figures["disturbance_mv"] == figures["disturbance_row_mv"]
    assert figures["settle_ns"] == figures["settle_row_ns"]


# decks that the runner writes
def written_decks(tmp_path, corner="typ_1p20V_25C"):
    """The runner's decks of both loads, each written before its stand-in ngspice fails for want of tables."""
    done = runner(tmp_path, FAKE_DONE, "--netlist", str(CASES / "loop_cells.spice"),
                  corner=corner)
    assert done.returncode != 0 and "no data file" in done.stderr, done.stderr
    return {load: (tmp_path / "runs" / load / "run.sp").read_text() for load in ("one", "row")}


def buffers_on_vbias(deck):
    """Inputs (A, A_N) of each cml_buf_1 instance whose VBIAS port is on the line VBIAS."""
    inputs = []
    for line in loop.logical_lines(deck):
        nodes = [word for word in line.split() if "=" not in word]
        if nodes[0].lower().startswith("x") and nodes[-1].lower() == "cml_buf_1":
            assert len(nodes) == 9, f"cml_buf_1 instance without its seven ports: {line}"
            if nodes[5].lower() == "vbias":
                inputs.append((nodes[1].upper(), nodes[2].upper()))
    return inputs


def test_row_deck_holds_twenty_buffers_one_switching(tmp_path):
    # The stated loop rows load VBIAS with one and with 20 cml_buf_1.
    decks = written_decks(tmp_path)
    for load, count in (("one", 1), ("row", 20)):
        inputs = buffers_on_vbias(decks[load])
        print(f"{load}: {len(inputs)} cml_buf_1 on VBIAS")
        assert len(inputs) == count
        assert inputs.count(("EDGE", "EDGE_N")) == 1
        assert inputs.count(("HIGH", "LOW")) == count - 1


def kit_sections(name):
    """Plain sections of a kit corner file as {section: (heading comment, {parameter: text})}."""
    text = (kit_ngspice() / "models" / name).read_text()
    sections = {}
    pattern = re.compile(r"^\*\s*(.*?)\s*\n\.lib\s+(\w+)\s*\n(.*?)^\.endl", re.I | re.M | re.S)
    for heading, section, body in pattern.findall(text):
        if not section.lower().endswith(("_mismatch", "_stat")):
            parameters = dict(re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", body, re.I | re.M))
            sections[section.lower()] = (heading, {key.lower(): value for key, value in parameters.items()})
    assert len(sections) >= 3, f"{name}: fewer than three plain sections read"
    return sections


def product(text):
    value = 1.0
    for factor in text.split("*"):
        value *= float(factor)
    return value


def least_section(name, parameter):
    """The plain section of a kit corner file with the least value of parameter, and its heading."""
    sections = kit_sections(name)
    values = {section: product(parameters[parameter]) for section, (_, parameters) in sections.items()}
    section = min(values, key=values.get)
    assert sorted(values.values()).count(values[section]) == 1, f"{name}: {parameter} least in two sections"
    return section, sections[section][0]


def test_kit_sections_are_read_from_the_corner_files():
    assert least_section("cornerRES.lib", "rsh_rppd") == ("res_bcs", "Best Case")
    assert least_section("cornerCAP.lib", "cap_cpara") == ("cap_bcs", "Best Case without statistical modeling")
    assert set(kit_sections("cornerRES.lib")) == {"res_typ", "res_bcs", "res_wcs"}


def test_fast_cold_deck_takes_the_kits_fast_sections(tmp_path):
    decks = written_decks(tmp_path, corner=FAST_COLD.name)
    naming = re.search(r"best case=(\w+)", (kit_ngspice() / "models" / "cornerMOSlv.lib").read_text(), re.I)
    assert naming, "cornerMOSlv.lib names no best-case corner"
    expected = {
        "cornerMOSlv.lib": f"mos_{naming.group(1).lower()}",
        "cornerRES.lib": least_section("cornerRES.lib", "rsh_rppd")[0],
        "cornerCAP.lib": least_section("cornerCAP.lib", "cap_cpara")[0],
    }
    for load, deck in decks.items():
        libraries = re.findall(r"^\.lib\s+(\S+)\s+(\w+)\s*$", deck, re.I | re.M)
        print(f"{load}: {libraries}")
        assert {Path(path).name: section.lower() for path, section in libraries} == expected
        assert all(Path(path).is_file() for path, _ in libraries)
        assert re.search(r"^\.temp -40\s*$", deck, re.M)
        assert re.search(r"^\.param vdd=1\.32\s*$", deck, re.M)


# sink length and the amplifier's range
def test_sink_length_of_the_buffer():
    assert loop.sink_length((ROOT / "cells" / "cml_buf_1.spice").read_text()) == pytest.approx(0.6e-6)
    assert loop.sink_length(CELLS) == pytest.approx(0.6e-6)


@pytest.mark.parametrize("old, new, message", [
    ("XM3 TAIL VBIAS VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2", "", "no device gated"),
    ("XM3 TAIL VBIAS VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2",
     "XM3 TAIL VBIAS VSS VSS sg13_lv_nmos w=4u l=0.6u\nXM5 TAIL VBIAS VSS VSS sg13_lv_nmos w=4u l=0.5u", "unequal length"),
    ("XM3 TAIL VBIAS VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2", "XM3 TAIL VBIAS VSS VSS sg13_lv_nmos w=8u ng=2", "without l"),
])
def test_sink_length_garbled_fails(old, new, message):
    text = (ROOT / "cells" / "cml_buf_1.spice").read_text()
    assert old in text
    with pytest.raises(loop.LoopError, match=message):
        loop.sink_length(text.replace(old, new))


def test_open_loop_follows_a_shorter_sink():
    text = CELLS.replace("l=0.6u", "l=0.3u")
    with pytest.raises(loop.LoopError, match="without l=0.6u"):
        loop.open_loop(text)
    _, sinks = loop.open_loop(text, sink_length=0.3e-6)
    assert sinks == ["X19", "X35"]


@pytest.mark.parametrize("pmos, nmos", [(0.4, 0.3), (0.3, 0.4)])
def test_amplifier_figures_take_the_lesser_margin(pmos, nmos):
    figures = loop.amplifier_figures({"loop_error_mv": -2.0, "pmos_margin_v": pmos, "nmos_margin_v": nmos})
    assert figures["amp_margin_v"] == 0.3
    assert figures["loop_error_mv"] == -2.0


def test_amplifier_figures_missing_fails():
    with pytest.raises(loop.LoopError, match="nmos_margin_v"):
        loop.amplifier_figures({"loop_error_mv": -2.0, "pmos_margin_v": 0.4})


def test_amplifier_copies_match_the_devices(tmp_path):
    """On the schematic the copies' margins equal those read on XM11 and XM20 themselves, and the
    error equals the swing less VDD/3 computed here from the printed nodes."""
    from sg13cml.characterise.corners import CORNERS, model_lines
    from sg13cml.records import record
    corner = CORNERS["typ_1p20V_25C"]
    header = [*model_lines(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    bias = (ROOT / "cells" / "cml_bias_1.spice").read_text()
    deck = loop.amplifier_deck("amplifier check", header, bias, record("cml_bias_1").sizes)
    own = ["let own_p = v(vdd) - v(vbias) - abs(@n.xbias.xm11.nsg13_lv_pmos[vdss])",
           "let own_n = v(vbias) - @n.xbias.xm20.nsg13_lv_nmos[vdss]",
           "let rlow = v(xbias.rlow)", "let supply = v(vdd)", "print own_p own_n rlow supply"]
    deck = deck.replace("quit\n", "\n".join(own) + "\nquit\n")
    values = run(Run(tmp_path, deck, (*loop.AMPLIFIER_FIGURES, "own_p", "own_n", "rlow", "supply")))
    print(values)
    assert values["pmos_margin_v"] == pytest.approx(values["own_p"], abs=1e-3)
    assert values["nmos_margin_v"] == pytest.approx(values["own_n"], abs=1e-3)
    assert values["loop_error_mv"] == pytest.approx(1000 * (values["supply"] - values["rlow"] - values["supply"] / 3), abs=1e-3)
    assert values["nmos_margin_v"] > 0.1 and values["pmos_margin_v"] > 0.1
