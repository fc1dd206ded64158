import numpy as np
import pytest

from obelune import measure
from signals import shaped, uneven_time


def test_baseline_is_time_weighted():
    t = np.array([0.0, 1.0, 9.0, 10.0, 11.0])
    v = np.array([0.0, 0.0, 1.0, 1.0, 5.0])
    # area from 2 to 10: ramp 1..9 gives 0.125..1, then flat
    expected = (0.5 * (0.125 + 1.0) * 7 + 1.0) / 8
    assert measure.baseline(t, v, 10.0, 8.0) == pytest.approx(expected)


def test_baseline_outside_data_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.baseline(t, t, 30e-9, 50e-9)


def test_peak_above_baseline_and_peaking_time():
    t = uneven_time(400e-9)
    v = -0.18 + shaped(t, 100e-9, 20e-9, 0.36)
    base = measure.baseline(t, v, 100e-9, 50e-9)
    assert base == pytest.approx(-0.18, abs=1e-5)
    amplitude, t_peak = measure.peak(t, v, 100e-9, 400e-9, base)
    assert amplitude == pytest.approx(0.36, rel=1e-3)
    assert t_peak == pytest.approx(120e-9, abs=0.2e-9)
    assert measure.peaking_time(t, v, 100e-9, 400e-9, base) == pytest.approx(20e-9, abs=0.2e-9)


@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_peak_picks_the_larger_of_two_pulses(first, second):
    t = uneven_time(600e-9)
    v = shaped(t, 100e-9, 20e-9, first) + shaped(t, 300e-9, 20e-9, second)
    amplitude, t_peak = measure.peak(t, v, 50e-9, 600e-9)
    assert amplitude == pytest.approx(max(first, second), rel=1e-3)
    expected = 120e-9 if first > second else 320e-9
    assert t_peak == pytest.approx(expected, abs=0.2e-9)


def test_peak_ignores_what_lies_outside_the_window():
    t = uneven_time(600e-9)
    v = shaped(t, 100e-9, 20e-9, 0.5) + shaped(t, 300e-9, 20e-9, 0.2)
    amplitude, t_peak = measure.peak(t, v, 250e-9, 600e-9)
    assert amplitude == pytest.approx(0.2, rel=1e-3)
    assert t_peak == pytest.approx(320e-9, abs=0.2e-9)


def test_trough_of_a_negative_pulse():
    t = uneven_time(400e-9)
    v = 0.1 - shaped(t, 100e-9, 20e-9, 0.25)
    depth, t_low = measure.trough(t, v, 100e-9, 400e-9, 0.1)
    assert depth == pytest.approx(0.25, rel=1e-3)
    assert t_low == pytest.approx(120e-9, abs=0.2e-9)


def test_inl_known_answer():
    charges = [1, 2, 3, 4, 5]
    peaks = [100, 200, 305, 400, 500]
    # the bump sits on the mean charge, so the slope stays 100 and the
    # offset rises by 1: residual 4 at 3 pC over a full scale of 300
    assert measure.inl_pct(charges, peaks, 300) == pytest.approx(400 / 300, rel=1e-9)
    assert measure.inl_pct(charges, peaks, 600) == pytest.approx(400 / 600, rel=1e-9)


def test_inl_of_a_straight_line_is_zero():
    charges = np.array([0.25, 0.5, 1, 2, 3, 4])
    assert measure.inl_pct(charges, 90 * charges + 3, 4) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize(
    "charges, peaks",
    [([1, 2], [1, 2]), ([1, 2, 3], [1, 2]), ([1, 1, 1], [1, 2, 3]), ([1, 2, 3], [-1, -2, -3])],
)
def test_inl_bad_input_fails(charges, peaks):
    with pytest.raises(measure.MeasureError):
        measure.inl_pct(charges, peaks, 300)


@pytest.mark.parametrize("full_scale", [0.0, -300.0])
def test_inl_needs_a_positive_full_scale(full_scale):
    with pytest.raises(measure.MeasureError):
        measure.inl_pct([1, 2, 3], [100, 200, 300], full_scale)


@pytest.mark.parametrize("rate", [2e3, -0.5e3])
def test_slope_of_a_ramp_in_its_window(rate):
    t = uneven_time(4e-6)
    # the ramp runs only over the window; before it the level is flat
    v = -0.2 + rate * np.clip(t - 1e-6, 0, None)
    assert measure.slope(t, v, 3e-6, 2e-6) == pytest.approx(rate, rel=1e-3)
    assert measure.slope(t, v, 1e-6, 0.5e-6) == pytest.approx(0, abs=0.05)


def test_slope_window_outside_data_fails():
    t = uneven_time(1e-6)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.slope(t, t, 0.5e-6, 2e-6)


def test_charge_of_a_triangle_above_its_base():
    t = uneven_time(1e-6)
    i = 5e-6 + 100e-6 * np.interp(t, [0, 200e-9, 202e-9, 242e-9, 1e-6], [0, 0, 1, 0, 0])
    assert measure.charge(t, i, 150e-9, 600e-9, 5e-6) == pytest.approx(0.5 * 100e-6 * 42e-9, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.charge(t, i, 600e-9, 150e-9)


def two_pole(freq, dc_gain, first, second):
    return dc_gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def crossing_of_two_pole(dc_gain, first, second):
    # iterate |T| = 1
    f = np.sqrt(dc_gain * first * second)
    for _ in range(100):
        f = dc_gain * first / np.sqrt((1 + (first / f) ** 2) * (1 + (f / second) ** 2))
    return f


def test_phase_margin_known_answer():
    freq = np.logspace(1, 10, 901)
    margin, crossing = measure.phase_margin(freq, two_pole(freq, 1e4, 1e3, 10e6))
    f = crossing_of_two_pole(1e4, 1e3, 10e6)
    assert crossing == pytest.approx(f, rel=2e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(f / 1e3) + np.arctan(f / 10e6)), abs=0.1)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_phase_margin_refuses_a_loop_gain_of_the_wrong_sign(sign):
    freq = np.logspace(1, 10, 901)
    gain = sign * two_pole(freq, 1e4, 1e3, 10e6)
    if sign > 0:
        margin, _ = measure.phase_margin(freq, gain)
        assert 40 < margin < 60
    else:
        # negated, the same data would give 180 deg more
        with pytest.raises(measure.MeasureError, match="wrong sign"):
            measure.phase_margin(freq, gain)


@pytest.mark.parametrize("step", [30.0, -30.0])
def test_phase_margin_above_180_fails(step):
    freq = np.logspace(3, 9, 601)
    # phase starts at zero and steps by 30 deg either way before the crossing at 1 MHz
    magnitude = 10 / np.sqrt(1 + (freq / 1e5) ** 2)
    phase = np.where(freq < 1e4, 0.0, step)
    gain = magnitude * np.exp(1j * np.radians(phase))
    if step > 0:
        with pytest.raises(measure.MeasureError, match="above 180"):
            measure.phase_margin(freq, gain)
    else:
        margin, crossing = measure.phase_margin(freq, gain)
        assert margin == pytest.approx(150.0, abs=1e-6)
        assert crossing == pytest.approx(1e5 * np.sqrt(99), rel=2e-3)


@pytest.mark.parametrize("dc", [3.5, 0.88])
def test_dc_gain_is_the_magnitude_at_the_lowest_frequency(dc):
    freq = np.logspace(3, 9, 61)
    gain = -1j * two_pole(freq, dc, 1e2, 1e8)
    expected = dc / np.sqrt(1 + (1e3 / 1e2) ** 2) / np.sqrt(1 + (1e3 / 1e8) ** 2)
    assert measure.dc_gain(freq, gain) == pytest.approx(expected, rel=1e-9)


def test_dc_gain_of_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.dc_gain([1e3, 1e3], [1 + 0j, 1 + 0j])
    with pytest.raises(measure.MeasureError):
        measure.dc_gain([1e3, 1e4], [1 + 0j])


def test_phase_margin_past_minus_180_is_negative():
    freq = np.logspace(3, 10, 701)
    s = 1j * freq / 1e6
    gain = 100 / (1 + s) ** 3
    margin, crossing = measure.phase_margin(freq, gain)
    x = np.sqrt(100 ** (2 / 3) - 1)
    assert crossing == pytest.approx(x * 1e6, rel=2e-3)
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.2)
    assert margin < 0


@pytest.mark.parametrize("second_phase", [-150.0, -60.0])
def test_phase_margin_takes_the_first_crossing(second_phase):
    freq = np.logspace(4, 9, 501)
    decade = np.log10(freq)
    # magnitude falls through 1 at 1 MHz, rises above it near 5 MHz and
    # falls again at 20 MHz, with a different phase at each crossing
    magnitude = np.where(freq < 3e6, 10 ** (6 - decade), 10 ** (2 * (decade - np.log10(5e6))))
    magnitude = np.where(freq > 10e6, 10 ** (1.6 * (np.log10(20e6) - decade)), magnitude)
    phase = np.where(freq < 3e6, -120.0, second_phase)
    phase = np.where(freq < 1e5, -30.0, phase)
    gain = magnitude * np.exp(1j * np.radians(phase))
    margin, crossing = measure.phase_margin(freq, gain)
    assert crossing == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(60.0, abs=1e-6)


def test_phase_margin_without_crossing_fails():
    freq = np.logspace(3, 9, 61)
    with pytest.raises(measure.MeasureError, match="never"):
        measure.phase_margin(freq, np.full(freq.size, 10 + 0j))
    with pytest.raises(measure.MeasureError, match="below 1"):
        measure.phase_margin(freq, 0.5 / (1 + 1j * freq / 1e6))


TIMES = {0: 12.0, 1: 14.5, 2: 17.0, 3: 19.9, 4: 22.0, 5: 25.0, 6: 27.0, 7: 30.0}


def test_choose_trim_known_answer():
    code, tp, down, up = measure.choose_trim(TIMES, 20)
    assert (code, tp) == (3, 19.9)
    assert down == pytest.approx((19.9 - 12) / 19.9 * 100)
    assert up == pytest.approx((30 - 19.9) / 19.9 * 100)


@pytest.mark.parametrize("low, high", [(19.0, 21.0), (21.0, 19.0)])
def test_choose_trim_tie_goes_to_lower_code(low, high):
    times = dict(TIMES)
    times[3], times[4] = low, high
    code, tp, _, _ = measure.choose_trim(times, 20)
    assert (code, tp) == (3, low)


@pytest.mark.parametrize("rising", [True, False])
def test_choose_trim_follows_the_nearest_in_either_order(rising):
    ladder = [10.0, 13.0, 16.0, 19.5, 23.0, 26.0, 29.0, 32.0]
    if not rising:
        ladder.reverse()
    code, tp, down, _ = measure.choose_trim(dict(enumerate(ladder)), 20)
    assert (code, tp) == ((3, 19.5) if rising else (4, 19.5))
    assert (down > 0) == rising


def test_choose_trim_missing_code_fails():
    times = dict(TIMES)
    del times[7]
    with pytest.raises(measure.MeasureError):
        measure.choose_trim(times, 20)


SMALL_TAILS = {code: 0.5 for code in range(8)}


def test_choose_trim_by_shape_known_answer():
    # code 3 is nearest 20 ns, but its tail of 5.1 % scores 1.7 against 0.45 for code 4
    times = dict(TIMES)
    times[4] = 20.9
    tails = dict(SMALL_TAILS)
    tails[3] = 5.1
    code, tp, down, up = measure.choose_trim_by_shape(times, tails, 20, 2, 3)
    assert (code, tp) == (4, 20.9)
    assert down == pytest.approx((19.9 - 12) / 19.9 * 100)
    assert up == pytest.approx((30 - 19.9) / 19.9 * 100)


def test_choose_trim_by_shape_small_tails_keep_the_nearest():
    code, tp, _, _ = measure.choose_trim_by_shape(TIMES, SMALL_TAILS, 20, 2, 3)
    assert (code, tp) == (3, 19.9)


@pytest.mark.parametrize("tails, chosen", [((1.0, -2.0), 3), ((-2.0, 1.0), 4)])
def test_choose_trim_by_shape_tie_near_target_goes_to_the_smaller_tail(tails, chosen):
    # 19.5 and 20.5 ns are equally near, so the tails decide, whatever their sign
    times = dict(TIMES)
    times[3], times[4] = 19.5, 20.5
    all_tails = dict(SMALL_TAILS)
    all_tails[3], all_tails[4] = tails
    code, tp, _, _ = measure.choose_trim_by_shape(times, all_tails, 20, 2, 3)
    assert (code, tp) == (chosen, times[chosen])


@pytest.mark.parametrize("order", [(2, 3), (3, 2)])
def test_choose_trim_by_shape_in_both_orders(order):
    # the code at 19.98 ns with a 5.1 % tail loses to the one at 20.0 ns with -0.5 %
    near, far = order
    times = dict(TIMES)
    times[near], times[far] = 19.98, 20.0
    tails = dict(SMALL_TAILS)
    tails[near], tails[far] = 5.1, -0.5
    code, tp, _, _ = measure.choose_trim_by_shape(times, tails, 20, 2, 3)
    assert (code, tp) == (far, 20.0)


def test_choose_trim_by_shape_exact_tie_goes_to_lower_code():
    times = dict(TIMES)
    times[3], times[4] = 19.0, 21.0
    code, _, _, _ = measure.choose_trim_by_shape(times, SMALL_TAILS, 20, 2, 3)
    assert code == 3


def test_choose_trim_by_shape_tail_inside_its_window_keeps_the_nearest():
    # 2.4 % of tail scores 0.8, less than 1.8 ns from the target scores 0.9
    times = dict(TIMES)
    times[3], times[4] = 21.8, 23.5
    tails = dict(SMALL_TAILS)
    tails[3] = 2.4
    code, _, _, _ = measure.choose_trim_by_shape(times, tails, 20, 2, 3)
    assert code == 3


@pytest.mark.parametrize(
    "change",
    [
        lambda times, tails: tails.pop(7),
        lambda times, tails: times.pop(0),
        lambda times, tails: tails.__setitem__(2, float("nan")),
        lambda times, tails: times.__setitem__(2, -1.0),
    ],
)
def test_choose_trim_by_shape_bad_input_fails(change):
    times, tails = dict(TIMES), dict(SMALL_TAILS)
    change(times, tails)
    with pytest.raises(measure.MeasureError):
        measure.choose_trim_by_shape(times, tails, 20, 2, 3)


def test_choose_trim_by_shape_needs_positive_windows():
    with pytest.raises(measure.MeasureError):
        measure.choose_trim_by_shape(TIMES, SMALL_TAILS, 20, 0, 3)
    with pytest.raises(measure.MeasureError):
        measure.choose_trim_by_shape(TIMES, SMALL_TAILS, 20, 2, -3)


@pytest.mark.parametrize("values", [[0.99, 1.03], [1.03, 0.99]])
def test_worst_and_farthest_in_both_orders(values):
    assert measure.worst(values, 0.95, 1.05) == 1.03
    assert measure.farthest(values, 1.0) == 1.03


@pytest.mark.parametrize("values", [[320.0, 460.0, 380.0], [460.0, 380.0, 320.0]])
def test_worst_outside_the_limits_wins(values):
    assert measure.worst(values, 300, 450) == 460.0
    assert measure.worst(values, limit_low=300) == 320.0
    assert measure.worst(values, limit_high=450) == 460.0


def test_worst_needs_values_and_a_limit():
    with pytest.raises(measure.MeasureError):
        measure.worst([], 0, 1)
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0])
