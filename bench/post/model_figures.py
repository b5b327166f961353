# ============================================================================
# model_figures.py  model parameters from block runs, model figures
# ============================================================================
"""T/H and ladder parameters from block runs, and the model's figures."""

import math

import numpy

from records import RecordError
from spectrum import check_coherent
from waves import crossings

LSB_V = 0.025
COMPARATORS = 15


# ----------------------------------------------------------------------------
# Track-and-hold
# ----------------------------------------------------------------------------
def gain_and_pole(frequency, magnitude):
    """Low-frequency gain and the -3 dB frequency of a tracking response.

    The gain is the first point of the sweep, which must lie a decade or
    more under the pole.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.asarray(magnitude, dtype=float)
    if frequency.size < 3 or frequency.size != magnitude.size:
        raise RecordError("a tracking response needs at least three points")
    if not numpy.all(numpy.isfinite(magnitude)) or numpy.any(numpy.diff(frequency) <= 0):
        raise RecordError("tracking response is garbled")
    gain = magnitude[0]
    if gain <= 0:
        raise RecordError("no gain at the lowest frequency")
    below = numpy.nonzero(magnitude < gain / math.sqrt(2))[0]
    if below.size == 0:
        raise RecordError("the response never falls 3 dB inside the sweep")
    index = below[0]
    if index == 0 or frequency[index] < 10 * frequency[0]:
        raise RecordError("the -3 dB point is too near the start of the sweep")
    # interpolate in log frequency and dB
    level = 20 * math.log10(gain / math.sqrt(2))
    low, high = 20 * math.log10(magnitude[index - 1]), 20 * math.log10(magnitude[index])
    share = (level - low) / (high - low)
    pole = 10 ** (math.log10(frequency[index - 1])
                  + share * (math.log10(frequency[index]) - math.log10(frequency[index - 1])))
    return gain, pole


def static_gain(vin, held):
    """Slope at zero of a cubic fitted to a DC transfer around zero."""
    vin = numpy.asarray(vin, dtype=float)
    held = numpy.asarray(held, dtype=float)
    if vin.size < 5 or vin.size != held.size or not numpy.all(numpy.isfinite(held)):
        raise RecordError("a DC transfer needs at least five finite points")
    if not vin.min() < 0 < vin.max():
        raise RecordError("the DC transfer does not span zero")
    coefficients = numpy.polyfit(vin, held, 3)
    gain = float(numpy.polyval(numpy.polyder(coefficients), 0.0))
    if gain <= 0:
        raise RecordError(f"static gain {gain:.4g} is not positive")
    return gain


def held_tone(held, signal_bin):
    """Complex fundamental and third harmonic of a coherent record."""
    values = numpy.asarray(held, dtype=float)
    check_coherent(signal_bin, len(values))
    spectrum = numpy.fft.fft(values - values.mean()) * 2 / len(values)
    third = (3 * signal_bin) % len(values)
    if third in (0, signal_bin, len(values) - signal_bin):
        raise RecordError(f"the third harmonic folds onto bin {third}")
    return spectrum[signal_bin], spectrum[third]


def cubic_term(held, signal_bin):
    """Cubic c of y + c*y^3 that gives the record's third harmonic.

    A third harmonic in phase with the cube of the fundamental counts as
    expansive (c > 0), one in antiphase as compressive (c < 0). For a pure
    cubic the fundamental is A = Y + 3/4 c Y^3 and the harmonic B = c Y^3/4,
    so Y = A - 3B and c = 4B / Y^3.
    """
    first, third = held_tone(held, signal_bin)
    amplitude = abs(first)
    if amplitude <= 0:
        raise RecordError("no signal in the signal bin")
    rotation = third / (first / amplitude) ** 3
    harmonic = abs(third) * (1.0 if rotation.real >= 0 else -1.0)
    level = amplitude - 3 * harmonic
    return 4 * harmonic / level ** 3, 20 * math.log10(max(abs(third), 1e-300) / amplitude)


def held_gain(held, driven, signal_bin):
    """Fundamental of the held record over that of the input record."""
    first, _ = held_tone(held, signal_bin)
    source, _ = held_tone(driven, signal_bin)
    if abs(source) <= 0:
        raise RecordError("no input signal in the signal bin")
    return abs(first) / abs(source)


# ----------------------------------------------------------------------------
# Ladder and converter thresholds
# ----------------------------------------------------------------------------
def ladder_thresholds(top, taps):
    """Held level at which each comparator's taps balance.

    top is v(topp) - v(topn) and taps[k-1] is v(tpk) - v(tnk) at one
    operating point. The ladder is resistive, so the tap difference moves
    one for one with the top and comparator k trips at top - tap.
    """
    levels = [top - tap for tap in taps]
    if len(levels) != COMPARATORS:
        raise RecordError(f"{len(levels)} taps, expected {COMPARATORS}")
    if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
        raise RecordError("ladder thresholds do not rise with the comparator index")
    return levels


def sweep_thresholds(vin, outputs):
    """Input at which each preamplifier's outputs cross, from a DC sweep."""
    vin = numpy.asarray(vin, dtype=float)
    if vin.size < 3 or numpy.any(numpy.diff(vin) <= 0):
        raise RecordError("the sweep input does not rise")
    levels = []
    for k, output in enumerate(outputs, start=1):
        output = numpy.asarray(output, dtype=float)
        if output.size != vin.size:
            raise RecordError(f"comparator {k}: {output.size} points against {vin.size}")
        hits = crossings(vin, output, rising=True)
        falls = crossings(vin, output, rising=False)
        if len(hits) != 1 or len(falls):
            raise RecordError(f"comparator {k}: preamplifier outputs cross "
                              f"{len(hits) + len(falls)} times, expected one rise")
        levels.append(float(hits[0]))
    if len(levels) != COMPARATORS:
        raise RecordError(f"{len(levels)} comparators, expected {COMPARATORS}")
    return levels


# ----------------------------------------------------------------------------
# Code edges, edge error, DNL and INL
# ----------------------------------------------------------------------------
def histogram(codes, bits=4):
    values = numpy.asarray(codes)
    if values.size == 0 or numpy.any(values < 0) or numpy.any(values >= 2 ** bits):
        raise RecordError("codes are missing or outside the code range")
    return numpy.bincount(values.astype(int), minlength=2 ** bits)


def ramp_edges(codes, start, stop):
    """Code edges of a linear ramp of one sample a step, from its histogram.

    Edge k is where the codes under k end. Both end codes must be hit, or
    the ramp did not span the converter.
    """
    counts = histogram(codes)
    if counts[0] == 0 or counts[-1] == 0:
        raise RecordError("the ramp does not reach both end codes")
    step = (stop - start) / len(codes)
    below = numpy.cumsum(counts)[:-1]
    return [start + step * count for count in below]


def edge_error_lsb(model, transistor, lsb=LSB_V):
    """Largest gap between two sets of code edges, in LSB."""
    if len(model) != len(transistor) or not len(model):
        raise RecordError(f"{len(model)} model edges against {len(transistor)} thresholds")
    return max(abs(a - b) for a, b in zip(model, transistor)) / lsb


def dnl_inl(codes):
    """Largest DNL and INL, in LSB of the mean code width, from a ramp histogram.

    The inner codes 1 to 14 set the mean width. The INL is read at each
    edge against the line through the first and last edges.
    """
    counts = histogram(codes)
    if counts[0] == 0 or counts[-1] == 0:
        raise RecordError("the ramp does not reach both end codes")
    widths = counts[1:-1].astype(float)
    mean = widths.mean()
    if mean <= 0:
        raise RecordError("no inner code was hit")
    dnl = widths / mean - 1
    edges = numpy.concatenate(([0.0], numpy.cumsum(widths))) / mean
    inl = edges - numpy.arange(len(edges))
    return float(numpy.max(numpy.abs(dnl))), float(numpy.max(numpy.abs(inl)))
