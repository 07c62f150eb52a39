# Tests of the HD3 post script

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "hd3_fft.py"
CASES = ROOT / "tests" / "cases"
TONE_HZ = 1e6
STEPS = ("_step8", "_step14", "", "_step26")
COLUMNS = tuple(name + suffix for suffix in STEPS + ("_open",) for name in ("outp", "outn"))


def dbc(level):
    return 10 ** (level / 20)


def differential(time, harmonics):
    """A differential wave from {harmonic: (peak volts, phase in degrees)}."""
    wave = numpy.zeros_like(time)
    for order, (peak, phase) in harmonics.items():
        wave += peak * numpy.cos(2 * math.pi * order * TONE_HZ * time + math.radians(phase))
    return wave


def write_waves(path, closed, opened, periods=10.1, per_period=1000, order=COLUMNS, time=None, drift=0.0):
    """Write every output pair as the hd3 benches do, around a 0.9 V common mode.

    The 20 dB pair carries closed, and each other gain step the same with its third
    harmonic moved by STEP_OFFSETS, so that a pair read from the wrong columns shows.
    The open-loop pair carries opened. The common mode carries a strong third harmonic
    of its own, which only the difference of a pair cancels. drift adds a differential
    ramp of that many volts across the whole file to the 20 dB pair.
    """
    if time is None:
        time = numpy.arange(round(periods * per_period) + 1) / (per_period * TONE_HZ)
    common = 0.9 + 0.05 * numpy.cos(2 * math.pi * 3 * TONE_HZ * time)
    ramp = drift * (time - time[0]) / (time[-1] - time[0])
    pairs = {"": differential(time, closed) + ramp, "_open": differential(time, opened)}
    for suffix, offset in STEP_OFFSETS.items():
        peak, phase = closed[3]
        pairs[suffix] = differential(time, closed | {3: (peak * dbc(offset), phase)})
    columns = {}
    for suffix, wave in pairs.items():
        columns["outp" + suffix] = common + wave / 2
        columns["outn" + suffix] = common - wave / 2
    lines = [" ".join(("time",) + tuple(order))]
    for row, moment in enumerate(time):
        lines.append(" ".join(f"{value: .10e}" for value in (moment, *(columns[name][row] for name in order))))
    path.write_text("\n".join(lines) + "\n")
    return path


# each gain step's third harmonic against the 20 dB step's, in dB
STEP_OFFSETS = {"_step8": 6.0, "_step14": 3.0, "_step26": -3.0}


def run(*arguments, environment=None):
    environment = dict(os.environ if environment is None else environment, OPENBLAS_NUM_THREADS="1")
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)
    print(done.stdout + done.stderr, end="")
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done.returncode, figures


def assert_refused(code, figures):
    assert code != 0
    assert figures == {}


# tones with every low harmonic set apart, so a wrong bin gives a wrong figure
CLOSED = {1: (0.2, 0), 2: (0.2 * dbc(-50), 30), 3: (0.2 * dbc(-72), 75), 4: (0.2 * dbc(-55), 0), 5: (0.2 * dbc(-64), 10)}
OPENED = {1: (0.2, 40), 2: (0.2 * dbc(-40), 0), 3: (0.2 * dbc(-51), 200), 5: (0.2 * dbc(-46), 0)}


def test_known_third_harmonic(tmp_path):
    print("case: -72 and -51 dBc third harmonics at 400 mVpp")
    path = write_waves(tmp_path / "wave.txt", CLOSED, OPENED)
    code, figures = run(path)
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-72, abs=0.02)
    assert figures["step8_hd3_dbc"] == pytest.approx(-66, abs=0.02)
    assert figures["step14_hd3_dbc"] == pytest.approx(-69, abs=0.02)
    assert figures["step26_hd3_dbc"] == pytest.approx(-75, abs=0.02)
    assert figures["out_mvpp"] == pytest.approx(400, abs=0.05)
    assert figures["step8_out_mvpp"] == pytest.approx(400, abs=0.05)
    assert "hd3_open_dbc" not in figures
    code, figures = run("--open", path)
    assert code == 0
    assert figures == pytest.approx({"hd3_open_dbc": -51, "out_open_mvpp": 400}, abs=0.05)


def test_figures_follow_their_pair_in_both_orders(tmp_path):
    print("case: closed and open levels swapped")
    path = write_waves(tmp_path / "swapped.txt", OPENED, CLOSED)
    code, figures = run(path)
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-51, abs=0.02)
    assert figures["step8_hd3_dbc"] == pytest.approx(-45, abs=0.02)
    assert run("--open", path)[1]["hd3_open_dbc"] == pytest.approx(-72, abs=0.02)

    print("case: columns written in another order")
    path = write_waves(tmp_path / "reordered.txt", CLOSED, OPENED, order=COLUMNS[::-1])
    code, figures = run(path)
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-72, abs=0.02)
    assert figures["step26_hd3_dbc"] == pytest.approx(-75, abs=0.02)
    assert run("--open", path)[1]["hd3_open_dbc"] == pytest.approx(-51, abs=0.02)


def test_third_harmonic_doubled(tmp_path):
    print("case: closed-loop third harmonic doubled")
    closed = CLOSED | {3: (0.4 * dbc(-72), 75)}
    path = write_waves(tmp_path / "wave.txt", closed, OPENED)
    code, figures = run(path)
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-72 + 20 * math.log10(2), abs=0.02)
    assert run("--open", path)[1]["hd3_open_dbc"] == pytest.approx(-51, abs=0.02)


def test_swing_held_at_400_mvpp(tmp_path):
    print("case: 404 mVpp closed, 396 mVpp open")
    path = write_waves(tmp_path / "near.txt", CLOSED | {1: (0.202, 0)}, OPENED | {1: (0.198, 40)})
    code, figures = run(path)
    assert code == 0
    assert figures["out_mvpp"] == pytest.approx(404, abs=0.05)
    assert run("--open", path)[1]["out_open_mvpp"] == pytest.approx(396, abs=0.05)
    print("case: 380 mVpp closed")
    assert_refused(*run(write_waves(tmp_path / "low.txt", CLOSED | {1: (0.19, 0)}, OPENED)))
    print("case: 420 mVpp open")
    assert_refused(*run("--open", write_waves(tmp_path / "high.txt", CLOSED, OPENED | {1: (0.21, 40)})))


def test_window_ends_at_the_last_sample(tmp_path):
    print("case: a start-up burst before the last ten whole periods")
    path = write_waves(tmp_path / "wave.txt", CLOSED, OPENED, periods=10.4)
    lines = path.read_text().splitlines()
    for row in range(1, 300):
        fields = lines[row].split()
        fields[1] = f"{float(fields[1]) + 0.3:.10e}"
        lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, figures = run(path)
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-72, abs=0.02)


def test_uneven_time_steps(tmp_path):
    print("case: simulator time steps of 0.5 to 1 ns")
    generator = numpy.random.default_rng(7)
    steps = generator.uniform(0.5e-9, 1e-9, 12000)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    time = time[time <= 10.2e-6]
    path = write_waves(tmp_path / "wave.txt", CLOSED, OPENED, time=time)
    code, figures = run(path)
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-72, abs=0.02)
    assert run("--open", path)[1]["hd3_open_dbc"] == pytest.approx(-51, abs=0.02)


def test_slow_drift(tmp_path):
    # the third harmonic is 50 uV, and a 2.4 mV ramp leaks half of that into its bin
    print("case: 0.05 mV drift across the window")
    code, figures = run(write_waves(tmp_path / "small.txt", CLOSED, OPENED, drift=0.05e-3))
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-72, abs=0.1)
    print("case: 2.4 mV drift across the window")
    assert_refused(*run(write_waves(tmp_path / "large.txt", CLOSED, OPENED, drift=2.4e-3)))


def test_input_from_the_run_folder(tmp_path):
    print("case: wave files found through SIGNOFF_DIR")
    write_waves(tmp_path / "hd3_wave.txt", CLOSED, OPENED)
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    code, figures = run(environment=environment)
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-72, abs=0.02)
    print("case: the open-loop bench's file is missing")
    assert_refused(*run("--open", environment=environment))
    # the open-loop file carries the closed levels, so the figure shows which file was read
    write_waves(tmp_path / "hd3_open_wave.txt", OPENED, CLOSED)
    code, figures = run("--open", environment=environment)
    assert code == 0
    assert figures["hd3_open_dbc"] == pytest.approx(-72, abs=0.02)


def test_missing_file(tmp_path):
    print("case: no wave file")
    assert_refused(*run(tmp_path / "absent.txt"))
    print("case: no argument and no SIGNOFF_DIR")
    assert_refused(*run(environment={"PATH": "/usr/bin:/bin"}))


def test_too_few_periods(tmp_path):
    print("case: three and a half periods")
    assert_refused(*run(write_waves(tmp_path / "short.txt", CLOSED, OPENED, periods=3.5)))


def test_too_few_samples_a_period(tmp_path):
    print("case: eight samples a period")
    assert_refused(*run(write_waves(tmp_path / "coarse.txt", CLOSED, OPENED, per_period=8)))


def test_no_tone(tmp_path):
    print("case: second harmonic stronger than the tone")
    closed = CLOSED | {2: (0.3, 0)}
    assert_refused(*run(write_waves(tmp_path / "wave.txt", closed, OPENED)))


def test_time_going_back(tmp_path):
    print("case: two rows out of order")
    path = write_waves(tmp_path / "wave.txt", CLOSED, OPENED)
    lines = path.read_text().splitlines()
    lines[500], lines[501] = lines[501], lines[500]
    path.write_text("\n".join(lines) + "\n")
    assert_refused(*run(path))


@pytest.mark.parametrize("name, complaint", [
    ("hd3_garbled.txt", "line 7 is not all numbers"),
    ("hd3_nan.txt", "line 9 holds a value that is not finite"),
    ("hd3_short_row.txt", "line 5 has 4 fields"),
    ("hd3_no_column.txt", "no column outn_open"),
])
def test_garbled_input(name, complaint, capfd):
    # the cases hold the open-loop pair, so the open-loop bench reads them
    print(f"case: {name}")
    assert_refused(*run("--open", CASES / name))
    assert complaint in capfd.readouterr().out


def test_step_pair_missing(tmp_path, capfd):
    print("case: the 26 dB step's columns left out")
    order = tuple(name for name in COLUMNS if not name.endswith("_step26"))
    assert_refused(*run(write_waves(tmp_path / "wave.txt", CLOSED, OPENED, order=order)))
    assert "no column outp_step26, outn_step26" in capfd.readouterr().out
