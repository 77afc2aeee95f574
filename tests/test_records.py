# Cell records against the views
import re
import tomllib
from pathlib import Path

import pytest

from sg13cml import records
from sg13cml.characterise import CELLS
from sg13cml.characterise.decks import ports_of
from sg13cml.records import RECORDS, Port, Record, parameters, port_lines

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "cml.toml"


def configured_ports(text):
    """Port names of each [[cell]] of a sign-off configuration."""
    return {entry["name"]: entry["ports"].split() for entry in tomllib.loads(text)["cell"]}


def verilog_ports(text, name):
    """Port names in the module header and the declared direction of each."""
    header = re.search(rf"^\s*module\s+{re.escape(name)}\s*\(([^)]*)\)\s*;", text, re.M)
    if header is None:
        raise ValueError(f"no module {name}")
    names = [word.strip() for word in header.group(1).split(",")]
    declared = dict((port, direction) for direction, port in re.findall(r"^\s*(input|output|inout)\s+(\w+)\s*;", text, re.M))
    return names, declared


def problems(record, config_text, spice_path, verilog_text):
    """Each place where a view's ports differ from the record."""
    found = []
    expected = list(record.port_names)
    configured = configured_ports(config_text).get(record.name)
    if configured != expected:
        found.append(f"signoff/cml.toml lists {configured}")
    spice = [port.upper() for port in ports_of(spice_path, record.name)]
    if spice != expected:
        found.append(f"{spice_path.name} lists {spice}")
    names, declared = verilog_ports(verilog_text, record.name)
    if names != expected:
        found.append(f"the Verilog module lists {names}")
    directions = {port.name: port.direction for port in record.ports}
    if declared != directions:
        found.append(f"the Verilog module declares {declared}")
    return found


def views(name):
    return CONFIG.read_text(), ROOT / "cells" / f"{name}.spice", (ROOT / "cells" / f"{name}.v").read_text()


@pytest.mark.parametrize("name", sorted(RECORDS))
def test_views_follow_the_record(name):
    print(f"compare the ports of {name} in signoff/cml.toml, cells/{name}.spice and cells/{name}.v")
    assert problems(records.record(name), *views(name)) == []


def test_every_configured_cell_has_a_record():
    assert set(configured_ports(CONFIG.read_text())) == set(RECORDS)


@pytest.mark.parametrize("view", ["config", "spice", "verilog", "direction"])
def test_wrong_port_name_in_a_view_fails(tmp_path, view):
    record = records.record("cml_buf_1")
    config, spice, verilog = views("cml_buf_1")
    if view == "config":
        config = config.replace('ports = "A A_N Y Y_N VBIAS VDD VSS"', 'ports = "A A_N Y YN VBIAS VDD VSS"')
    elif view == "spice":
        text = spice.read_text().replace(".subckt cml_buf_1 A A_N Y Y_N", ".subckt cml_buf_1 A AN Y Y_N")
        spice = tmp_path / "cml_buf_1.spice"
        spice.write_text(text)
    elif view == "verilog":
        verilog = verilog.replace("module cml_buf_1 (A, A_N,", "module cml_buf_1 (A, A_B,")
    else:
        verilog = verilog.replace("  input VBIAS;", "  inout VBIAS;")
    assert len(problems(record, config, spice, verilog)) == 1


def test_missing_view_fails(tmp_path):
    record = records.record("cml_buf_1")
    config, _, verilog = views("cml_buf_1")
    with pytest.raises(FileNotFoundError):
        problems(record, config, tmp_path / "cml_buf_1.spice", verilog)
    with pytest.raises(ValueError):
        problems(record, config, ROOT / "cells" / "cml_buf_1.spice", "module other (A);")


def test_characteriser_reads_the_records():
    for name, record in RECORDS.items():
        described = CELLS[name]
        assert described.ports == record.port_names
        assert described.inputs == record.inputs
        assert described.functions == record.functions
        assert described.fixture == record.fixture
        assert described.bias_output == record.bias_output


def test_port_lines_for_the_abstract():
    assert port_lines("cml_buf_1").splitlines() == [
        "A input signal", "A_N input signal", "Y output signal", "Y_N output signal",
        "VBIAS input analog", "VDD inout power", "VSS inout ground",
    ]
    assert port_lines("cml_bias_1").splitlines() == ["VBIAS output analog", "VDD inout power", "VSS inout ground"]
    with pytest.raises(KeyError):
        port_lines("nokit_cell")
    assert records.main(["nokit_cell"]) == 1


def test_pcell_defaults_come_from_the_sizes():
    assert parameters(RECORDS["cml_buf_1"].sizes) == {
        "pair_w": "8u", "pair_l": "0.13u", "pair_fingers": "4",
        "sink_w": "8u", "sink_l": "0.6u", "sink_fingers": "2",
        "load_w": "0.5u", "load_l": "2.38u", "segments": "2", "series": "0",
    }
    assert "load_w" not in parameters(RECORDS["cml_bias_1"].sizes)


BUFFER = RECORDS["cml_buf_1"]


@pytest.mark.parametrize("ports, functions, fixture", [
    ((*records.pair("A", "input"), Port("A", "input", "signal"), *records.pair("Y", "output"), *records.rails("input")),
     {"Y": "A"}, records.FIXTURE),
    ((Port("A", "input", "signal"), *records.pair("Y", "output"), *records.rails("input")), {"Y": "A"}, records.FIXTURE),
    ((*records.pair("A", "input"), *records.pair("Y", "output"), *records.rails("input")), {"Z": "A"}, records.FIXTURE),
    ((*records.pair("A", "input"), *records.pair("Y", "output"), *records.rails("input")), {"Y": "A"}, ()),
    ((*records.pair("A", "input"), *records.rails("input"), *records.pair("Y", "output")), {"Y": "A"}, records.FIXTURE),
    ((*records.pair("A", "input"), *records.pair("Y", "sideways"), *records.rails("input")), {"Y": "A"}, records.FIXTURE),
], ids=["twice", "lone_input", "function_of_no_output", "no_fixture", "rails_first", "bad_direction"])
def test_broken_record_fails(ports, functions, fixture):
    broken = Record(BUFFER.name, ports, functions, BUFFER.sizes, fixture)
    with pytest.raises(ValueError):
        broken.check()
