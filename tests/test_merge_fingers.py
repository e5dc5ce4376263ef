# ==============================================================================
# test_merge_fingers.py   Merging of extracted fingers
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402
from merge_fingers import MergeError  # noqa: E402

EXTRACTED = (CASES / "fingers_extracted.spice").read_text()
SCHEMATIC = (CASES / "fingers_schematic.spice").read_text()


def devices(text):
    found = []
    for line in text.split("\n"):
        match = merge_fingers.MOS.match(line.strip())
        if match:
            values = merge_fingers.parameters(match[7])
            found.append((match[2], match[3], match[4], match[5], {key: merge_fingers.number(value) if key != "ng" else int(value)
                                                                for key, value in values.items() if key != "pre_layout"}))
    return found


@pytest.fixture(scope="module")
def merged():
    return merge_fingers.merge(EXTRACTED, SCHEMATIC)


def test_counts_before_and_after(merged):
    _, before, after = merged
    assert (before, after) == (11, 5)


def test_fingers_of_one_instance_become_one_device(merged):
    found = [device for device in devices(merged[0]) if device[1] == "a"]
    assert len(found) == 1
    drain, _, source, _, values = found[0]
    assert (drain, source) == ("out", "tail")
    assert values["w"] == pytest.approx(4e-6) and values["ng"] == 4


def test_finger_drawn_the_other_way_keeps_its_sides(merged):
    values = [device for device in devices(merged[0]) if device[1] == "a"][0][4]
    assert values["ad"] == pytest.approx(4e-12) and values["as"] == pytest.approx(9e-12)
    assert values["pd"] == pytest.approx(16e-6) and values["ps"] == pytest.approx(26e-6)


def test_separate_instances_stay_separate(merged):
    found = [device for device in devices(merged[0]) if device[1] == "b"]
    assert len(found) == 2
    assert all(values["w"] == pytest.approx(2e-6) and values["ng"] == 1 for *_, values in found)


def test_pmos_fingers_merge_apart_from_nmos(merged):
    found = [device for device in devices(merged[0]) if device[3] == "vdd"]
    assert len(found) == 1 and found[0][4]["w"] == pytest.approx(3e-6) and found[0][4]["ng"] == 3


def test_dummy_dropped_and_capacitors_kept(merged):
    text = merged[0]
    assert not any(device[:4] == ("vss", "vss", "vss", "vss") for device in devices(text))
    assert "C0 out vss 1.5f" in text and "C1 a tail 0.2f" in text


def test_isolation_box_added_before_ends(merged):
    lines = [line.strip() for line in merged[0].split("\n") if line.strip()]
    box = [k for k, line in enumerate(lines) if re.match(r"xbox\s+tail\s+vdd\s+vss\s+isolbox\s+w=8u\s+l=10u$", line)]
    assert len(box) == 1 and lines[box[0] + 1].lower().startswith(".ends")


def test_box_not_added_twice():
    text, _, _ = merge_fingers.merge(EXTRACTED.replace(".ends pair", "xb tail vdd vss isolbox w=8u l=10u\n.ends pair"), SCHEMATIC)
    assert len(re.findall(r"isolbox", text)) == 1


def test_garbled_parameter_fails():
    with pytest.raises(MergeError):
        merge_fingers.merge(EXTRACTED.replace("w=1u l=0.5u", "w=1x l=0.5u", 1), SCHEMATIC)


def test_multiplier_fails():
    with pytest.raises(MergeError):
        merge_fingers.merge(EXTRACTED.replace("pre_layout=0", "pre_layout=0 m=2", 1), SCHEMATIC)


def test_missing_input_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                           str(CASES / "fingers_schematic.spice"), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and not (tmp_path / "out.spice").exists()


def test_netlist_without_transistors_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt pair a b out vdd vss\nC0 out vss 1f\n.ends pair\n")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(empty),
                           str(CASES / "fingers_schematic.spice"), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
