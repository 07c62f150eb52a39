"""Model parameters from simulation output"""
import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares


def open_loop_poles(f, gain, f_max=300e6):
    """Fit a0, the three poles and the zero to the open-loop response up to f_max

    Returns the parameters and the worst misfit in dB (magnitude, and phase at 1 dB per
    6.6 degrees, the weight of a complex log).
    """
    keep = f <= f_max
    f, gain = f[keep], gain[keep]
    measured = np.log(gain)
    measured = measured.real + 1j * np.unwrap(measured.imag)

    def model(x):
        a0, p1, p2, p3 = 10 ** x[:4]
        s = 2j * np.pi * f
        return (a0 * (1 + s * x[4] / (2 * np.pi))
                / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2))
                   * (1 + s / (2 * np.pi * p3))))

    def residual(x):
        value = np.log(model(x))
        value = value.real + 1j * np.unwrap(value.imag)
        error = value - measured
        return np.concatenate([error.real, error.imag])

    # start from the low-frequency gain and its 3 dB point, and take the best of a few
    # guesses for the high-frequency poles and the zero, because the fit has local minima
    a0 = abs(gain[0])
    p1 = f[np.argmax(abs(gain) < a0 / np.sqrt(2))]
    gbw = a0 * p1
    result = None
    for p2 in [0.5 * gbw, gbw, 2 * gbw]:
        for p3 in [3 * gbw, 10 * gbw]:
            for zero in [-1 / gbw, 0.0, 1 / gbw]:
                start = [np.log10(a0), np.log10(p1), np.log10(p2), np.log10(p3), zero]
                trial = least_squares(residual, start, x_scale=[1, 1, 1, 1, 1e-9])
                if result is None or trial.cost < result.cost:
                    result = trial
    error = residual(result.x)
    worst_db = 20 / np.log(10) * np.max(np.abs(error))
    a0, p1, p2, p3 = 10 ** result.x[:4]
    zero = 1 / result.x[4] if result.x[4] != 0 else np.inf
    return {"a0": a0, "f_p1": p1, "f_p2": p2, "f_p3": p3, "f_z": zero}, worst_db


def capacitance(f, admittance, at, drive=0.5):
    """Capacitance from the imaginary part of a side's input current, per volt of drive"""
    return float(np.interp(at, f, admittance.imag / (2 * np.pi * f * drive)))


def core_noise(f, density):
    """Fit white * (1 + (f/f_rise)^2) + flicker / f^slope to a V^2/Hz density"""
    def residual(x):
        white, flicker, slope, rise = 10 ** x[0], 10 ** x[1], x[2], 10 ** x[3]
        model = white * (1 + (f / rise) ** 2) + flicker / f ** slope
        return np.log(model / density)

    floor = np.min(density)
    start = [np.log10(floor), np.log10(density[0] * f[0]), 1.0, np.log10(f[-1] / 2)]
    result = least_squares(residual, start)
    worst_db = 10 / np.log(10) * np.max(np.abs(residual(result.x)))
    white, flicker, slope, rise = 10 ** result.x[0], 10 ** result.x[1], result.x[2], 10 ** result.x[3]
    return {"noise_white": white, "noise_flicker": flicker, "flicker_slope": slope,
            "f_rise": rise}, worst_db


def resistor_noise(f, density, f_max=10e6):
    """Least-squares white + flicker/f over f <= f_max (parasitic capacitance above)"""
    keep = f <= f_max
    matrix = np.column_stack([np.ones(keep.sum()), 1 / f[keep]]) / density[keep, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(keep.sum()), rcond=None)
    return float(white), float(max(flicker, 0.0))


def tone_harmonics(t, v, f, count=5):
    """Amplitudes of the first harmonics of f in v(t), with a quadratic drift fitted beside"""
    if len(t) < 8 * count or t[-1] - t[0] < 1.999 / f:
        raise ValueError("tone record shorter than two periods")
    # time in periods keeps the drift columns on the scale of the tones
    t = (t - t[0]) * f
    columns = [np.ones_like(t), t, t ** 2]
    for k in range(1, count + 1):
        columns += [np.cos(2 * np.pi * k * t), np.sin(2 * np.pi * k * t)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), v, rcond=None)
    pairs = coefficients[3:].reshape(count, 2)
    return np.hypot(pairs[:, 0], pairs[:, 1])


def pair_transfer(vd, delta_i, i_tail):
    """Pair's gm at balance and its overdrive, tail current over gm"""
    slope = CubicSpline(vd, delta_i)(0.0, 1)
    tail = float(np.interp(0.0, vd, i_tail))
    gm = abs(float(slope))
    return gm, tail / gm


def static_hd3(vd, delta_i, amplitude, points=256):
    """HD3 of a memoryless transfer driven by amplitude * cos(theta)"""
    if amplitude > min(-vd[0], vd[-1]):
        raise ValueError("amplitude beyond the sweep")
    theta = 2 * np.pi * np.arange(points) / points
    current = CubicSpline(vd, delta_i)(amplitude * np.cos(theta))
    spectrum = np.fft.rfft(current)
    return abs(spectrum[3]) / abs(spectrum[1])
