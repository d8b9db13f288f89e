import math

import numpy as np
import pytest

from model.noise import (NoiseError, closed_loop, combine, corner_frequency, divisor_path, integrate,
                         phase_points, read_raw, read_table, settled_nodes)

FREQUENCY = np.logspace(1, 7, 121)
POLE_HZ = 28e3
WHITE = 1e-24       # A^2/Hz


def low_pass(frequency, pole=POLE_HZ):
    return 1 / (1 + 1j * frequency / pole)


# RAW FILES

def write_raw(path, frequency, vectors, binary=False):
    """A noise1 plot as ngspice writes it, densities in A/rtHz."""
    names = ["frequency", "inoise_spectrum"] + list(vectors)
    columns = [frequency, np.zeros_like(frequency)] + [np.asarray(v, dtype=float) for v in vectors.values()]
    head = [
        "Title: * test",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(frequency)}",
        "Variables:",
    ] + [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    table = np.column_stack(columns)
    if binary:
        path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
        return
    rows = []
    for index, row in enumerate(table):
        rows.append(f" {index}\t{row[0]:.15e}")
        rows += [f"\t{value:.15e}" for value in row[1:]]
        rows.append("")
    path.write_text("\n".join(head) + "\nValues:\n" + "\n".join(rows) + "\n")


def device_vectors(frequency):
    first = np.full(frequency.size, 3e-12)
    second = 4e-12 / np.sqrt(frequency / frequency[0])
    return {
        "onoise_n.xsd.xcore.x1.nsg13_lv_pmos": first,
        "onoise_n.xsd.xcore.x1.nsg13_lv_pmos_idid": first,
        "onoise_n.xlpf.xom.nsg13_lv_pmos": second,
        "onoise_n.xlpf.xom.nsg13_lv_pmos_flicker": second,
        "onoise_n.xlpf.xom.nsg13_lv_pmos_flicker": second,
        "onoise_rsrc": np.zeros(frequency.size),
        "onoise_spectrum": np.sqrt(first ** 2 + second ** 2),
    }


@pytest.mark.parametrize("binary", [False, True])
def test_raw_gives_device_totals(tmp_path, binary):
    path = tmp_path / "out.raw"
    frequency = FREQUENCY[:7]
    write_raw(path, frequency, device_vectors(frequency), binary)
    read_frequency, devices, total = read_raw(path)
    assert np.allclose(read_frequency, frequency)
    assert set(devices) == {"xsd.xcore.x1.nsg13_lv_pmos", "xlpf.xom.nsg13_lv_pmos", "rsrc"}
    assert np.allclose(devices["xsd.xcore.x1.nsg13_lv_pmos"], 9e-24)
    assert np.allclose(sum(devices.values()), total)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(NoiseError, match="not written"):
        read_raw(tmp_path / "out.raw")


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_raw_that_is_not_finite_fails(tmp_path, bad):
    vectors = device_vectors(FREQUENCY[:5])
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"].copy()
    vectors["onoise_spectrum"][2] = bad
    write_raw(tmp_path / "out.raw", FREQUENCY[:5], vectors)
    with pytest.raises(NoiseError, match="not finite"):
        read_raw(tmp_path / "out.raw")


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "out.raw"
    write_raw(path, FREQUENCY[:5], device_vectors(FREQUENCY[:5]))
    path.write_text(path.read_text()[:-200])
    with pytest.raises(NoiseError, match="truncated"):
        read_raw(path)


def test_raw_without_devices_fails(tmp_path):
    write_raw(tmp_path / "out.raw", FREQUENCY[:5], {"onoise_spectrum": np.ones(5)})
    with pytest.raises(NoiseError, match="per-device"):
        read_raw(tmp_path / "out.raw")


def test_devices_that_do_not_add_up_fail(tmp_path):
    vectors = device_vectors(FREQUENCY[:5])
    vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
    write_raw(tmp_path / "out.raw", FREQUENCY[:5], vectors)
    with pytest.raises(NoiseError, match="add up"):
        read_raw(tmp_path / "out.raw")


def test_loop_table_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("frequency lr li tr ti\n10 -1 0 -1 0\n20 nan 0 -1 0\n")
    with pytest.raises(NoiseError, match="not finite"):
        read_table(path, ["lr", "li", "tr", "ti"])
    with pytest.raises(NoiseError, match="not written"):
        read_table(tmp_path / "none.dat", ["lr", "li", "tr", "ti"])


# INTEGRATION

def test_white_noise_through_a_first_order_low_pass():
    frequency = np.logspace(-3, 5, 801) * POLE_HZ
    density = WHITE * np.abs(low_pass(frequency)) ** 2
    power = integrate(frequency, density, frequency[0], frequency[-1])
    assert power == pytest.approx(WHITE * math.pi * POLE_HZ / 2, rel=2e-3)


def test_band_edges_between_points():
    density = 1e-20 / FREQUENCY                     # flicker: the same power in every decade
    power = integrate(FREQUENCY, density, 150.0, 1.5e6)
    assert power == pytest.approx(1e-20 * math.log(1e4), rel=1e-9)


def test_band_outside_the_sweep_fails():
    with pytest.raises(NoiseError, match="not inside"):
        integrate(FREQUENCY, np.ones_like(FREQUENCY), 1.0, 1e6)
    with pytest.raises(NoiseError, match="negative or not finite"):
        integrate(FREQUENCY, -np.ones_like(FREQUENCY), 100.0, 1e6)


# CLOSED LOOP

def test_closed_loop_halves_the_gain_and_doubles_the_band():
    k = 1.0                                         # Iout/(Iout + Ifloor) with no floor
    loop_gain = -k * low_pass(FREQUENCY)
    gain = closed_loop(loop_gain)
    assert gain[0] == pytest.approx(1 / (1 + k) ** 2, rel=1e-6)
    assert gain[-1] == pytest.approx(1, rel=1e-3)

    # an in-loop white source seen through the filter
    frequency = np.logspace(-3, 5, 801) * POLE_HZ
    through = WHITE * np.abs(low_pass(frequency)) ** 2
    closed = through * closed_loop(-k * low_pass(frequency))
    ratio = integrate(frequency, closed, frequency[0], frequency[-1]) / integrate(frequency, through, frequency[0], frequency[-1])
    assert ratio == pytest.approx(1 / (1 + k), rel=2e-3)

    response = np.abs(low_pass(FREQUENCY) / (1 - loop_gain))
    assert corner_frequency(FREQUENCY, response) == pytest.approx((1 + k) * POLE_HZ, rel=5e-3)


def test_combine_treats_each_group_by_its_place_in_the_loop():
    loop_gain = -low_pass(FREQUENCY)
    to_output = -low_pass(FREQUENCY)
    ones = np.ones_like(FREQUENCY)
    output = {
        "xsd.xcore.x1.nsg13_lv_pmos": ones,
        "xlpf.xmf.nsg13_lv_pmos": ones,
        "xlpf.xom.nsg13_lv_pmos": ones,
        "xlpf.xdm.nsg13_lv_pmos": 5 * ones,         # read from the divisor sense instead
        "rsrc": ones,
    }
    divisor = {"xlpf.xdm.nsg13_lv_pmos": ones, "xsd.xcore.x1.nsg13_lv_pmos": 7 * ones}
    closed = combine(output, divisor, loop_gain, to_output)
    assert np.allclose(closed["xsd.xcore.x1.nsg13_lv_pmos"], closed_loop(loop_gain))
    assert np.allclose(closed["xlpf.xmf.nsg13_lv_pmos"], closed_loop(loop_gain))
    assert np.allclose(closed["xlpf.xom.nsg13_lv_pmos"], 1)
    assert np.allclose(closed["xlpf.xdm.nsg13_lv_pmos"], divisor_path(loop_gain, to_output))
    assert closed["xlpf.xdm.nsg13_lv_pmos"][0] == pytest.approx(0.25, rel=1e-6)
    assert np.allclose(closed["rsrc"], 1)

    with pytest.raises(NoiseError, match="no group"):
        combine({"xwake.xsw.nsg13_lv_pmos": ones}, {}, loop_gain, to_output)


# PHASE GRID

def test_phase_grid_averages_the_sine():
    currents, weights = phase_points(20e-6, 16)
    assert currents.size == 9
    assert weights.sum() == pytest.approx(1)
    assert np.dot(weights, currents) == pytest.approx(0, abs=1e-18)
    assert np.dot(weights, currents ** 2) == pytest.approx((20e-6) ** 2 / 2, rel=1e-12)
    assert np.dot(weights, currents ** 4) == pytest.approx(3 * (20e-6) ** 4 / 8, rel=1e-12)
    assert np.any(np.isclose(currents, 20e-6 / math.sqrt(2), rtol=1e-9))


def test_settled_nodes_take_the_last_point(tmp_path):
    path = tmp_path / "settle_p.dat"
    path.write_text(" i-sweep         filt            id              n.xsd.xm1.nsg13_lv_pmos#GP vdd#branch \n"
                    " 0.0             0.75            0.40            0.1             -1e-4 \n"
                    " 1.4e-05         0.76            0.41            0.2             -2e-4 \n")
    assert settled_nodes(path) == {"filt": 0.76, "id": 0.41}


@pytest.mark.parametrize("text", ["", " i-sweep filt\n 0.0\n", " i-sweep id\n 0.0 0.4\n"])
def test_settled_nodes_refuse_a_broken_sweep(tmp_path, text):
    path = tmp_path / "settle_n.dat"
    path.write_text(text)
    with pytest.raises(NoiseError):
        settled_nodes(path)
