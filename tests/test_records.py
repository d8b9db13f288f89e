import importlib.util
import json
import math
import sys
import tomllib
import types
import warnings
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
import pytest

from records import RecordError, crest, decks, runs, sweeps, table, values
from records import run as records_run

ROOT = Path(__file__).resolve().parents[1]
CREST = ROOT / "tests" / "cases" / "crest"
EDGES = ROOT / "tests" / "cases" / "edges"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def rms_of(waveform, points=200_000):
    phase = np.arange(points) / points
    return float(np.sqrt(np.mean(waveform(phase) ** 2)))


# CREST WAVEFORMS

def test_square_has_crest_one():
    square = crest.read(CREST / "square.txt")
    assert square.crest == pytest.approx(1.0, abs=1e-9)
    assert square.rms == pytest.approx(1.0, abs=1e-9)
    waveform = square.waveform(5e-6)
    assert waveform(np.array([0.1, 0.6, 1.1])) == pytest.approx([5e-6, -5e-6, 5e-6])
    assert rms_of(waveform) == pytest.approx(5e-6, rel=1e-4)


def test_sine_has_crest_root_two():
    sine = crest.read(CREST / "sine.txt")
    assert sine.crest == pytest.approx(math.sqrt(2), rel=1e-4)
    assert sine.rms == pytest.approx(1 / math.sqrt(2), rel=1e-4)
    waveform = sine.waveform(20e-6 / math.sqrt(2))
    assert rms_of(waveform) == pytest.approx(20e-6 / math.sqrt(2), rel=1e-5)
    assert waveform(0.25) == pytest.approx(20e-6 / (sine.rms * math.sqrt(2)), rel=1e-9)


def test_every_crest_file_reads_and_spans_one_to_four():
    shapes = [crest.read(path) for path in crest.files(CREST)]
    factors = sorted(shape.crest for shape in shapes)
    assert factors[0] == pytest.approx(1.0) and factors[-1] == pytest.approx(4.0)
    for shape in shapes:
        assert rms_of(shape.waveform(1.0)) == pytest.approx(1.0, rel=1e-3)


def test_missing_crest_file_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot be read"):
        crest.read(tmp_path / "none.txt")


def test_truncated_crest_file_fails(tmp_path):
    lines = (CREST / "sine.txt").read_text().splitlines()
    cut = tmp_path / "sine.txt"
    cut.write_text("\n".join(lines[:100]) + "\n")
    with pytest.raises(RecordError, match="not one whole period"):
        crest.read(cut)


def test_crest_file_with_a_wrong_statement_fails(tmp_path):
    text = (CREST / "triangle.txt").read_text().replace("rms 0.57735", "rms 0.6")
    wrong = tmp_path / "triangle.txt"
    wrong.write_text(text)
    with pytest.raises(RecordError, match="states rms"):
        crest.read(wrong)


# EDGES

def test_square_edges_are_centred_ramps():
    square = crest.read(CREST / "square.txt").edged(0.02)
    assert square.phase.tolist() == pytest.approx([0, 0.01, 0.49, 0.51, 0.99, 1])
    assert square.current.tolist() == pytest.approx([0, 1, 1, -1, -1, 0])
    assert square.rms == pytest.approx(math.sqrt(1 - 4 * 0.02 / 3), rel=1e-9)
    assert rms_of(square.waveform(2.0)) == pytest.approx(2.0, rel=1e-4)


def test_smooth_waveforms_keep_their_points():
    for name in ("sine", "triangle", "tones"):
        shape = crest.read(CREST / f"{name}.txt")
        edged = shape.edged(0.02)
        assert edged.phase.tolist() == pytest.approx(shape.phase.tolist())
        assert edged.crest == pytest.approx(shape.crest, rel=1e-9)


def test_pulse_edges_keep_the_mean_and_raise_the_crest():
    shape = crest.read(CREST / "pulse4.txt")
    edged = shape.edged(0.02)
    phase = np.arange(100_000) / 100_000
    assert float(np.mean(edged.waveform(1.0)(phase))) == pytest.approx(0.0, abs=1e-6)
    assert edged.rms == pytest.approx(math.sqrt((0.03125 - 0.02 + 2 * 0.02 / 3) * 2), rel=1e-6)
    assert edged.crest > shape.crest


@pytest.mark.parametrize("duty", [0.5, 0.7, 0.9])
def test_unipolar_rms_with_edges(duty):
    shape = crest.unipolar(duty).edged(0.02)
    assert shape.rms == pytest.approx(math.sqrt(duty - 0.02 / 3), rel=1e-9)
    assert shape.current.min() == pytest.approx(0.0) and shape.current.max() == pytest.approx(1.0)


@pytest.mark.parametrize("edge, reason", [(0.02, "overlap"), (0.04, "closer than half an edge")])
def test_pulse_narrower_than_its_edges_fails(edge, reason):
    with pytest.raises(RecordError, match=reason):
        crest.read(EDGES / "narrow.txt").edged(edge)


def test_narrow_pulse_with_short_edges_reads():
    assert crest.read(EDGES / "narrow.txt").edged(0.005).crest > 10


def test_committed_decks_are_what_the_generator_writes():
    written = decks.decks()
    assert sorted(path.name for path in written) == sorted(f"{path.stem}.sp" for path in crest.files(CREST))
    for path, text in written.items():
        assert (ROOT / path).read_text() == text, f"{path} is out of date, run python3 -m records.decks"
        assert text.splitlines()[0].startswith("* ") and "python3 -m records.decks" in text.splitlines()[0]


def test_every_crest_deck_is_a_records_bench():
    benches = {bench["name"]: bench["deck"] for bench in tomllib.loads((ROOT / runs.RECORDS_CONFIG).read_text())["bench"]}
    for path in decks.decks():
        assert benches[f"crest_{path.stem}"] == path.as_posix()
        runs.step(f"crest_{path.stem}")
    main = tomllib.loads((ROOT / runs.MAIN_CONFIG).read_text())
    square = [bench for bench in main["bench"] if bench["name"] == "square"]
    assert square and square[0]["deck"] == "benches/crest/square.sp"


# RECORD TABLES

def test_table_round_trip_keeps_failed_rows(tmp_path):
    path = tmp_path / "rms_amplitude_tt.csv"
    rows = [{"ipk_ua": 10.0, "rms_err_pct": 1.25, "view": "model", "status": "ok"},
            {"ipk_ua": 2.0, "view": "model", "status": "failed: ModelError: no steady state, 12 periods"}]
    table.write(path, "RMS error", "tt", "python3 -m records.run --corner tt", "model", ["ipk_ua", "rms_err_pct"], rows)
    lines = path.read_text().splitlines()
    assert lines[0] == "# Record: RMS error"
    assert "# Corner: tt" in lines and "# Generated by: records/run.py" in lines
    header, back = table.read(path)
    assert header["Command"] == "python3 -m records.run --corner tt"
    assert [row["status"] for row in back] == ["ok", "failed: ModelError: no steady state, 12 periods"]
    assert table.number(back[0], "rms_err_pct") == 1.25
    assert table.number(back[1], "rms_err_pct") is None


def test_table_needs_a_status(tmp_path):
    with pytest.raises(RecordError, match="no status"):
        table.write(tmp_path / "x.csv", "x", "tt", "c", "model", ["a"], [{"a": 1.0}])


@pytest.mark.parametrize("cut", ["line", "field"])
def test_truncated_table_fails(tmp_path, cut):
    path = tmp_path / "t.csv"
    rows = [{"a": float(index), "b": "word", "status": "ok"} for index in range(4)]
    table.write(path, "x", "tt", "c", "model", ["a", "b"], rows)
    text = path.read_text()
    path.write_text(text[: text.rindex("\n", 0, len(text) - 1) + 1] if cut == "line" else text[:-8])
    with pytest.raises(RecordError, match="truncated|fields"):
        table.read(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot be read"):
        table.read(tmp_path / "none.csv")


def test_truncated_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrms_1mhz,tt,1.53,%,configured\nsettle,tt,6.3\n")
    with pytest.raises(RecordError, match="line 3"):
        values.read(path)


def test_values_split_corner_and_condition(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nrange_rms,ss_hot ipk=10u,3.7,%,configured\n'
                    'rms_mismatch,"tt, sigma of 16 samples",9.9,%,schematic\n')
    entries = values.read(path)
    assert values.find(entries, "range_rms", "ss_hot", "ipk=10u")["view"] == "extracted"
    assert values.find(entries, "rms_mismatch", "tt", "sigma of 16 samples")["value"] == 9.9


# SIGNOFF RUN FOLDERS

def test_printed_figures_and_missing_run(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "BUILD", tmp_path)
    wake = runs.step("wake")
    label, point = wake.points("tt")[0]
    with pytest.raises(RecordError, match="not run"):
        runs.printed(wake, "tt", label, point)
    wake.log("tt").write_text("wake tt ipk=10u: rms_err_pct=3.7518, settle_us=18.538\n"
                              "wake tt ipk=20u: simulation failed: timestep too small; see run.log\n"
                              "Not a sign-off. Schematic of bias, wake, lpf; runs in x\n")
    assert runs.printed(wake, "tt", label, point) == {"rms_err_pct": 3.7518, "settle_us": 18.538}
    with pytest.raises(RecordError, match="timestep too small"):
        runs.printed(wake, "tt", *wake.points("tt")[1])
    assert runs.view(wake, "tt") == "extracted"
    with pytest.raises(RecordError, match="missing"):
        runs.data_file(wake, "tt", "wave.dat", point)


def test_minutes_come_from_the_end_of_the_log(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "BUILD", tmp_path)
    one = runs.step("crest_square")
    assert runs.logged_minutes(one, "tt") is None
    one.log("tt").write_text("$ signoff sim\nsquare tt: rms_err_pct=-8.4\nexit 1 after 5.70 min\n")
    assert runs.logged_minutes(one, "tt") == pytest.approx(5.7)


def test_jobs_never_take_more_cores_than_allowed(monkeypatch):
    import threading
    import time
    lock = threading.Lock()
    busy, peak, order = [0], [0], []

    def fake(one, corner):
        with lock:
            busy[0] += one.cores
            peak[0] = max(peak[0], busy[0])
            order.append((one.bench, corner))
        time.sleep(0.02)
        with lock:
            busy[0] -= one.cores
        return 0.0

    monkeypatch.setattr(runs, "simulate", fake)
    jobs = [(runs.step("crest_square"), "tt"), (runs.step("unipolar"), "tt"), (runs.step("crest_sine"), "tt"),
            (runs.step("model"), "tt"), (runs.step("crest_tones"), "tt")]
    minutes = runs.simulate_all(jobs, cores=3)
    assert set(minutes) == set(jobs)
    assert peak[0] <= 3
    assert order == [(one.bench, corner) for one, corner in jobs]


def test_records_corners_are_the_locked_corners():
    mine = tomllib.loads((ROOT / runs.RECORDS_CONFIG).read_text())["corner"]
    locked = tomllib.loads((ROOT / "signoff" / "legrms.limits.toml").read_text())["corner"]
    assert mine == locked


# MODEL SWEEPS ON A STAND-IN MODEL

class StandInError(Exception):
    pass


@dataclass
class StandInParameters:
    gain: float = 1.0
    tau: float = 7e-6
    band: str = "1m"

    def in_band(self, band):
        if band not in ("1m", "100k"):
            raise StandInError(f"no {band} band")
        return StandInParameters(self.gain * (1.02 if band == "100k" else 1.0), self.tau * 10, band)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self)))

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text()))


def stand_in_mean_output(parameters, waveform, frequency):
    if frequency > 4e6:
        raise StandInError("no steady state above 4 MHz")
    phase = np.arange(4096) / 4096
    return parameters.gain * math.sqrt(float(np.mean(waveform(phase) ** 2))) / 2


def stand_in_wake(parameters, waveform, frequency, start_output, stop):
    final = stand_in_mean_output(parameters, waveform, frequency)
    time = np.linspace(0, stop, 20001)
    return time, final + (start_output - final) * np.exp(-time / parameters.tau)


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    module = types.ModuleType("model")
    module.Parameters = StandInParameters
    module.ModelError = StandInError
    module.loop = types.SimpleNamespace(mean_output=stand_in_mean_output, wake=stand_in_wake)
    monkeypatch.setitem(sys.modules, "model", module)
    monkeypatch.setattr(runs, "BUILD", tmp_path / "build")
    monkeypatch.setattr(records_run, "FOLDER", tmp_path / "records")
    folder = runs.step("model").folder("tt", "tt")
    folder.mkdir(parents=True)
    StandInParameters(gain=1.01).save(folder / "parameters.json")
    return tmp_path


def test_model_sweeps_record_every_point(stand_in):
    values_csv = stand_in / "values.csv"
    values_csv.write_text("row,where,value,unit,netlist\nrms_1mhz,tt,1.5,%,configured\n"
                          "range_rms,tt ipk=10u,3.75,%,configured\nrange_rms,tt ipk=30u,-0.13,%,configured\n"
                          "rms_3mhz,tt,0.5,%,configured\n")
    records_run.main(["--corner", "tt", "--only", "model,check,crest", "--values", str(values_csv)])
    folder = stand_in / "records"

    header, amplitude = table.read(folder / "rms_amplitude_tt.csv")
    assert header["Corner"] == "tt" and header["Generated by"] == "records/run.py"
    assert len(amplitude) == len(sweeps.AMPLITUDES)
    assert all(row["status"] == "ok" and row["view"] == "model" for row in amplitude)
    assert all(table.number(row, "rms_err_pct") == pytest.approx(1.0, abs=1e-6) for row in amplitude)

    _, frequency = table.read(folder / "rms_frequency_tt.csv")
    failed = [row for row in frequency if row["status"] != "ok"]
    assert [table.number(row, "frequency_hz") for row in failed] == [5e6]
    assert "no steady state above 4 MHz" in failed[0]["status"]
    assert table.number(frequency[0], "frequency_hz") == 20e3

    header, band = table.read(folder / "rms_band_frequency_tt.csv")
    assert "100 kHz band" in header["Record"] and header["Generated by"] == "records/run.py"
    assert [row["frequency_hz"] for row in band] == [row["frequency_hz"] for row in frequency]
    assert all(table.number(row, "rms_err_pct") == pytest.approx(3.02, abs=1e-6) for row in band[:-1])

    _, shapes = table.read(folder / "rms_crest_tt.csv")
    assert len(shapes) == len(crest.files(CREST))
    assert all(table.number(row, "rms_err_pct") == pytest.approx(1.0, abs=0.5) for row in shapes)

    _, wake = table.read(folder / "wake_amplitude_tt.csv")
    for row in wake:
        final = 1.01 * table.number(row, "ipk_ua") / math.sqrt(2) / 2
        distance = abs(sweeps.PRESET_OUTPUT * 1e6 - final)
        expected = 0.0 if distance <= 0.02 * final else 7 * math.log(distance / (0.02 * final))
        assert table.number(row, "settle_us") == pytest.approx(expected, abs=0.05)

    _, check = table.read(folder / "model_check_tt.csv")
    by_bench = {(row["bench"], row["ipk_ua"]): row for row in check}
    assert by_bench[("wake", "10")]["status"] == "ok"
    assert table.number(by_bench[("wake", "10")], "difference_pct") == pytest.approx(1.0 - 3.75, abs=1e-3)
    assert by_bench[("wake", "10")]["view"] == "model against extracted"
    assert by_bench[("wake5", "5")]["status"].startswith("failed: no transistor figure")
    assert by_bench[("wake3m", "20")]["status"] == "ok"


def test_model_sweeps_fail_without_parameters(stand_in):
    (runs.step("model").folder("tt", "tt") / "parameters.json").unlink()
    records_run.main(["--corner", "tt", "--only", "model"])
    _, rows = table.read(stand_in / "records" / "rms_amplitude_tt.csv")
    assert len(rows) == len(sweeps.AMPLITUDES)
    assert all(row["status"].startswith("failed: no model parameters at tt") for row in rows)


def test_band_sweep_fails_every_point_without_the_band(stand_in):
    rows = sweeps.band_frequency(sys.modules["model"], StandInParameters(), band="10k")
    assert len(rows) == len(sweeps.FREQUENCIES)
    assert all(row["status"].startswith("failed: no 10k band in the model parameters") for row in rows)


def test_wake_that_never_settles_is_recorded_as_failed(stand_in):
    model = sys.modules["model"]
    parameters = StandInParameters(tau=1e-3)
    row = sweeps.wake_point(model, parameters, sweeps.sine(2e-6), 1e6)
    assert row["status"].startswith("failed:") and "still outside" in row["status"]


# DATASHEET

@pytest.fixture
def datasheet():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_datasheet_table_spans_the_corners(datasheet, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrange_rms,tt ipk=10u,3.75,%,configured\n"
                    "range_rms,ff_hot ipk=10u,-1.5,%,configured\nrange_rms,tt ipk=30u,-0.13,%,configured\n"
                    "settle,ss_hot,9.5,us,configured\nsettle,tt,6.3,us,configured\n")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# Sheet\n\n{datasheet.TABLE_START} -->\nstale line\n{datasheet.TABLE_END}\n\nAfter.\n")
    datasheet.write_table(tmp_path, values.read(path), path, "signoff run signoff/legrms.toml")
    text = sheet.read_text()
    assert text.startswith("# Sheet\n\n") and text.endswith(f"{datasheet.TABLE_END}\n\nAfter.\n") and "stale line" not in text
    lines = text.splitlines()[2:]
    assert lines[0].startswith(datasheet.TABLE_START + " from ") and "values.csv" in lines[0]
    table_rows = [[cell.strip() for cell in line.replace(r"\|", "/").strip("|").split("|")]
                  for line in lines[4:] if line.startswith("|")]

    def cells(name, condition=""):
        return next(row for row in table_rows if row[0] == name and row[1].endswith(f"({condition})" if condition else ""))

    assert cells("range_rms", "ipk=10u")[3:6] == ["-1.5", "3.75", "3.75"]
    assert cells("range_rms", "ipk=30u")[3:8] == ["-0.13", "-0.13", "-0.13", "%", "schematic, core extracted"]
    assert cells("settle")[2:6] == ["at most 25", "6.3", "6.3", "9.5"]
    assert cells("settle")[8] == "signoff run at tt, ss_hot"
    assert cells("ripple")[8] == "not in this run"


def test_datasheet_without_the_marked_block_fails(datasheet, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsettle,tt,6.3,us,configured\n")
    (tmp_path / "datasheet.md").write_text("# Sheet\n")
    with pytest.raises(datasheet.DatasheetError, match="no block"):
        datasheet.write_table(tmp_path, values.read(path), path, "signoff run signoff/legrms.toml")


def test_datasheet_fails_on_a_truncated_wave(datasheet, tmp_path):
    folder = tmp_path / "spec" / "wake" / "tt"
    folder.mkdir(parents=True)
    (folder / "wave.dat").write_text("time iout isig en vdd idd\n0 0 0 0 1.2 0\n1e-9 0 0 0\n")
    with pytest.raises(datasheet.DatasheetError, match="line 3"):
        datasheet.plot_wake(tmp_path, tmp_path / "spec", "signoff run signoff/legrms.toml")


def test_datasheet_crest_table(datasheet, tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "corners", lambda: ["tt"])
    monkeypatch.setattr(datasheet, "RECORDS", tmp_path)
    (tmp_path / "crest_check_tt.csv").write_text(
        "# Record: test\n"
        "waveform,duty_pct,crest,transistor_pct,model_pct,status\n"
        "square,,1.01361,-8.39993,-3.06441,ok\n"
        "pulse4,,4.50988,23.0673,,failed: no steady state\n"
        ",90,,-4.59019,-2.22836,ok\n")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"{datasheet.CREST_START} -->\nstale\n{datasheet.CREST_END}\n")
    datasheet.write_crest(tmp_path)
    text = sheet.read_text()
    assert "| square | 1.014 | -8.4 / -3.1 |" in text
    assert "| pulse4 | 4.51 | +23.1 / none |" in text
    assert "| unipolar 15 uA square, 90% duty |  | -4.6 / -2.2 |" in text
    assert "| sine |  | none |" in text and "stale" not in text


def test_model_warnings_are_kept_as_notes(stand_in):
    model = sys.modules["model"]

    def warned(parameters, waveform, frequency):
        warnings.warn("iin beyond the fitted range", UserWarning)
        return stand_in_mean_output(parameters, waveform, frequency)

    model.loop.mean_output = warned
    row = sweeps.error_point(model, StandInParameters(), sweeps.sine(40e-6), 1e6, 40e-6 / math.sqrt(2))
    assert row["status"] == "ok" and row["note"] == "iin beyond the fitted range"


def write_samples_of(folder, bench, lines):
    for index, text in enumerate(lines, start=1):
        run = folder / bench / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(text)


def test_datasheet_mismatch_table(datasheet, tmp_path, monkeypatch):
    # unequal errors of both signs, two of them outside 5%, one exactly on the edge
    errors = [6.0, -5.0, 1.0, -7.5, 0.5]
    write_samples_of(tmp_path, "wake", [f"rms_err_pct = {value}\nidd_ua = {130 + index}\n" for index, value in enumerate(errors)])
    write_samples_of(tmp_path, "sd_dc", [f"err_15u_pct = {value / 2}\noffset_na = {10 * index}\n" for index, value in enumerate(errors)])
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# Sheet\n\n{datasheet.SAMPLES_START} -->\nstale\n{datasheet.SAMPLES_END}\n")
    datasheet.write_samples(tmp_path, tmp_path, "signoff run signoff/legrms.toml")
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in sheet.read_text().splitlines()
            if line.startswith("| ") and "`" in line]
    wake = rows[0]
    assert wake[1:6] == ["5", "-7.5", "-1", "6", f"{np.std(errors, ddof=1):.4g}"]
    assert wake[6] == "3 of 5"
    assert rows[2][6] == "5 of 5"                       # halved errors all inside 5%
    assert rows[1][6] == "" and rows[1][2:5] == ["130", "132", "134"]
    assert "stale" not in sheet.read_text()


def test_datasheet_mismatch_needs_every_sample(datasheet, tmp_path):
    write_samples_of(tmp_path, "wake", ["rms_err_pct = 1\nidd_ua = 130\n", "idd_ua = 131\n"])
    (tmp_path / "datasheet.md").write_text(f"{datasheet.SAMPLES_START} -->\n{datasheet.SAMPLES_END}\n")
    with pytest.raises(datasheet.DatasheetError, match="tt_sample_2.*rms_err_pct"):
        datasheet.write_samples(tmp_path, tmp_path, "signoff run signoff/legrms.toml")


# DATASHEET IN BOTH BANDS

SHEET = ROOT / "tests" / "cases" / "datasheet"
SHEET_RUN = "signoff run signoff/legrms.toml"


@pytest.fixture
def drawn(datasheet, monkeypatch):
    """The figures that the datasheet finishes, with their footers, still written to disk."""
    monkeypatch.setattr(datasheet, "corners", lambda: ["tt"])
    found = {}
    finish = datasheet.finish

    def keep(figure, path, footer):
        found[path.name] = (figure, footer)
        finish(figure, path, footer)

    monkeypatch.setattr(datasheet, "finish", keep)
    return found


def test_datasheet_wake_in_both_bands(datasheet, drawn, tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "benches", lambda: {"band": {"post": "python3 -m measure converter --stop 300e-6 --window 20e-6"}})
    datasheet.plot_wake_bands(tmp_path, SHEET / "spec", SHEET_RUN)
    figure, footer = drawn["datasheet_wake_bands.png"]
    assert (tmp_path / "datasheet_wake_bands.png").stat().st_size < 100_000
    assert SHEET_RUN in footer and "wake and band" in footer and "last 10 us (wake) and 20 us (band)" in footer
    assert "schematic blocks" in figure._suptitle.get_text() and "extracted" not in figure._suptitle.get_text()
    fast, slow = (axes.get_lines()[0] for axes in figure.axes)
    # EN rises over the sample step ahead of 5 us, 250 ns in wake and 1 us in band, where IOUT starts
    for line, tau, enable, last in ((fast, 2.0, 4.875, 49.0), (slow, 20.0, 4.5, 299.0)):
        since, percent = line.get_data()
        assert since[0] == pytest.approx(0.5) and since[-1] == pytest.approx(last - enable + 0.5, abs=0.01)
        assert percent[-1] == pytest.approx(100, abs=1e-3)
        at = np.searchsorted(since, 3 * tau)
        assert percent[at] == pytest.approx(100 * (1 - np.exp(-(since[at] + enable - 5) / tau)), abs=1)


def test_datasheet_wake_needs_both_bands(datasheet, drawn, tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "wake").symlink_to(SHEET / "spec" / "wake")
    with pytest.raises(datasheet.DatasheetError, match="no band run"):
        datasheet.plot_wake_bands(tmp_path, tmp_path / "spec", SHEET_RUN)


def test_datasheet_wake_in_both_bands_needs_whole_runs(datasheet, drawn, tmp_path):
    (tmp_path / "wake").symlink_to(SHEET / "spec" / "wake")
    (tmp_path / "band" / "tt").mkdir(parents=True)
    lines = (SHEET / "spec" / "band" / "tt" / "wave.dat").read_text().splitlines()
    (tmp_path / "band" / "tt" / "wave.dat").write_text("\n".join(lines[:20]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="ends at 18 us, before its stop time 300 us"):
        datasheet.plot_wake_bands(tmp_path, tmp_path, SHEET_RUN)


def test_datasheet_switch_shades_the_high_band(datasheet, drawn, tmp_path):
    datasheet.plot_switch(tmp_path, SHEET / "spec", SHEET_RUN)
    figure, footer = drawn["datasheet_switch.png"]
    axes = figure.axes[0]
    assert SHEET_RUN in footer
    assert [text.get_text() for text in axes.get_legend().get_texts()] == ["tt, 2.00%"]
    spans = [patch.get_x() for patch in axes.patches], [patch.get_width() for patch in axes.patches]
    assert spans[0] == pytest.approx([29.875]) and spans[1] == pytest.approx([50.0])
    time, means = axes.get_lines()[0].get_data()
    assert time[0] == pytest.approx(20.5) and means.max() == pytest.approx(7.14, abs=1e-3)


def test_datasheet_switch_needs_a_change_of_band(datasheet, drawn, tmp_path):
    folder = tmp_path / "switch" / "tt"
    folder.mkdir(parents=True)
    text = (SHEET / "spec" / "switch" / "tt" / "wave.dat").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    (folder / "wave.dat").write_text("\n".join([text[0]] + [" ".join(row[:4] + ["0"] + row[5:]) for row in rows]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="band never passes"):
        datasheet.plot_switch(tmp_path, tmp_path, SHEET_RUN)


def band_entries(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrms_1mhz,tt,-0.5,%,configured\nrms_3mhz,tt,-2.4,%,configured\n"
                    "band_rms,tt,-3.2,%,configured\nband_range,tt ipk=10u,-1.1,%,configured\n"
                    "band_low,tt fsig=50k,-4.0,%,configured\nband_mismatch,\"tt, sigma of 16 samples\",1.0,%,configured\n"
                    "band_own,tt,-2.0,%,configured\n")
    return values.read(path)


@pytest.fixture
def band_rows(datasheet, monkeypatch):
    rows = [{"name": "band_rms", "figure": "band.rms_err_pct"}, {"name": "band_range", "figure": "band.rms_err_pct"},
            {"name": "band_low", "figure": "band.rms_err_pct"}, {"name": "band_settle", "figure": "band.settle_us"},
            {"name": "band_mismatch", "figure": "band.rms_err_pct", "statistic": "sigma"},
            {"name": "band_own", "figure": "band50k.rms_err_pct"}]
    monkeypatch.setattr(datasheet, "spec_rows", lambda: rows)
    monkeypatch.setattr(datasheet, "benches", lambda: {"band50k": {"deck": str(SHEET / "band50k.sp")}})


def test_datasheet_band_points_follow_the_deck_and_condition(datasheet, band_rows, tmp_path):
    points = datasheet.band_points(band_entries(tmp_path), "tt")
    assert [(hertz, entry["row"]) for hertz, entry in points] == [(20e3, "band_own"), (50e3, "band_low"), (100e3, "band_rms")]
    assert datasheet.band_points(band_entries(tmp_path), "ss_hot") == []
    assert datasheet.spice_number("1meg") == 1e6 and datasheet.spice_number("20u") == pytest.approx(20e-6)


def test_datasheet_rms_in_both_bands(datasheet, drawn, band_rows, tmp_path, monkeypatch):
    monkeypatch.setattr(records_run, "FOLDER", SHEET / "records")
    datasheet.plot_band_frequency(tmp_path, band_entries(tmp_path), SHEET_RUN)
    figure, footer = drawn["datasheet_rms_bands.png"]
    assert "2 failed points" in footer and SHEET_RUN in footer
    wide, narrow, sine, band = figure.axes[0].get_lines()[:4]
    assert wide.get_data()[0].tolist() == pytest.approx([0.1, 1, 3])
    assert narrow.get_data()[0].tolist() == pytest.approx([0.02, 0.05, 0.1, 0.5])
    assert narrow.get_linestyle() == "--"
    assert sine.get_data()[1].tolist() == [-0.5, -2.4] and sine.get_marker() == "o"
    assert band.get_data()[0].tolist() == pytest.approx([0.02, 0.05, 0.1]) and band.get_marker() == "s"


def test_datasheet_rms_in_both_bands_needs_the_band_record(datasheet, drawn, band_rows, tmp_path, monkeypatch):
    (tmp_path / "rms_frequency_tt.csv").write_text((SHEET / "records" / "rms_frequency_tt.csv").read_text())
    monkeypatch.setattr(records_run, "FOLDER", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="rms_band_frequency_tt.csv is missing"):
        datasheet.plot_band_frequency(tmp_path, band_entries(tmp_path), SHEET_RUN)


# CREST SET AGAINST TRANSISTORS

def test_crest_check_puts_transistor_beside_model(stand_in):
    square = runs.step("crest_square")
    folder = square.folder("tt", "tt")
    folder.mkdir(parents=True)
    (folder / "post.log").write_text((EDGES / "post.log").read_text())
    square.log("tt").write_text("Not a sign-off. Schematic of bias, wake, lpf, tl_drive, cm_ctrl; runs in x\n")
    records_run.main(["--corner", "tt", "--only", "crest"])

    header, rows = table.read(stand_in / "records" / "crest_check_tt.csv")
    assert "transistor_view" in header["View"]
    assert not (stand_in / "records" / "model_check_tt.csv").exists()
    _, unipolar = table.read(stand_in / "records" / "rms_unipolar_tt.csv")
    assert [row["duty_pct"] for row in unipolar] == ["50", "70", "90"]
    assert len(rows) == len(crest.files(CREST)) + len(sweeps.DUTIES)
    by_name = {row["waveform"] or row["duty_pct"]: row for row in rows}
    row = by_name["square"]
    assert row["status"] == "ok" and row["transistor_view"] == "extracted" and row["model_view"] == "model"
    assert table.number(row, "transistor_pct") == pytest.approx(-8.3999)
    assert table.number(row, "difference_pct") == pytest.approx(table.number(row, "model_pct") + 8.3999)
    assert table.number(row, "model_pct") == pytest.approx(1.0, abs=1e-3)
    assert by_name["sine"]["status"].startswith("failed: no transistor figure")
    assert by_name["70"]["status"].startswith("failed: no transistor figure")
    assert table.number(by_name["70"], "irms_ua") == pytest.approx(15 * math.sqrt(0.7 - 0.02 / 3), rel=1e-6)


def test_unipolar_sweep_is_judged_against_its_own_rms(stand_in):
    model = sys.modules["model"]
    rows = sweeps.unipolar(model, StandInParameters())
    assert [row["duty_pct"] for row in rows] == [50, 70, 90]
    assert all(row["rms_err_pct"] == pytest.approx(0.0, abs=1e-3) for row in rows)


def test_record_option_writes_only_the_records_asked_for(stand_in):
    records_run.main(["--corner", "tt", "--only", "model", "--record", "rms_frequency,rms_band_frequency"])
    written = sorted(path.name for path in (stand_in / "records").iterdir())
    assert written == ["rms_band_frequency_tt.csv", "rms_frequency_tt.csv"]
    with pytest.raises(SystemExit):
        records_run.main(["--corner", "tt", "--only", "model", "--record", "rms_nothing"])
