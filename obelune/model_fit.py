"""Parameters of the Verilog-A channel model from block simulations.

Every function takes arrays from the block runs and returns numbers in SI
units. Small-signal quantities follow the design description: per node of a
differential pair, with G the current into each output node per volt of
differential input.
"""

import numpy as np
from scipy import optimize


class FitError(ValueError):
    """Data that a fit cannot use, or a fit that did not converge."""


def _band(f, band):
    low, high = band
    mask = (f >= low) & (f <= high)
    if np.count_nonzero(mask) < 3:
        raise FitError(f"fewer than three points between {low:g} and {high:g} Hz")
    return mask


def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise FitError("non-finite value in the data")


def on_bound(x, bounds, names, what, rel=1e-4, problems=None):
    """FitError when a bounded fit ends with a parameter on its bound.

    With a problems list, the finding is added to it instead, so that a bench
    can print its figures and count the fits that failed.

    Between two finite bounds, on a bound means within rel of their span;
    against a lone bound, within rel of the bound's or the value's size.
    """
    stuck = []
    for value, low, high, name in zip(x, bounds[0], bounds[1], names):
        if np.isfinite(low) and np.isfinite(high):
            edge = rel * (high - low)
            if value - low <= edge or high - value <= edge:
                stuck.append(name)
        else:
            for bound in (low, high):
                if np.isfinite(bound) and abs(value - bound) <= rel * max(abs(bound), abs(value)):
                    stuck.append(name)
    if stuck:
        message = f"{what} ends on a bound: {', '.join(stuck)}"
        if problems is None:
            raise FitError(message)
        problems.append(message)


def zin_model(f, r0, r1, l1):
    s = 2j * np.pi * np.asarray(f)
    return r0 + r1 * s * l1 / (r1 + s * l1)


def fit_zin(f, z, band=(1e6, 100e6)):
    """r0 in series with r1 parallel to l1, fitted to the complex impedance."""
    f, z = np.asarray(f), np.asarray(z)
    _finite(f, z)
    mask = _band(f, band)
    f, z = f[mask], z[mask]

    def residual(p):
        r0, r1, l1 = np.exp(p)
        error = (zin_model(f, r0, r1, l1) - z) / np.abs(z)
        return np.concatenate([error.real, error.imag])

    guess = np.log([max(abs(z[0]), 0.1), max(abs(z[-1]) - abs(z[0]), 1.0), 1e-7])
    result = optimize.least_squares(residual, guess, method="lm", max_nfev=2000)
    if not result.success:
        raise FitError(f"input impedance fit: {result.message}")
    r0, r1, l1 = np.exp(result.x)
    return {"r0": r0, "r1": r1, "l1": l1, "zin_err": float(np.max(np.abs(residual(result.x))))}


def mirror_model(f, k, f0, q, tauz):
    s = 2j * np.pi * np.asarray(f)
    w0 = 2 * np.pi * f0
    return k * (1 + s * tauz) / (1 + s / (q * w0) + (s / w0) ** 2)


def fit_mirror(f, h, low=(1e5, 1e6), band=(1e6, 60e6), tauz=None):
    """k from the low band, then f0, q and tauz of the mirror's response in band.

    With tauz given, only f0 and q are fitted, so that fits at two currents
    differ only in the pole.
    """
    fixed = tauz
    f, h = np.asarray(f), np.asarray(h)
    _finite(f, h)
    k = float(np.median(np.real(h[_band(f, low)])))
    if not k > 0:
        raise FitError(f"mirror gain {k:g} is not positive")
    mask = _band(f, band)
    f, h = f[mask], h[mask]

    def residual(p):
        f0, q = np.exp(p[0]), np.exp(p[1])
        zero = fixed if fixed is not None else p[2] * 1e-9
        error = (mirror_model(f, k, f0, q, zero) - h) / np.abs(h)
        return np.concatenate([error.real, error.imag])

    guess = [np.log(100e6), np.log(0.7)] + ([] if fixed is not None else [0.5])
    result = optimize.least_squares(residual, guess, method="lm", max_nfev=4000)
    if not result.success:
        raise FitError(f"mirror fit: {result.message}")
    f0, q = np.exp(result.x[0]), np.exp(result.x[1])
    tauz = fixed if fixed is not None else result.x[2] * 1e-9
    if tauz < 0:
        raise FitError(f"mirror fit gives a zero in the right half-plane, tauz = {tauz:g}")
    return {"k": k, "f0": f0, "q": q, "tauz": tauz, "mirror_err": float(np.max(np.abs(residual(result.x))))}


def shaper_admittance(vx_ix, vy_ix, vx_iy, vy_iy):
    """The shaper's 2x2 admittance matrix at each frequency.

    The inputs are the differential voltages of x and y for a unit test
    current into x and into y. Their matrix is the impedance matrix, and its
    inverse holds [[C1 s/2 + gx/2, Gf], [-G2, C2 s/2 + Gq']].
    """
    z = np.empty((len(vx_ix), 2, 2), dtype=complex)
    z[:, 0, 0], z[:, 1, 0] = vx_ix, vy_ix
    z[:, 0, 1], z[:, 1, 1] = vx_iy, vy_iy
    _finite(z)
    try:
        return np.linalg.inv(z)
    except np.linalg.LinAlgError as error:
        raise FitError(f"singular shaper impedance matrix: {error}") from None


def bank(f, c, r):
    """Admittance of a capacitor c behind a series resistance r."""
    s = 2j * np.pi * np.asarray(f)
    return s * c / (1 + s * r * c)


def fit_shaper(f, y, gq, band=(1e6, 30e6), problems=None):
    """Shaper parameters from its admittance matrix over the band.

    M11 = gx/2 + Y(C1, r1)/2, with Y a capacitor behind its switches'
    resistance; M22 = gy/2 + gq/(1 + s tq) + s C2/2, with gq the damping
    transconductor's own (from its unit) and tq its pole; M12 = Gf + s cf and
    M21 = -(G2 + s c2x), the couplings through the pairs' gate-drain
    capacitance.
    """
    f = np.asarray(f)
    mask = _band(f, band)
    f = f[mask]
    w = 2 * np.pi * f
    s = 1j * w
    y = y[mask]

    def fitted(model, values, guess, bounds, names):
        def residual(p):
            error = (model(p) - values) / np.abs(values)
            return np.concatenate([error.real, error.imag])

        result = optimize.least_squares(residual, guess, bounds=bounds)
        if not result.success:
            raise FitError(f"shaper fit: {result.message}")
        on_bound(result.x, bounds, names, "shaper fit", problems=problems)
        return result.x, float(np.max(np.abs(residual(result.x))))

    m11 = y[:, 0, 0]
    (half_gx, c1, r1), error_x = fitted(
        lambda p: p[0] * 1e-6 + bank(f, p[1] * 1e-12, p[2]) / 2,
        m11,
        [np.median(m11.real) * 1e6, np.median(2 * m11.imag / w) * 1e12, 10.0],
        ([-np.inf, 0, 0], [np.inf, np.inf, 1e4]),
        ["gx", "c1", "r1c"],
    )
    m22 = y[:, 1, 1]
    (half_gy, c2, tq), error_y = fitted(
        lambda p: p[0] * 1e-6 + gq / (1 + s * p[2] * 1e-9) + s * p[1] * 1e-12 / 2,
        m22,
        [np.median(m22.real - gq) * 1e6, np.median(2 * m22.imag / w) * 1e12, 0.5],
        ([-np.inf, 0, 0], [np.inf, np.inf, 20]),
        ["gy", "c2", "tq"],
    )

    def coupling(values):
        basis = np.column_stack([np.ones_like(w), 1j * w])
        solution, *_ = np.linalg.lstsq(np.vstack([basis.real, basis.imag]), np.concatenate([values.real, values.imag]), rcond=None)
        error = np.abs(basis @ solution - values) / np.abs(values)
        return solution[0], solution[1], float(np.max(error))

    gf, cf, error_f = coupling(y[:, 0, 1])
    g2, c2x, error_2 = coupling(-y[:, 1, 0])
    fit = {
        "c1": c1 * 1e-12, "r1c": r1, "gx": 2 * half_gx * 1e-6, "gf": gf, "cf": cf, "g2": g2, "c2x": c2x,
        "c2": c2 * 1e-12, "gy": 2 * half_gy * 1e-6, "tq": tq * 1e-9,
    }
    for name in ("c1", "c2", "gf", "g2"):
        if fit[name] <= 0:
            raise FitError(f"shaper fit gives {name} = {fit[name]:g}")
    fit["shaper_spread"] = max(error_x, error_y, error_f, error_2)
    return fit


def limit(v, g, vlim, e=0.0):
    """Per-node current of a transconductor, g v (1 + e v^2) (1 + (v/vlim)^4)^(-1/4).

    Expanding by e v^2 where the pair's devices gain gm with the signal, and
    bending sharply near vlim, as a degenerated pair does.
    """
    v = np.asarray(v)
    return g * v * (1 + e * v ** 2) * (1 + (v / vlim) ** 4) ** -0.25


def slope_at(v0, vlim, e=0.0):
    """Incremental conductance of limit() at v0, relative to g."""
    w = (v0 / vlim) ** 4
    return (1 + e * v0 ** 2) * (1 + w) ** -1.25 + 2 * e * v0 ** 2 * (1 + w) ** -0.25


UNIT_SWING = 0.5


def fit_unit(v, i, span=1.2, bounds=(0.15, 5.0), swing=UNIT_SWING, weight=0.2, problems=None):
    """G, vlim and e of one transconductor, i = limit(v, G, vlim, e), over |v| <= span.

    The span reaches past the bend at every corner, so that vlim is fixed by
    the points. Points beyond an event's swing weigh less, so that the fit
    follows the pair where the channel uses it. The residual is the largest
    error within the swing, relative to the largest current there.
    """
    v, i = np.asarray(v), np.asarray(i)
    _finite(v, i)
    keep = np.abs(v) <= span
    if np.count_nonzero(keep) < 5 or np.count_nonzero(np.abs(v) <= swing) < 5:
        raise FitError("too few points for a transconductor")
    if min(-np.min(v), np.max(v)) < 0.99 * span:
        raise FitError(f"the transconductor sweep stops short of +-{span:g} V")
    v, i = v[keep], i[keep]
    slope = np.polyfit(v[np.abs(v) < 0.1], i[np.abs(v) < 0.1], 1)[0]
    if not slope > 0:
        raise FitError(f"transconductor slope {slope:g} is not positive")
    weights = np.where(np.abs(v) <= swing, 1.0, weight)
    scale = np.max(np.abs(i))

    def residual(p):
        return weights * (limit(v, p[0] * 1e-6, np.exp(p[1]), p[2]) - i) / scale

    low, high = np.log(bounds[0]), np.log(bounds[1])
    limits = ([0, low, -2.0], [np.inf, high, 10.0])
    result = optimize.least_squares(residual, [slope * 1e6, np.log(1.0), 0.0], bounds=limits)
    if not result.success:
        raise FitError(f"transconductor fit: {result.message}")
    on_bound(result.x, limits, ["G", "vlim", "e"], "transconductor fit", problems=problems)
    g, vlim, e = result.x[0] * 1e-6, float(np.exp(result.x[1])), float(result.x[2])
    inside = np.abs(v) <= swing
    error = float(np.max(np.abs(limit(v[inside], g, vlim, e) - i[inside])) / np.max(np.abs(i[inside])))
    return g, vlim, e, error


def knee(v, g0, a, b, vk):
    """Conductance of a node whose devices near triode on either side."""
    v = np.asarray(v)
    return g0 + a * np.exp(v / vk) + b * np.exp(-v / vk)


def knee_current(v, g0, a, b, vk):
    """Current of knee(), zero at v = 0."""
    v = np.asarray(v)
    return g0 * v + a * vk * (np.exp(v / vk) - 1) - b * vk * (np.exp(-v / vk) - 1)


def _knee_coefficients(v, g, vk):
    basis = np.column_stack([np.ones_like(v), np.exp(v / vk), np.exp(-v / vk)])
    scale = np.max(np.abs(g))
    result = optimize.lsq_linear(basis, g / scale, bounds=(0, np.inf), tol=1e-14)
    coefficients = result.x * scale
    return coefficients, float(np.max(np.abs(basis @ coefficients - g)))


def fit_knee(v, g, scales=(0.02, 30.0), problems=None):
    """g0, a, b and vk of knee() from conductances g at voltages v.

    g0, a and b are held non-negative, as the conductances of the devices they
    stand for, and vk is searched between the two scales for the least largest
    residual. Where the points lie short of the knees and g is near a straight
    line, the best vk is the large one at which g0 reaches zero. A best vk on
    either end of the search fails.
    """
    v, g = np.asarray(v, dtype=float), np.asarray(g, dtype=float)
    _finite(v, g)
    if len(v) < 4:
        raise FitError("too few points for a node conductance")
    low, high = np.log(scales[0]), np.log(scales[1])
    grid = np.linspace(low, high, 161)
    errors = [_knee_coefficients(v, g, np.exp(point))[1] for point in grid]
    start = int(np.argmin(errors))
    result = optimize.minimize_scalar(
        lambda log_vk: _knee_coefficients(v, g, np.exp(log_vk))[1],
        bounds=(grid[max(start - 1, 0)], grid[min(start + 1, len(grid) - 1)]), method="bounded",
        options={"xatol": 1e-5},
    )
    on_bound([result.x], ([low], [high]), ["vk"], "node conductance fit", rel=1e-3, problems=problems)
    vk = float(np.exp(result.x))
    (g0, a, b), error = _knee_coefficients(v, g, vk)
    return {"g0": g0, "a": a, "b": b, "vk": vk, "knee_err": error / float(np.mean(np.abs(g)))}


def idle_currents(p, vx0, vy0):
    """Static currents ix0, iy0 that place the model's idle point at vx0, vy0."""
    ix0 = knee_current(vx0, p["gx0"], p["gxa"], p["gxb"], p["vkx"]) / 2 + limit(vy0, p["gf"], p["vf"], p["ef"])
    iy0 = (
        knee_current(vy0, p["gy0"], p["gya"], p["gyb"], p["vky"]) / 2
        + limit(vy0, p["gq"], p["vq"], p["eq"])
        - limit(vx0, p["g2"], p["v2"], p["e2"])
    )
    return float(ix0), float(iy0)


def fit_buffer(vd, vod, span=0.5):
    """a1 and a3 of vod = a1 vd + a3 vd^3, least squares over |vd| <= span."""
    vd, vod = np.asarray(vd), np.asarray(vod)
    _finite(vd, vod)
    keep = np.abs(vd) <= span
    vd, vod = vd[keep], vod[keep]
    if len(vd) < 3:
        raise FitError("too few buffer points")
    basis = np.column_stack([vd, vd ** 3])
    (a1, a3), *_ = np.linalg.lstsq(basis, vod, rcond=None)
    error = float(np.max(np.abs(basis @ [a1, a3] - vod)))
    return {"a1": float(a1), "a3": float(a3), "buffer_err": error}


def trim_weights(c_by_code):
    """Base and bit weights from the capacitance at codes 0, 1, 2 and 4."""
    for code in (0, 1, 2, 4):
        if code not in c_by_code:
            raise FitError(f"no capacitance for code {code}")
    base = c_by_code[0]
    return base, [c_by_code[1] - base, c_by_code[2] - base, c_by_code[4] - base]


def code_capacitance(base, bits, code):
    return base + sum(weight for index, weight in enumerate(bits) if code >> index & 1)
