# ==============================================================================
# test_model_records.py   Known answers for the sweep tolerances
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_records  # noqa: E402
from measure import MeasureError  # noqa: E402


def image(values, skew=0.0):
    """Image of a tone at 4.7 MHz against a duty error in percent of a 50 ns period, plus a fixed skew."""
    return 20 * np.log10(np.abs(np.tan(np.pi * 4.7e6 * (np.asarray(values) * 0.5e-9 + skew))) + 1e-12)


def test_tolerance_of_a_symmetric_sweep():
    values = np.linspace(-1, 1, 401)
    # tan(pi fin e T / 100) = 10^(-50/20) gives e = 0.4283 %
    assert model_records.tolerance(values, image(values), -50) == pytest.approx(0.4283, abs=0.002)
    assert model_records.tolerance(values, image(values), -60) == pytest.approx(0.1354, abs=0.002)


@pytest.mark.parametrize("sign", [1, -1], ids=["late", "early"])
def test_tolerance_takes_the_nearer_side(sign):
    values = np.linspace(-1, 1, 401)
    skew = sign * 0.05 * 0.5e-9
    found = model_records.tolerance(values, image(values, skew), -50)
    assert found == pytest.approx(0.4283 - 0.05, abs=0.003)


def test_tolerance_is_zero_when_the_image_starts_above_the_level():
    values = np.linspace(-1, 1, 41)
    assert model_records.tolerance(values, image(values, 0.5e-9), -60) == 0.0


def test_tolerance_never_reached():
    values = np.linspace(-0.01, 0.01, 21)
    assert model_records.tolerance(values, image(values), -50) is None


def test_sweep_without_zero_fails():
    values = np.linspace(0.1, 1, 10)
    with pytest.raises(MeasureError):
        model_records.tolerance(values, image(values), -50)
