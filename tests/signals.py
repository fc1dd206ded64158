import numpy as np


def shaped(t, start, tau, amplitude):
    """Semi-Gaussian of order 2 that peaks at start + tau with the amplitude."""
    x = np.clip((t - start) / tau, 0, None)
    return amplitude * x**2 * np.exp(2 * (1 - x))


def uneven_time(stop):
    steps = np.resize([0.3e-9, 1.1e-9, 0.7e-9], int(stop / 0.7e-9) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]
