"""Pulse, linearity, stability and trim measurements on sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the data given."""


def baseline(t, v, t_event, window):
    """Time-weighted mean of v over the window that ends at t_event."""
    t, v = _check(t, v)
    start = t_event - window
    if window <= 0:
        raise MeasureError("baseline window must be positive")
    if start < t[0] or t_event > t[-1]:
        raise MeasureError(f"baseline window {start:g} to {t_event:g} s lies outside the data")
    inside = (t > start) & (t < t_event)
    times = np.concatenate(([start], t[inside], [t_event]))
    values = np.interp(times, t, v)
    return float(np.trapezoid(values, times) / window)


def slope(t, v, t_end, window):
    """Slope of the least-squares line through v over the window that ends at t_end.

    v is resampled on an even grid first, so that the fit weighs time evenly
    however the simulator placed its steps.
    """
    t, v = _check(t, v)
    if window <= 0:
        raise MeasureError("slope window must be positive")
    start = t_end - window
    if start < t[0] or t_end > t[-1]:
        raise MeasureError(f"slope window {start:g} to {t_end:g} s lies outside the data")
    share = np.linspace(0, 1, 201)
    rise, _ = np.polyfit(share, np.interp(start + share * window, t, v), 1)
    return float(rise / window)


def value_at(t, v, t_at):
    """v interpolated at t_at, which must lie inside the data."""
    t, v = _check(t, v)
    if not t[0] <= t_at <= t[-1]:
        raise MeasureError(f"{t_at:g} s lies outside the data")
    return float(np.interp(t_at, t, v))


def charge(t, i, t_start, t_end, base=0.0):
    """Integral of i - base from t_start to t_end."""
    t, i = _check(t, i)
    if not t_end > t_start:
        raise MeasureError("charge window is empty")
    if t_start < t[0] or t_end > t[-1]:
        raise MeasureError(f"charge window {t_start:g} to {t_end:g} s lies outside the data")
    inside = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inside], [t_end]))
    return float(np.trapezoid(np.interp(times, t, i) - base, times))


def peak(t, v, t_event, t_end, base=0.0, refine=True):
    """Largest value of v from t_event to t_end, above base.

    Returns (amplitude, time). With refine, the sample maximum is moved to the
    vertex of a parabola through it and its neighbours, so that a coarse time
    step does not cut the top off a smooth pulse. A peak with a corner, such
    as the sensor's current, must be read with refine=False because the
    parabola overshoots there.
    """
    t, v = _check(t, v)
    if not t_end > t_event:
        raise MeasureError("peak window is empty")
    inside = np.flatnonzero((t >= t_event) & (t <= t_end))
    if inside.size == 0:
        raise MeasureError(f"no samples between {t_event:g} and {t_end:g} s")
    index = int(inside[np.argmax(v[inside])])
    t_peak, v_peak = t[index], v[index]
    if refine and inside[0] < index < inside[-1]:
        t_peak, v_peak = _vertex(t[index - 1:index + 2], v[index - 1:index + 2], t_peak, v_peak)
    return float(v_peak - base), float(t_peak)


def trough(t, v, t_event, t_end, base=0.0):
    """Depth of the lowest value of v below base from t_event to t_end."""
    depth, t_low = peak(t, -np.asarray(v, dtype=float), t_event, t_end, -base)
    return depth, t_low


def peaking_time(t, v, t_event, t_end, base=0.0):
    """Time from the event start to the peak of v."""
    _, t_peak = peak(t, v, t_event, t_end, base)
    return t_peak - t_event


def inl_pct(charges, peaks, full_scale):
    """Integral non-linearity in percent of a full-scale output.

    The straight line is the least-squares fit through every point, with
    slope and offset free. full_scale is in the unit of peaks.
    """
    charges = np.asarray(charges, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if charges.shape != peaks.shape or charges.ndim != 1:
        raise MeasureError("charges and peaks must be equal-length lists")
    if charges.size < 3:
        raise MeasureError("a linearity fit needs at least three points")
    if np.ptp(charges) == 0:
        raise MeasureError("charges are all equal")
    if not full_scale > 0:
        raise MeasureError("full-scale output must be positive")
    gain, offset = np.polyfit(charges, peaks, 1)
    if gain <= 0:
        raise MeasureError("output does not rise with the charge")
    deviation = np.max(np.abs(peaks - (gain * charges + offset)))
    return float(100 * deviation / full_scale)


def line_fit(charges, peaks):
    """Slope and offset of the least-squares line."""
    slope, offset = np.polyfit(np.asarray(charges, float), np.asarray(peaks, float), 1)
    return float(slope), float(offset)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain.

    The loop gain is positive real at low frequency for negative feedback,
    so the margin is 180 plus its phase where its magnitude first falls
    through one. Magnitude and phase are interpolated on a log frequency axis.
    A loop gain whose phase at the lowest frequency lies beyond 90 degrees
    either way is positive feedback, or was taken with the wrong sign, and is
    refused, as is a margin above 180 degrees.
    """
    freq, gain = _loop_vectors(freq, loop_gain)
    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    start_phase = np.degrees(np.angle(gain[0]))
    if abs(start_phase) > 90:
        raise MeasureError(
            f"loop gain has a phase of {start_phase:.1f} deg at the lowest frequency: "
            "positive feedback or the wrong sign"
        )
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError("loop gain never falls through 1")
    high = int(below[0])
    low = high - 1

    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    log_f = np.log10(freq[low:high + 1])
    log_m = np.log10(magnitude[low:high + 1])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    log_ugf = log_f[0] + share * (log_f[1] - log_f[0])
    phase_at = phase[low] + share * (phase[high] - phase[low])
    margin = 180 + np.degrees(phase_at)
    if margin > 180:
        raise MeasureError(f"phase margin of {margin:.1f} deg is above 180: the phase rose above zero")
    return float(margin), float(10 ** log_ugf)


def dc_gain(freq, loop_gain):
    """Magnitude of a loop gain at its lowest frequency."""
    freq, gain = _loop_vectors(freq, loop_gain)
    return float(np.abs(gain[0]))


def choose_trim(tp_by_code, target):
    """Pick the trim code whose peaking time is nearest the target.

    tp_by_code maps code 0 to 7 to its peaking time. A tie goes to the lower
    code. Returns (code, tp, span_down_pct, span_up_pct), with the spans
    taken against code 3, the untrimmed code.
    """
    codes = sorted(tp_by_code)
    if codes != list(range(8)):
        raise MeasureError(f"need peaking times for codes 0 to 7, got {codes}")
    times = {code: float(tp_by_code[code]) for code in codes}
    if not all(np.isfinite(value) and value > 0 for value in times.values()):
        raise MeasureError("peaking times must be positive numbers")
    best = codes[0]
    for code in codes[1:]:
        error = abs(times[code] - target)
        best_error = abs(times[best] - target)
        if error < best_error and not np.isclose(error, best_error, rtol=1e-12, atol=0):
            best = code
    untrimmed = times[3]
    span_down = (untrimmed - times[0]) / untrimmed * 100
    span_up = (times[7] - untrimmed) / untrimmed * 100
    return best, times[best], float(span_down), float(span_up)


def choose_trim_by_shape(tp_by_code, tail_by_code, target, tp_window, tail_window):
    """Pick the trim code whose peaking time and tail together sit best in their windows.

    Each code is scored by the larger of |tp - target| / tp_window and
    |tail| / tail_window, and the least score wins, so a code near the target
    whose tail leaves its window loses to one a little further away with a
    small tail. Codes whose scores agree to 1e-9 tie, and a tie goes to the
    lower code. Returns (code, tp, span_down_pct, span_up_pct) as choose_trim.
    """
    codes = sorted(tp_by_code)
    if codes != list(range(8)) or sorted(tail_by_code) != codes:
        raise MeasureError(
            f"need peaking times and tails for codes 0 to 7, got {codes} and {sorted(tail_by_code)}"
        )
    if not (tp_window > 0 and tail_window > 0):
        raise MeasureError("the windows must be positive")
    times = {code: float(tp_by_code[code]) for code in codes}
    tails = {code: float(tail_by_code[code]) for code in codes}
    if not all(np.isfinite(value) and value > 0 for value in times.values()):
        raise MeasureError("peaking times must be positive numbers")
    if not all(np.isfinite(value) for value in tails.values()):
        raise MeasureError("tails must be finite numbers")
    scores = {
        code: max(abs(times[code] - target) / tp_window, abs(tails[code]) / tail_window)
        for code in codes
    }
    best = codes[0]
    for code in codes[1:]:
        if scores[code] < scores[best] - 1e-9:
            best = code
    _, _, span_down, span_up = choose_trim(times, target)
    return best, times[best], span_down, span_up


def worst(values, limit_low=None, limit_high=None):
    """The value with the least margin to the nearer of the limits.

    A value outside the limits has a negative margin, so it is picked over
    any value inside them. The first of equal margins is returned.
    """
    if limit_low is None and limit_high is None:
        raise MeasureError("worst needs at least one limit")
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to choose from")

    def margin(value):
        margins = []
        if limit_low is not None:
            margins.append(value - limit_low)
        if limit_high is not None:
            margins.append(limit_high - value)
        return min(margins)

    return min(values, key=margin)


def farthest(values, center):
    """The value farthest from center; the first of equal distances."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=lambda value: abs(value - center))


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("time and value must be equal-length vectors")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time must not decrease")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("non-finite sample")
    return t, v


def _vertex(times, values, t_peak, v_peak):
    if np.any(np.diff(times) <= 0):
        return t_peak, v_peak
    unit = times[2] - times[0]
    span = (times - t_peak) / unit
    a, b, c = np.polyfit(span, values, 2)
    if a >= 0:
        return t_peak, v_peak
    offset = -b / (2 * a)
    if not span[0] <= offset <= span[2]:
        return t_peak, v_peak
    return t_peak + offset * unit, c - b * b / (4 * a)


def _loop_vectors(freq, loop_gain):
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if freq.shape != gain.shape or freq.ndim != 1 or freq.size < 2:
        raise MeasureError("frequency and loop gain must be equal-length vectors")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and increasing")
    return freq, gain
