import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["tl_core", "tl_drive", "cm_ctrl", "lpf", "bias"]


@pytest.fixture(scope="module")
def stab():
    spec = importlib.util.spec_from_file_location("stab", ROOT / "benches" / "stab.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def lpf_lines(stab):
    return stab.logical_lines((ROOT / "cells" / "lpf.sp").read_text())


def instance(stab, lines, name):
    return next(stab.words(line) for line in lines if stab.words(line)[:1] == [name])


# NETLIST EDITS

@pytest.mark.parametrize("loop, name, net", [("filt", "XSF", "FILT"), ("fd", "XDF", "FD")])
def test_lpf_loops_break_at_their_follower(stab, loop, name, net):
    lines = lpf_lines(stab)
    new = stab.break_loop(lines, loop)
    assert new == f"{net}_{loop}stab"
    assert instance(stab, lines, name)[stab.GATE] == new
    end = next(i for i, line in enumerate(lines) if line.startswith(".ends"))
    assert lines[end - 2:end] == [f"VSTAB{loop} {new} {net} dc 0 ac 0", f"ISTAB{loop} 0 {net} dc 0 ac 0"]


def test_both_lpf_loops_break_in_one_netlist(stab):
    lines = lpf_lines(stab)
    for loop in ("filt", "fd"):
        stab.break_loop(lines, loop)
    assert instance(stab, lines, "XSF")[stab.GATE] == "FILT_filtstab"
    assert instance(stab, lines, "XDF")[stab.GATE] == "FD_fdstab"
    assert instance(stab, lines, "XCGB")[1] == "FD"


def test_paths_reach_lpf_at_the_top(stab):
    paths = stab.instance_paths(ROOT / "cells" / "sqdiv.sp")
    assert paths["lpf"] == "xlpf"
    assert paths["tl_drive"].startswith("xsd.")
    assert paths["cm_ctrl"].startswith("xsd.")


# DECKS

def probes_of(loops):
    return {loop: (f"xlpf.{loop}_{loop}stab", f"v.xlpf.vstab{loop}", f"i.xlpf.istab{loop}") for loop in loops}


def test_slow_band_deck(stab):
    text = stab.deck("100k", "0", 0.0, "h.spice", "n.spice", "s.spice", probes_of(["filt", "fd"]))
    assert re.search(r"^XLPF .* ENA ENB ENB ENA lpf$", text, re.M)
    assert "zin.dat" not in text
    assert "ac1.v(xlpf.filt_filtstab)" in text
    assert "ac3.v(xlpf.fd_fdstab)" in text
    assert f"ac {stab.SWEEPS['filt']}" in text


def test_fast_band_deck_keeps_the_impedance_first(stab):
    text = stab.deck("1m", "p20", 20e-6, "h.spice", "n.spice", "s.spice", probes_of(["cm", "filt"]))
    assert re.search(r"^XLPF .* ENA ENB ENA ENB lpf$", text, re.M)
    assert text.index("wrdata zin.dat") < text.index("* LOOP CM")
    assert "ac2.v(xlpf.cm_cmstab)" in text
    assert "ac4.v(xlpf.filt_filtstab)" in text


# FIGURES

def two_poles(frequency, margin_deg, unity_hz):
    """Loop gain with a pole at 1 Hz and a second pole placed for the given margin, below 90 deg."""
    second = unity_hz * np.tan(np.radians(margin_deg))
    shape = lambda f: 1 / ((1 + 1j * f) * (1 + 1j * f / second))
    return shape(frequency) / abs(shape(unity_hz))


def sweep_points(sweep):
    _, per_decade, start, stop = sweep.split()
    scale = {"k": 1e3, "meg": 1e6, "g": 1e9}
    value = lambda word: float(re.sub(r"[a-z]+$", "", word)) * scale.get(re.sub(r"^[\d.]+", "", word), 1)
    decades = np.log10(value(stop) / value(start))
    return np.logspace(np.log10(value(start)), np.log10(value(stop)), int(round(decades * int(per_decade))) + 1)


# per figure name: margin in degrees, unity-gain frequency in Hz
DESIGNED = {"cm": (54, 1e6), "fa": (85, 3e6), "fb": (80, 2.5e6), "g1": (79, 9e6), "g2": (79, 9e6),
            "filt": (88, 30e3), "filt100k": (89, 3e3), "fd100k": (48, 2.5e6)}


IDLE_PEAK = 0.6


def fake_simulate(stab, dead):
    def simulate(folders):
        for folder in folders:
            text = (folder / "stab.sp").read_text()
            band, point = re.match(r"\* stab, band (\w+), Iin (\w+)", text).groups()
            for loop in re.findall(r"^wrdata (\w+)\.dat vr", text, re.M):
                frequency = sweep_points(stab.SWEEPS.get(loop, stab.SWEEP))
                gain = two_poles(frequency, *DESIGNED[stab.figure_name(loop, band)])
                if (loop, point) in dead:
                    gain *= IDLE_PEAK / abs(gain).max()
                gate = 1 / (1 + gain)
                columns = [frequency, gate.real, gate.imag, np.full_like(frequency, -1e-12), np.zeros_like(frequency)]
                np.savetxt(folder / f"{loop}.dat", np.column_stack(columns), header=" frequency vr vi ir ii", comments="")
            if "wrdata zin.dat" in text:
                frequency = np.array([1e3, 1e4, 1e5, 1e6])
                columns = [frequency, np.full(4, 550.0), np.zeros(4)]
                np.savetxt(folder / "zin.dat", np.column_stack(columns), header=" frequency zr zi", comments="")
        return {}
    return simulate


@pytest.fixture
def bench(stab, tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return lambda dead: monkeypatch.setattr(stab, "simulate", fake_simulate(stab, dead))


def test_bench_prints_every_loop_of_both_bands(stab, bench, capsys):
    bench(stab.IDLE)
    assert stab.main() == 0
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    figures = dict(printed)
    assert len(figures) == len(printed)
    idle = {"filt", "filt100k", "fd100k"}
    for point in stab.POINTS:
        for name, (margin_deg, unity_hz) in DESIGNED.items():
            if point == "0" and name in idle:
                assert float(figures[f"gain_{name}_{point}_db"]) == pytest.approx(20 * np.log10(IDLE_PEAK), abs=0.01)
                assert f"pm_{name}_{point}_deg" not in figures
                continue
            assert float(figures[f"pm_{name}_{point}_deg"]) == pytest.approx(margin_deg, abs=0.5)
            assert float(figures[f"ugf_{name}_{point}_mhz"]) == pytest.approx(unity_hz / 1e6, rel=0.01)
        assert float(figures[f"zin_{point}_dc_ohm"]) == pytest.approx(550 / (1 - 550 / stab.SOURCE_OHM), rel=1e-3)
    assert len(figures) == 2 * len(DESIGNED) * len(stab.POINTS) - len(idle) + 2 * len(stab.POINTS) + 1
    assert float(figures["pm_min_deg"]) == pytest.approx(48, abs=0.5)


@pytest.mark.parametrize("loop, point, name", [("fd", "p20", "fd100k"), ("cm", "0", "cm")])
def test_a_loop_below_unity_fails_where_it_carries_current(stab, bench, capsys, loop, point, name):
    bench(stab.IDLE | {(loop, point)})
    assert stab.main() == 1
    output = capsys.readouterr()
    assert f"loop {name} at Iin {point}: the loop gain stays below 1" in output.err
    assert "pm_min_deg" not in output.out
