# ============================================================================
# test_capture.py  wrong-code count of the power bench
# ============================================================================
import numpy
import pytest

import capture
from rawfile import FCLK, PERIOD, logic_clock, staircase, timeline, write_raw
from records import RecordError

LEVEL = 1.2


def thermometer_of(code):
    return [1 if k <= code else 0 for k in range(1, 16)]


def record(tmp_path, codes, latency, flipped=None, delay=0.4, launch=-0.3, out=0.3):
    """Thermometer and code nodes around a logic clock rising at n + delay periods.

    Thermometer n is launched at (n + delay + launch) periods, and the code of
    thermometer n shows from (n + latency + delay + out) periods.
    """
    time = timeline(len(codes) + latency + 3)
    vectors = {"time": time, "v(fclk_value)": numpy.full(len(time), FCLK),
               "v(dvdd)": numpy.full(len(time), LEVEL),
               "v(ckl)": logic_clock(time, delay, LEVEL)}
    therms = numpy.array([thermometer_of(code) for code in codes])
    for k in range(1, 16):
        vectors[f"v(t{k})"] = LEVEL * staircase(time, therms[:, k - 1], delay + launch)
    shown = numpy.array(codes)
    if flipped is not None:
        shown = shown.copy()
        shown[flipped] ^= 1
    for bit in range(4):
        vectors[f"v(code{bit})"] = LEVEL * staircase(time, (shown >> bit) & 1, latency + delay + out)
    return write_raw(tmp_path / "power.raw", vectors)


def run(tmp_path, monkeypatch, capsys, *extra):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = capture.main(["power.raw", "--from-time", str(2 * PERIOD), *extra])
    return status, capsys.readouterr()


SEQUENCE = [3, 12, 7, 0, 15, 9, 1, 14, 5, 10, 2, 13, 6, 11, 4, 8, 3, 12, 0, 15]


def test_expected_code_counts_a_clean_thermometer():
    assert [capture.expected_code(thermometer_of(code)) for code in range(16)] == list(range(16))


def test_expected_code_votes_a_lone_bubble():
    therm = thermometer_of(9)
    therm[3] = 0
    assert capture.expected_code(therm) == 9
    therm = thermometer_of(4)
    therm[11] = 1
    assert capture.expected_code(therm) == 4


def test_expected_code_rejects_short_thermometer():
    with pytest.raises(RecordError):
        capture.expected_code([1] * 14)


def test_quiet_phase_middle_of_widest_gap():
    edges = numpy.arange(10) * 1.0
    changes = numpy.concatenate([edges[:-1] + 0.2, edges[:-1] + 0.3])
    phase, gap = capture.quiet_phase(edges, changes, 1.0)
    assert phase == pytest.approx(0.75)
    assert gap == pytest.approx(0.9)


def test_right_codes_with_two_edge_latency(tmp_path, monkeypatch, capsys):
    record(tmp_path, SEQUENCE, 2)
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert "wrong_codes = 0" in output.out
    assert "by 2 logic clock edges" in output.out


def test_one_wrong_code_is_counted(tmp_path, monkeypatch, capsys):
    record(tmp_path, SEQUENCE, 2, flipped=9)
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert "wrong_codes = 1" in output.out


def test_two_wrong_codes_in_either_order(tmp_path, monkeypatch, capsys):
    for flipped in ([6, 12], [12, 6]):
        record(tmp_path, SEQUENCE, 2, flipped=flipped)
        status, output = run(tmp_path, monkeypatch, capsys)
        assert status == 0
        assert "wrong_codes = 2" in output.out


def test_constant_input_cannot_tell_latency(tmp_path, monkeypatch, capsys):
    record(tmp_path, [7] * 20, 2)
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "not found" in output.err


def test_missing_thermometer_bit_fails(tmp_path, monkeypatch, capsys):
    path = record(tmp_path, SEQUENCE, 2)
    vectors = {"time": timeline(4), "v(dvdd)": numpy.full(801, LEVEL)}
    write_raw(path, vectors)
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 1


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "power.raw").write_bytes(b"Title: test\nNo. Variables: 3\nBinary:\n\x00\x01")
    status, output = run(tmp_path, monkeypatch, capsys)
    assert status == 1
