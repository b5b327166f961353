# ============================================================================
# test_post.py  known answers for the bench post scripts
# ============================================================================
import math
import os

import numpy
import pytest

import codes
import spectrum
import spread
import thresholds
from rawfile import (FCLK, PERIOD, code_vectors, logic_clock, read_table, staircase, timeline,
                     write_raw)
from records import RecordError

LENGTH = 128
SIGNAL_BIN = 59


def tone(amplitude, bin_index, phase=0.3):
    n = numpy.arange(LENGTH)
    return amplitude * numpy.sin(2 * math.pi * bin_index * n / LENGTH + phase)


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    return str(path)


# spectrum

def test_sndr_two_tones():
    record = tone(1.0, SIGNAL_BIN) + tone(0.05, 17)
    assert spectrum.sndr_db(record, SIGNAL_BIN) == pytest.approx(26.02, abs=0.01)


def test_sndr_catches_amplitude_factor_of_two():
    record = tone(1.0, SIGNAL_BIN) + tone(0.1, 17)
    assert spectrum.sndr_db(record, SIGNAL_BIN) == pytest.approx(20.00, abs=0.01)


def test_sndr_ideal_four_bit_quantiser():
    # full-scale sine into an ideal 4-bit mid-rise quantiser
    record = numpy.floor((tone(0.2, SIGNAL_BIN) + 0.2) / 0.025).clip(0, 15)
    assert 24.5 < spectrum.sndr_db(record, SIGNAL_BIN) < 27.0


def test_hd3_folded_bin_and_sign():
    assert spectrum.folded_bin(3, SIGNAL_BIN, LENGTH) == 49
    record = tone(1.0, SIGNAL_BIN) + tone(0.03, 49)
    assert spectrum.harmonic_dbc(record, SIGNAL_BIN, 3) == pytest.approx(-30.46, abs=0.01)


def test_hd3_catches_factor_of_two():
    record = tone(1.0, SIGNAL_BIN) + tone(0.06, 49)
    assert spectrum.harmonic_dbc(record, SIGNAL_BIN, 3) == pytest.approx(-24.44, abs=0.01)


def test_spectrum_rejects_incoherent_bin():
    with pytest.raises(RecordError):
        spectrum.sndr_db(tone(1.0, 64), 64)


def test_spectrum_cli_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = spectrum.main(["sndr", "absent.raw", "--first", "0", "--samples", "128",
                            "--latency", "2", "--bin", "59"])
    assert status == 1
    assert "file not found" in capsys.readouterr().err


def test_spectrum_cli_held_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = timeline(LENGTH + 4)
    held = numpy.concatenate([numpy.zeros(2), tone(0.1, SIGNAL_BIN) + tone(0.003, 49), numpy.zeros(2)])
    write_raw(tmp_path / "th.raw", {"time": time, "v(fclk_value)": numpy.full(len(time), FCLK),
                                    "v(outp)": 1.5 + staircase(time, held) / 2,
                                    "v(outn)": 1.5 - staircase(time, held) / 2})
    status = spectrum.main(["hd3", "th.raw", "--signal", "outp,outn", "--first", "2",
                            "--samples", "128", "--offset", "0.45", "--bin", "59"])
    assert status == 0
    assert capsys.readouterr().out.strip() == "hd3_dbc = -30.46"


def test_spectrum_cli_codes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = timeline(LENGTH + 8)
    codes = numpy.floor((tone(0.2, SIGNAL_BIN) + 0.2) / 0.025).clip(0, 15).astype(int)
    samples = numpy.concatenate([numpy.zeros(3, int), codes, numpy.zeros(5, int)])
    write_raw(tmp_path / "sine.raw", code_vectors(time, samples, 2))
    status = spectrum.main(["sndr", "sine.raw", "--first", "3", "--samples", "128",
                            "--latency", "2", "--bin", "59"])
    assert status == 0
    expected = spectrum.sndr_db(codes, SIGNAL_BIN)
    assert capsys.readouterr().out.strip() == f"sndr_db = {expected:.4g}"


# codes

def test_codes_seen_and_reversals():
    record = [0, 0, 1, 2, 3, 2, 3, 4, 5, 5]
    assert codes.codes_seen(record) == 6
    assert codes.code_reversals(record) == 1
    assert codes.code_reversals(record, rising=False) == 6


def test_codes_reject_garbled_value():
    with pytest.raises(RecordError):
        codes.integer_codes([1.0, 2.5])
    with pytest.raises(RecordError):
        codes.integer_codes([16.0])


def test_codes_cli(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ramp = [min(15, k // 8) for k in range(128)]
    time = timeline(136)
    write_raw(tmp_path / "ramp.raw", code_vectors(time, [0] * 4 + ramp + [15] * 4, 2))
    assert codes.main(["ramp.raw", "--first", "4", "--samples", "128", "--latency", "2",
                       "--table", "codes.txt"]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["codes_seen = 16", "code_reversals = 0"]
    assert read_table(str(tmp_path / "codes.txt"))["code"][127] == 15


def test_codes_cli_off_by_one_latency_is_seen(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ramp = [min(15, k // 8) for k in range(128)]
    time = timeline(136)
    write_raw(tmp_path / "ramp.raw", code_vectors(time, [0] * 4 + ramp + [15] * 4, 3))
    assert codes.main(["ramp.raw", "--first", "4", "--samples", "128", "--latency", "2",
                       "--table", "codes.txt"]) == 0
    assert read_table(str(tmp_path / "codes.txt"))["code"][8] == 0
    assert read_table(str(tmp_path / "codes.txt"))["code"][9] == 1


def test_codes_follow_a_slow_logic_clock(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ramp = [min(15, k // 8) for k in range(128)]
    time = timeline(136)
    write_raw(tmp_path / "ramp.raw", code_vectors(time, [0] * 4 + ramp + [15] * 4, 2, delay=0.85))
    assert codes.main(["ramp.raw", "--first", "4", "--samples", "128", "--latency", "2",
                       "--table", "codes.txt"]) == 0
    assert read_table(str(tmp_path / "codes.txt"))["code"][8] == 1


# thresholds

def ramp_table(levels, gain=8.0, steps=96, span=0.24):
    vin = numpy.linspace(-span, span, steps)
    table = {"vin": list(vin)}
    for k, level in enumerate(levels, start=1):
        table[f"m{k}"] = list(gain * (vin - level))
        table[f"d{k}"] = [1.0 if v > level else 0.0 for v in vin]
    return table


def test_threshold_interpolates_master_output():
    table = ramp_table([0.0123])
    assert thresholds.thresholds_of(table, 1)[0] == pytest.approx(0.0123, abs=1e-9)


# The clock at the comparators lags the bench clock by a tenth of a period,
# as the buffer and spine delay it, so no edge falls on a nominal instant.
LAG = 0.1


def ramp_raw(path, levels, cycles=40, span=0.06, delay=0.0):
    """Clocked ramp: clock falls at n + LAG periods and rises at n + 1/2 + LAG."""
    time = timeline(cycles, per_cycle=400)
    vin = -span + 2 * span * time / time[-1]
    clock = -numpy.sin(2 * numpy.pi * (time / PERIOD - LAG))
    latched = numpy.floor(time / PERIOD - 0.5 - LAG) + 0.5 + LAG
    vectors = {"time": time, "v(fclk_value)": numpy.full(len(time), FCLK),
               "v(dvdd)": numpy.full(len(time), 1.2), "v(ckl)": logic_clock(time),
               "v(inp)": 1.5 + vin / 2, "v(inn)": 1.5 - vin / 2,
               "v(ckp)": 1.5 + clock / 8, "v(ckn)": 1.5 - clock / 8}
    vin_latched = -span + 2 * span * (latched * PERIOD) / time[-1]
    for k, level in enumerate(levels, start=1):
        vectors[f"v(m{k}p)"] = 1.0 + 4 * (vin - level)
        vectors[f"v(m{k}n)"] = numpy.full(len(time), 1.0)
        vectors[f"v(t{k})"] = numpy.where(vin_latched > level, 1.2, 0.0)
    return write_raw(path, vectors)


THRESHOLD_ARGS = ["--clock", "ckp,ckn", "--input", "inp,inn", "--input-edge", "rising",
                  "--master", "m{k}p,m{k}n", "--decision", "t{k}", "--delay", "0",
                  "--first", "2", "--samples", "36"]


def printed(out, name):
    """Values printed under a figure name, in order."""
    return [line.split(" = ")[1] for line in out.splitlines() if line.startswith(name + " = ")]


def test_offset_sign(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ramp_raw(tmp_path / "up.raw", [0.0021])
    ramp_raw(tmp_path / "down.raw", [-0.0021])
    assert thresholds.main(["offset", "up.raw"] + THRESHOLD_ARGS) == 0
    assert thresholds.main(["offset", "down.raw"] + THRESHOLD_ARGS) == 0
    assert printed(capsys.readouterr().out, "vos_mv") == ["2.1", "-2.1"]


def test_offset_input_edge_matters(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ramp_raw(tmp_path / "up.raw", [0.0021])
    falling = [a if a != "rising" else "falling" for a in THRESHOLD_ARGS]
    assert thresholds.main(["offset", "up.raw"] + falling) == 0
    # half a period earlier the ramp is 1.5 mV lower, and so is the threshold read
    assert printed(capsys.readouterr().out, "vos_mv") == ["0.6"]


def test_dnl_known_answer():
    ideal = [(k - 8) * 0.025 for k in range(1, 16)]
    assert thresholds.dnl(ideal) == pytest.approx(0.0, abs=1e-12)
    wide = list(ideal)
    wide[7] += 0.010
    # code 8 widens by 0.4 LSB and code 7 narrows by 0.4 LSB
    assert thresholds.dnl(wide) == pytest.approx(0.4, abs=1e-9)


def test_dnl_worst_in_either_order():
    widths_first = [0.035] + [0.025] * 13
    widths_last = [0.025] * 13 + [0.035]
    for widths in (widths_first, widths_last):
        levels = numpy.concatenate([[0.0], numpy.cumsum(widths)])
        mean = sum(widths) / 14
        assert thresholds.dnl(list(levels)) == pytest.approx(0.035 / mean - 1, abs=1e-9)


def test_dnl_through_cli(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    levels = [(k - 8) * 0.025 for k in range(1, 16)]
    levels[3] += 0.005
    ramp_raw(tmp_path / "ramp.raw", levels, cycles=100, span=0.24)
    args = [a if a != "36" else "96" for a in THRESHOLD_ARGS]
    assert thresholds.main(["dnl", "ramp.raw", "--output", "levels.txt"] + args) == 0
    out = capsys.readouterr().out.split("\n")
    assert out[0] == "dnl_lsb = 0.2"
    assert read_table(str(tmp_path / "levels.txt"))["threshold_mv"][3] == pytest.approx(-95.0)


def test_threshold_rejects_flip_without_zero_crossing():
    table = ramp_table([0.0])
    table["m1"] = [value + 3.0 for value in table["m1"]]
    with pytest.raises(RecordError, match="does not cross zero"):
        thresholds.thresholds_of(table, 1)
    # shifted by 1 V the master crosses zero 25 cycles before the decisions flip
    table = ramp_table([0.0])
    table["m1"] = [value + 1.0 for value in table["m1"]]
    with pytest.raises(RecordError, match="25 cycles from the decision flip"):
        thresholds.thresholds_of(table, 1)


def test_threshold_metastable_cycle_before_flip():
    # the last cycle decided 0 reads +4 mV: it is counted, and the threshold
    # is the master's zero crossing between it and the cycle before
    table = {"vin": [0.010, 0.015, 0.020], "m1": [-0.2, 0.004, 0.2], "d1": [0.0, 0.0, 1.0]}
    found = thresholds.comparators_of(table, 1)[0]
    assert found["threshold"] == pytest.approx(0.010 + 0.005 * 0.2 / 0.204, abs=1e-12)
    assert found["disagreements"] == 1


def test_threshold_metastable_cycle_after_flip():
    # the first cycle decided 1 reads -4 mV: it is counted, and the threshold
    # is the master's zero crossing between it and the cycle after
    table = {"vin": [0.010, 0.015, 0.020, 0.025], "m1": [-0.2, -0.2, -0.004, 0.2],
             "d1": [0.0, 0.0, 1.0, 1.0]}
    found = thresholds.comparators_of(table, 1)[0]
    assert found["threshold"] == pytest.approx(0.020 + 0.005 * 0.004 / 0.204, abs=1e-12)
    assert found["disagreements"] == 1


def test_threshold_large_reading_against_decision_is_counted():
    # +30 mV against its decision, next to the flip, in either order: the
    # master's crossing gives the threshold and the cycle is counted
    table = {"vin": [0.010, 0.015, 0.020, 0.025], "m1": [-0.2, 0.03, 0.2, 0.3],
             "d1": [0.0, 0.0, 1.0, 1.0]}
    found = thresholds.comparators_of(table, 1)[0]
    assert found["threshold"] == pytest.approx(0.010 + 0.005 * 0.2 / 0.23, abs=1e-12)
    assert found["disagreements"] == 1
    table = {"vin": [0.010, 0.015, 0.020, 0.025], "m1": [-0.3, -0.2, -0.03, 0.2],
             "d1": [0.0, 0.0, 1.0, 1.0]}
    found = thresholds.comparators_of(table, 1)[0]
    assert found["threshold"] == pytest.approx(0.020 + 0.005 * 0.03 / 0.23, abs=1e-12)
    assert found["disagreements"] == 1


def test_threshold_rejects_crossing_two_cycles_from_flip():
    # the master crosses zero two cycles before, then two cycles after, the flip
    vin = [0.005 * n for n in range(8)]
    decisions = [0.0] * 4 + [1.0] * 4
    for master, where in (([-0.2, -0.1, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6], "cycle 2, 2 cycles"),
                          ([-0.6, -0.5, -0.4, -0.3, -0.2, -0.1, 0.1, 0.2], "cycle 6, 2 cycles")):
        with pytest.raises(RecordError, match=where):
            thresholds.thresholds_of({"vin": vin, "m1": master, "d1": decisions}, 1)


def test_threshold_rejects_second_master_crossing():
    table = ramp_table([0.0])
    table["m1"][10] = 0.05
    with pytest.raises(RecordError, match="crosses zero 3 times"):
        thresholds.thresholds_of(table, 1)


def test_threshold_rejects_double_flip():
    table = ramp_table([0.0])
    table["d1"][5] = 1.0
    with pytest.raises(RecordError, match="flip 3 times"):
        thresholds.thresholds_of(table, 1)


def test_threshold_cli_garbled_and_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = ramp_raw(tmp_path / "cut.raw", [0.0])
    with open(path, "rb") as handle:
        data = handle.read()
    (tmp_path / "cut.raw").write_bytes(data[:-16])
    assert thresholds.main(["offset", "cut.raw"] + THRESHOLD_ARGS) == 1
    (tmp_path / "text.raw").write_text("Title: x\nNo. Variables: 2\n")
    assert thresholds.main(["offset", "text.raw"] + THRESHOLD_ARGS) == 1
    assert thresholds.main(["offset", "absent.raw"] + THRESHOLD_ARGS) == 1
    ramp_raw(tmp_path / "ok.raw", [0.0])
    wrong = [a if a != "t{k}" else "q{k}" for a in THRESHOLD_ARGS]
    assert thresholds.main(["offset", "ok.raw"] + wrong) == 1
    err = capsys.readouterr().err
    assert "expected" in err and "no binary section" in err
    assert "not found" in err and "node q1 was not saved" in err


# A clocked ramp of the whole converter as the thresholds bench records it:
# the input is held at each falling clock edge, and up to the next rising
# (latching) edge the master tracks it at GAIN and compresses toward its
# swing (tanh). After the latching edge the master regenerates to the rail
# of its decision, and the decision reaches the thermometer line 0.3 of a
# period later, where the logic clock that follows captures it.
GAIN = 11.5
SWING = 0.3
STEP = 0.010
RAMP_ARGS = ["--clock", "ckp,ckn", "--input", "inp,inn", "--input-edge", "falling",
             "--master", "m{k}p,m{k}n", "--decision", "t{k}", "--delay=-5e-12",
             "--first", "4", "--samples", "48"]


def master_reading(vin, level):
    return SWING * numpy.tanh(GAIN * (numpy.asarray(vin) - level) / SWING)


def clocked_ramp_raw(path, levels, flips=None, cycles=48, first=4, span=0.24, lag=0.0):
    """flips: decision threshold of each comparator, where it differs from its level.

    lag: share of the step from the previous cycle's input that the master
    has not yet followed when it is read.
    """
    flips = flips or {}
    total = first + cycles + 3
    time = timeline(total, per_cycle=400)
    phase = time / PERIOD - LAG
    clock = -numpy.sin(2 * numpy.pi * phase)
    vin = numpy.interp(time, [0, first * PERIOD, (first + cycles) * PERIOD, time[-1]],
                       [-span, -span, span, span])
    # cycle n holds at (n + LAG) periods and latches at (n + 1/2 + LAG)
    held_cycle = numpy.floor(phase).astype(int)
    hold_values = numpy.interp((numpy.arange(total + 1) + LAG) * PERIOD, time, vin)
    held_index = numpy.clip(held_cycle, 0, total)
    held = hold_values[held_index] - lag * (hold_values[held_index]
                                            - hold_values[numpy.maximum(held_index - 1, 0)])
    latched = numpy.mod(phase, 1.0) >= 0.5
    vectors = {"time": time, "v(fclk_value)": numpy.full(len(time), FCLK),
               "v(dvdd)": numpy.full(len(time), 1.2), "v(ckl)": logic_clock(time),
               "v(inp)": 1.65 + vin / 2, "v(inn)": 1.65 - vin / 2,
               "v(ckp)": 1.65 + clock / 8, "v(ckn)": 1.65 - clock / 8}
    # the decision of cycle n shows from n + 0.8 + LAG to n + 1.8 + LAG periods
    shown_cycle = numpy.clip(numpy.floor(phase - 0.8).astype(int), 0, total)
    for k, level in enumerate(levels, start=1):
        decided = hold_values > flips.get(k, level)
        tracking = master_reading(held, level)
        rail = numpy.where(decided[numpy.clip(held_cycle, 0, total)], SWING, -SWING)
        master = numpy.where(latched, rail, tracking)
        vectors[f"v(m{k}p)"] = 1.2 + master / 2
        vectors[f"v(m{k}n)"] = 1.2 - master / 2
        vectors[f"v(t{k})"] = numpy.where(decided[shown_cycle], 1.2, 0.0)
    return write_raw(path, vectors)


def ramp_vin(n, first=4, cycles=48, span=0.24):
    """Input held in cycle n of the record (n from 0)."""
    return -span + 2 * span * (n + LAG) / cycles


def test_tanh_master_threshold_between_ramp_steps(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # a quarter of a step past the cycle before: the bracket's midpoint is
    # 2.5 mV off, twice the fraction 2.5 mV off, its sign 5 mV off
    level = ramp_vin(25) + STEP / 4
    tolerance = 0.05 * 0.025
    low, high = master_reading([ramp_vin(25), ramp_vin(26)], level)
    for wrong in (ramp_vin(25) + STEP / 2,
                  ramp_vin(25) + 2 * STEP * (0 - low) / (high - low),
                  ramp_vin(25) - STEP * (0 - low) / (high - low)):
        assert abs(wrong - level) > tolerance
    clocked_ramp_raw(tmp_path / "one.raw", [level])
    assert thresholds.main(["offset", "one.raw", "--output", "one.txt"] + RAMP_ARGS) == 0
    out = capsys.readouterr().out
    assert abs(float(printed(out, "vos_mv")[0]) * 1e-3 - level) < tolerance
    assert printed(out, "master_disagreements") == ["0"]
    table = read_table(str(tmp_path / "one.txt"))
    assert table["gain"][0] == pytest.approx(GAIN, rel=0.15)


def test_tanh_master_fifteen_thresholds_and_resolution(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # 25 mV apart, each at another place between two ramp steps, code 8 0.3 LSB wide
    levels = [(k - 8) * 0.025 + 0.0007 * k for k in range(1, 16)]
    levels[7] += 0.0075
    clocked_ramp_raw(tmp_path / "ramp.raw", levels)
    assert thresholds.main(["dnl", "ramp.raw", "--output", "levels.txt"] + RAMP_ARGS) == 0
    out = capsys.readouterr().out
    found = read_table(str(tmp_path / "levels.txt"))["threshold_mv"]
    lsb = (levels[-1] - levels[0]) / 14
    for level, value in zip(levels, found):
        assert abs(value * 1e-3 - level) < 0.05 * lsb
    assert float(printed(out, "dnl_lsb")[0]) == pytest.approx(thresholds.dnl(levels), abs=0.05)
    assert float(printed(out, "lsb_mv")[0]) == pytest.approx(lsb * 1e3, abs=0.05)
    resolution = float(printed(out, "resolution_lsb")[0])
    assert 0 < resolution < 0.05
    assert printed(out, "master_disagreements") == ["0"]


def test_master_read_after_the_edge_loses_the_threshold(tmp_path, monkeypatch, capsys):
    # 40 ps after the latching edge the master is at its rail, so the
    # threshold falls to the middle of its bracket; 5 ps before it is exact
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    level = ramp_vin(25) + STEP / 4
    clocked_ramp_raw(tmp_path / "one.raw", [level])
    late = [a if a != "--delay=-5e-12" else "--delay=40e-12" for a in RAMP_ARGS]
    assert thresholds.main(["offset", "one.raw"] + late) == 0
    assert float(printed(capsys.readouterr().out, "vos_mv")[0]) * 1e-3 == pytest.approx(
        ramp_vin(25) + STEP / 2, abs=1e-5)


def test_master_sample_must_stay_in_its_cycle(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    clocked_ramp_raw(tmp_path / "one.raw", [ramp_vin(25) + STEP / 4])
    early = [a if a != "--delay=-5e-12" else "--delay=-400e-12" for a in RAMP_ARGS]
    assert thresholds.main(["offset", "one.raw"] + early) == 1
    assert "outside its cycle" in capsys.readouterr().err


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: in the converter the master read 5 ps before the edge still lags "
    "about a fifth of the step from the previous cycle, which biases every threshold "
    "by a share of the ramp step; one ramp's record cannot show it, so resolution_lsb "
    "does not bound it (the 96-cycle ramp moved thresholds by up to 0.064 LSB)"))
def test_resolution_bounds_a_lagging_master(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    level = ramp_vin(25) + STEP / 4
    clocked_ramp_raw(tmp_path / "one.raw", [level], lag=0.22)
    assert thresholds.main(["offset", "one.raw"] + RAMP_ARGS) == 0
    out = capsys.readouterr().out
    # the record claims its threshold to better than 0.05 LSB (1.25 mV) ...
    assert float(printed(out, "resolution_mv")[0]) < 0.05 * 25.0
    # ... and the threshold is 2.2 mV off
    assert abs(float(printed(out, "vos_mv")[0]) - level * 1e3) <= 0.05 * 25.0


@pytest.mark.parametrize("cycle", [25, 26])
def test_master_against_its_decision_is_counted(tmp_path, monkeypatch, capsys, cycle):
    # The master reads +1.15 mV (cycle 25, decided 0) or -1.15 mV (cycle 26,
    # decided 1) against its decision, and the threshold is the master's.
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    offset = 0.0001
    level = ramp_vin(cycle) - offset if cycle == 25 else ramp_vin(cycle) + offset
    flip = ramp_vin(25) + STEP / 2
    clocked_ramp_raw(tmp_path / "one.raw", [level], flips={1: flip})
    assert thresholds.main(["offset", "one.raw", "--output", "one.txt"] + RAMP_ARGS) == 0
    out = capsys.readouterr().out
    assert printed(out, "master_disagreements") == ["1"]
    assert abs(float(printed(out, "vos_mv")[0]) * 1e-3 - level) < 0.05 * 0.025
    table = read_table(str(tmp_path / "one.txt"))
    assert table["flip"][0] == 26 and table["crossing"][0] == (25 if cycle == 25 else 27)


@pytest.mark.parametrize("flip_cycle", [23.5, 27.5])
def test_crossing_two_cycles_from_flip_is_an_error(tmp_path, monkeypatch, capsys, flip_cycle):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    level = ramp_vin(25) + STEP / 4
    flip = ramp_vin(flip_cycle)
    clocked_ramp_raw(tmp_path / "one.raw", [level], flips={1: flip})
    assert thresholds.main(["offset", "one.raw"] + RAMP_ARGS) == 1
    assert "2 cycles from the decision flip" in capsys.readouterr().err


def test_clocked_ramp_missing_and_garbled(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    path = clocked_ramp_raw(tmp_path / "ramp.raw", [ramp_vin(25) + STEP / 4])
    data = open(path, "rb").read()
    (tmp_path / "cut.raw").write_bytes(data[:len(data) // 2])
    assert thresholds.main(["offset", "cut.raw"] + RAMP_ARGS) == 1
    assert thresholds.main(["offset", "absent.raw"] + RAMP_ARGS) == 1
    # a master node that was not saved, and a record too short for its cycles
    wrong = [a if a != "m{k}p,m{k}n" else "x{k}p,m{k}n" for a in RAMP_ARGS]
    assert thresholds.main(["offset", "ramp.raw"] + wrong) == 1
    long = [a if a != "48" else "60" for a in RAMP_ARGS]
    assert thresholds.main(["offset", "ramp.raw"] + long) == 1
    err = capsys.readouterr().err
    assert "expected" in err and "not found" in err
    assert "node x1p was not saved" in err and "edge after" in err


def test_read_table_rejects_garbled(tmp_path):
    (tmp_path / "bad.txt").write_text("vin m1 d1\n0.1 0.2\n")
    with pytest.raises(RecordError, match="expected 3"):
        read_table(str(tmp_path / "bad.txt"))
    (tmp_path / "nan.txt").write_text("vin m1\n0.1 nan\n")
    with pytest.raises(RecordError, match="nan"):
        read_table(str(tmp_path / "nan.txt"))
    (tmp_path / "noheader.txt").write_text("0.1 0.2 0\n")
    with pytest.raises(RecordError, match="header"):
        read_table(str(tmp_path / "noheader.txt"))


# settling spread


def test_spread_removes_static_steps():
    top = numpy.sin(numpy.arange(64))
    taps = [top + 0.0125 * k for k in range(15)]
    assert spread.settling_spread(top, taps) == pytest.approx(0.0, abs=1e-12)


def test_spread_known_answer():
    top = numpy.zeros(64)
    signs = numpy.where(numpy.arange(64) % 2 == 0, 1.0, -1.0)
    # two taps with errors of +-1 mV in opposite senses: 1 mV from their mean
    taps = [0.001 * signs, -0.001 * signs]
    assert spread.settling_spread(top, taps) == pytest.approx(0.001, rel=1e-9)
    # a common error on every tap is no spread
    assert spread.settling_spread(top, [0.002 * signs, 0.002 * signs]) == pytest.approx(0.0)


def test_spread_cli(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = timeline(20)
    signs = numpy.where(numpy.arange(20) % 2 == 0, 1.0, -1.0)
    vectors = {"time": time, "v(fclk_value)": numpy.full(len(time), FCLK),
               "v(topp)": numpy.full(len(time), 1.5), "v(topn)": numpy.full(len(time), 1.5)}
    for k, sense in ((1, 1.0), (2, -1.0)):
        vectors[f"v(tp{k})"] = 1.5 + staircase(time, 0.002 * sense * signs)
        vectors[f"v(tn{k})"] = numpy.full(len(time), 1.5)
    write_raw(tmp_path / "th.raw", vectors)
    assert spread.main(["th.raw", "--top", "topp,topn", "--tap", "tp{k},tn{k}", "--taps", "2",
                        "--first", "2", "--samples", "16", "--offset", "0.5"]) == 0
    assert capsys.readouterr().out.strip() == "settle_spread_mv = 2"
    assert spread.main(["th.raw", "--top", "topp,topn", "--tap", "tq{k},tn{k}", "--taps", "2",
                        "--first", "2", "--samples", "16", "--offset", "0.5"]) == 1


def test_configuration_post_lines_parse():
    # argparse takes '--delay -5e-12' for an option, so the configuration
    # writes '--delay=-5e-12'. The thresholds line reads its cycle count from
    # SIGNOFF_CYCLES (--at cycles=96) or else the deck's own default.
    import re
    import shlex
    import tomllib
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "signoff", "adc.toml"), "rb") as handle:
        posts = {bench["name"]: bench["post"] for bench in tomllib.load(handle)["bench"]
                 if "thresholds.py" in bench.get("post", "")}
    assert sorted(posts) == ["offset", "thresholds"]
    parsed = {}
    for name, line in posts.items():
        line = re.sub(r"\$\{SIGNOFF_CYCLES:-(\d+)\}", r"\1", line)
        words = shlex.split(line)
        parsed[name] = thresholds.arguments().parse_args(
            words[words.index("bench/post/thresholds.py") + 1:])
    assert parsed["thresholds"].delay == pytest.approx(-5e-12)
    with open(os.path.join(root, "bench", "thresholds.sp")) as handle:
        deck = re.search(r"(?m)^\.param cycles *= *(\d+)", handle.read())
    assert parsed["thresholds"].samples == int(deck[1]) == 48
    assert thresholds.arguments().parse_args(
        ["dnl", "x.raw", "--clock", "a", "--input", "b", "--input-edge", "falling", "--master", "m",
         "--decision", "d", "--delay=-5e-12", "--first", "4", "--samples", "96.0"]).samples == 96
    with pytest.raises(SystemExit):
        thresholds.arguments().parse_args(
            ["dnl", "x.raw", "--clock", "a", "--input", "b", "--input-edge", "falling",
             "--master", "m", "--decision", "d", "--delay=0", "--first", "4", "--samples", "9.5"])
