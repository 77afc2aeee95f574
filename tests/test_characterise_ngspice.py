# Characteriser against a separate meas deck and the load formula
import os
import re
import subprocess
from pathlib import Path

import pytest

from sg13cml.characterise import characterise, corner
from sg13cml.characterise.ngspice import parse

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = str(ROOT / "cells" / "{cell}.spice")
SLEW = 200e-12
LOAD = 15e-15
DELAY_TOLERANCE = 0.03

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
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = [kit / "osdi" / f"{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    missing = [str(path) for path in [kit / "models" / "cornerMOSlv.lib", *osdi] if not path.is_file()]
    if missing:
        pytest.fail(f"the kit lacks {', '.join(missing)}")

    # write the deck with the kit's models and OSDI files named here, not by the characteriser
    folder = tmp_path_factory.mktemp("meas")
    text = (CASES / "char_buf_1_edge.sp").read_text()
    cells = "\n".join(f'.include "{ROOT / "cells" / name}.spice"' for name in ("cml_buf_1", "cml_bias_1"))
    (folder / "edge.sp").write_text(text.replace("@MODELS@", str(kit / "models")).replace("@CELLS@", cells))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))

    print("run the separate meas deck of a rise and a fall of A")
    process = subprocess.run(["ngspice", "-b", "edge.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                             env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert process.returncode == 0, process.stdout + process.stderr
    return parse(process.stdout, ("rise_delay", "fall_delay", "rise_beyond", "fall_beyond"), source="meas deck")


def test_delays_match_meas_deck(buffer, meas_deck):
    arc = next(arc for arc in buffer["arcs"] if arc["related_pin"] == "A" and arc["pin"] == "Y")
    rise, fall = arc["cell_rise"][0][0], arc["cell_fall"][0][0]
    print(f"characteriser rise {rise * 1e12:.2f} ps, fall {fall * 1e12:.2f} ps; "
          f"meas deck rise {meas_deck['rise_delay'] * 1e12:.2f} ps, fall {meas_deck['fall_delay'] * 1e12:.2f} ps")
    assert rise == pytest.approx(meas_deck["rise_delay"], rel=DELAY_TOLERANCE, abs=0)
    assert fall == pytest.approx(meas_deck["fall_delay"], rel=DELAY_TOLERANCE, abs=0)

    # check that rise and fall differ by more than both tolerances, so that a swap would show
    assert abs(meas_deck["fall_delay"] / meas_deck["rise_delay"] - 1) > 2 * DELAY_TOLERANCE


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_energy_beyond_static_matches_meas_deck(buffer, meas_deck, edge):
    power = next(entry for entry in buffer["power"] if entry["pin"] == "Y")
    beyond = power[f"{edge}_supply_beyond_static"][0][0]
    print(f"{edge}: characteriser {beyond * 1e15:.3f} fJ, meas deck {meas_deck[f'{edge}_beyond'] * 1e15:.3f} fJ")
    assert beyond == pytest.approx(meas_deck[f"{edge}_beyond"], abs=0.05e-15)

    # the table takes the CV2 of whichever output rises off
    assert power[f"{edge}_power"][0][0] == pytest.approx(beyond - LOAD * 1.2 ** 2, abs=1e-21)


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
