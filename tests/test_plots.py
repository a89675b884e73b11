"""Datasheet plot script tests."""

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import synthetic
from synthetic import write_wrdata
from vcoadc.measure import AMPLITUDE, CLOCK_HZ, SPAN_MID
from vcoadc.model import RECORD_CLOCKS, SIGNAL_BIN

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
CASES = Path(__file__).resolve().parent / "cases"

_spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


def run_script(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    print(result.stderr)
    return result.returncode, result.stderr.strip().splitlines()


def sine(level_dbfs, clocks=RECORD_CLOCKS, cycles=SIGNAL_BIN):
    amplitude = plots.FULL_SCALE * 10 ** (level_dbfs / 20)
    return SPAN_MID + amplitude * np.sin(2 * np.pi * cycles * np.arange(clocks) / clocks)


def straight_parameters():
    """Parameters of an ideal feed and a tuning curve of 4.5 steps/V."""
    vring = np.linspace(0.98, 1.32, 9)
    return {
        "feed_vin": np.linspace(1.0, 1.3, 7).tolist(),
        "feed_vring": np.linspace(1.0, 1.3, 7).tolist(),
        "response_hz": [1e3, 1e7], "response_re": [1.0, 1.0], "response_im": [0.0, 0.0],
        "tune_vring": vring.tolist(),
        "tune_hz": ((2.45 + 4.5 * (vring - 1.15)) * CLOCK_HZ / 8).tolist(),
        "slew": 1e8, "offsets": [0.0] * 4, "jitter": 0.0,
    }


# Missing runs

def test_empty_spec_folder_fails_in_one_line(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    code, messages = run_script(spec, tmp_path)
    assert code == 1
    assert len(messages) == 1
    assert "model" in messages[0] and "no such folder" in messages[0]
    assert not list(tmp_path.glob("*.png"))


def test_absent_spec_folder_fails(tmp_path):
    code, messages = run_script(tmp_path / "nothing", tmp_path)
    assert code == 1
    assert messages == [f"plots: {tmp_path / 'nothing'}: no such spec folder"]


def test_corner_without_parameters_fails(tmp_path):
    (tmp_path / "spec" / "model" / "tt_27C_1v80").mkdir(parents=True)
    code, messages = run_script(tmp_path / "spec", tmp_path)
    assert code == 1
    assert len(messages) == 2
    assert messages[-1].startswith("plots: ") and "parameters.json: no such file" in messages[-1]


# Spectrum normalization

def test_half_scale_sine_reads_minus_six_dbfs():
    frequency, level = plots.spectrum_dbfs(sine(20 * np.log10(0.5)))
    peak = int(np.argmax(level))
    assert peak == SIGNAL_BIN
    assert frequency[peak] == pytest.approx(SIGNAL_BIN * CLOCK_HZ / RECORD_CLOCKS)
    assert level[peak] == pytest.approx(-6.0206, abs=0.01)


def test_model_amplitude_is_minus_six_dbfs():
    record = SPAN_MID + AMPLITUDE * np.sin(2 * np.pi * SIGNAL_BIN * np.arange(RECORD_CLOCKS)
                                           / RECORD_CLOCKS)
    _, level = plots.spectrum_dbfs(record)
    assert level[SIGNAL_BIN] == pytest.approx(-6.0206, abs=0.01)


@pytest.mark.parametrize("level_dbfs", [-20.0, -1.0])
def test_level_follows_the_amplitude(level_dbfs):
    _, level = plots.spectrum_dbfs(sine(level_dbfs))
    assert level[SIGNAL_BIN] == pytest.approx(level_dbfs, abs=0.01)


def test_codes_through_the_gain_read_minus_six_dbfs():
    gain = 4.57
    codes = 2.45 + gain * (sine(-6.0206) - SPAN_MID)
    _, level = plots.spectrum_dbfs(plots.codes_to_volts(codes, gain))
    assert level[SIGNAL_BIN] == pytest.approx(-6.0206, abs=0.01)
    _, doubled = plots.spectrum_dbfs(plots.codes_to_volts(codes, gain / 2))
    assert doubled[SIGNAL_BIN] == pytest.approx(-0.0, abs=0.01)


@pytest.mark.parametrize("gain", [0.0, -4.57])
def test_gain_that_is_not_positive_fails(gain):
    with pytest.raises(plots.PlotError, match="gain"):
        plots.codes_to_volts(np.ones(8), gain)


def test_short_record_fails():
    with pytest.raises(plots.PlotError, match="16 clocks"):
        plots.spectrum_dbfs(np.ones(8))


def test_secant_gain_reads_steps_per_volt(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(straight_parameters()))
    assert plots.secant_gain(plots.load_parameters(path)) == pytest.approx(4.5, rel=1e-6)


def test_parameters_without_a_key_fail(tmp_path):
    table = straight_parameters()
    del table["tune_hz"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    with pytest.raises(plots.PlotError, match="tune_hz"):
        plots.load_parameters(path)


# Figures in a run's log

def test_figure_reads_the_printed_value():
    assert plots.figure(CASES / "plots_loop_run.txt", "pm_deg") == pytest.approx(74.3681)
    assert plots.figure(CASES / "plots_loop_run.txt", "fc_mhz_1.30") == pytest.approx(12.3142)
    assert plots.figure(CASES / "plots_loop_run.txt", "zout_ohm") == pytest.approx(8.36714)


def test_figure_reads_the_loop_figures_beside_the_supply_rejection():
    log = CASES / "plots_loop_run_rejection.txt"
    assert plots.figure(log, "pm_deg") == pytest.approx(74.3681)
    assert plots.figure(log, "pm_deg_1.00") == pytest.approx(76.3295)
    assert plots.figure(log, "fc_mhz_1.30") == pytest.approx(12.3142)
    assert plots.figure(log, "zout_ohm") == pytest.approx(8.36714)
    assert plots.figure(log, "psrr_db_100k") == pytest.approx(-65.1238)


def test_absent_figure_fails():
    with pytest.raises(plots.PlotError, match="no fc_mhz_1.15"):
        plots.figure(CASES / "plots_loop_run.txt", "fc_mhz_1.15")


def test_garbled_figure_fails():
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.figure(CASES / "plots_loop_run_garbled.txt", "pm_deg")


def test_figure_printed_twice_differently_fails():
    with pytest.raises(plots.PlotError, match="2 times"):
        plots.figure(CASES / "plots_loop_run_twice.txt", "pm_deg")


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.figure(tmp_path / "run.log", "pm_deg")


# Worst corner

@pytest.mark.parametrize("order", [("ff_0C_1v98", "tt_27C_1v80"), ("tt_27C_1v80", "ff_0C_1v98")])
def test_worst_picks_in_either_order(order):
    values = {"ff_0C_1v98": 64.9, "tt_27C_1v80": 74.4}
    values = {corner: values[corner] for corner in order}
    assert plots.worst(values, lowest=True) == "ff_0C_1v98"
    assert plots.worst(values, lowest=False) == "tt_27C_1v80"


@pytest.mark.parametrize("margins", [(64.9, 74.4), (74.4, 64.9)])
def test_loop_corners_put_the_least_margin_first(tmp_path, margins):
    for corner, margin in zip(("ff_0C_1v98", "tt_27C_1v80"), margins):
        folder = tmp_path / "loop" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"pm_deg = {margin}\nzout_ohm = {margin / 8}\n")
    shown, chosen, margin = plots.loop_corners(tmp_path, "pm_deg", lowest=True)
    expected = "ff_0C_1v98" if margins[0] < margins[1] else "tt_27C_1v80"
    assert chosen == expected and margin == pytest.approx(64.9)
    assert [corner for corner, _ in shown] == list(dict.fromkeys([expected, "tt_27C_1v80"]))


@pytest.mark.parametrize("name, wanted", [
    ("tt_27C_1v80_scenario_0", "tt_27C_1v80"),
    ("ff_0C_1v98_scenario_0.0", "ff_0C_1v98"),
    ("tt_27C_1v80_scenario_2", None),
    ("tt_27C_1v80_scenario_0.5", None),
    ("tt_27C_1v80", None),
])
def test_start_up_folders_of_scenario_zero(name, wanted):
    match = plots.SCENARIO_ZERO.match(name)
    assert (match.group(1) if match else None) == wanted


# Limits

def test_limits_come_from_the_specification():
    assert plots.limit("advance_min", "min") == pytest.approx(0.5)
    assert plots.limit("advance_max", "max") == pytest.approx(6.5)
    assert plots.limit("feed_impedance", "max") == pytest.approx(20)


@pytest.mark.parametrize("row, bound", [("feed_impedance", "max"), ("advance_max", "max")])
def test_absent_limit_fails(monkeypatch, row, bound):
    monkeypatch.setattr(plots, "LIMITS", CASES / "plots_limits_without_impedance.toml")
    with pytest.raises(plots.PlotError, match=f"row {row} has no {bound}"):
        plots.limit(row, bound)


# Model runs

def words_of(record):
    """Calibrated words (0 at 1.00 V, 65,535 at 1.30 V) of every 32nd value of a record in volts."""
    return np.round((record[::32] - 1.00) / 0.30 * 65535)


def model_folder(spec, corner, sndr, records, words=None):
    folder = spec / "model" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"sndr_db = {sndr}\nsndr_cubic_db = {sndr + 9}\n"
                                        f"word_sndr_db = {sndr + 7}\n")
    (folder / "parameters.json").write_text(json.dumps(straight_parameters()))
    np.save(folder / "spectrum.npy", records)
    np.save(folder / "word_spectrum.npy", words_of(records[1]) if words is None else words)


def test_spectrum_with_a_bad_value_fails(tmp_path):
    records = np.vstack([2.45 + 4.5 * (sine(-6.0206) - SPAN_MID), sine(-6.0206)])
    records[1, 100] = np.nan
    model_folder(tmp_path, "tt_27C_1v80", 43.9, records)
    with pytest.raises(plots.PlotError, match="not finite"):
        plots.plot_spectrum(None, tmp_path, tmp_path)


def test_spectrum_of_a_short_record_fails(tmp_path):
    model_folder(tmp_path, "tt_27C_1v80", 43.9, np.zeros((2, 4096)))
    with pytest.raises(plots.PlotError, match="shape"):
        plots.plot_spectrum(None, tmp_path, tmp_path)


@pytest.mark.parametrize("order", [(50.1, 52.3), (52.3, 50.1)])
def test_word_spectrum_at_the_lowest_word_sndr(tmp_path, order):
    records = np.vstack([2.45 + 4.5 * (sine(-6.0206) - SPAN_MID), sine(-6.0206)])
    for corner, sndr in zip(("ss_70C_1v62", "tt_27C_1v80"), order):
        model_folder(tmp_path, corner, sndr - 7, records)
    out = tmp_path / "out"
    out.mkdir()
    pytest.importorskip("matplotlib")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plots.plot_word_spectrum(plt, tmp_path, out)
    assert (out / "word_spectrum.png").read_bytes().startswith(b"\x89PNG")


def test_word_spectrum_reads_half_scale_as_minus_six_dbfs():
    words = words_of(sine(-6.0206))
    frequency, level = plots.spectrum_dbfs((1.00 + 0.30 * words / 65535),
                                           rate=CLOCK_HZ / 32)
    assert frequency[SIGNAL_BIN] == pytest.approx(SIGNAL_BIN * CLOCK_HZ / RECORD_CLOCKS)
    assert level[SIGNAL_BIN] == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("bad", [np.zeros(1024), np.full(2048, 70000.0)])
def test_word_spectrum_of_bad_words_fails(tmp_path, bad):
    records = np.vstack([2.45 + 4.5 * (sine(-6.0206) - SPAN_MID), sine(-6.0206)])
    model_folder(tmp_path, "tt_27C_1v80", 43.9, records, words=bad)
    with pytest.raises(plots.PlotError):
        plots.plot_word_spectrum(None, tmp_path, tmp_path)


# Whole script on generated runs

def loop_folder(spec, corner, margin):
    folder = spec / "loop" / corner
    folder.mkdir(parents=True)
    frequency = np.logspace(1, 9, 321)
    lines = []
    for level in plots.LEVELS:
        write_wrdata(folder / f"loop_{level}.dat", {
            "frequency": frequency,
            "loop_db": 94 - 20 * np.log10(1 + frequency / 500),
            "loop_deg": -np.degrees(np.arctan(frequency / 500)),
            "zout": 0.1 * np.sqrt(1 + (frequency / 1e3) ** 2),
        })
        lines += [f"fc_mhz_{level} = 12.5", f"pm_deg_{level} = {margin}",
                  f"zout_ohm_{level} = 10"]
    lines += [f"pm_deg = {margin}", "zout_ohm = 10"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def startup_folder(spec, name, event, onset):
    folder = spec / "startup" / name
    folder.mkdir(parents=True)
    time = np.arange(0, 2e-6, 0.2e-9)
    amplitude = np.where(time < onset, 0.02, 1.0)
    columns = {"time": time, "vring": np.full(time.size, 1.15),
               "vdd": np.full(time.size, synthetic.VDD)}
    for k, stage in enumerate(synthetic.ring_stages(8e6 * time, amplitude), 1):
        columns[f"d{k}"] = stage
    columns["mark"] = np.where(time < event, 0.0, synthetic.VDD)
    write_wrdata(folder / "startup_00.dat", columns)


@pytest.mark.parametrize("order", [(43.4, 43.9), (43.9, 43.4)])
def test_script_draws_every_plot(tmp_path, order):
    spec, out = tmp_path / "spec", tmp_path / "out"
    out.mkdir()
    records = np.vstack([2.45 + 4.5 * (sine(-6.0206) - SPAN_MID), sine(-6.0206)])
    for corner, sndr in zip(("sf_0C_1v62", "tt_27C_1v80"), order):
        model_folder(spec, corner, sndr, records)
    loop_folder(spec, "ff_0C_1v98", 64.9)
    loop_folder(spec, "tt_27C_1v80", 74.4)
    startup_folder(spec, "tt_27C_1v80_scenario_0", 0.5e-6, 1.0625e-6)
    startup_folder(spec, "tt_27C_1v80_scenario_2", 0.5e-6, 1.5e-6)

    code, messages = run_script(spec, out)
    assert code == 0
    lowest = "sf_0C_1v62" if order[0] < order[1] else "tt_27C_1v80"
    assert f"spectrum at {lowest}, the lowest model SNDR (43.4 dB)" in messages
    assert "loop gain at ff_0C_1v98, tt_27C_1v80, least margin 64.9 deg at ff_0C_1v98" in messages
    assert "start-up at tt_27C_1v80, scenario 0: 562.5 ns after reset release" in messages
    for name in ("tuning", "spectrum", "word_spectrum", "loop", "zout", "startup"):
        data = (out / f"{name}.png").read_bytes()
        assert data.startswith(b"\x89PNG") and b"tEXt" in data
        assert plots.NOTE.encode() in data
