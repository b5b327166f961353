# ============================================================================
# test_datasheet.py  tables and linearity of the datasheet generator
# ============================================================================
import numpy
import pytest

import datasheet
from records import RecordError


def test_worst_by_corner_follows_the_limit_in_either_order():
    upper = {"name": "delay", "max": 250}
    lower = {"name": "margin", "min": 45}
    for order in (1, -1):
        values = [("delay", "slow_cold sample 1", 200.0), ("delay", "slow_cold sample 2", 230.0),
                  ("delay", "fast_hot temp=85", 150.0),
                  ("margin", "tt", 70.0), ("margin", "tt", 60.0)][::order]
        assert datasheet.worst_by_corner(values, upper) == {"slow_cold": 230.0, "fast_hot": 150.0}
        assert datasheet.worst_by_corner(values, lower) == {"tt": 60.0}


def test_worst_of_a_band_is_nearest_either_edge():
    band = {"name": "swing", "min": 250, "max": 350}
    values = [("swing", "tt", 270.0), ("swing", "tt", 340.0)]
    assert datasheet.worst_by_corner(values, band) == {"tt": 340.0}
    values = [("swing", "tt", 255.0), ("swing", "tt", 340.0)]
    assert datasheet.worst_by_corner(values, band) == {"tt": 255.0}


def test_unknown_corner_fails():
    with pytest.raises(RecordError):
        datasheet.worst_by_corner([("delay", "nokit_corner", 1.0)], {"name": "delay", "max": 2})


def test_linearity_known_answer():
    levels = numpy.arange(15) * 25.0
    levels[7] += 5.0
    lsb, dnl, inl = datasheet.linearity(levels)
    assert lsb == pytest.approx(25.0)
    assert dnl[6] == pytest.approx(0.2)
    assert dnl[7] == pytest.approx(-0.2)
    assert inl[7] == pytest.approx(0.2)
    assert inl[0] == pytest.approx(0.0) and inl[-1] == pytest.approx(0.0)


def test_spectrum_of_full_scale_sine_is_zero_dbfs():
    samples = 64
    codes = 7.5 + 8.0 * numpy.sin(2 * numpy.pi * 5 * numpy.arange(samples) / samples)
    power = datasheet.spectrum_dbfs(codes)
    assert power[5] == pytest.approx(0.0, abs=0.01)
    assert datasheet.spectrum_dbfs(codes / 2)[5] == pytest.approx(-6.02, abs=0.01)


def test_printed_figures_take_the_last_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("total_mw = 70\nnoise\nlogic_mw = 1.5 mW\ntotal_mw = 73.6\n")
    assert datasheet.printed_figures(str(log)) == {"total_mw": 73.6, "logic_mw": 1.5}


def test_power_table_adds_up_and_checks_the_total():
    blocks = {"slices_vcc_mw": 40.0, "track_hold_mw": 10.0, "clock_buffer_mw": 9.0,
              "clock_converter_dvdd_mw": 0.3, "ladder_mw": 2.6, "bias_mw": 0.5,
              "data_converters_dvdd_mw": 5.0, "total_mw": 67.4}
    table = datasheet.power_table(blocks, {"logic_mw": 1.0, "total_mw": 70.0})
    assert table[-2] == ["Sum of the lines", "68.40", "45"]
    with pytest.raises(RecordError):
        datasheet.power_table(dict(blocks, total_mw=60.0), {"logic_mw": 1.0, "total_mw": 70.0})
    with pytest.raises(RecordError):
        datasheet.power_table(blocks, {"total_mw": 70.0})


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(RecordError):
        datasheet.read_values(str(tmp_path / "values.csv"))
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value\ndelay,tt,fast\n")
    with pytest.raises(RecordError):
        datasheet.read_values(str(garbled))
    short = tmp_path / "thresholds.txt"
    short.write_text("comparator threshold_mv\n1 -170\n2 -150\n")
    with pytest.raises(RecordError):
        datasheet.read_thresholds(str(short))
