# ==============================================================================
# test_measure.py   Known answers for the measurement code
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

N = measure.RECORD
BIN = measure.SIGNAL_BIN
IMAGE = N // 2 - BIN
AMPLITUDE = 0.8 * 10 ** (-1 / 20)


def tone(amplitude=AMPLITUDE, bin=BIN, phase=0.3):
    n = np.arange(N)
    return amplitude * np.sin(2 * np.pi * bin * n / N + phase)


def two_paths(gain_mismatch, first="a"):
    """Held samples of two paths whose gains differ by the given fraction, starting with either path."""
    sign = np.where(np.arange(N) % 2 == 0, 1.0, -1.0)
    if first == "b":
        sign = -sign
    return tone() * (1 + 0.5 * gain_mismatch * sign)


def ngspice_case(deck, folder):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed, so the raw-file cases can't run")
    done = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first", ["a", "b"])
def test_image_of_known_gain_mismatch(first):
    figures = measure.spectrum_figures(two_paths(2 * 10 ** (-50 / 20), first))
    assert figures["image_dbc"] == pytest.approx(-50.0, abs=0.5)
    assert figures["sfdr_db"] > 200


@pytest.mark.parametrize("late", [0, 1])
def test_image_of_known_skew(late):
    fs, fin = 40e6, 15 * 40e6 / N
    skew = 10 ** (-50 / 20) / (np.pi * fin)
    n = np.arange(N)
    shift = np.where(n % 2 == late, skew * fs, 0.0)
    samples = AMPLITUDE * np.sin(2 * np.pi * BIN * (n + shift) / N + 0.3)
    assert measure.spectrum_figures(samples)["image_dbc"] == pytest.approx(-50.0, abs=0.5)


def test_truncated_record_fails():
    with pytest.raises(MeasureError):
        measure.spectrum_figures(tone()[:-1])


def test_long_record_fails():
    with pytest.raises(MeasureError):
        measure.spectrum_figures(np.append(tone(), 0.0))


def test_signal_level_reads_minus_one_dbfs():
    assert measure.spectrum_figures(tone())["signal_dbfs"] == pytest.approx(-1.0, abs=1e-9)


def test_third_harmonic_sets_sfdr():
    samples = tone() + AMPLITUDE * 10 ** (-63 / 20) * np.sin(2 * np.pi * 3 * BIN * np.arange(N) / N)
    assert measure.spectrum_figures(samples)["sfdr_db"] == pytest.approx(63.0, abs=0.01)


def test_half_rate_tone_counts_by_its_power():
    spur = AMPLITUDE * 10 ** (-62 / 20) * np.cos(np.pi * np.arange(N))
    figures = measure.spectrum_figures(tone() + spur)
    assert figures["sfdr_db"] == pytest.approx(62.0 - 10 * np.log10(2), abs=0.01)


def test_unit_sine_against_half_rate_sequence():
    n = np.arange(N)
    samples = np.sin(2 * np.pi * BIN * n / N) + 0.001 * (-1.0) ** n
    assert measure.spectrum_figures(samples)["sfdr_db"] == pytest.approx(10 * np.log10(0.5 / 1e-6), abs=0.01)


def test_dc_and_image_left_out_of_sfdr():
    n = np.arange(N)
    image = AMPLITUDE * 10 ** (-40 / 20) * np.sin(2 * np.pi * IMAGE * n / N)
    spur = AMPLITUDE * 10 ** (-70 / 20) * np.sin(2 * np.pi * 7 * n / N)
    figures = measure.spectrum_figures(tone() + image + spur + 0.3)
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.01)
    assert figures["image_dbc"] == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("levels", [(-64, -67), (-67, -64)])
def test_sfdr_takes_the_larger_spur_in_either_order(levels):
    n = np.arange(N)
    first = AMPLITUDE * 10 ** (levels[0] / 20) * np.sin(2 * np.pi * 2 * BIN * n / N)
    second = AMPLITUDE * 10 ** (levels[1] / 20) * np.sin(2 * np.pi * 3 * BIN * n / N)
    assert measure.spectrum_figures(tone() + first + second)["sfdr_db"] == pytest.approx(64.0, abs=0.01)


def test_sndr_of_known_noise():
    bins = np.fft.rfft(np.random.default_rng(7).normal(0.0, 1e-3, N))
    bins[[0, BIN]] = 0.0
    noise = np.fft.irfft(bins, N)
    expected = 10 * np.log10((AMPLITUDE ** 2 / 2) / np.mean(noise ** 2))
    assert measure.spectrum_figures(tone() + noise)["sndr_db"] == pytest.approx(expected, abs=0.01)


def test_inverted_output_keeps_its_figures():
    first = measure.spectrum_figures(two_paths(0.01))
    second = measure.spectrum_figures(-two_paths(0.01))
    assert first["image_dbc"] == pytest.approx(second["image_dbc"], abs=1e-9)


def test_non_finite_sample_fails():
    samples = tone()
    samples[5] = np.nan
    with pytest.raises(MeasureError):
        measure.spectrum_figures(samples)


# ------------------------------------------------------------------------------
# Transfer and settling
# ------------------------------------------------------------------------------

def test_transfer_known_gain_and_offset():
    sampled = np.linspace(-0.7, 0.7, 16)
    figures = measure.function_figures(0.99 * sampled + 0.002, sampled)
    assert figures["gain_error_pct"] == pytest.approx(-1.0, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(2.0, abs=1e-9)
    assert figures["held_error_pct"] == pytest.approx(100 * (0.007 + 0.002) / 1.6, abs=1e-9)


def test_transfer_sign_is_kept():
    sampled = np.linspace(-0.7, 0.7, 16)
    figures = measure.function_figures(1.02 * sampled - 0.004, sampled)
    assert figures["gain_error_pct"] == pytest.approx(2.0, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(-4.0, abs=1e-9)


@pytest.mark.parametrize("where", [0, 15])
def test_transfer_finds_worst_sample_anywhere(where):
    sampled = np.linspace(-0.7, 0.7, 16)
    held = sampled.copy()
    held[where] += 0.016
    held[15 - where] -= 0.008
    assert measure.function_figures(held, sampled)["held_error_pct"] == pytest.approx(1.0, abs=1e-9)


def test_transfer_needs_a_span():
    with pytest.raises(MeasureError):
        measure.function_figures(np.zeros(8), np.full(8, 0.1))


def test_settle_time_known():
    times = np.arange(40) * 25e-9
    sampled = np.full(40, 0.4)
    held = sampled.copy()
    held[:10] = 1.5
    held[12] = 0.4 + 0.02
    assert measure.settle_time(times, held, sampled, start=50e-9) == pytest.approx(13 * 25e-9 - 50e-9)


def test_settle_time_fails_when_never_settled():
    times = np.arange(40) * 25e-9
    held = np.full(40, 1.5)
    with pytest.raises(MeasureError):
        measure.settle_time(times, held, np.full(40, 0.4), start=0.0)


def test_settle_time_stuck_at_an_input_of_zero_is_caught_by_a_nonzero_input():
    times = np.arange(40) * 25e-9
    held = np.zeros(40)
    with pytest.raises(MeasureError):
        measure.settle_time(times, held, np.full(40, 0.4), start=0.0)


# ------------------------------------------------------------------------------
# Raw records, crossings and duty
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def clock_records(tmp_path_factory):
    return ngspice_case("clock.sp", tmp_path_factory.mktemp("clock"))


@pytest.mark.parametrize("name", ["clock.raw", "clock_ascii.raw"])
def test_crossings_and_held_values(clock_records, name):
    vectors = measure.read_raw(clock_records / name)
    time, clock, output = (vectors[key] for key in ("time", "v(clk)", "v(out)"))
    times, senses, held = measure.held_record(time, clock, output, 0.0)
    assert times == pytest.approx([10.5e-9, 55.5e-9, 110.5e-9, 155.5e-9], abs=1e-12)
    assert list(senses) == [1, -1, 1, -1]
    assert held == pytest.approx([0.0, 0.01, 0.02, 0.03], abs=1e-6)


def test_duty_of_known_clock(clock_records):
    vectors = measure.read_raw(clock_records / "clock.raw")
    assert measure.duty_pct(vectors["time"], vectors["v(clk)"]) == pytest.approx(45.0, abs=1e-6)


def test_inverted_clock_reads_the_other_duty(clock_records):
    vectors = measure.read_raw(clock_records / "clock.raw")
    assert measure.duty_pct(vectors["time"], 3.0 - vectors["v(clk)"]) == pytest.approx(55.0, abs=1e-6)


def test_truncated_raw_fails(clock_records, tmp_path):
    data = (clock_records / "clock.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-100])
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "cut.raw")


def test_garbled_raw_fails(clock_records, tmp_path):
    text = (clock_records / "clock_ascii.raw").read_text()
    head, values = text.split("Values:\n")
    (tmp_path / "bad.raw").write_text(head + "Values:\n" + values.replace("e+00", "x+00", 1))
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "bad.raw")
    (tmp_path / "noheader.raw").write_text("Title: nothing\n")
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "noheader.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_raw(tmp_path / "absent.raw")


def test_missing_vector_fails(clock_records):
    with pytest.raises(MeasureError):
        measure.vector(measure.read_raw(clock_records / "clock.raw"), "v(voutp)")


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def stress_record(tmp_path_factory):
    folder = ngspice_case("stress.sp", tmp_path_factory.mktemp("stress"))
    cells = measure.subcircuits((CASES / "stress.spice").read_text())
    return measure.read_raw(folder / "stress.raw"), cells


def test_stress_peak_before_the_window(stress_record):
    vectors, cells = stress_record
    devices = measure.device_terminals(cells, "top", {"xone", "xtwo"})
    assert measure.stress(vectors, devices, 0.0) == (pytest.approx(4.5, abs=1e-6), "xone.xlow sb")


def test_stress_after_the_window_start(stress_record):
    vectors, cells = stress_record
    devices = measure.device_terminals(cells, "top", {"xone", "xtwo"})
    assert measure.stress(vectors, devices, 200e-9) == (pytest.approx(2.5, abs=1e-6), "xone.xhigh ds")


@pytest.mark.parametrize("order", [1, -1])
def test_stress_takes_the_worst_device_in_either_order(stress_record, order):
    vectors, cells = stress_record
    devices = measure.device_terminals(cells, "top", {"xone", "xtwo"})[::order]
    value, where = measure.stress(vectors, devices, 200e-9)
    assert value == pytest.approx(2.5, abs=1e-6) and where.startswith("xone")
    alone = measure.device_terminals(cells, "top", {"xtwo"})
    assert measure.stress(vectors, alone, 200e-9)[0] == pytest.approx(2.0, abs=1e-6)


def test_stress_of_chosen_pairs(stress_record):
    vectors, cells = stress_record
    devices = measure.device_terminals(cells, "top", {"xone", "xtwo"})
    assert measure.stress(vectors, devices, 0.0, ("gs", "gd", "ds")) == (pytest.approx(3.5, abs=1e-6), "xone.xlow gs")
    assert measure.stress(vectors, devices, 0.0, ("gb",)) == (pytest.approx(2.0, abs=1e-6), "xtwo.xlow gb")


def test_stress_fails_on_an_unrecorded_node(stress_record):
    vectors, cells = stress_record
    devices = measure.device_terminals(cells, "top", {"xoff"})
    with pytest.raises(MeasureError):
        measure.stress(vectors, devices, 0.0)


def test_stress_fails_on_an_unknown_instance(stress_record):
    _, cells = stress_record
    with pytest.raises(MeasureError):
        measure.device_terminals(cells, "top", {"xnone"})


# ------------------------------------------------------------------------------
# Junctions and input current
# ------------------------------------------------------------------------------

JUNCTION_CELLS = measure.subcircuits((CASES / "junctions.spice").read_text())


def test_junctions_with_their_sides():
    found = {name: (anode, cathode) for name, anode, cathode in measure.junctions(JUNCTION_CELLS, "top", {"xcell"})}
    assert found["xcell.xsw sb"] == ("xdut.w", "b") and found["xcell.xsw db"] == ("xdut.w", "a")
    assert found["xcell.xup sb"] == ("vdd", "vdd") and found["xcell.xup db"] == ("b", "vdd")
    assert found["xcell.xbox well"] == ("xdut.w", "vdd") and found["xcell.xbox substrate"] == ("0", "vdd")
    assert len(found) == 6


def junction_record(well, out):
    time = np.linspace(0, 1e-6, 101)
    return {"time": time, "v(xdut.w)": np.full(101, well), "v(a)": np.full(101, 1.0), "v(b)": out, "v(vdd)": np.full(101, 3.3)}


def test_forward_bias_known_and_after_the_window():
    out = np.full(101, 1.0)
    out[10] = 0.2
    out[60] = 0.6
    vectors = junction_record(1.0, out)
    junctions = measure.junctions(JUNCTION_CELLS, "top", {"xcell"})
    assert measure.forward_bias(vectors, junctions, 0.0) == (pytest.approx(0.8), "xcell.xsw sb")
    assert measure.forward_bias(vectors, junctions, 0.5e-6) == (pytest.approx(0.4), "xcell.xsw sb")


@pytest.mark.parametrize("order", [1, -1])
def test_forward_bias_takes_the_worst_junction_in_either_order(order):
    out = np.full(101, 3.6)
    vectors = junction_record(0.0, out)
    junctions = measure.junctions(JUNCTION_CELLS, "top", {"xcell"})[::order]
    assert measure.forward_bias(vectors, junctions, 0.0) == (pytest.approx(0.3), "xcell.xup db")


def test_reverse_bias_reads_negative():
    vectors = junction_record(0.0, np.full(101, 1.0))
    junctions = measure.junctions(JUNCTION_CELLS, "top", {"xcell"})
    value, _ = measure.forward_bias(vectors, junctions, 0.0)
    assert value == pytest.approx(0.0) or value < 0


def test_forward_bias_fails_on_an_unrecorded_node():
    vectors = junction_record(0.0, np.full(101, 1.0))
    del vectors["v(xdut.w)"]
    with pytest.raises(MeasureError):
        measure.forward_bias(vectors, measure.junctions(JUNCTION_CELLS, "top", {"xcell"}), 0.0)


def test_junctions_fail_without_devices():
    with pytest.raises(MeasureError):
        measure.junctions({"top": (["a"], ["xnone a b"]), "b": ([], [])}, "top", {"xnone"})


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_current_of_either_sign(sign):
    time = np.linspace(0, 1e-6, 101)
    source = np.full(101, 1.4)
    pin = source.copy()
    pin[20] = 1.4 - sign * 0.5
    pin[70] = 1.4 - sign * 0.2
    assert measure.peak_current(time, source, pin, 1000.0, 0.0) == pytest.approx(0.5e-3)
    assert measure.peak_current(time, source, pin, 1000.0, 0.5e-6) == pytest.approx(0.2e-3)


def test_peak_current_fails_past_the_record():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.peak_current(time, time, time, 1000.0, 2e-6)


# ------------------------------------------------------------------------------
# Sampling instants
# ------------------------------------------------------------------------------

PERIOD = 50e-9


def early_phase(delay, count=12, edge=100e-12):
    """An early phase whose falling edge is centred at delay into each period, sampled every 10 ps."""
    time = np.arange(0, count * PERIOD, 10e-12)
    since = (time - delay + PERIOD / 4) % PERIOD - PERIOD / 4
    level = np.maximum(0.5 - since / edge, 0.5 + (since - PERIOD / 2) / edge)
    return time, 3.3 * np.clip(level, 0.0, 1.0)


@pytest.mark.parametrize("skew", [5e-12, -5e-12])
def test_path_skew_known_with_its_sign(skew):
    time, first = early_phase(1e-9)
    _, second = early_phase(1e-9 + PERIOD / 2 + skew)
    a = measure.sampling_instants(time, first, 1.65, 0.0)
    b = measure.sampling_instants(time, second, 1.65, 0.0)
    assert measure.path_skew(a, b, PERIOD) == pytest.approx(skew, abs=0.2e-12)
    assert measure.path_skew(b, a, PERIOD) == pytest.approx(-skew, abs=0.2e-12)


def test_sampling_instants_are_falling_edges():
    time, first = early_phase(1e-9)
    instants = measure.sampling_instants(time, first, 1.65, 0.0)
    assert np.allclose(np.diff(instants), PERIOD)
    assert np.interp(instants[0] - 1e-9, time, first) > 1.65


def test_path_skew_needs_four_pairs():
    with pytest.raises(MeasureError):
        measure.path_skew([0.0, PERIOD, 2 * PERIOD], [PERIOD / 2, 1.5 * PERIOD, 2.5 * PERIOD], PERIOD)


def test_path_skew_fails_when_paths_do_not_alternate():
    first = np.arange(6) * PERIOD
    with pytest.raises(MeasureError):
        measure.path_skew(first, first + 2e-9, PERIOD)


# ------------------------------------------------------------------------------
# Bench glue
# ------------------------------------------------------------------------------

def test_deck_parameters_read(tmp_path):
    (tmp_path / "post.txt").write_text("lead 1.01E-06\ntper 5E-08\n")
    found = post.deck_parameters(tmp_path)
    assert found["lead"] == pytest.approx(1.01e-6) and found["tper"] == pytest.approx(50e-9)


def test_deck_parameters_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.deck_parameters(tmp_path)


def test_deck_parameters_garbled_line_fails(tmp_path):
    (tmp_path / "post.txt").write_text("lead 1u extra\n")
    with pytest.raises(MeasureError):
        post.deck_parameters(tmp_path)
    (tmp_path / "post.txt").write_text("lead {lead}\n")
    with pytest.raises(MeasureError):
        post.deck_parameters(tmp_path)
