# Characteriser against a separate meas deck and the load formula
import os
import re
import subprocess
from pathlib import Path

import pytest

from sg13cml.characterise import characterise, corner
from sg13cml.characterise.corners import model_lines, spiceinit_lines
from sg13cml.characterise.ngspice import parse

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = str(ROOT / "cells" / "{cell}.spice")
SLEW = 200e-12
LOAD = 15e-15

# rppd model of the kit at res typ: sheet resistance, width growth and head resistance times width
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_GROWTH_UM = 0.012
RPPD_HEAD_OHM_UM = 35.0

EXTRACTED = ROOT / "build" / "extracted"


@pytest.fixture(scope="module", autouse=True)
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be loaded")


@pytest.fixture(scope="module")
def buffer(tmp_path_factory):
    folder = tmp_path_factory.mktemp("char")
    lef = folder / "cml_buf_1.lef"
    lef.write_text("MACRO cml_buf_1\n  SIZE 7.68 BY 10.08 ;\nEND cml_buf_1\n")
    print("characterise cml_buf_1 at typ_1p20V_25C on one grid point")
    [result] = characterise(["cml_buf_1"], corner("typ_1p20V_25C"), NETLIST, str(folder / "{cell}.lef"), folder,
                            workers=2, timeout=300, report=print, grid=((SLEW,), (LOAD,)))
    return result


@pytest.fixture(scope="module")
def extracted_buffer(tmp_path_factory):
    if not (EXTRACTED / "cml_buf_1.spice").is_file():
        pytest.fail(f"{EXTRACTED / 'cml_buf_1.spice'} is missing; run make extract first")
    folder = tmp_path_factory.mktemp("extracted")
    lef = folder / "cml_buf_1.lef"
    lef.write_text("MACRO cml_buf_1\n  SIZE 4.80 BY 10.08 ;\nEND cml_buf_1\n")
    print("characterise the extracted cml_buf_1 at typ_1p20V_25C on one grid point")
    [result] = characterise(["cml_buf_1"], corner("typ_1p20V_25C"), str(EXTRACTED / "{cell}.spice"),
                            str(folder / "{cell}.lef"), folder, workers=2, timeout=300, report=print,
                            grid=((SLEW,), (LOAD,)))
    return result


@pytest.fixture(scope="module")
def meas_deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("meas")
    text = (CASES / "char_buf_1_edge.sp").read_text()
    cells = "\n".join(f'.include "{ROOT / "cells" / name}.spice"' for name in ("cml_buf_1", "cml_bias_1"))
    text = text.replace("@MODELS@", "\n".join(model_lines(corner("typ_1p20V_25C")))).replace("@CELLS@", cells)
    (folder / "edge.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(spiceinit_lines()) + "\n")
    print("run the separate meas deck of the same edge")
    process = subprocess.run(["ngspice", "-b", "edge.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert process.returncode == 0, process.stdout + process.stderr
    return parse(process.stdout, ("delay", "beyond"), source="meas deck")


def test_delay_matches_meas_deck(buffer, meas_deck):
    arc = next(arc for arc in buffer["arcs"] if arc["related_pin"] == "A" and arc["pin"] == "Y")
    rise, fall = arc["cell_rise"][0][0], arc["cell_fall"][0][0]
    print(f"characteriser rise {rise * 1e12:.2f} ps, fall {fall * 1e12:.2f} ps, meas deck {meas_deck['delay'] * 1e12:.2f} ps")
    assert rise == pytest.approx(meas_deck["delay"], rel=0.03)
    assert abs(fall / meas_deck["delay"] - 1) > 0.05


def test_energy_beyond_static_matches_meas_deck(buffer, meas_deck):
    power = next(entry for entry in buffer["power"] if entry["pin"] == "Y")
    beyond = power["rise_supply_beyond_static"][0][0]
    print(f"characteriser {beyond * 1e15:.3f} fJ, meas deck {meas_deck['beyond'] * 1e15:.3f} fJ")
    assert beyond == pytest.approx(meas_deck["beyond"], abs=0.05e-15)

    # the table takes the rising output's CV2 off
    assert power["rise_power"][0][0] == pytest.approx(beyond - LOAD * 1.2 ** 2, abs=1e-21)


def segments(netlist, start, end):
    """Series rppd segments from node start to node end, as (w, l) in um."""
    resistors = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and "rppd" in words:
            sizes = dict(re.findall(r"(\w+)=([0-9.]+)u", line))
            resistors.append((words[1], words[2], float(sizes["w"]), float(sizes["l"])))
    path, node = [], end
    while node != start:
        found = [item for item in resistors if node in item[:2] and item not in path]
        if len(found) != 1:
            raise AssertionError(f"no single rppd segment at node {node} in {netlist}")
        path.append(found[0])
        node = found[0][0] if found[0][1] == node else found[0][1]
    return [(w, l) for _, _, w, l in path]


def test_supply_current_is_swing_over_load_resistance(extracted_buffer):
    buffer = extracted_buffer
    pieces = segments(EXTRACTED / "cml_buf_1.spice", "VDD", "Y")
    load = sum(RPPD_SHEET_OHM * length / (width + RPPD_WIDTH_GROWTH_UM) + 2 * RPPD_HEAD_OHM_UM / width
               for width, length in pieces)
    low, high = (state["levels_v"]["Y"] for state in buffer["states"])
    current = buffer["states"][0]["supply_w"] / 1.2
    print(f"{len(pieces)} segments, {load:.0f} Ohm, swing {high - low:.4f} V, supply {current * 1e6:.2f} uA")
    assert current == pytest.approx((high - low) / load, rel=0.02)
