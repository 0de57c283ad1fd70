# ===========================================================================
# measure.py  Figures computed from simulation results
# ===========================================================================
import math

import numpy as np


class MeasureError(ValueError):
    pass


def _finite_array(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise MeasureError(f"{name}: need at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: values are not all finite")
    return array


# ---------------------------------------------------------------------------
# sine fit
# ---------------------------------------------------------------------------
def _sine_coefficients(values, cycles):
    """Offset, cosine and sine coefficients at a known number of cycles, and the basis."""
    values = _finite_array(values, "values", minimum=8)
    count = values.size
    if not 0 < cycles < count / 2:
        raise MeasureError(f"cycles must lie between 0 and {count / 2}, got {cycles}")
    phase = 2 * math.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients, basis


def sine_fit(codes, cycles):
    """Least-squares fit of offset + a cos + b sin at a known number of cycles.

    Returns (fit, amplitude, offset). The record holds exactly `cycles` periods
    of the input, so the frequency is known and the fit is linear.
    """
    coefficients, basis = _sine_coefficients(codes, cycles)
    fit = basis @ coefficients
    return fit, float(math.hypot(coefficients[1], coefficients[2])), float(coefficients[0])


def sine_phase(values, cycles):
    """Phase in radians of the fitted sine, as offset + amplitude sin(w n + phase)."""
    coefficients, _ = _sine_coefficients(values, cycles)
    return float(math.atan2(coefficients[1], coefficients[2]))


def code_error(codes, cycles):
    """Largest |code - fitted sine| in LSB."""
    codes = _finite_array(codes, "codes", minimum=8)
    fit, _, _ = sine_fit(codes, cycles)
    return float(np.max(np.abs(codes - fit)))


# ---------------------------------------------------------------------------
# amplifier gain from two settled holds
# ---------------------------------------------------------------------------
def gain_slope(vout, verr):
    """Gain as the slope of settled output against settled summing-node error.

    vout and verr hold the settled differential output and the differential
    input (v+ minus v-) of the amplifier at the end of two or more holds.
    """
    vout = _finite_array(vout, "vout", minimum=2)
    verr = _finite_array(verr, "verr", minimum=2)
    if vout.size != verr.size:
        raise MeasureError("vout and verr differ in length")
    spread = np.ptp(verr)
    if spread == 0:
        raise MeasureError("summing-node error does not move between holds")
    slope = np.polyfit(verr, vout, 1)[0]
    return float(slope)


def to_db(gain):
    if gain <= 0:
        raise MeasureError(f"gain must be positive for dB, got {gain}")
    return 20 * math.log10(gain)


# ---------------------------------------------------------------------------
# loop phase margin
# ---------------------------------------------------------------------------
def _sweep(frequency, loop_gain):
    """A rising frequency sweep and a finite loop gain of the same length."""
    frequency = _finite_array(frequency, "frequency", minimum=2)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain missing, garbled or of the wrong length")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    return frequency, loop_gain


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a loop gain T(f) (negative feedback: 1 + T).

    The crossing where |T| falls through one is interpolated on log frequency.
    """
    frequency, loop_gain = _sweep(frequency, loop_gain)
    magnitude = np.abs(loop_gain)
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size == 0:
        raise MeasureError("loop gain never falls through one")
    index = crossings[0]
    log_f = np.log10(frequency[index:index + 2])
    log_m = np.log10(magnitude[index:index + 2])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    phase = np.unwrap(np.angle(loop_gain))
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError("loop gain is not near 0 degrees at the lowest frequency: sign error")
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    crossing = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    return float(180 + math.degrees(phase_at)), float(crossing)


def gain_db_at(frequency, loop_gain, at):
    """|T| in dB at frequency `at`, interpolated on log frequency inside the sweep."""
    frequency, loop_gain = _sweep(frequency, loop_gain)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is exactly zero somewhere in the sweep")
    return float(np.interp(math.log10(at), np.log10(frequency), 20 * np.log10(magnitude)))


# ---------------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------------
def settling_error(time, value, at, ideal):
    """Value at time `at` (linear interpolation) minus the ideal value."""
    time = _finite_array(time, "time", minimum=2)
    value = _finite_array(value, "value", minimum=2)
    if time.size != value.size:
        raise MeasureError("time and value differ in length")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at} lies outside the record")
    return float(np.interp(at, time, value) - ideal)


def worst(values):
    """Entry of largest magnitude, sign kept."""
    values = _finite_array(values, "values")
    return float(values[np.argmax(np.abs(values))])


# ---------------------------------------------------------------------------
# edges
# ---------------------------------------------------------------------------
def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, interpolated."""
    time = _finite_array(time, "time", minimum=2)
    value = _finite_array(value, "value", minimum=2)
    if time.size != value.size:
        raise MeasureError("time and value differ in length")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def next_edge(edges, after):
    later = edges[edges > after]
    if later.size == 0:
        raise MeasureError(f"no edge after {after}")
    return float(later[0])


def decision(high, low):
    """Stage decision from its two thermometer bits; the illegal 10 is 0."""
    if high and low:
        return 1
    if not high and not low:
        return -1
    return 0


# ---------------------------------------------------------------------------
# final state
# ---------------------------------------------------------------------------
STILL_PERIODS = 4
SLOPE_PERIODS = 8


def still(values, step):
    """Largest change a period over the last periods, once they show a stopped series.

    Fails when any of the last STILL_PERIODS changes exceeds step, or when a
    straight line through the last SLOPE_PERIODS values rises or falls by more
    than step / 2 a period: a drift under the bound still adds up.
    """
    values = _finite_array(values, "values", minimum=SLOPE_PERIODS + 1)
    changes = np.abs(np.diff(values[-STILL_PERIODS - 1:]))
    if changes.max() > step:
        raise MeasureError(f"still moving: {changes.max():.3g} a period against {step:.3g}")
    drift(values, step / 2)
    return float(changes.max())


def drift(values, bound):
    """Slope a period of a straight line through the last SLOPE_PERIODS values, within bound."""
    values = _finite_array(values, "values", minimum=SLOPE_PERIODS)
    slope = float(np.polyfit(np.arange(SLOPE_PERIODS), values[-SLOPE_PERIODS:], 1)[0])
    if abs(slope) > bound:
        raise MeasureError(f"residual slope {slope:.3g} a period against {bound:.3g}")
    return slope
