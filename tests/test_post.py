# ============================================================================
# test_post.py  known answers for the bench post scripts
# ============================================================================
import math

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


def ramp_raw(path, levels, cycles=40, span=0.06, delay=0.0):
    """Clocked ramp: clock falls at n periods and rises at n + 1/2."""
    time = timeline(cycles, per_cycle=400)
    vin = -span + 2 * span * time / time[-1]
    clock = -numpy.sin(2 * numpy.pi * time / PERIOD)
    latched = numpy.floor(time / PERIOD - 0.5) + 0.5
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


def test_offset_sign(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ramp_raw(tmp_path / "up.raw", [0.0021])
    ramp_raw(tmp_path / "down.raw", [-0.0021])
    assert thresholds.main(["offset", "up.raw"] + THRESHOLD_ARGS) == 0
    assert thresholds.main(["offset", "down.raw"] + THRESHOLD_ARGS) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["vos_mv = 2.1", "vos_mv = -2.1"]


def test_offset_input_edge_matters(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ramp_raw(tmp_path / "up.raw", [0.0021])
    falling = [a if a != "rising" else "falling" for a in THRESHOLD_ARGS]
    assert thresholds.main(["offset", "up.raw"] + falling) == 0
    # half a period earlier the ramp is 1.5 mV lower, and so is the threshold read
    assert capsys.readouterr().out.strip() == "vos_mv = 0.6"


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
    table["m1"] = [value + 1.0 for value in table["m1"]]
    with pytest.raises(RecordError, match="do not bracket zero"):
        thresholds.thresholds_of(table, 1)


def test_threshold_metastable_cycle_before_flip():
    # the last cycle decided 0 reads +4 mV against +200 mV after the flip
    table = {"vin": [0.010, 0.015, 0.020], "m1": [-0.2, 0.004, 0.2], "d1": [0.0, 0.0, 1.0]}
    assert thresholds.thresholds_of(table, 1)[0] == pytest.approx(0.015, abs=1e-12)


def test_threshold_metastable_cycle_after_flip():
    # the first cycle decided 1 reads -4 mV against -200 mV before the flip
    table = {"vin": [0.010, 0.015, 0.020], "m1": [-0.2, -0.2, -0.004], "d1": [0.0, 0.0, 1.0]}
    assert thresholds.thresholds_of(table, 1)[0] == pytest.approx(0.020, abs=1e-12)


def test_threshold_rejects_large_reading_against_decision():
    # +30 mV against +200 mV is beyond the metastable share, in either order
    table = {"vin": [0.010, 0.015, 0.020], "m1": [-0.2, 0.03, 0.2], "d1": [0.0, 0.0, 1.0]}
    with pytest.raises(RecordError, match="do not bracket zero"):
        thresholds.thresholds_of(table, 1)
    table = {"vin": [0.010, 0.015, 0.020], "m1": [-0.2, -0.2, -0.03], "d1": [0.0, 0.0, 1.0]}
    with pytest.raises(RecordError, match="do not bracket zero"):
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
