import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, converter, read, squarer

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NAMES = ["time", "iout", "isig", "en", "vdd", "idd"]

PEAK = 20e-6
VDD = 1.2
T_EN = 2e-6         # en crosses VDD/2
T_VDD = 0.9e-6      # vdd crosses 90%
T_SIG = 12e-6       # a late sine starts
TAU = 3e-6
RIPPLE = 1e-3       # amplitude, relative to the final value


# SYNTHETIC WAVEFORMS

def write(path, **columns):
    lines = [" " + " ".join(f"{name:<15}" for name in columns)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in np.column_stack(list(columns.values()))]
    path.write_text("\n".join(lines) + "\n")
    return path


def uneven(stop):
    steps = np.random.default_rng(1).uniform(1e-9, 5e-9, int(stop / 1e-9))
    time = np.concatenate(([0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def supplies(time):
    return {"en": np.interp(time, [0, T_EN - 10e-9, T_EN + 10e-9], [0, 0, VDD]),
            "vdd": np.interp(time, [0, 1e-6], [0, VDD])}


def sine_wave(path, stop=50e-6, start=T_EN, late=False):
    time = uneven(stop)
    final = 1.03 * PEAK / (2 * np.sqrt(2))
    since = time - start

    # The ripple is zero where the exponential enters the band and too small to leave it afterwards.
    settled = TAU * np.log(50)
    rise = 1 - np.exp(-since / TAU) + RIPPLE * np.sin(4e6 * np.pi * (since - settled))
    iout = np.where(since > 0, final * rise, 0)

    isig = np.where(since > 0, PEAK * np.sin(2e6 * np.pi * since), 0) if late else PEAK * np.sin(2e6 * np.pi * time)
    return write(path, time=time, iout=iout, isig=isig, idd=80e-6 + 5e-6 * np.sin(4e6 * np.pi * time), **supplies(time))


def square_wave(path, periods=20, high=30e-6, duty=0.25):
    # Sampling is 50 times denser while high, so a plain sample average is far off.
    period, edge = 1e-6, 1e-12
    starts = np.arange(periods)[:, None] * period
    high_times = starts + np.linspace(edge, duty * period, 51)
    low_times = starts + np.linspace(duty * period + edge, period, 4)
    time = np.concatenate(([0], np.hstack([high_times, low_times]).ravel()))
    isig = np.concatenate(([0], np.hstack([np.full(high_times.shape, high), 0 * low_times]).ravel()))

    iout = np.full(time.shape, 0.96 * high * np.sqrt(duty) / 2)
    return write(path, time=time, iout=iout, isig=isig, idd=100e-6 + 40e-6 * (isig > 0), **supplies(time))


def overshoot(path):
    # Overshoot to 1.1 and a dip to 0.95 of the final value. The dip recovers through 0.98 at 9.2 us.
    corners = [0, T_EN, 4e-6, 6e-6, 8e-6, 10e-6, 30e-6]
    levels = [0, 0, 1.1, 1.0, 0.95, 1.0, 1.0]
    time = np.union1d(np.arange(0, 30e-6, 7e-9), corners)
    iout = 7e-6 * np.interp(time, corners, levels)
    return write(path, time=time, iout=iout, isig=np.full(time.shape, 14e-6), idd=np.full(time.shape, 90e-6),
                 **supplies(time))


# CONVERTER

@pytest.mark.parametrize("reference, origin", [("en", T_EN), ("vdd", T_VDD)])
def test_sine(tmp_path, reference, origin):
    figures = converter(read(sine_wave(tmp_path / "wave.dat"), NAMES), stop=50e-6, reference=reference)
    assert figures["irms_ua"] == pytest.approx(20 / np.sqrt(2), abs=1e-3)
    assert figures["iout_ua"] == pytest.approx(1.03 * 20 / (2 * np.sqrt(2)), abs=1e-3)
    assert figures["rms_err_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["rms_in_band"] == 1
    assert figures["ripple_pct"] == pytest.approx(200 * RIPPLE, abs=0.002)
    assert figures["idd_ua"] == pytest.approx(80, abs=0.01)
    assert figures["settle_us"] == pytest.approx(1e6 * (TAU * np.log(50) + T_EN - origin), abs=1e-3)


def test_late_signal(tmp_path):
    wave = read(sine_wave(tmp_path / "wave.dat", stop=60e-6, start=T_SIG, late=True), NAMES)
    figures = converter(wave, stop=60e-6, reference="signal")
    onset = np.arcsin(0.01) / (2e6 * np.pi)     # the sine reaches 1% of its peak
    assert figures["rms_err_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(1e6 * (TAU * np.log(50) - onset), abs=1e-4)

    # the same waveform timed from enable is slower by the quiet spell
    assert converter(wave, stop=60e-6)["settle_us"] == pytest.approx(1e6 * (TAU * np.log(50) + T_SIG - T_EN), abs=1e-3)


def test_square_is_time_weighted(tmp_path):
    figures = converter(read(square_wave(tmp_path / "wave.dat"), NAMES), stop=20e-6)
    assert figures["irms_ua"] == pytest.approx(15, abs=1e-3)
    assert figures["rms_err_pct"] == pytest.approx(-4.0, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(110, abs=0.01)
    assert figures["ripple_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["settle_us"] == 0


@pytest.mark.parametrize("scale, in_band", [(1.06 / 1.03, 0), (0.94 / 1.03, 0), (1.049 / 1.03, 1), (0.951 / 1.03, 1)])
def test_yield_counts_both_signs(tmp_path, scale, in_band):
    wave = read(sine_wave(tmp_path / "wave.dat"), NAMES)
    wave["iout"] = scale * wave["iout"]
    figures = converter(wave, stop=50e-6)
    assert figures["rms_err_pct"] == pytest.approx(100 * (1.03 * scale - 1), abs=0.01)
    assert figures["rms_in_band"] == in_band


@pytest.mark.parametrize("reference, settle_us", [("en", 7.2), ("vdd", 8.3)])
def test_last_exit_from_band(tmp_path, reference, settle_us):
    figures = converter(read(overshoot(tmp_path / "wave.dat"), NAMES), stop=30e-6, reference=reference)
    assert figures["settle_us"] == pytest.approx(settle_us, abs=1e-4)


def dense_window_extremes(start, corners, levels, stop=30e-6):
    """Largest and lowest 1 us mean of a piecewise-linear waveform, from a uniform 1 ns grid."""
    grid = np.arange(start, stop, 1e-9)
    cumulative = np.cumsum(np.interp(grid, corners, levels)) * 1e-9
    means = (cumulative[1000:] - cumulative[:-1000]) / 1e-6
    return means.max(), means.min()


def test_overshoot_is_a_window_mean(tmp_path):
    figures = converter(read(overshoot(tmp_path / "wave.dat"), NAMES), stop=30e-6)
    high, _ = dense_window_extremes(T_EN, [0, T_EN, 4e-6, 6e-6, 8e-6, 10e-6, 30e-6], [0, 0, 1.1, 1.0, 0.95, 1.0, 1.0])
    assert figures["overshoot_pct"] == pytest.approx(100 * (high - 1), abs=0.01)
    assert 7 < figures["overshoot_pct"] < 8     # below the 10% peak, which lasts less than 1 us
    assert "dip_pct" not in figures


def test_glitch_is_timed_from_the_last_enable(tmp_path):
    # EN drops for 0.2 us at 15 us; the output dips to 0.5, overshoots to 1.2 and is back at 1 by 20 us.
    corners = [0, T_EN, 4e-6, 15.2e-6, 16e-6, 17e-6, 20e-6, 30e-6]
    levels = [0, 0, 1.0, 1.0, 0.5, 1.2, 1.0, 1.0]
    time = np.union1d(np.arange(0, 30e-6, 7e-9), corners)
    wave = {"time": time, "iout": 7e-6 * np.interp(time, corners, levels), "isig": np.full(time.shape, 14e-6),
            "idd": np.full(time.shape, 90e-6), "vdd": np.full(time.shape, VDD),
            "en": np.interp(time, [0, T_EN, T_EN + 1e-8, 15e-6, 15e-6 + 1e-8, 15.2e-6, 15.2e-6 + 1e-8],
                            [0, 0, VDD, VDD, 0, 0, VDD])}
    figures = converter(wave, stop=30e-6, reference="en_last")
    high, low = dense_window_extremes(15.2e-6 + 5e-9, corners, levels)
    assert figures["overshoot_pct"] == pytest.approx(100 * (high - 1), abs=0.01)
    assert figures["dip_pct"] == pytest.approx(100 * (low - 1), abs=0.01)
    # the last exit from the 2% band is on the fall from 1.2, at 1.02
    assert figures["settle_us"] == pytest.approx(20 - 3 * 0.02 / 0.2 - 15.205, abs=1e-3)


@pytest.mark.parametrize("reference, name, values, message", [
    ("en", "en", lambda wave: 0 * wave["en"], "en never rises"),
    ("vdd", "vdd", lambda wave: 0 * wave["vdd"] + VDD, "vdd never rises"),
    ("signal", "isig", lambda wave: wave["isig"], "signal never rises"),
])
def test_converter_refuses(tmp_path, reference, name, values, message):
    wave = read(overshoot(tmp_path / "wave.dat"), NAMES)
    wave[name] = values(wave)
    with pytest.raises(MeasureError, match=message):
        converter(wave, stop=30e-6, reference=reference)


def test_unsettled_output_keeps_its_level(tmp_path):
    wave = read(overshoot(tmp_path / "wave.dat"), NAMES)
    wave["iout"] = 7e-6 * (1 + wave["time"] / 30e-6)
    figures = converter(wave, stop=30e-6)
    assert figures["settle_us"] is None
    assert "still outside" in figures["unsettled"]
    assert figures["iout_ua"] == pytest.approx(7 * (1 + 25 / 30), rel=1e-3)


# SQUARER/DIVIDER

def sweep(errors=None, offset=0.0, gain=1.0, points=np.arange(-35, 36)):
    """iin in 1 uA steps with id = 10 uA. errors maps iin in uA to an error in percent."""
    errors = errors or {}
    iin = 1e-6 * np.asarray(points, dtype=float)
    factor = np.array([1 + errors.get(point, 0) / 100 for point in points])
    return {"iin": iin, "iout": offset + gain * factor * iin**2 / 40e-6, "id": np.full(iin.shape, 10e-6)}


def test_squarer_gain_and_offset():
    figures = squarer(sweep(offset=5e-9, gain=1.02))
    assert figures == pytest.approx({"err_max_pct": 2.2, "err_10u_pct": 2.2, "err_15u_pct": 2 + 0.5 / 5.625,
                                     "err_30u_pct": 2 + 0.5 / 22.5, "offset_na": 5.0, "gain_pct": 2.0}, abs=1e-6)


@pytest.mark.parametrize("errors, err_30u", [
    ({-30: 4.0, 30: -1.0}, 1.5),
    ({-30: -4.0, 30: 1.0}, -1.5),
    ({-30: 1.0, 30: -4.0}, -1.5),
    ({-30: -1.0, 30: 4.0}, 1.5),
])
def test_squarer_worst_point(errors, err_30u):
    figures = squarer(sweep(errors | {-35: 50.0, 9: -50.0}))
    assert figures["err_max_pct"] == pytest.approx(4.0, abs=1e-9)
    assert figures["err_30u_pct"] == pytest.approx(err_30u, abs=1e-9)


@pytest.mark.parametrize("gone, message", [(0, "iin = 0 uA"), (15, "iin = 15 uA"), (-10, "iin = -10 uA")])
def test_squarer_missing_point(gone, message):
    with pytest.raises(MeasureError, match=message):
        squarer(sweep(points=np.setdiff1d(np.arange(-35, 36), [gone])))


# COMMAND LINE

def run(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def test_command_converter(tmp_path):
    sine_wave(tmp_path / "wave.dat")
    done = run(tmp_path, "converter", "--stop", "50e-6")
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert list(figures) == ["rms_err_pct", "ripple_pct", "idd_ua", "iout_ua", "irms_ua", "rms_in_band", "overshoot_pct",
                             "settle_us"]
    assert figures["rms_in_band"] == 1
    assert figures["rms_err_pct"] == pytest.approx(3.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(1e6 * TAU * np.log(50), abs=1e-3)


def test_command_squarer(tmp_path):
    shutil.copy(CASES / "sd_dc.dat", tmp_path)
    done = run(tmp_path, "sd_dc")
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == pytest.approx({"err_max_pct": 1.08, "err_10u_pct": 1.08, "err_15u_pct": 1 + 2 / 56.25,
                                                  "err_30u_pct": 1 + 2 / 225, "offset_na": 2.0, "gain_pct": 1.0}, abs=1e-4)


def test_command_unsettled(tmp_path):
    path = overshoot(tmp_path / "wave.dat")
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[1] = f"{7e-6 * (1 + float(row[0]) / 30e-6):.8e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    done = run(tmp_path, "converter", "--stop", "30e-6")
    assert done.returncode == 0, done.stderr
    assert "settle_us" not in printed(done.stdout)
    assert "rms_err_pct" in printed(done.stdout)
    assert "no settle_us" in done.stderr and "still outside" in done.stderr


@pytest.mark.parametrize("case, arguments, message", [
    (None, ["converter", "--stop", "30e-6"], "wave.dat: no such file"),
    (None, ["sd_dc"], "sd_dc.dat: no such file"),
    ("garbled_row.dat", ["converter", "--stop", "2e-6"], "line 4 is not numeric"),
    ("short_row.dat", ["converter", "--stop", "3e-6"], "line 5 has 3 values for 6 columns"),
    ("no_idd.dat", ["converter", "--stop", "2e-6"], "no column idd"),
    ("truncated", ["converter", "--stop", "21e-6"], "before the stop time"),
])
def test_command_fails(tmp_path, case, arguments, message):
    if case == "truncated":
        square_wave(tmp_path / "wave.dat")
    elif case:
        shutil.copy(CASES / case, tmp_path / "wave.dat")
    done = run(tmp_path, *arguments)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("measure: ") and done.stderr.count("\n") == 1
    assert message in done.stderr


def test_switch_pct_takes_the_largest_mean_after_each_change_of_band():
    time = np.linspace(0, 50e-6, 50001)
    iout = np.full_like(time, 7e-6)
    iout[(time >= 20e-6) & (time < 22e-6)] = 7.7e-6      # +10% for 2 us after BAND rises
    iout[(time >= 30e-6) & (time < 31e-6)] = 6.65e-6     # -5% for 1 us after BAND falls
    wave = {
        "time": time,
        "iout": iout,
        "isig": 14e-6 * np.sin(2 * np.pi * 1e6 * time),
        "vdd": np.full_like(time, 1.2),
        "idd": np.full_like(time, 100e-6),
        "en": np.where(time >= 1e-6, 1.2, 0.0),
        "band": np.where((time >= 20e-6) & (time < 30e-6), 1.2, 0.0),
    }
    figures = converter(wave, 50e-6)
    assert figures["switch_pct"] == pytest.approx(10, abs=0.05)


def test_a_band_that_never_changes_is_an_error():
    time = np.linspace(0, 40e-6, 4001)
    wave = {
        "time": time,
        "iout": np.full_like(time, 7e-6),
        "isig": 14e-6 * np.sin(2 * np.pi * 1e6 * time),
        "vdd": np.full_like(time, 1.2),
        "idd": np.full_like(time, 100e-6),
        "en": np.where(time >= 1e-6, 1.2, 0.0),
        "band": np.zeros_like(time),
    }
    with pytest.raises(MeasureError, match="band never passes"):
        converter(wave, 40e-6)
