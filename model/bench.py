#!/usr/bin/env python3
"""LESTA model bench"""
# Run by signoff as the command bench "model", once a corner, from the project's root.
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import fit, lesta_model, spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE_OHM = 10.0
OPEN_LOOP_MISFIT_DB = 0.5
PAIR_AMPLITUDES = [0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3]


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def table(work, name, columns):
    return spice.read_table(os.path.join(work, name), columns)


def measure(work, header, netlist, temp_c):
    """Run the block decks; return the core, the network and the transistors' own figures"""
    cells = [header, netlist]

    # feedback network
    printed = spice.run("fb.sp", work, cells)
    r_in, r_fb = printed["r_in"], printed["r_fb"]
    f, (s_in,) = table(work, "fb_noise_in.txt", ["s_in"])
    noise_in = fit.resistor_noise(f, s_in)
    f, (s_fb,) = table(work, "fb_noise_fb.txt", ["s_fb"])
    noise_fb = fit.resistor_noise(f, s_fb)
    network = lesta_model.Network(r_in, r_fb, SOURCE_OHM, noise_in, noise_fb)

    # whole amplifier, closed loop
    printed = spice.run("closed.sp", work, cells)
    x_dc, d1_dc = printed["x_dc"], printed["d1_dc"]
    f_ac, (g_re, g_im) = table(work, "closed_ac.txt", ["g_re", "g_im"])
    f_noise, (s_closed,) = table(work, "closed_noise.txt", ["s_in"])

    # core, open loop into its load
    spice.run("openloop.sp", work, cells, {"vx_dc": x_dc})
    f, (a_re, a_im, y_re, y_im) = table(work, "openloop_ac.txt", ["a_re", "a_im", "y_re", "y_im"])
    poles, misfit_db = fit.open_loop_poles(f, a_re + 1j * a_im)
    if misfit_db > OPEN_LOOP_MISFIT_DB:
        raise spice.SimulationError(f"open-loop fit misses by {misfit_db:.2f} dB")
    c_in = fit.capacitance(f, y_re + 1j * y_im, lesta_model.NOISE_AT_HZ)

    # core noise with a noiseless loop
    spice.run("otanoise.sp", work, cells, {"r_in": r_in, "r_fb": r_fb})
    f, (s_core,) = table(work, "otanoise.txt", ["s_ota"])
    noise, noise_misfit_db = fit.core_noise(f, s_core)

    # open-loop tones
    spice.run("tone.sp", work, cells, {"vx_dc": x_dc})
    hd3_open = []
    for name, tone_hz, periods in [("tone_1meg.txt", 1e6, 2), ("tone_10meg.txt", 1e7, 5)]:
        t, (vod,) = table(work, name, ["vod"])
        window = t >= t[-1] - periods / tone_hz - 1e-13
        amplitudes = fit.tone_harmonics(t[window], vod[window], tone_hz)
        if abs(amplitudes[0] / 0.2 - 1) > 0.05:
            raise spice.SimulationError(f"{name}: tone of {amplitudes[0]:.3f} V, not 0.2 V")
        hd3_open.append(amplitudes[2] / amplitudes[0])

    # input pair alone, schematic
    pair_cells = [header, os.path.join(ROOT, "circuits", "lesta_bias.spice"),
                  os.path.join(ROOT, "circuits", "lesta_stage1.spice")]
    spice.run("pair.sp", work, pair_cells, {"vx_dc": x_dc, "d1_dc": d1_dc})
    vd, (delta_i, i_tail) = table(work, "pair_dc.txt", ["delta_i", "i_tail"])
    gm, vov_gm = fit.pair_transfer(vd, delta_i, i_tail)
    pair_hd3 = [fit.static_hd3(vd, delta_i, amplitude) for amplitude in PAIR_AMPLITUDES]
    vov_hd3 = PAIR_AMPLITUDES[0] / np.sqrt(32 * pair_hd3[0])

    core = lesta_model.Core(c_in=c_in, vov=vov_hd3, hd3_open_1mhz=hd3_open[0],
                            hd3_open_10mhz=hd3_open[1], **poles, **noise)
    transistors = {
        "closed_ac": [f_ac.tolist(), g_re.tolist(), g_im.tolist()],
        "closed_noise": [f_noise.tolist(), s_closed.tolist()],
        "core_noise": [f.tolist(), s_core.tolist()],
        "pair": {"amplitude": PAIR_AMPLITUDES, "hd3": pair_hd3, "gm": gm, "vov_gm": vov_gm,
                 "i_tail": float(np.interp(0.0, vd, i_tail))},
        "misfit_db": {"open_loop": misfit_db, "core_noise": noise_misfit_db},
        "temp_c": temp_c,
    }
    return core, network, transistors


def closed_figures(f, gain):
    """Gain at 100 kHz and -3 dB frequency of a simulated closed-loop response"""
    magnitude = abs(gain)
    reference = np.interp(np.log10(lesta_model.GAIN_AT_HZ), np.log10(f), magnitude)
    start = np.searchsorted(f, lesta_model.GAIN_AT_HZ)
    below = np.nonzero(magnitude[start:] < reference / np.sqrt(2))[0]
    if len(below) == 0:
        raise spice.SimulationError("simulated gain does not fall 3 dB")
    k = start + below[0]
    fraction = ((magnitude[k - 1] - reference / np.sqrt(2)) / (magnitude[k - 1] - magnitude[k]))
    bandwidth = 10 ** (np.log10(f[k - 1]) + fraction * np.log10(f[k] / f[k - 1]))
    return 20 * np.log10(reference), bandwidth


def report(core, network, transistors):
    """Model figures beside the transistors'; returns them in print order"""
    f, s_closed = (np.array(x) for x in transistors["closed_noise"])
    at = np.argmin(abs(f - lesta_model.NOISE_AT_HZ))
    if abs(f[at] / lesta_model.NOISE_AT_HZ - 1) > 1e-6:
        raise spice.SimulationError("closed-loop noise has no point at 1 MHz")
    sim_noise = float(np.sqrt(s_closed[at]))
    model_noise = lesta_model.noise_density(core, network)

    f_ac, g_re, g_im = (np.array(x) for x in transistors["closed_ac"])
    sim_gain_db, sim_bandwidth = closed_figures(f_ac, g_re + 1j * g_im)
    crossover, margin = lesta_model.phase_margin(core, network)
    noise_in, noise_out = lesta_model.integrated_noise(core, network)
    distortion = lesta_model.hd3(core, network)
    pair = transistors["pair"]
    return {
        "noise_err_db": lesta_model.agreement_db(model_noise, sim_noise),
        "model_noise_nv": model_noise * 1e9,
        "sim_noise_nv": sim_noise * 1e9,
        "model_gain_db": lesta_model.gain_db(core, network),
        "sim_gain_db": sim_gain_db,
        "model_bw_mhz": lesta_model.bandwidth(core, network) / 1e6,
        "sim_bw_mhz": sim_bandwidth / 1e6,
        "model_fc_dm_mhz": crossover / 1e6,
        "model_pm_dm_deg": margin,
        "model_noise_band_uv": noise_in * 1e6,
        "model_noise_band_out_uv": noise_out * 1e6,
        "model_hd3_dbc": lesta_model.db(distortion["total"]),
        "model_hd3_pair_dbc": lesta_model.db(distortion["pair"]),
        "model_hd3_10mhz_dbc": lesta_model.db(lesta_model.hd3(core, network, f=10e6)["total"]),
        "core_a0_db": 20 * np.log10(core.a0),
        "core_gbw_mhz": core.a0 * core.f_p1 / 1e6,
        "core_fp2_mhz": core.f_p2 / 1e6,
        "core_cin_pf": core.c_in * 1e12,
        "core_noise_nv": float(np.sqrt(lesta_model.core_noise(core, lesta_model.NOISE_AT_HZ))) * 1e9,
        "core_hd3_open_dbc": lesta_model.db(core.hd3_open_1mhz),
        "r_in_ohm": network.r_in,
        "r_fb_ohm": network.r_fb,
        "pair_vov_gm_mv": pair["vov_gm"] * 1e3,
        "pair_vov_hd3_mv": core.vov * 1e3,
        "pair_hd3_50mv_dbc": lesta_model.db(pair["hd3"][pair["amplitude"].index(0.05)]),
        "pair_square_law_50mv_dbc": lesta_model.db(lesta_model.hd3_pair(0.05, pair["vov_gm"])),
    }


def main():
    try:
        env = environment()
        work = env["SIGNOFF_DIR"]
        core, network, transistors = measure(work, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                                             float(env["SIGNOFF_TEMP"]))
        figures = report(core, network, transistors)
    except (spice.SimulationError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", flush=True)
        return 1

    # keep the parameters beside the run for the datasheet
    record = {"corner": env["SIGNOFF_CORNER"], "core": vars(core), "network": vars(network),
              "transistors": transistors, "figures": figures}
    with open(os.path.join(work, "model.json"), "w") as handle:
        json.dump(record, handle, default=float)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
