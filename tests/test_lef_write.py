# Abstract writer's port list
import os
import subprocess
from pathlib import Path

import pytest

from sg13cml.records import port_lines

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "cml_buf_1.gds"


def write_lef(folder, ports_text):
    """Run scripts/lef_write.tcl on the built cml_buf_1 with a given port list."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so Magic cannot load the kit")
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; run make gds first")
    ports = folder / "ports.txt"
    if ports_text is not None:
        ports.write_text(ports_text)
    environment = dict(os.environ, CELL="cml_buf_1", GDS=str(GDS), OUT=str(folder / "cml_buf_1.lef"), PORTS=str(ports))
    rc = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    print(f"run lef_write.tcl in {folder}")
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "scripts" / "lef_write.tcl")],
                          cwd=folder, env=environment, capture_output=True, text=True, timeout=300)


def test_record_ports_give_the_abstract(tmp_path):
    process = write_lef(tmp_path, port_lines("cml_buf_1"))
    assert process.returncode == 0, process.stdout + process.stderr
    text = (tmp_path / "cml_buf_1.lef").read_text()
    assert "PIN VBIAS" in text and "USE ANALOG" in text


@pytest.mark.parametrize("ports_text, message", [
    (None, "cannot read"),
    ("", "lists no port"),
    ("A input\n", "cannot read the line"),
    (port_lines("cml_buf_1").replace("Y_N output", "YN output"), "has no label YN"),
], ids=["missing", "empty", "garbled", "wrong_name"])
def test_bad_port_list_fails(tmp_path, ports_text, message):
    process = write_lef(tmp_path, ports_text)
    assert process.returncode != 0
    assert message in process.stderr
    assert not (tmp_path / "cml_buf_1.lef").exists()
