"""LESTA amplifier model"""
from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23

# the specification's test conditions
GAIN_AT_HZ = 100e3
NOISE_AT_HZ = 1e6
BAND_HZ = (1e3, 10e6)
HD3_VOUT_PP = 0.4
HD3_AT_HZ = 1e6


@dataclass
class Core:
    """lesta_core as its terminals show it"""
    a0: float              # differential gain into the closed-loop load, V/V
    f_p1: float            # Miller pole, Hz
    f_p2: float            # output pole, Hz
    f_p3: float            # nulling-resistor pole, Hz
    f_z: float             # zero, Hz, positive in the left half-plane
    c_in: float            # input capacitance a side under differential drive, F
    noise_white: float     # input-referred differential density, V^2/Hz
    noise_flicker: float   # flicker density at 1 Hz, V^2/Hz
    flicker_slope: float   # flicker exponent of f
    f_rise: float          # where stage-2 noise doubles the white floor, Hz
    vov: float             # pair's overdrive, tail current over gm
    hd3_open_1mhz: float   # open-loop HD3 at 400 mVpp out and 1 MHz
    hd3_open_10mhz: float  # the same at 10 MHz


@dataclass
class Network:
    """Feedback resistors and the source, per side"""
    r_in: float
    r_fb: float
    r_source: float        # noiseless, so that the figure is the amplifier's own
    noise_in: tuple        # input resistor: white V^2/Hz, flicker V^2 at 1 Hz
    noise_fb: tuple        # feedback string: the same


def open_loop(core, f):
    """Two-stage Miller gain with its nulling-resistor zero and pole"""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (core.a0 * (1 + s / (2 * np.pi * core.f_z))
            / ((1 + s / (2 * np.pi * core.f_p1))
               * (1 + s / (2 * np.pi * core.f_p2))
               * (1 + s / (2 * np.pi * core.f_p3))))


def summing_node(core, net, f):
    """Return alpha and beta, the shares of input and output at a summing node"""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    r_in = net.r_in + net.r_source
    admittance = 1 / r_in + 1 / net.r_fb + s * core.c_in
    return (1 / r_in) / admittance, (1 / net.r_fb) / admittance


def loop_gain(core, net, f):
    return open_loop(core, f) * summing_node(core, net, f)[1]


def closed_loop(core, net, f):
    """G = alpha A / (1 + A beta)"""
    alpha, beta = summing_node(core, net, f)
    gain = open_loop(core, f)
    return alpha * gain / (1 + gain * beta)


def gain_db(core, net):
    return 20 * np.log10(abs(closed_loop(core, net, GAIN_AT_HZ)))


def bandwidth(core, net):
    """-3 dB frequency against the gain at 100 kHz"""
    reference = abs(closed_loop(core, net, GAIN_AT_HZ))
    drop = lambda f: abs(closed_loop(core, net, f)) - reference / np.sqrt(2)
    grid = np.logspace(5, 10, 501)
    below = np.nonzero(np.array([drop(f) for f in grid]) < 0)[0]
    if len(below) == 0:
        raise ValueError("closed-loop gain does not fall 3 dB below 10 GHz")
    k = below[0]
    return brentq(drop, grid[k - 1], grid[k])


def phase_margin(core, net):
    """Crossover frequency and margin of the differential loop"""
    magnitude = lambda f: abs(loop_gain(core, net, f)) - 1
    grid = np.logspace(3, 10, 701)
    above = np.array([magnitude(f) for f in grid]) > 0
    if not above[0] or above[-1]:
        raise ValueError("loop gain does not cross unity between 1 kHz and 10 GHz")
    k = np.nonzero(~above)[0][0]
    crossover = brentq(magnitude, grid[k - 1], grid[k])

    # unwrap the phase from 1 kHz, so that a lag past 180 deg gives a negative margin
    path = np.append(grid[:k], crossover)
    phase = np.unwrap(np.angle(loop_gain(core, net, path)))
    return crossover, 180 + np.degrees(phase[-1])


def core_noise(core, f):
    """Input pair and stage-1 loads (white and flicker), and stage 2 rising above f_rise"""
    f = np.asarray(f, dtype=float)
    return (core.noise_white * (1 + (f / core.f_rise) ** 2)
            + core.noise_flicker / f ** core.flicker_slope)


def resistor_noise(noise, f):
    white, flicker = noise
    return white + flicker / np.asarray(f, dtype=float)


def input_noise(core, net, f):
    """Input-referred differential density by source, V^2/Hz

    Each input resistor adds its own density; each feedback string enters the summing node
    scaled by (Ri + Rs)/Rf; the core's density is referred through 1/alpha = (Ri + Rs) Y.
    The loop gain drops out of all three. The load resistor's current into the closed
    loop's output impedance is below 0.1% of the total at 1 MHz and is left out.
    """
    alpha, _ = summing_node(core, net, f)
    r_in = net.r_in + net.r_source
    parts = {
        "input resistors": 2 * resistor_noise(net.noise_in, f),
        "feedback resistors": 2 * resistor_noise(net.noise_fb, f) * (r_in / net.r_fb) ** 2,
        "core": core_noise(core, f) / abs(alpha) ** 2,
    }
    parts["total"] = sum(parts.values())
    return parts


def noise_density(core, net, f=NOISE_AT_HZ):
    """Input-referred density, V/rtHz"""
    return float(np.sqrt(input_noise(core, net, f)["total"]))


def integrated_noise(core, net, band=BAND_HZ, points=2001):
    """RMS noise over the band, input-referred and at the output, V"""
    f = np.logspace(np.log10(band[0]), np.log10(band[1]), points)
    density = input_noise(core, net, f)["total"]
    at_output = density * abs(closed_loop(core, net, f)) ** 2
    return float(np.sqrt(trapezoid(density, f))), float(np.sqrt(trapezoid(at_output, f)))


def hd3_pair(vd, vov):
    """Square-law pair: HD3 = (Vd/Vov)^2/32, Vd its peak differential input"""
    return (np.asarray(vd, dtype=float) / vov) ** 2 / 32


def hd3_open(core, f):
    """Open-loop HD3 at 400 mVpp, log-log between the 1 and 10 MHz runs, held outside"""
    f = np.clip(np.asarray(f, dtype=float), 1e6, 10e6)
    slope = np.log10(core.hd3_open_10mhz / core.hd3_open_1mhz)
    return core.hd3_open_1mhz * 10 ** (slope * np.log10(f / 1e6))


def hd3(core, net, vout_pp=HD3_VOUT_PP, f=HD3_AT_HZ):
    """Closed-loop HD3 at the output: the pair's term and the output stage's term

    The pair sees Vd = Vout/|A(f)|, and its third harmonic reaches the output through
    A/(1 + T) at 3f. The output stage's open-loop HD3 scales with the square of the swing
    and falls by |1 + T| at 3f.
    """
    vout = vout_pp / 2
    gain = abs(open_loop(core, f))
    vd = vout / gain
    third = 3 * np.asarray(f, dtype=float)
    loop = loop_gain(core, net, third)
    pair = hd3_pair(vd, core.vov) * abs(open_loop(core, third) / (1 + loop)) / gain
    output_stage = hd3_open(core, f) * (vout_pp / HD3_VOUT_PP) ** 2 / abs(1 + loop)
    return {"pair": pair, "output stage": output_stage, "total": pair + output_stage}


def db(ratio):
    return 20 * np.log10(ratio)


def agreement_db(model, simulated):
    """|model - simulated| of two densities, in dB"""
    if not (model > 0 and simulated > 0):
        raise ValueError(f"densities must be positive: {model}, {simulated}")
    return abs(db(model / simulated))
