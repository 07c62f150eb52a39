# Tests of the LESTA model

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import bench, fit, lesta_model, spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
KELVIN = 300.15
FOUR_KT = 4 * 1.380649e-23 * KELVIN
FAR_HZ = 1e15
SIGNOFF = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]


def core(**changes):
    """A noiseless single-pole core, a0 = 1000 and f_p1 = 100 kHz, the rest far away"""
    values = dict(a0=1000.0, f_p1=100e3, f_p2=FAR_HZ, f_p3=FAR_HZ, f_z=1e18, c_in=0.0,
                  noise_white=0.0, noise_flicker=0.0, flicker_slope=1.0, f_rise=FAR_HZ,
                  vov=0.2, hd3_open_1mhz=1e-4, hd3_open_10mhz=1e-3)
    return lesta_model.Core(**(values | changes))


def network(r_in=1e3, r_fb=10e3, r_source=0.0):
    """Ideal resistors with 4kTR white noise and no flicker"""
    return lesta_model.Network(r_in, r_fb, r_source, (FOUR_KT * r_in, 0.0), (FOUR_KT * r_fb, 0.0))


# resistor noise

@pytest.mark.parametrize("r_source", [0.0, 500.0])
def test_resistor_divider_noise(r_source):
    print(f"case: Ri = 1 kohm, Rf = 10 kohm, Rs = {r_source:g} ohm at {KELVIN} K")
    net = network(r_source=r_source)
    input_part = 2 * FOUR_KT * 1e3
    feedback_part = 2 * FOUR_KT * 10e3 * ((1e3 + r_source) / 10e3) ** 2
    parts = lesta_model.input_noise(core(), net, 1e6)
    assert parts["input resistors"] == pytest.approx(input_part, rel=1e-9, abs=0)
    assert parts["feedback resistors"] == pytest.approx(feedback_part, rel=1e-9, abs=0)
    assert parts["core"] == 0
    assert parts["total"] == pytest.approx(input_part + feedback_part, rel=1e-9, abs=0)
    density = math.sqrt(input_part + feedback_part)
    assert lesta_model.noise_density(core(), net) == pytest.approx(density, rel=1e-9, abs=0)
    if r_source == 0:
        assert density == pytest.approx(6.039e-9, abs=0.001e-9)


def test_core_noise_referred_through_the_divider():
    print("case: 10 nV/rtHz core behind Ri = 1 kohm, Rf = 10 kohm, Rs = 500 ohm")
    net = lesta_model.Network(1e3, 10e3, 500.0, (0.0, 0.0), (0.0, 0.0))
    density = 1e-16
    parts = lesta_model.input_noise(core(noise_white=density), net, 1e6)
    assert parts["core"] == pytest.approx(density * (11.5e3 / 10e3) ** 2, rel=1e-9, abs=0)
    assert parts["input resistors"] == 0
    assert parts["feedback resistors"] == 0


def test_integrated_white_noise():
    print("case: white 4kTR noise over 1 kHz to 10 MHz with a flat closed loop")
    flat = core(a0=1e6, f_p1=FAR_HZ)
    net = network()
    density = 2 * FOUR_KT * 1e3 + 2 * FOUR_KT * 10e3 * 0.1 ** 2
    gain = 10 / (1 + 1 / (1e6 / 11))
    noise_in, noise_out = lesta_model.integrated_noise(flat, net)
    assert noise_in == pytest.approx(math.sqrt(density * (10e6 - 1e3)), rel=1e-6, abs=0)
    assert noise_out == pytest.approx(gain * math.sqrt(density * (10e6 - 1e3)), rel=1e-6, abs=0)


@pytest.mark.parametrize("flicker", [0.0, 3e-14])
def test_resistor_noise_fit(flicker):
    print(f"case: 4kTR of 10 kohm with a flicker coefficient of {flicker:g} V^2")
    f = numpy.logspace(3, 8, 51)
    white = FOUR_KT * 10e3
    # roll the density off above 10 MHz as parasitic capacitance would
    density = (white + flicker / f) / (1 + (f / 30e6) ** 2 * (f > 10e6))
    fitted_white, fitted_flicker = fit.resistor_noise(f, density)
    assert fitted_white == pytest.approx(white, rel=1e-6, abs=0)
    assert fitted_flicker == pytest.approx(flicker, rel=1e-6, abs=1e-6 * white * 1e3)


# single-pole amplifier

def test_single_pole_closed_loop():
    print("case: a0 = 1000, f_p1 = 100 kHz, Ri = 1 kohm, Rf = 10 kohm")
    amplifier, net = core(), network()
    loop = 1000 / 11
    alpha, beta = lesta_model.summing_node(amplifier, net, 10.0)
    assert alpha == pytest.approx(10 / 11, rel=1e-12, abs=0)
    assert beta == pytest.approx(1 / 11, rel=1e-12, abs=0)

    # check the gain error at low frequency and at 100 kHz
    low = lesta_model.closed_loop(amplifier, net, 10.0)
    assert abs(low) == pytest.approx(10 / (1 + 1 / loop), rel=1e-9, abs=0)
    assert low == pytest.approx((10 / 11) * 1000 / (1 + loop + 1j * 10.0 / 100e3), rel=1e-9, abs=0)
    at_gain = 20 * math.log10((10 / 11) * 1000 / math.hypot(1 + loop, 1))
    assert lesta_model.gain_db(amplifier, net) == pytest.approx(at_gain, abs=1e-9)

    # check the pole's and the zero's phase signs
    assert lesta_model.open_loop(amplifier, 100e3) == pytest.approx(1000 / (1 + 1j), rel=1e-9, abs=0)
    leading = core(f_p1=FAR_HZ, f_z=1e6)
    assert lesta_model.open_loop(leading, 1e6) == pytest.approx(1000 * (1 + 1j), rel=1e-6, abs=0)


def closed_pole_bandwidth(f_p1, a0=1000.0, beta=1 / 11):
    """-3 dB frequency against 100 kHz of a single closed-loop pole at f_p1 (1 + a0 beta)"""
    pole = f_p1 * (1 + a0 * beta)
    return pole, math.sqrt(pole ** 2 + 2 * lesta_model.GAIN_AT_HZ ** 2)


def single_pole_margin(f_p1, a0=1000.0, beta=1 / 11):
    """Crossover where |T| = 1, and 180 degrees less the pole's lag"""
    crossover = f_p1 * math.sqrt((a0 * beta) ** 2 - 1)
    return crossover, 180 - math.degrees(math.atan(crossover / f_p1))


def two_pole_margin(f_p1, f_p2, a0=1000.0, beta=1 / 11):
    """Solve (1 + f^2/p1^2)(1 + f^2/p2^2) = T0^2 for f^2, then sum the two lags"""
    a = 1 / (f_p1 * f_p2) ** 2
    b = 1 / f_p1 ** 2 + 1 / f_p2 ** 2
    c = 1 - (a0 * beta) ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    lag = math.degrees(math.atan(crossover / f_p1) + math.atan(crossover / f_p2))
    return crossover, 180 - lag


SLOW, FAST = 100e3, 300e3


@pytest.mark.parametrize("order", [[SLOW, FAST], [FAST, SLOW]], ids=["slow first", "fast first"])
def test_bandwidth_in_both_orders(order):
    print(f"case: f_p1 of {order[0]:g} and {order[1]:g} Hz")
    found = [lesta_model.bandwidth(core(f_p1=f_p1), network()) for f_p1 in order]
    for f_p1, bandwidth in zip(order, found):
        pole, expected = closed_pole_bandwidth(f_p1)
        assert bandwidth == pytest.approx(expected, rel=1e-5, abs=0)
        assert bandwidth == pytest.approx(pole, rel=0.005, abs=0)
    assert (found[0] < found[1]) == (order[0] < order[1])


MARGINS = {
    "single pole": (dict(), single_pole_margin(100e3)),
    "two poles": (dict(f_p2=20e6), two_pole_margin(100e3, 20e6)),
}


@pytest.mark.parametrize("order", [["single pole", "two poles"], ["two poles", "single pole"]])
def test_phase_margin_in_both_orders(order):
    print(f"case: {order[0]} then {order[1]}")
    assert MARGINS["single pole"][1][1] == pytest.approx(90.63, abs=0.01)
    assert 60 < MARGINS["two poles"][1][1] < 70
    found = [lesta_model.phase_margin(core(**MARGINS[name][0]), network()) for name in order]
    for name, (crossover, margin) in zip(order, found):
        expected_crossover, expected_margin = MARGINS[name][1]
        assert crossover == pytest.approx(expected_crossover, rel=1e-6, abs=0)
        assert margin == pytest.approx(expected_margin, abs=0.01)


def test_phase_margin_of_an_unstable_loop():
    print("case: three poles at 100 kHz, a0 = 10000")
    loop = 1e4 / 11
    lag = 3 * math.degrees(math.atan(math.sqrt(loop ** (2 / 3) - 1)))
    _, margin = lesta_model.phase_margin(core(a0=1e4, f_p2=100e3, f_p3=100e3), network())
    assert margin == pytest.approx(180 - lag, abs=0.01)
    assert margin < 0


def two_pole_response(f, a0, f_p1, f_p2):
    s = 2j * numpy.pi * f
    return a0 / ((1 + s / (2 * numpy.pi * f_p1)) * (1 + s / (2 * numpy.pi * f_p2)))


def test_open_loop_pole_fit():
    print("case: 70 dB, poles at 10 kHz and 80 MHz")
    f = numpy.logspace(2, 8.5, 131)
    poles, misfit_db = fit.open_loop_poles(f, two_pole_response(f, 3162.0, 10e3, 80e6))
    assert poles["a0"] == pytest.approx(3162.0, rel=0.01, abs=0)
    assert poles["f_p1"] == pytest.approx(10e3, rel=0.01, abs=0)
    assert poles["f_p2"] == pytest.approx(80e6, rel=0.01, abs=0)
    assert misfit_db < 0.01


@pytest.mark.parametrize("outlier_db", [2.0, -2.0])
def test_open_loop_misfit_of_an_outlier(outlier_db):
    print(f"case: one point {outlier_db:+g} dB off a two-pole response")
    f = numpy.logspace(2, 8.5, 131)
    gain = two_pole_response(f, 1000.0, 100e3, 50e6)
    gain[60] *= 10 ** (outlier_db / 20)
    _, misfit_db = fit.open_loop_poles(f, gain)
    assert 1.8 < misfit_db < 2.05


# third harmonic

def test_hd3_pair_formula():
    print("case: 10 mV into a pair of 100 mV overdrive")
    assert lesta_model.hd3_pair(0.01, 0.1) == pytest.approx(1 / 3200, rel=1e-12, abs=0)
    assert lesta_model.hd3_pair(0.02, 0.1) == pytest.approx(4 / 3200, rel=1e-12, abs=0)


def test_hd3_open_between_its_two_runs():
    print("case: -80 dBc at 1 MHz and -60 dBc at 10 MHz")
    amplifier = core()
    assert lesta_model.hd3_open(amplifier, 1e6) == pytest.approx(1e-4, rel=1e-12, abs=0)
    assert lesta_model.hd3_open(amplifier, 10e6) == pytest.approx(1e-3, rel=1e-12, abs=0)
    middle = lesta_model.hd3_open(amplifier, math.sqrt(10) * 1e6)
    assert middle == pytest.approx(math.sqrt(1e-7), rel=1e-9, abs=0)
    assert lesta_model.hd3_open(amplifier, 100e3) == pytest.approx(1e-4, rel=1e-12, abs=0)
    assert lesta_model.hd3_open(amplifier, 100e6) == pytest.approx(1e-3, rel=1e-12, abs=0)


@pytest.mark.parametrize("vout_pp", [0.4, 0.8])
def test_closed_loop_hd3(vout_pp):
    print(f"case: {vout_pp * 1e3:g} mVpp through a flat core of 1000 V/V")
    flat = core(f_p1=FAR_HZ)
    feedback = 1 + 1000 / 11
    pair = ((vout_pp / 2 / 1000) / 0.2) ** 2 / 32 / feedback
    output_stage = 1e-4 * (vout_pp / 0.4) ** 2 / feedback
    distortion = lesta_model.hd3(flat, network(), vout_pp=vout_pp)
    assert distortion["pair"] == pytest.approx(pair, rel=1e-9, abs=0)
    assert distortion["output stage"] == pytest.approx(output_stage, rel=1e-9, abs=0)
    assert distortion["total"] == pytest.approx(pair + output_stage, rel=1e-9, abs=0)


BETA = 2e-3
TAIL = 100e-6
OVERDRIVE = math.sqrt(TAIL / BETA)


def square_law(vd):
    """Differential current of a square-law pair, each side at TAIL/2 = (BETA/2) OVERDRIVE^2"""
    return BETA / 2 * vd * numpy.sqrt(4 * TAIL / BETA - vd ** 2)


def test_pair_transfer_of_square_law():
    print(f"case: square-law pair of {OVERDRIVE * 1e3:.1f} mV overdrive")
    vd = numpy.linspace(-0.3, 0.3, 601)
    # let the tail move with the drive, so only its value at balance fits
    tail = TAIL * (1 + 0.5 * vd ** 2)
    gm, overdrive = fit.pair_transfer(vd, square_law(vd), tail)
    assert gm == pytest.approx(math.sqrt(BETA * TAIL), rel=1e-6, abs=0)
    assert overdrive == pytest.approx(OVERDRIVE, rel=1e-6, abs=0)


@pytest.mark.parametrize("amplitude", [0.005, 0.01, 0.02, 0.05])
def test_static_hd3_of_square_law(amplitude):
    print(f"case: {amplitude * 1e3:g} mV peak into a square-law pair")
    vd = numpy.linspace(-0.3, 0.3, 601)
    expected = (amplitude / OVERDRIVE) ** 2 / 32
    assert fit.static_hd3(vd, square_law(vd), amplitude) == pytest.approx(expected, rel=0.02, abs=0)


def test_static_hd3_refuses_beyond_a_symmetric_sweep():
    print("case: 310 mV peak on a sweep of +-300 mV")
    vd = numpy.linspace(-0.3, 0.3, 601)
    with pytest.raises(ValueError, match="beyond the sweep"):
        fit.static_hd3(vd, square_law(vd), 0.31)


@pytest.mark.parametrize("ends", [(-0.1, 0.3), (-0.3, 0.1)], ids=["short below", "short above"])
def test_static_hd3_refuses_beyond_an_uneven_sweep(ends):
    print(f"case: 200 mV peak on a sweep from {ends[0]:g} to {ends[1]:g} V")
    vd = numpy.linspace(ends[0], ends[1], 401)
    with pytest.raises(ValueError, match="beyond the sweep"):
        fit.static_hd3(vd, square_law(vd), 0.2)


def tone(t, f, drift):
    """200 mV at f, a -40 dBc second and a -80 dBc third harmonic, and a drift"""
    return (0.2 * numpy.cos(2 * numpy.pi * f * t + 0.3)
            + 0.002 * numpy.cos(2 * numpy.pi * 2 * f * t)
            + 0.2e-4 * numpy.sin(2 * numpy.pi * 3 * f * t + 1.0)
            + drift(t * f))


DRIFTS = [
    pytest.param(lambda x: 1e-3 + 1e-3 * x, id="ramp"),
    pytest.param(lambda x: -5e-4 * x ** 2, id="bow"),
]


@pytest.mark.parametrize("drift", DRIFTS)
@pytest.mark.parametrize("tone_hz, periods", [(1e6, 2), (10e6, 5)])
def test_tone_harmonics_with_drift(tone_hz, periods, drift):
    print(f"case: {periods} periods at {tone_hz:g} Hz")
    t = numpy.linspace(0, periods / tone_hz, 2001)
    amplitudes = fit.tone_harmonics(t, tone(t, tone_hz, drift), tone_hz)
    assert amplitudes[0] == pytest.approx(0.2, rel=1e-4, abs=0)
    assert 20 * math.log10(amplitudes[1] / amplitudes[0]) == pytest.approx(-40, abs=0.05)
    assert 20 * math.log10(amplitudes[2] / amplitudes[0]) == pytest.approx(-80, abs=0.5)


def test_tone_record_too_short():
    print("case: 1.9 periods at 1 MHz")
    t = numpy.linspace(0, 1.9e-6, 2001)
    with pytest.raises(ValueError, match="shorter than two periods"):
        fit.tone_harmonics(t, tone(t, 1e6, lambda x: 0 * x), 1e6)


# model against simulation

@pytest.mark.parametrize("pair", [(2e-9, 1e-9), (1e-9, 2e-9), (5.5e-9, 6.2e-9), (6.2e-9, 5.5e-9)])
def test_agreement_in_both_orders(pair):
    print(f"case: {pair[0]:g} against {pair[1]:g}")
    a, b = pair
    expected = abs(20 * math.log10(a / b))
    assert lesta_model.agreement_db(a, b) == pytest.approx(expected, rel=1e-12, abs=0)
    assert lesta_model.agreement_db(b, a) == pytest.approx(expected, rel=1e-12, abs=0)
    assert lesta_model.agreement_db(a, b) > 0
    assert lesta_model.agreement_db(a, a) == 0


@pytest.mark.parametrize("pair", [(0.0, 1e-9), (1e-9, 0.0), (-1e-9, 1e-9), (1e-9, -1e-9),
                                  (float("nan"), 1e-9), (1e-9, float("nan"))])
def test_agreement_refuses_no_density(pair):
    print(f"case: {pair[0]:g} against {pair[1]:g}")
    with pytest.raises(ValueError, match="must be positive"):
        lesta_model.agreement_db(*pair)


def test_closed_figures_first_crossing():
    print("case: a notch at 1 MHz before a pole at 100 MHz")
    f = numpy.logspace(3, 9, 6001)
    pole = 1 / (1 + 1j * f / 100e6)
    gain_db, bandwidth = bench.closed_figures(f, 10 * pole)
    assert gain_db == pytest.approx(20, abs=1e-4)
    assert bandwidth == pytest.approx(math.sqrt(100e6 ** 2 + 2 * 100e3 ** 2), rel=1e-3, abs=0)

    # fall to half at 1 MHz and rise back, 0.1 decade wide
    notch = 1 - 0.5 * numpy.exp(-((numpy.log10(f) - 6) / 0.1) ** 2)
    _, bandwidth = bench.closed_figures(f, 10 * notch * pole)
    edge = 10 ** (6 - 0.1 * math.sqrt(-math.log(2 * (1 - 1 / math.sqrt(2)))))
    assert bandwidth == pytest.approx(edge, rel=2e-3, abs=0)


# simulation output

def test_read_table():
    print("case: a valid three-column table, columns asked in both orders")
    path = str(CASES / "model_valid.txt")
    frequency, (real, imaginary) = spice.read_table(path, ["g_re", "g_im"])
    assert frequency.tolist() == [1e3, 1e4, 1e5]
    assert real.tolist() == [10.0, 9.99, 9.9]
    assert imaginary.tolist() == [-2e-3, -2e-2, -2e-1]
    _, (imaginary, real) = spice.read_table(path, ["g_im", "g_re"])
    assert real.tolist() == [10.0, 9.99, 9.9]
    assert imaginary.tolist() == [-2e-3, -2e-2, -2e-1]


@pytest.mark.parametrize("name, complaint", [
    ("model_garbled.txt", "unreadable number"),
    ("model_no_column.txt", "no column s_in"),
    ("model_header_only.txt", "fewer than two rows"),
    ("model_short_row.txt", "model_short_row.txt"),
    ("model_nan.txt", "not finite"),
])
def test_read_table_refuses(name, complaint):
    print(f"case: {name}")
    with pytest.raises(spice.SimulationError, match=complaint):
        spice.read_table(str(CASES / name), ["s_in"])


def test_read_table_missing_file(tmp_path):
    print("case: no file")
    with pytest.raises(spice.SimulationError, match="missing simulation output"):
        spice.read_table(str(tmp_path / "absent.txt"), ["s_in"])


DIVIDER = """divider with an included cell
v1 a 0 dc 1
x1 a b divider
.control
op
let ratio = v(b) / v(a)
print ratio
.endc
.end
"""
CELL = """.subckt divider top mid
r1 top mid 1k
r2 mid 0 {rbottom}
.ends
"""
FAILING = {
    "bad model": "bad model\nv1 a 0 dc 1\nr1 a b 1k\nq1 a b 0 nomodel\n"
                 ".control\nop\nprint v(b)\n.endc\n.end\n",
    "bad expression": "bad expression\nv1 a 0 dc 1\nr1 a 0 1k\n"
                      ".control\nop\nlet x = v(zz) * 2\nprint x\n.endc\n.end\n",
}


@pytest.fixture
def decks(tmp_path, monkeypatch):
    """A deck folder and a work folder under tmp_path"""
    (tmp_path / "decks").mkdir()
    (tmp_path / "work").mkdir()
    monkeypatch.setattr(spice, "DECKS", str(tmp_path / "decks"))
    return tmp_path


def test_run_prints_figures(decks):
    print("case: a divider of 1 and 3 kohm from an included cell")
    (decks / "decks" / "divider.sp").write_text(DIVIDER)
    (decks / "cell.spice").write_text(CELL)
    composed = spice.compose("divider.sp", [str(decks / "cell.spice")], {"rbottom": 3000})
    assert composed.splitlines()[-3:] == [f".include {decks / 'cell.spice'}", ".param rbottom = 3000", ".end"]
    figures = spice.run("divider.sp", str(decks / "work"), [str(decks / "cell.spice")], {"rbottom": 3000})
    assert figures == {"ratio": pytest.approx(0.75, rel=1e-6, abs=0)}
    assert (decks / "work" / "divider.log").exists()


@pytest.mark.parametrize("name", FAILING)
def test_run_refuses_an_ngspice_error(decks, name):
    print(f"case: {name}")
    (decks / "decks" / "failing.sp").write_text(FAILING[name])
    with pytest.raises(spice.SimulationError, match="failing.sp failed"):
        spice.run("failing.sp", str(decks / "work"), [])


def test_run_refuses_a_missing_include(decks):
    print("case: an include that is not there")
    (decks / "decks" / "divider.sp").write_text(DIVIDER)
    with pytest.raises(spice.SimulationError, match="divider.sp failed"):
        spice.run("divider.sp", str(decks / "work"), [str(decks / "absent.spice")], {"rbottom": 3000})


def test_compose_needs_end(decks):
    print("case: a deck without .end")
    (decks / "decks" / "open.sp").write_text(DIVIDER.replace(".end\n", ""))
    with pytest.raises(spice.SimulationError, match="not .end"):
        spice.compose("open.sp", [], {})


# bench

def test_bench_outside_signoff(monkeypatch, capsys):
    print("case: no SIGNOFF_* variables")
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    out = capsys.readouterr().out
    assert "model bench failed" in out
    assert "SIGNOFF_DIR" in out


def signoff_environment(monkeypatch, work, cells):
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setenv("SIGNOFF_HEADER", str(cells / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells / "absent_netlist.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def test_bench_with_missing_cells(tmp_path, monkeypatch, capsys):
    print("case: header and netlist that are not there")
    signoff_environment(monkeypatch, tmp_path, tmp_path)
    assert bench.main() == 1
    out = capsys.readouterr().out
    assert "model bench failed: fb.sp failed" in out
    assert not (tmp_path / "model.json").exists()


def test_bench_with_missing_work_folder(tmp_path, monkeypatch, capsys):
    print("case: SIGNOFF_DIR that is not there")
    signoff_environment(monkeypatch, tmp_path / "absent", tmp_path)
    assert bench.main() == 1
    assert "model bench failed" in capsys.readouterr().out
