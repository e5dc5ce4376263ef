# ==============================================================================
# test_benches.py   Generated bench includes and their netlist readers
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import benchgen  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CELLS = measure.subcircuits((ROOT / "tests" / "cases" / "stress.spice").read_text())


def test_generated_includes_are_fresh():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "benchgen.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_capacitors_with_bench_nodes():
    found = measure.capacitors(CELLS, "top", {"xone", "xtwo"})
    assert found == [("xone.xhold", ["xdut.xone.mid", "out"]), ("xtwo.xhold", ["xdut.xtwo.mid", "inp"])]


def test_device_terminals_map_ports_and_ground():
    devices = dict(measure.device_terminals(CELLS, "top", {"xone"}))
    assert devices["xone.xlow"] == ["inp", "inp", "xdut.xone.mid", "0"]
    assert devices["xone.xhigh"] == ["xdut.xone.mid", "out", "vdd", "vdd"]


def test_instance_with_too_few_nodes_fails():
    with pytest.raises(MeasureError):
        measure.device_terminals(CELLS, "top", {"xshort"})


def test_loop_top_differs_only_at_the_ota():
    top = measure.subcircuits((ROOT / "spice" / "cestwopathhold.spice").read_text())["cestwopathhold"]
    loop = measure.subcircuits(benchgen.loop_top())["cestwopathhold_loop"]
    assert loop[0] == top[0] + ["sump_ota", "sumn_ota", "vcmfb_ota"]
    changed = [(a.split(), b.split()) for a, b in zip(top[1], loop[1]) if a.split() != b.split()]
    assert len(top[1]) == len(loop[1]) and len(changed) == 1
    before, after = changed[0]
    assert before[-1] == after[-1] == "ota"
    assert [node for node in after if node not in before] == ["sump_ota", "sumn_ota", "vcmfb_ota"]


def test_every_held_capacitor_gets_one_fixture():
    plates = {tuple(nodes) for _, nodes in benchgen.held_capacitors()}
    assert len(plates) == len(benchgen.held_capacitors())
    assert ("xdut.xsam.topap", "xdut.sap") in plates and ("xdut.xbbn.boost", "xdut.xbbn.lower") in plates


def test_stacked_nodes_of_every_bootstrap_are_pinned():
    pinned = {plus for _, (plus, minus) in benchgen.pinned() if minus == "0"}
    for instance in ("xbap", "xban", "xbbp", "xbbn"):
        assert f"xdut.{instance}.cstack" in pinned
