# ==============================================================================
# test_model.py   Known answers for the model runner and its spectrum
# ==============================================================================

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

FS = 40e6
FIN = measure.SIGNAL_BIN / measure.RECORD * FS
SKEW = 10e-12


def parameters(**changes):
    """Ideal paths, with changes named field_path (gain_a=1.01)."""
    table = {path: {field: 1.0 if field == "gain" else 0.0 for field in model.FIELDS} for path in model.PATHS}
    for name, value in changes.items():
        field, path = name.rsplit("_", 1)
        table[path][field] = value
    return table


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("Icarus Verilog is not installed, so the model can't run")
    return tmp_path_factory.mktemp("model")


def tone(count, bin, amplitude=model.AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * bin * np.arange(count) / count + 0.3)


# ------------------------------------------------------------------------------
# Whole chain
# ------------------------------------------------------------------------------

def test_equal_paths_give_no_image(build):
    same = dict(gain=0.98, offset=1e-3, shift=15e-12, cubic=0.01, residue=0.01, droop=1e5)
    held = model.record(parameters(**{f"{field}_{path}": value for field, value in same.items() for path in "ab"}),
                        build, FIN)
    assert measure.spectrum_figures(held)["image_dbc"] < -150


@pytest.mark.parametrize("gains", [(1.01, 0.99), (0.99, 1.01)])
def test_image_of_known_gain_mismatch(build, gains):
    held = model.record(parameters(gain_a=gains[0], gain_b=gains[1]), build, FIN)
    first, second = (measure.powers(held[start::2])[measure.SIGNAL_BIN] for start in (0, 1))
    assert measure.spectrum_figures(held)["image_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert math.sqrt(first / second) == pytest.approx(gains[0] / gains[1], rel=1e-9)


@pytest.mark.parametrize("shifts", [(0.0, SKEW), (4e-12, 4e-12 - SKEW)])
def test_image_of_known_skew(build, shifts):
    held = model.record(parameters(shift_a=shifts[0], shift_b=shifts[1]), build, FIN)
    expected = 20 * math.log10(math.tan(math.pi * FIN * SKEW))
    assert measure.spectrum_figures(held)["image_dbc"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("first, sign", [("a", 1), ("b", -1)])
def test_record_starts_on_the_first_path(build, first, sign):
    held = model.record(parameters(offset_a=1e-3), build, FIN, first=first)
    assert np.mean(held[0::2]) - np.mean(held[1::2]) == pytest.approx(sign * 1e-3, abs=1e-9)


def test_third_order_term_gives_its_hd3(build):
    cubic, amplitude = 0.1, model.AMPLITUDE
    held = model.record(parameters(cubic_a=cubic, cubic_b=cubic), build, FIN)
    power = measure.powers(held)
    third = cubic * amplitude ** 3 / 4
    expected = 20 * math.log10(third / (amplitude + 3 * third))
    assert 10 * math.log10(power[3 * measure.SIGNAL_BIN] / power[measure.SIGNAL_BIN]) == pytest.approx(expected, abs=0.01)


def test_residue_gives_its_filter_gain(build):
    residue = 0.2
    held = model.record(parameters(residue_a=residue, residue_b=residue), build, FIN)
    signal = np.sqrt(2 * measure.powers(held)[measure.SIGNAL_BIN])
    expected = abs((1 - residue) / (1 - residue * np.exp(-2j * np.pi * FIN / FS)))
    assert signal / model.AMPLITUDE == pytest.approx(expected, rel=1e-9)


def test_slow_mode_holds_longer(build):
    droop = 2e5
    held = model.record(parameters(droop_a=droop, droop_b=droop), build, FIN / 8, mode="slow")
    signal = np.sqrt(2 * measure.powers(held)[measure.SIGNAL_BIN])
    assert signal / model.AMPLITUDE == pytest.approx(1 - droop * 200e-9, rel=1e-9)


def test_long_record_at_any_bin(build):
    held = model.record(parameters(gain_a=1.01, gain_b=0.99), build, 67 / 4096 * FS, samples=4096)
    figures = model.figures(held, 67)
    assert held.size == 4096
    assert figures["image_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert figures["sfdr_all_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["sfdr_db"] > 150


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="iverilog"):
        model.record(parameters(), tmp_path / "build", FIN)


def test_shift_past_the_edge_fails(build):
    with pytest.raises(MeasureError, match="vvp failed"):
        model.record(parameters(shift_b=-30e-9), build, FIN)


def test_missing_field_fails(build):
    table = parameters()
    del table["b"]["droop"]
    with pytest.raises(MeasureError, match="path b"):
        model.record(table, build, FIN)


@pytest.fixture(scope="module")
def record_file(build):
    path = build / "kept.txt"
    model.record(parameters(), build, FIN, samples=16, output=path)
    return path.read_text().splitlines()


def test_kept_record_reads_back(record_file, tmp_path):
    (tmp_path / "record.txt").write_text("\n".join(record_file) + "\n")
    assert model.read_record(tmp_path / "record.txt", 16).size == 16


@pytest.mark.parametrize("cut", [1, 2])
def test_truncated_record_fails(record_file, tmp_path, cut):
    (tmp_path / "record.txt").write_text("\n".join(record_file[:-cut]) + "\n")
    with pytest.raises(MeasureError):
        model.read_record(tmp_path / "record.txt", 16)


def test_garbled_line_fails(record_file, tmp_path):
    lines = list(record_file)
    lines[5] = lines[5][:9] + "x" + lines[5][10:]
    (tmp_path / "record.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.read_record(tmp_path / "record.txt", 16)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.read_record(tmp_path / "record.txt", 16)


# ------------------------------------------------------------------------------
# Spectrum of long records
# ------------------------------------------------------------------------------

def test_figures_agree_with_the_short_record_code():
    samples = tone(128, 15) + tone(128, 49, 1e-3) + tone(128, 45, 3e-4) + 0.2
    short = measure.spectrum_figures(samples)
    long = model.figures(samples, 15)
    for name in short:
        assert long[name] == pytest.approx(short[name], abs=1e-9)


@pytest.mark.parametrize("levels", [(-60, -70), (-70, -60)])
def test_sfdr_takes_the_larger_spur_in_either_order(levels):
    count, bin = 4096, 67
    image, spur = (model.AMPLITUDE * 10 ** (level / 20) for level in levels)
    figures = model.figures(tone(count, bin) + tone(count, count // 2 - bin, image) + tone(count, 3 * bin, spur), bin)
    assert figures["image_dbc"] == pytest.approx(levels[0], abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(-levels[1], abs=0.01)
    assert figures["sfdr_all_db"] == pytest.approx(-max(levels), abs=0.01)


def test_half_rate_spur_is_kept_and_dc_left_out():
    count, bin = 4096, 67
    alternating = 1e-3 * np.where(np.arange(count) % 2 == 0, 1.0, -1.0)
    figures = model.figures(tone(count, bin) + alternating + 0.3, bin)
    assert figures["sfdr_db"] == pytest.approx(10 * np.log10(model.AMPLITUDE ** 2 / 2 / 1e-6), abs=0.01)
    assert figures["signal_dbfs"] == pytest.approx(-1.0, abs=1e-9)


def test_sndr_of_known_noise():
    count, bin = 4096, 67
    noise = np.random.default_rng(1).normal(0.0, 1e-3, count)
    noise -= noise.mean()
    expected = 10 * np.log10((model.AMPLITUDE ** 2 / 2) / np.mean(noise ** 2))
    assert model.figures(tone(count, bin) + noise, bin)["sndr_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("count, bin", [(4095, 67), (4096, 1024), (4096, 0), (4096, 2048)])
def test_unusable_record_fails(count, bin):
    with pytest.raises(MeasureError):
        model.figures(np.sin(np.arange(count)), bin)


def test_incoherent_frequency_fails():
    with pytest.raises(MeasureError, match="coherent"):
        model.signal_bin(1e6 + 1, 4096, 50e-9)
    assert model.signal_bin(67 / 4096 * FS, 4096, 50e-9) == 67
