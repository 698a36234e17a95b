"""Timing, phase and power figures taken from ngspice waveforms and edge lists."""
import numbers

import numpy as np

TAPS = 9


class MeasureError(ValueError):
    pass


def _series(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a numeric series ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} samples, need at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or inf")
    return array


def _times(name, values, minimum=1):
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name}: times are not strictly increasing")
    return array


def _scalar(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name}: expected a number, got {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise MeasureError(f"{name}: {value} is not finite")
    return value


def _positive(name, value):
    value = _scalar(name, value)
    if value <= 0:
        raise MeasureError(f"{name}: {value} must be positive")
    return value


def _window(window, minimum=1):
    if isinstance(window, bool) or not isinstance(window, numbers.Integral) or window < minimum:
        raise MeasureError(f"window: {window!r} must be an integer of at least {minimum}")
    return int(window)


def _last(name, array, window):
    if array.size < window:
        raise MeasureError(f"{name}: {array.size} values, window needs {window}")
    return array[-window:]


def _same_length(*pairs):
    lengths = {name: array.size for name, array in pairs}
    if len(set(lengths.values())) != 1:
        raise MeasureError(f"length mismatch: {lengths}")


def crossings(time, volts, level, edge):
    """Linearly interpolated times at which volts crosses level on the given edge ("rise" or "fall")."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge: {edge!r} is neither 'rise' nor 'fall'")
    time = _times("time", time, 2)
    volts = _series("volts", volts, 2)
    _same_length(("time", time), ("volts", volts))
    level = _scalar("level", level)
    if not volts.min() < level < volts.max():
        raise MeasureError(f"level {level} is outside the signal range {volts.min()} to {volts.max()}")

    high = volts >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    if index.size == 0:
        raise MeasureError(f"no {edge} edge through {level}")

    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(tap0_rises, tap8_rises, period):
    """Error e = tap8 - tap0 - T of every tap0 rise against the tap8 rise it launched."""
    tap0 = _times("tap0_rises", tap0_rises)
    tap8 = _times("tap8_rises", tap8_rises)
    period = _positive("period", period)

    # the launched edge is the first tap8 rise past tap0 + T/2, because the
    # capture range is T/2 < D < 3T/2
    partner = np.searchsorted(tap8, tap0 + period / 2, side="right")
    paired = partner < tap8.size
    if not np.any(paired):
        raise MeasureError("phase_errors: no tap0 rise has a tap8 partner")
    return tap8[partner[paired]] - tap0[paired] - period


def chain_delay(tap_rises, window):
    """Delay from the first to the last of a chain of taps, summed over its segments.

    Each segment's rise is paired with the first rise of the next tap after it, which is right
    while every segment is shorter than the period, and the mean over the last `window` pairs of
    each segment is taken. A line longer than one period is measured this way without the
    ambiguity of pairing its ends directly.
    """
    if len(tap_rises) < 2:
        raise MeasureError("chain_delay: needs at least two taps")
    window = _window(window)
    total = 0.0
    for index in range(len(tap_rises) - 1):
        start = _times(f"tap_rises[{index}]", tap_rises[index])
        end = _times(f"tap_rises[{index + 1}]", tap_rises[index + 1])
        partner = np.searchsorted(end, start, side="right")
        paired = partner < end.size
        delays = end[partner[paired]] - start[paired]
        total += float(np.mean(_last(f"segment {index}", delays, window)))
    return total


def static_phase_error(errors, window=256):
    """Magnitude of the mean of the last window phase errors."""
    window = _window(window)
    errors = _last("errors", _series("errors", errors), window)
    return abs(errors.mean())


def tie_pkpk(rises, period, window=256):
    """Peak-to-peak time interval error of the last window rises against an ideal clock of the period."""
    window = _window(window, 2)
    rises = _last("rises", _times("rises", rises), window)
    period = _positive("period", period)

    # the ideal phase is the mean, so a period mismatch stays in as a ramp
    tie = rises - period * np.arange(window)
    tie -= tie.mean()
    return tie.max() - tie.min()


def quarter_error(strobe_rises, clkout_rises, period, window=256):
    """Signed mean of strobe - clkout - T/4 over the last window clkout rises."""
    window = _window(window)
    strobe = _times("strobe_rises", strobe_rises)
    clkout = _times("clkout_rises", clkout_rises)
    period = _positive("period", period)

    partner = np.searchsorted(strobe, clkout, side="right")
    paired = partner < strobe.size
    offsets = strobe[partner[paired]] - clkout[paired] - period / 4
    return _last("paired clkout rises", offsets, window).mean()


def duty_pct(rises, falls, period, window=256):
    """Mean high time over the period, in percent, of the last window rises that have a fall after them."""
    window = _window(window)
    rises = _times("rises", rises)
    falls = _times("falls", falls)
    period = _positive("period", period)

    partner = np.searchsorted(falls, rises, side="right")
    paired = partner < falls.size
    high = falls[partner[paired]] - rises[paired]
    if np.any(high >= period):
        raise MeasureError("duty: a pulse is longer than the period, edges are missing")
    return 100 * _last("paired rises", high, window).mean() / period


def average_power(time, volts, amps, start, stop):
    """Mean of volts * amps over [start, stop], with amps flowing from the supply into the circuit.

    A consuming circuit gives a positive result. Note that ngspice reports
    i(vdd) of a supply source with the opposite sign, so it must be negated.
    """
    time = _times("time", time, 2)
    volts = _series("volts", volts, 2)
    amps = _series("amps", amps, 2)
    _same_length(("time", time), ("volts", volts), ("amps", amps))
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"interval {start} to {stop} is not inside the record {time[0]} to {time[-1]}")

    power = volts * amps
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(grid, time, power), grid) / (stop - start)


def settle_cycles(errors, tolerance=10e-12, window=256):
    """Index of the first sample of the final run within tolerance of the mean of the last window."""
    window = _window(window)
    errors = _series("errors", errors)
    tolerance = _positive("tolerance", tolerance)
    final = _last("errors", errors, window).mean()

    outside = np.abs(errors - final) > tolerance
    if outside[-1]:
        raise MeasureError("settle_cycles: the last error is outside the band, the loop has not settled")
    escapes = np.flatnonzero(outside)
    return int(escapes[-1]) + 1 if escapes.size else 0


def settle_error_pct(model_cycles, transistor_cycles):
    """Percent difference of the model settling count from the transistor-level count."""
    transistor = _positive("transistor_cycles", transistor_cycles)
    model = _scalar("model_cycles", model_cycles)
    if model < 0:
        raise MeasureError(f"model_cycles: {model} is negative")
    return 100 * abs(model - transistor) / transistor


def worst_spacing_error(tap_rises_list, period):
    """Worst |spacing - T/8| over the eight adjacent tap spacings of each cycle.

    tap_rises_list holds one entry per tap 0 to 8, either a rise time of one
    cycle or an array of rise times with cycle j at position j in every tap.
    """
    period = _positive("period", period)
    try:
        rises = np.asarray(tap_rises_list, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"tap_rises_list: not a regular set of rise times ({error})") from None
    if rises.ndim == 1:
        rises = rises[:, np.newaxis]
    if rises.ndim != 2 or rises.shape[0] != TAPS or rises.shape[1] == 0:
        raise MeasureError(f"tap_rises_list: shape {rises.shape}, need {TAPS} taps of one or more cycles")
    if not np.all(np.isfinite(rises)):
        raise MeasureError("tap_rises_list: contains NaN or inf")

    spacing = np.diff(rises, axis=0)
    if np.any(spacing <= 0):
        raise MeasureError("tap_rises_list: taps are out of order within a cycle")
    return np.abs(spacing - period / 8).max()
