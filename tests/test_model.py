import dataclasses
import warnings

import numpy as np
import pytest

from model import ModelError, Parameters, RangeWarning
from model import fit, loop, spice

PEAK = 20e-6
FREQUENCY = 1e6
TAU = 5e-6
POLE = 0.5e-6
SLOW = 10                   # tau and tau_o of the 100 kHz band over those of the 1 MHz band
DIVISORS = [1e-6, 2e-6, 5e-6, 7.07e-6, 10e-6, 14.14e-6]
LAG_TIME = 40e-9
LAG_SPAN = 1.0


# SYNTHETIC PARAMETERS

def ideal(offset=0.0, floor=0.0, tau=TAU):
    """An ideal square-law squarer, unit gains and a constant time constant."""
    ratios = np.linspace(-6, 6, 241)
    currents = [0.5e-6, 1e-6, 4e-6, 16e-6, 30e-6]
    gain_currents = np.linspace(0.1e-6, 30e-6, 50)
    return Parameters(
        corner="ideal",
        divisors=DIVISORS,
        ratios=ratios.tolist(),
        transfer=[(divisor * ratios**2 / 4 + offset).tolist() for divisor in DIVISORS],
        scale=[1.0] * len(DIVISORS),
        offset=[offset] * len(DIVISORS),
        filter_currents=currents,
        time_constants=[tau] * len(currents),
        gain_currents=gain_currents.tolist(),
        output_gain=[1.0] * len(gain_currents),
        divisor_gain=[1.0] * len(gain_currents),
        floor=floor,
    )


def lagging(lag_time=LAG_TIME, lag_span=LAG_SPAN, **given):
    """The ideal circuit with a squarer lag."""
    return dataclasses.replace(ideal(**given), lag_time=lag_time, lag_span=lag_span,
                               lag_frequencies=list(fit.LAG_FREQUENCIES.values()), lag_excess=[0.0, 0.0])


def banded(pole=POLE, **given):
    """The ideal circuit with an output pole, and the 100 kHz band at ten times its tau and pole."""
    parameters = ideal(**given)
    count = len(parameters.filter_currents)
    slow = {"time_constants": [SLOW * TAU] * count, "output_gain": parameters.output_gain,
            "divisor_gain": parameters.divisor_gain, "output_poles": [SLOW * pole] * count}
    return dataclasses.replace(parameters, output_poles=[pole] * count, other_bands={"100k": slow})


def sine(phase):
    return PEAK * np.sin(2 * np.pi * phase)


def square(high, duty):
    return lambda phase: np.where(phase < duty, high, 0.0)


# LOOP

@pytest.mark.parametrize("form", loop.FORMS)
def test_sine_reads_half_its_rms(form):
    mean = loop.mean_output(ideal(), sine, FREQUENCY, form=form)
    assert mean == pytest.approx(PEAK / (2 * np.sqrt(2)), rel=1e-3)


@pytest.mark.parametrize("duty", [0.5, 0.7, 0.9])
def test_square_wave_reads_half_its_rms(duty):
    mean = loop.mean_output(ideal(), square(15e-6, duty), FREQUENCY)
    assert mean == pytest.approx(7.5e-6 * np.sqrt(duty), rel=1e-3)


def test_bipolar_square_wave_is_its_peak_over_two():
    wave = lambda phase: np.where(phase < 0.5, 12e-6, -12e-6)
    assert loop.mean_output(ideal(), wave, FREQUENCY) == pytest.approx(6e-6, rel=1e-3)


def test_floor_lowers_the_output_by_half_of_it():
    floor = 40e-9
    mean = loop.mean_output(ideal(floor=floor), sine, FREQUENCY)
    rms = PEAK / np.sqrt(2)
    assert mean == pytest.approx((np.sqrt(floor**2 + rms**2) - floor) / 2, rel=1e-3)


def test_negative_offset_is_clipped_by_the_output_copy():
    parameters = ideal(offset=-50e-9)
    assert loop.squarer(parameters, 0.0, 2e-6) == 0
    assert np.all(loop.squarer(parameters, np.linspace(-0.5e-6, 0.5e-6, 11), 2e-6) == 0)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RangeWarning)
        assert loop.mean_output(parameters, lambda phase: 0 * phase, FREQUENCY) == 0


def test_output_never_goes_negative():
    parameters = ideal(offset=-50e-9)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RangeWarning)
        time, iout = loop.wake(parameters, lambda phase: 0 * phase, FREQUENCY, 7e-6, 200e-6, steps=50)
    assert np.all(iout >= 0)
    assert iout[-1] < 1e-3 * iout[0]


def test_overload_goes_on_linearly():
    parameters = ideal()
    divisor = 2e-6
    edge = loop.squarer(parameters, 6 * divisor, divisor)
    slope = (edge - loop.squarer(parameters, 5.5 * divisor, divisor)) / (0.5 * divisor)
    beyond = loop.squarer(parameters, 8 * divisor, divisor)
    assert beyond == pytest.approx(edge + 2 * divisor * slope, rel=1e-9)


def test_wake_settles_to_the_steady_output():
    time, iout = loop.wake(ideal(), sine, FREQUENCY, 5e-6, 60e-6)
    assert time[0] == 0 and time[-1] == pytest.approx(60e-6)
    assert iout[0] == pytest.approx(5e-6)
    assert np.mean(iout[-1000:]) == pytest.approx(PEAK / (2 * np.sqrt(2)), rel=2e-3)


def test_range_is_flagged():
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        loop.mean_output(ideal(), lambda phase: 0.5e-6 * np.sin(2 * np.pi * phase), FREQUENCY)
    notes = [str(warning.message) for warning in caught if warning.category is RangeWarning]
    assert any(note.startswith("Id from") for note in notes)
    assert any(note.startswith("If from") for note in notes)


def test_overload_is_flagged():
    with pytest.warns(RangeWarning, match="past the swept"):
        loop.mean_output(ideal(), lambda phase: np.where(phase < 0.02, 50e-6, 0.0), FREQUENCY)


def test_nothing_is_flagged_inside_the_fit():
    with warnings.catch_warnings():
        warnings.simplefilter("error", RangeWarning)
        loop.mean_output(ideal(), sine, FREQUENCY)


# SQUARER LAG

def test_lag_is_linear_for_a_small_error():
    divisor = 5e-6
    error = 1e-3 * LAG_SPAN * divisor
    rate = loop.lag(lagging(), 3e-6 + error, 3e-6, divisor)
    assert rate == pytest.approx(error / LAG_TIME, rel=1e-3)
    assert loop.lag(lagging(), 3e-6, 3e-6, divisor) == 0


def test_lag_falls_at_a_bounded_rate_and_rises_without_one():
    divisor = 5e-6
    span = LAG_SPAN * divisor
    assert loop.lag(lagging(), 0.0, 100 * span, divisor) == pytest.approx(-span / LAG_TIME, rel=1e-9)
    limit = loop.LAG_LIMIT * span
    edge = loop.lag(lagging(), limit, 0.0, divisor)
    beyond = loop.lag(lagging(), limit + span, 0.0, divisor)
    assert beyond == pytest.approx(edge + np.exp(loop.LAG_LIMIT) * span / LAG_TIME, rel=1e-9)
    assert np.isfinite(loop.lag(lagging(), 1.0, 0.0, divisor))


def block_excess(parameters, frequency):
    _, output, transfer = loop.squarer_response(parameters, sine, frequency, 7.07e-6)
    return np.mean(output[:-1]) / np.mean(transfer[:-1]) - 1


def test_lag_raises_the_mean_more_at_a_higher_frequency():
    parameters = lagging()
    low, high = block_excess(parameters, 0.5e6), block_excess(parameters, 1e6)
    assert 0 < low < high
    assert block_excess(lagging(lag_time=4e-9), 1e6) < 0.1 * high


def test_lag_lifts_the_loop_output():
    static = loop.mean_output(ideal(), sine, FREQUENCY)
    assert loop.mean_output(lagging(), sine, FREQUENCY) > static * 1.01


@pytest.mark.filterwarnings("ignore::model.RangeWarning")
@pytest.mark.parametrize("duty, frequency", [(0.5, 1e6), (0.9, 1e6), (0.5, 100e3)])
def test_lag_stays_finite_for_ideal_edges(duty, frequency):
    static = loop.mean_output(ideal(), square(15e-6, duty), frequency)
    assert static < loop.mean_output(lagging(), square(15e-6, duty), frequency) < 1.2 * static


def test_lag_needs_no_more_steps():
    fine = loop.steady(lagging(), square(15e-6, 0.7), FREQUENCY, steps=4000).mean
    assert loop.steady(lagging(), square(15e-6, 0.7), FREQUENCY).mean == pytest.approx(fine, rel=1e-5)


def test_wake_with_lag_settles_to_the_steady_output():
    parameters = lagging()
    time, iout = loop.wake(parameters, sine, FREQUENCY, 6e-6, 40e-6)
    assert np.all(np.isfinite(iout))
    assert np.mean(iout[-1000:]) == pytest.approx(loop.mean_output(parameters, sine, FREQUENCY), rel=2e-3)


def test_frequency_above_the_lag_runs_is_flagged():
    with pytest.warns(RangeWarning, match="above the squarer lag"):
        loop.mean_output(lagging(), sine, 2e6)


def test_frequency_below_the_lag_runs_is_flagged():
    with pytest.warns(RangeWarning, match="below the squarer lag"):
        loop.mean_output(lagging(), sine, 100e3)


# BANDS

def test_band_swaps_the_lpf_tables():
    parameters = banded()
    slow = parameters.in_band("100k")
    assert slow.band == "100k" and slow.other_bands is None
    assert loop.time_constant(slow, 7e-6) == pytest.approx(SLOW * TAU)
    assert loop.output_pole(slow, 7e-6) == pytest.approx(SLOW * POLE)
    assert parameters.in_band("1m").time_constants == parameters.time_constants
    assert parameters.bands() == ["1m", "100k"]


def test_missing_band_fails():
    with pytest.raises(ModelError, match="no lpf runs in the 100k band"):
        ideal().in_band("100k")
    with pytest.raises(ModelError):
        Parameters(**{**banded().__dict__, "band": "10k"})
    with pytest.raises(ModelError):
        Parameters(**{**banded().__dict__, "other_bands": {"100k": {"time_constants": [TAU]}}})


def test_either_band_reads_half_the_rms():
    true = PEAK / (2 * np.sqrt(2))
    assert loop.mean_output(banded(), sine, FREQUENCY, band="1m") == pytest.approx(true, rel=1e-3)
    assert loop.mean_output(banded(), sine, 100e3, band="100k") == pytest.approx(true, rel=1e-3)


def test_slow_band_settles_ten_times_later():
    def settled(band, frequency, stop):
        time, iout = loop.wake(banded(), sine, frequency, 5e-6, stop, steps=100, band=band)
        final = loop.mean_output(banded(), sine, frequency, band=band)
        return time[np.flatnonzero(np.abs(iout - final) > 0.02 * final)[-1]]

    fast, slow = settled("1m", FREQUENCY, 60e-6), settled("100k", 100e3, 600e-6)
    assert slow == pytest.approx(SLOW * fast, rel=0.05)


def test_output_pole_moves_no_mean_and_cuts_the_ripple():
    without, with_pole = loop.steady(ideal(), sine, 300e3), loop.steady(banded(pole=1e-6), sine, 300e3)
    assert with_pole.mean == pytest.approx(without.mean, rel=1e-9)
    ripple = [np.ptp(result.iout) for result in (without, with_pole)]
    # the ripple is at twice the frequency
    expected = ripple[0] / np.hypot(1, 2 * np.pi * 600e3 * 1e-6)
    assert ripple[1] == pytest.approx(expected, rel=0.02)


def test_wake_starts_the_output_pole_at_rest():
    time, iout = loop.wake(banded(pole=2e-6), sine, FREQUENCY, 5e-6, 10e-6)
    assert iout[0] == pytest.approx(5e-6)
    assert np.all(np.isfinite(iout))


# PARAMETERS

def test_parameters_round_trip(tmp_path):
    parameters = banded(offset=3e-9, floor=40e-9)
    parameters.preset_output = 7.1e-6
    loop.mean_output(parameters, sine, FREQUENCY)
    parameters.save(tmp_path / "parameters.json")
    loaded = Parameters.load(tmp_path / "parameters.json")
    assert loaded == parameters
    assert loop.mean_output(loaded, sine, FREQUENCY) == loop.mean_output(parameters, sine, FREQUENCY)
    assert loaded.in_band("100k") == parameters.in_band("100k")


@pytest.mark.parametrize("text", ["", "[1, 2]", '{"corner": "tt"}', '{"colour": 1}'])
def test_bad_parameter_file_fails(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        Parameters.load(path)


def test_inconsistent_parameters_fail():
    parameters = ideal()
    with pytest.raises(ModelError):
        Parameters(**{**parameters.__dict__, "time_constants": [TAU]})


@pytest.mark.parametrize("change", [{"lag_span": None}, {"lag_excess": [0.0]}, {"lag_time": -1e-9}])
def test_incomplete_lag_fails(change):
    with pytest.raises(ModelError):
        Parameters(**{**lagging().__dict__, **change})


# FITS

def fake_runs(folder):
    """Outputs shaped like those of the block runs, for an ideal circuit."""
    def write(path, names, columns):
        path.parent.mkdir(parents=True, exist_ok=True)
        lines = [" " + " ".join(names)]
        lines += [" ".join(f"{value: .10e}" for value in row) for row in np.column_stack(columns)]
        path.write_text("\n".join(lines) + "\n")

    for label, divisor in fit.DIVISORS.items():
        for name, sign in (("positive", 1), ("negative", -1)):
            iin = sign * np.arange(121) * 0.05 * divisor
            write(folder / f"sqdiv_{label}" / f"{name}.dat", ["i-sweep", "iout"], [iin, iin**2 / (4 * divisor)])
    current = np.arange(0.02e-6, 1.3e-6, 0.01e-6)
    frequency = np.logspace(1, 8, 351)
    for band, slower in (("1m", 1), ("100k", SLOW)):
        lpf = folder / fit.filter_folder(band)
        write(lpf / "gains.dat", ["i-sweep", "iout", "icopy"], [current, 16 * current, 16 * current])
        copy = 16 / np.abs(1 + 2j * np.pi * frequency * slower * TAU)
        gain = copy / np.abs(1 + 2j * np.pi * frequency * slower * POLE)
        for label in fit.FILTER_CURRENTS:
            write(lpf / f"ac_{label}.dat", ["frequency", "gain", "copy"], [frequency, gain, copy])
    time = np.linspace(0, 4e-6, 401)
    write(folder / "floor" / "floor.dat", ["time", "floor"], [time, np.full(time.shape, 40e-9)])
    for label, frequency in fit.LAG_FREQUENCIES.items():
        write(folder / f"lag_{label}" / "wave.dat", ["time", "iout"], lag_run(frequency, fit.LAG_PERIODS))
    write(folder / "lag_check" / "wave.dat", ["time", "iout"], lag_run(fit.CHECK_FREQUENCY, fit.CHECK_PERIODS))


def lag_run(frequency, periods):
    time, output, _ = loop.squarer_response(lagging(), sine, frequency, fit.LAG_DIVISOR)
    starts = np.arange(periods)[:, None] / frequency
    time = np.append((starts + time[:-1]).ravel(), periods / frequency)
    output = np.append(np.tile(output[:-1], periods), output[-1])
    return time, output


def test_fit_of_an_ideal_circuit(tmp_path):
    fake_runs(tmp_path)
    parameters = fit.fit_folder("ideal", tmp_path)
    assert parameters.scale == pytest.approx([1] * len(fit.DIVISORS), rel=1e-6)
    assert max(map(abs, parameters.offset)) < 1e-15
    assert parameters.time_constants == pytest.approx([TAU] * len(fit.FILTER_CURRENTS), rel=2e-3)
    assert parameters.output_poles == pytest.approx([POLE] * len(fit.FILTER_CURRENTS), rel=2e-3)
    slow = parameters.in_band("100k")
    assert slow.time_constants == pytest.approx([SLOW * TAU] * len(fit.FILTER_CURRENTS), rel=2e-3)
    assert slow.output_poles == pytest.approx([SLOW * POLE] * len(fit.FILTER_CURRENTS), rel=2e-3)
    assert parameters.floor == pytest.approx(40e-9)
    assert parameters.lag_time == pytest.approx(LAG_TIME, rel=1e-2)
    assert parameters.lag_span == pytest.approx(LAG_SPAN, rel=1e-2)
    assert min(parameters.lag_excess) > 0
    expected = loop.mean_output(lagging(floor=40e-9), sine, FREQUENCY)
    assert loop.mean_output(parameters, sine, FREQUENCY) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("damage", ["empty", "missing", "garbled", "truncated", "short sweep"])
def test_fit_of_broken_output_fails(tmp_path, damage):
    fake_runs(tmp_path)
    path = tmp_path / "sqdiv_7u" / "positive.dat"
    if damage == "empty":
        path.write_text("")
    elif damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("e-0", "x-0", 3))
    elif damage == "truncated":
        path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
    else:
        path.write_text("\n".join(path.read_text().splitlines()[:60]) + "\n")
    with pytest.raises(ModelError):
        fit.fit_folder("broken", tmp_path)


@pytest.mark.parametrize("path", ["lpf/ac_7u.dat", "lpf/gains.dat", "lpf_100k/ac_7u.dat", "lpf_100k/gains.dat",
                                  "floor/floor.dat", "lag_1m/wave.dat"])
def test_fit_of_empty_block_output_fails(tmp_path, path):
    fake_runs(tmp_path)
    (tmp_path / path).write_text("")
    with pytest.raises(ModelError):
        fit.fit_folder("broken", tmp_path)


def test_fit_of_a_short_lag_run_fails(tmp_path):
    fake_runs(tmp_path)
    path = tmp_path / "lag_500k" / "wave.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(ModelError, match="before"):
        fit.fit_folder("short", tmp_path)


def scale_lag_run(folder, label, factor):
    path = folder / f"lag_{label}" / "wave.dat"
    columns = np.loadtxt(path, skiprows=1)
    columns[:, 1] *= factor
    path.write_text(" time iout\n" + "\n".join(f"{t: .10e} {value: .10e}" for t, value in columns) + "\n")


def test_fit_of_a_mean_below_the_transfer_fails(tmp_path):
    fake_runs(tmp_path)
    scale_lag_run(tmp_path, "1m", 0.8)
    with pytest.raises(ModelError, match="not above"):
        fit.fit_folder("low", tmp_path)


def test_fit_of_an_excess_that_falls_with_frequency_fails(tmp_path):
    fake_runs(tmp_path)
    scale_lag_run(tmp_path, "500k", 1.1)
    with pytest.raises(ModelError, match="misses the measured excess"):
        fit.fit_folder("falling", tmp_path)


@pytest.mark.parametrize("line", ["R2 a", ".include /nonexistent/cells.spice", "X1 a 0 nosuch"])
def test_failed_ngspice_run_raises(tmp_path, line):
    deck = f"* broken deck\nV1 a 0 1\nR1 a 0 1k\n{line}\n.control\nop\n.endc\n.end\n"
    runs = [spice.Run(tmp_path / name, name, deck) for name in ("first", "second")]
    with pytest.raises(ModelError, match="ngspice failed"):
        spice.run_all(runs, 2)


def test_lag_check_reads_the_excess_of_its_run(tmp_path):
    fake_runs(tmp_path)
    parameters = fit.fit_folder("ideal", tmp_path)
    measured, modelled = fit.check_excess(tmp_path / "lag_check", parameters)
    assert measured == pytest.approx(block_excess(lagging(), fit.CHECK_FREQUENCY), abs=1e-5)
    assert modelled == pytest.approx(measured, abs=1e-4)


def test_fit_of_bands_with_different_sweeps_fails(tmp_path):
    fake_runs(tmp_path)
    path = tmp_path / "lpf_100k" / "gains.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-5]) + "\n")
    with pytest.raises(ModelError, match="different currents"):
        fit.fit_folder("uneven", tmp_path)


# DECKS

def test_filter_decks_tie_the_band_ports(tmp_path):
    fast, slow = (fit.filter_deck(tmp_path / "header.spice", tmp_path / "cells.spice", band) for band in ("1m", "100k"))
    assert "FILT VNB VNC VPB VPC ENA ENB ENA ENB lpf" in fast
    assert "FILT VNB VNC VPB VPC ENA ENB ENB ENA lpf" in slow
    assert "wrdata ac_7u.dat gain copy" in slow


def test_band_deck_runs_the_top_in_the_100k_band(tmp_path):
    from model import bench

    deck = bench.band_deck(tmp_path / "header.spice", tmp_path / "cells.spice")
    assert "XDUT VDD 0 INP INN IREF EN BAND IOUT legrms" in deck and "VBAND BAND 0 {vdd}" in deck
    assert "ISIG INN SIGM SIN(0 2e-05 100000 0 0 0)" in deck
    assert "save i(viout) i(vdd) v(en) v(band) v(vdd)" in deck
    assert "tran 2n 0.0003 0 5e-08" in deck and "option trtol=1" in deck and "set num_threads=1" in deck


def test_side_runs_go_one_after_another_and_report_failures(tmp_path):
    from model import bench

    good = "* good deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    bad = "* broken deck\nV1 a 0 1\nR2 a\n.control\nop\n.endc\n.end\n"
    runs = [spice.Run(tmp_path / name, name, deck) for name, deck in (("first", bad), ("second", good))]
    side = bench.Side(runs).start()
    with pytest.raises(ModelError, match="first: ngspice failed"):
        side.finish()
    assert runs[1].process.returncode == 0


def test_stopped_side_starts_nothing_more(tmp_path):
    from model import bench

    deck = "* good deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    runs = [spice.Run(tmp_path / name, name, deck) for name in ("first", "second")]
    side = bench.Side(runs)
    side.stop()
    side.start().finish()
    assert all(run.process is None for run in runs)
