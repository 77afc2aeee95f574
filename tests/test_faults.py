# Planted faults
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
HUNK = re.compile(r"^@@ -(\d+)(?:,(\d+))? \+\d+(?:,\d+)? @@")


def hunks(text):
    """(file, first old line, old lines) of every hunk of a unified diff."""
    found = []
    target = None
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("--- a/"):
            target = line[len("--- a/"):].split("\t")[0]
        match = HUNK.match(line)
        if match:
            if target is None:
                raise ValueError(f"hunk before any file: {line}")
            start, count = int(match.group(1)), int(match.group(2) or 1)
            old = []
            index += 1
            while index < len(lines) and len(old) < count:
                body = lines[index]
                if body.startswith((" ", "-")):
                    old.append(body[1:])
                elif not body.startswith(("+", "\\")):
                    raise ValueError(f"{target}: hunk at line {start} ends after {len(old)} of {count} lines")
                index += 1
            if len(old) != count:
                raise ValueError(f"{target}: hunk at line {start} is cut short")
            found.append((target, start, old))
            continue
        index += 1
    return found


def misplaced(text, root):
    """Hunks whose old lines are not exactly at their stated place under root."""
    wrong = []
    for target, start, old in hunks(text):
        lines = (root / target).read_text().splitlines()
        if lines[start - 1:start - 1 + len(old)] != old:
            wrong.append(f"{target} at line {start}")
    return wrong


def test_every_fault_is_listed():
    assert PATCHES, "no planted fault under tests/faults"


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_says_it_is_deliberate_and_applies_in_place(patch):
    text = patch.read_text()
    print(f"check {patch.name}")
    assert text.startswith("Deliberate test bug:")
    assert hunks(text), f"{patch.name} holds no hunk"
    assert misplaced(text, ROOT) == []


def test_patch_off_by_one_line_is_misplaced(tmp_path):
    text = "Deliberate test bug: x\n\n--- a/f\n+++ b/f\n@@ -2,2 +2,2 @@\n one\n-two\n+three\n"
    assert hunks(text) == [("f", 2, ["one", "two"])]
    (tmp_path / "f").write_text("zero\none\ntwo\n")
    assert misplaced(text, tmp_path) == []
    (tmp_path / "f").write_text("zero\nzero\none\ntwo\n")
    assert misplaced(text, tmp_path) == ["f at line 2"]


def test_hunk_cut_short_fails():
    with pytest.raises(ValueError):
        hunks("--- a/f\n+++ b/f\n@@ -2,3 +2,2 @@\n one\n-two\n")
