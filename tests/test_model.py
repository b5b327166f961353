# ============================================================================
# test_model.py  known answers for the model bench and its scripts
# ============================================================================
import math
import os
import shutil
import subprocess
import sys

import numpy
import pytest

import model_figures
import spectrum
from records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import run_model  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
LENGTH = 4096
SIGNAL_BIN = 1913


def sine(amplitude, length=LENGTH, signal_bin=SIGNAL_BIN, phase=0.4):
    n = numpy.arange(length)
    return amplitude * numpy.cos(2 * math.pi * signal_bin * n / length + phase)


def quantise(values, lsb=0.025):
    return numpy.clip(numpy.floor(values / lsb) + 8, 0, 15).astype(int)


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------
def test_ideal_quantiser_sndr():
    # full-scale sine into an ideal 4-bit quantiser, 6.02 N + 1.76 dB less
    # the share of the two end codes
    assert spectrum.sndr_db(quantise(sine(0.2)), SIGNAL_BIN) == pytest.approx(25.64, abs=0.1)


def test_quantiser_sndr_falls_6_db_at_half_scale():
    full = spectrum.sndr_db(quantise(sine(0.2)), SIGNAL_BIN)
    half = spectrum.sndr_db(quantise(sine(0.1)), SIGNAL_BIN)
    assert full - half == pytest.approx(6.0, abs=0.6)


# ----------------------------------------------------------------------------
# T/H terms
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cubic", [-0.4, 0.4])
def test_known_cubic(cubic):
    level = sine(0.2, length=32, signal_bin=15)
    held = level + cubic * level ** 3
    found, hd3 = model_figures.cubic_term(held, 15)
    assert found == pytest.approx(cubic, rel=1e-6)
    expected = 20 * math.log10(abs(cubic) * 0.2 ** 3 / 4 / (0.2 + 0.75 * cubic * 0.2 ** 3))
    assert hd3 == pytest.approx(expected, abs=0.01)


def test_cubic_needs_a_coherent_record():
    with pytest.raises(RecordError):
        model_figures.cubic_term(sine(0.2, length=32, signal_bin=15), 16)


def test_known_pole():
    frequency = numpy.logspace(6, 11, 101)
    magnitude = 1.05 / numpy.sqrt(1 + (frequency / 12e9) ** 2)
    gain, pole = model_figures.gain_and_pole(frequency, magnitude)
    assert gain == pytest.approx(1.05, rel=1e-4)
    assert pole == pytest.approx(12e9, rel=0.01)


def test_pole_outside_the_sweep_fails():
    frequency = numpy.logspace(6, 9, 31)
    with pytest.raises(RecordError):
        model_figures.gain_and_pole(frequency, 1 / numpy.sqrt(1 + (frequency / 12e9) ** 2))


def test_static_gain_of_a_cubic():
    vin = numpy.linspace(-0.08, 0.08, 17)
    assert model_figures.static_gain(vin, 1.066 * vin - 0.5 * vin ** 3 + 0.01) == \
        pytest.approx(1.066, rel=1e-9)


def test_held_gain():
    driven = sine(0.2, length=32, signal_bin=15)
    held = 1.024 * sine(0.2, length=32, signal_bin=15, phase=1.0)
    assert model_figures.held_gain(held, driven, 15) == pytest.approx(1.024, rel=1e-9)


# ----------------------------------------------------------------------------
# Thresholds and edge error
# ----------------------------------------------------------------------------
def test_ladder_thresholds():
    levels = [(k - 8) * 0.026 for k in range(1, 16)]
    top = 0.002
    taps = [top - level for level in levels]
    assert model_figures.ladder_thresholds(top, taps) == pytest.approx(levels)


def test_ladder_thresholds_swapped_strings_fail():
    levels = [(k - 8) * 0.026 for k in range(1, 16)]
    with pytest.raises(RecordError):
        model_figures.ladder_thresholds(0.0, levels)


def test_sweep_thresholds():
    vin = numpy.linspace(-0.24, 0.24, 97)
    expected = [(k - 8) * 0.0251 + 0.0013 for k in range(1, 16)]
    outputs = [3.0 * (vin - level) for level in expected]
    assert model_figures.sweep_thresholds(vin, outputs) == pytest.approx(expected, abs=1e-9)


def test_sweep_threshold_of_inverted_outputs_fails():
    vin = numpy.linspace(-0.24, 0.24, 97)
    outputs = [3.0 * (vin - (k - 8) * 0.025) for k in range(1, 16)]
    outputs[4] = -outputs[4]
    with pytest.raises(RecordError):
        model_figures.sweep_thresholds(vin, outputs)


@pytest.mark.parametrize("order", [1, -1])
def test_edge_error_picks_the_worst(order):
    model = [0.0, 0.025, 0.050]
    transistor = [0.001, 0.025 - 0.004, 0.050 + 0.002][::order]
    model = model[::order]
    assert model_figures.edge_error_lsb(model, transistor) == pytest.approx(0.16)


def test_edge_error_counts_must_match():
    with pytest.raises(RecordError):
        model_figures.edge_error_lsb([0.0, 0.025], [0.0])


def test_model_edges_invert_the_static_model():
    levels = [(k - 8) * 0.026 for k in range(1, 16)]
    edges = run_model.model_edges(1.04, -0.4, levels)
    for edge, level in zip(edges, levels):
        held = 1.04 * edge - 0.4 * (1.04 * edge) ** 3
        assert held == pytest.approx(level, abs=1e-9)


# ----------------------------------------------------------------------------
# Ramp histogram
# ----------------------------------------------------------------------------
def ramp_codes(widths, ends=50):
    return numpy.repeat(numpy.arange(16), [ends] + list(widths) + [ends])


def test_dnl_inl_known_answer():
    # code 5 wide by half an LSB, code 6 narrow by as much
    widths = [100] * 14
    widths[4], widths[5] = 150, 50
    dnl, inl = model_figures.dnl_inl(ramp_codes(widths))
    assert dnl == pytest.approx(0.5)
    assert inl == pytest.approx(0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_dnl_picks_the_worst_in_either_order(order):
    widths = [100] * 14
    widths[2], widths[9] = 70, 140
    widths[5] = 90
    dnl, inl = model_figures.dnl_inl(ramp_codes(widths[::order]))
    assert dnl == pytest.approx(0.4)
    assert inl == pytest.approx(0.4)


def test_inl_of_a_bowed_converter():
    widths = [90, 95, 100, 105, 110, 110, 105, 100, 95, 90, 100, 100, 100, 100]
    dnl, inl = model_figures.dnl_inl(ramp_codes(widths))
    assert dnl == pytest.approx(0.1)
    assert inl == pytest.approx(0.15)


def test_ramp_edges_known_answer():
    codes = ramp_codes([100] * 14, ends=200)
    edges = model_figures.ramp_edges(codes, -0.24, 0.24)
    step = 0.48 / len(codes)
    assert edges[0] == pytest.approx(-0.24 + 200 * step)
    assert edges[14] == pytest.approx(-0.24 + 1600 * step)


def test_ramp_short_of_an_end_code_fails():
    codes = ramp_codes([100] * 14, ends=50)[50:]
    with pytest.raises(RecordError):
        model_figures.ramp_edges(codes, -0.24, 0.24)
    with pytest.raises(RecordError):
        model_figures.dnl_inl(codes)


def test_codes_out_of_range_fail():
    with pytest.raises(RecordError):
        model_figures.dnl_inl(numpy.array([0, 3, 16, 15]))


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def test_code_record_read(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("sample input code\n0 -0.1 4\n1 0.1 11\n")
    inputs, codes = run_model.read_codes(str(path))
    assert list(codes) == [4, 11]
    assert list(inputs) == pytest.approx([-0.1, 0.1])


@pytest.mark.parametrize("name", ["garbled_codes.txt", "missing_header_codes.txt"])
def test_garbled_code_record_fails(name):
    with pytest.raises(RecordError):
        run_model.read_codes(os.path.join(CASES, name))


def test_missing_code_record_fails(tmp_path):
    with pytest.raises(RecordError):
        run_model.read_codes(str(tmp_path / "none.txt"))


def test_garbled_wrdata_fails():
    with pytest.raises(RecordError):
        run_model.read_wrdata(os.path.join(CASES, "garbled_ac.txt"), 1)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(RecordError):
        run_model.read_wrdata(str(tmp_path / "none.txt"), 1)


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
def compile_model(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    return run_model.compile_model(str(folder))


def ideal_parameters(path, extra=""):
    lines = ["gain 1", "pole_hz 1e15", "cubic 0"]
    lines += [f"threshold_{k} {(k - 8) * 0.025}" for k in range(1, 16)]
    path.write_text("\n".join(lines) + "\n" + extra)
    return str(path)


def test_model_matches_ideal_quantiser(tmp_path):
    image = compile_model(tmp_path)
    parameters = ideal_parameters(tmp_path / "ideal.txt")
    inputs, codes = run_model.run_model(image, str(tmp_path), "sine", parameters,
                                        ["+stimulus=sine", f"+samples={LENGTH}",
                                         f"+bin={SIGNAL_BIN}", "+steps=32"])
    assert numpy.mean(codes != quantise(inputs)) < 0.01
    assert spectrum.sndr_db(codes, SIGNAL_BIN) == \
        pytest.approx(spectrum.sndr_db(quantise(inputs), SIGNAL_BIN), abs=0.1)
    assert 25.3 < spectrum.sndr_db(codes, SIGNAL_BIN) < 25.9


def test_model_rejects_a_missing_threshold(tmp_path):
    image = compile_model(tmp_path)
    parameters = tmp_path / "short.txt"
    parameters.write_text("gain 1\npole_hz 1e10\ncubic 0\nthreshold_1 -0.175\n")
    with pytest.raises(RecordError):
        run_model.run_model(image, str(tmp_path), "sine", str(parameters),
                            ["+stimulus=sine", "+samples=64", "+bin=29"])


def test_model_rejects_a_garbled_parameter(tmp_path):
    image = compile_model(tmp_path)
    parameters = ideal_parameters(tmp_path / "garbled.txt", "gain_of_what 1\n")
    with pytest.raises(RecordError):
        run_model.run_model(image, str(tmp_path), "sine", parameters,
                            ["+stimulus=sine", "+samples=64", "+bin=29"])


def test_model_offsets_move_the_edges(tmp_path):
    # 3 mV sigma over 15 comparators moves the worst edge by more than 1 mV
    image = compile_model(tmp_path)
    clean = ideal_parameters(tmp_path / "clean_parameters.txt")
    noisy = ideal_parameters(tmp_path / "noisy_parameters.txt",
                             "offset_sigma 3e-3\noffset_seed 11\n")
    ramp = ["+stimulus=ramp", "+samples=8192", "+steps=2", "+from=-0.24", "+to=0.24"]
    _, first = run_model.run_model(image, str(tmp_path), "clean", clean, ramp)
    _, second = run_model.run_model(image, str(tmp_path), "noisy", noisy, ramp)
    clean_edges = model_figures.ramp_edges(first, -0.24, 0.24)
    noisy_edges = model_figures.ramp_edges(second, -0.24, 0.24)
    assert clean_edges == pytest.approx([(k - 8) * 0.025 for k in range(1, 16)], abs=1e-4)
    assert 0.04 < model_figures.edge_error_lsb(noisy_edges, clean_edges) < 0.5


def run_sine(tmp_path, extra, pole_hz=1e15):
    image = compile_model(tmp_path)
    parameters = tmp_path / "sine_parameters.txt"
    lines = ["gain 1", f"pole_hz {pole_hz}", "cubic 0"]
    lines += [f"threshold_{k} {(k - 8) * 0.025}" for k in range(1, 16)]
    parameters.write_text("\n".join(lines) + "\n" + extra)
    return run_model.run_model(image, str(tmp_path), "sine", str(parameters),
                               ["+stimulus=sine", f"+samples={LENGTH}", f"+bin={SIGNAL_BIN}",
                                "+steps=32"])


def test_model_jitter(tmp_path):
    # 10 ps rms at 700.6 MHz adds 3.9e-5 V^2 to the 5.2e-5 V^2 of quantisation
    _, codes = run_sine(tmp_path, "jitter_rms 10e-12\njitter_seed 6\n")
    assert spectrum.sndr_db(codes, SIGNAL_BIN) == pytest.approx(23.4, abs=0.5)


def test_model_pole(tmp_path):
    # a pole at the signal frequency leaves 1/sqrt(2) of the amplitude
    _, codes = run_sine(tmp_path, "", pole_hz=SIGNAL_BIN / LENGTH * 1.5e9)
    first = numpy.fft.fft(codes - numpy.mean(codes))[SIGNAL_BIN] * 2 / LENGTH
    assert abs(first) * 0.025 == pytest.approx(0.2 / math.sqrt(2), rel=0.03)


def test_model_gain_and_cubic_set_the_edges(tmp_path):
    image = compile_model(tmp_path)
    parameters = tmp_path / "bowed_parameters.txt"
    lines = ["gain 1.07", "pole_hz 1.2e10", "cubic -3"]
    lines += [f"threshold_{k} {(k - 8) * 0.026}" for k in range(1, 16)]
    parameters.write_text("\n".join(lines) + "\n")
    _, codes = run_model.run_model(image, str(tmp_path), "bowed", str(parameters),
                                   ["+stimulus=ramp", "+samples=16384", "+steps=2",
                                    "+from=-0.24", "+to=0.24"])
    edges = model_figures.ramp_edges(codes, -0.24, 0.24)
    expected = run_model.model_edges(1.07, -3, [(k - 8) * 0.026 for k in range(1, 16)])
    assert model_figures.edge_error_lsb(edges, expected) < 0.005
    # compression widens the end codes
    assert edges[14] - edges[13] > edges[8] - edges[7] + 0.002


def test_threshold_beyond_the_peak_fails():
    with pytest.raises(RecordError):
        run_model.model_edges(1.0, -10.0, [-0.2, 0.0, 0.2])
