import importlib.util
import os
import shutil
import struct
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

STANDIN = CASES / "datasheet"
TOOL = ROOT / "tools" / "datasheet.py"
PLOT_NAMES = ("scan", "two_spot", "bandwidth", "trim", "window", "readout", "large_signal")


def load_tool():
    spec = importlib.util.spec_from_file_location("datasheet", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def run_folder(tmp_path):
    # The stand-in logs are kept as .log.txt because the repository ignores *.log.
    folder = tmp_path / "run"
    shutil.copytree(STANDIN / "run", folder)
    for path in folder.rglob("*.log.txt"):
        path.rename(path.with_suffix(""))
    return folder


@pytest.fixture
def records(tmp_path):
    folder = tmp_path / "records"
    shutil.copytree(STANDIN / "records", folder)
    return folder


def generate(tmp_path, run, records):
    command = [sys.executable, str(TOOL), "--run", str(run), "--records", str(records),
               "--out", str(tmp_path / "doc" / "datasheet.md"), "--plots", str(tmp_path / "doc" / "plots")]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def png_width(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">I", header[16:20])[0]


def test_writes_datasheet_from_standin_run(tmp_path, run_folder, records):
    result = generate(tmp_path, run_folder, records)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "doc" / "datasheet.md").read_text()

    # the run is named once, in the head, and no placeholder is left
    head = text.split("## Description")[0]
    assert "whole `signoff run signoff/icentra.toml` that ended SIGNOFF OPEN" in head
    assert text.count(os.path.relpath(run_folder, ROOT)) == 1
    assert "{" not in text
    assert "The tia, bias and trim_dac were simulated from their schematics." in head or \
        "The bias, tia and trim_dac were simulated from their schematics." in head

    for line in (run_folder / "spec" / "table.md").read_text().splitlines():
        assert line in text
    assert "- Largest gap between the model's and the transistors' two-spot error curves: not measured" in text

    for name in PLOT_NAMES:
        path = tmp_path / "doc" / "plots" / f"datasheet_{name}.png"
        assert f"(plots/datasheet_{name}.png)" in text
        assert png_width(path) == 700
        assert path.stat().st_size < 100_000
    assert "channel_layout.png" in text


def test_figures_in_the_text(tmp_path, run_folder, records):
    result = generate(tmp_path, run_folder, records)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "| Copy ratio at 10 nA |  | 4.0050 | 4.0050 | 4.0050 |" in text
    assert "| Spot hop, largest excursion | px | 0.780 | 0.780 | 0.780 |" in text
    assert "| Pixel enabled under 100 nA, settling to 0.1 px | us | 3.0 | 2.9 | 3.2 |" in text
    assert ("| Stray spot outside the window, worst distance from the tracked spot alone | px "
            "| 0.0009 | 0.0009 | 0.0158 |") in text
    assert "31.2 Mohm at tt" in text
    assert "0.0157 px (ff_hot)" in text
    assert "0.370 px at worst (ff_hot)" in text
    assert "-0.0137 px (sample 2)" in text
    assert "by at most 0.0002 px\nwith the window on, and by up to 5.10 px with it off" in text
    assert "the buffer's gain of 0.985 from vC to out" in text


def test_readout_and_separations_in_the_text(tmp_path, run_folder, records):
    result = generate(tmp_path, run_folder, records)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "| Ten conversions, worst sample against the line before the first | px | 0.0031 | 0.0042 | 0.0027 |" in text
    assert "| Shortest sample that holds 0.05 px | us | 0.62 | 0.81 | 0.55 |" in text
    assert "| Noise at out, 1 Hz to 1 MHz, rms | px | 0.0081 | 0.0079 | 0.0085 |" in text
    assert "| Supply to out at 100 kHz | px/V | 3.80 | 3.41 | 4.22 |" in text
    assert "| Buffer output resistance at out | kohm | 18.03 | 19.68 | 17.71 |" in text
    assert "| Separation (px) | Model at ss_cold (px) | Transistors at ss_cold (px) |" in text
    assert "| 15 | 0.120 | 0.135 |" in text
    assert text.count("\n| 1") >= 7


def test_trace_reads_the_tt_run(run_folder):
    tool = load_tool()
    time, line, enable = tool.trace(tool.Run(run_folder), "readout_switch", "readout_switch_trace.txt")
    assert time[4] == pytest.approx(1.0)
    assert line[0] == pytest.approx(0.28)
    assert max(enable) == pytest.approx(1.8) and min(enable) == 0


@pytest.mark.parametrize("bench, name", [("readout_sample", "readout_sample_trace.txt"),
                                         ("readout_switch", "readout_switch_trace.txt")])
def test_missing_readout_trace_fails(tmp_path, run_folder, records, bench, name):
    (run_folder / "spec" / bench / "tt" / name).unlink()
    result = generate(tmp_path, run_folder, records)
    assert result.returncode != 0
    assert f"0 tt runs hold {name}" in result.stderr
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_two_tt_traces_fail(tmp_path, run_folder, records):
    folder = run_folder / "spec" / "readout_sample"
    shutil.copytree(folder / "tt", folder / "tt_spot_12")
    result = generate(tmp_path, run_folder, records)
    assert result.returncode != 0
    assert "2 tt runs hold readout_sample_trace.txt" in result.stderr


def test_trace_of_three_columns_fails(tmp_path, run_folder, records):
    path = run_folder / "spec" / "readout_switch" / "tt" / "readout_switch_trace.txt"
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    result = generate(tmp_path, run_folder, records)
    assert result.returncode != 0
    assert "readout_switch_trace.txt line 6: 3 columns, expected 4" in result.stderr


@pytest.mark.parametrize("row", ["readout_sample", "readout_switch", "output_noise", "output_psrr_100k"])
def test_run_without_a_readout_row_fails(tmp_path, run_folder, records, row):
    path = run_folder / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(f"{row},")))
    result = generate(tmp_path, run_folder, records)
    assert result.returncode != 0
    assert f"has no row {row}" in result.stderr


def test_separation_record_missing_a_separation_fails(tmp_path, run_folder, records):
    path = records / "two_spot_separations.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("ss_cold,4,9,")))
    result = generate(tmp_path, run_folder, records)
    assert result.returncode != 0
    assert "every separation from 1 to 15 px" in result.stderr


def test_scan_gives_each_pixel_once(run_folder):
    tool = load_tool()
    pixels, voltages = tool.scan(tool.Run(run_folder), "tt")
    assert pixels == list(range(1, 17))
    assert voltages[4] == pytest.approx(0.310)


def test_code_step_recovers_a_known_slope():
    tool = load_tool()
    rows = [{"corner": "tt", "code": code, "offset_px": 0.8 - 0.05 * code} for code in (0, 7, 16, 31)]
    assert tool.code_step(rows, "tt") == pytest.approx(-0.05)
    with pytest.raises(tool.DatasheetError):
        tool.code_step(rows[:1], "tt")


def test_window_plot_reads_positions(run_folder):
    tool = load_tool()
    times, positions = tool.read_wave(run_folder / "spec/window_rejection/tt/window_rejection.txt")
    assert times[40] == pytest.approx(40.0)
    assert positions[0] == pytest.approx(8.06)
    assert positions[50] == pytest.approx(12.5)


def test_missing_table_fails(tmp_path, run_folder, records):
    (run_folder / "spec" / "table.md").unlink()
    result = generate(tmp_path, run_folder, records)
    assert result.returncode != 0
    assert "table.md does not exist" in result.stderr
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_garbled_values_line_fails(tmp_path, run_folder, records):
    path = run_folder / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    lines[3] = "function,ff_hot,0.0125x,px,schematic"
    path.write_text("\n".join(lines) + "\n")
    result = generate(tmp_path, run_folder, records)
    assert result.returncode != 0
    assert "values.csv line 4" in result.stderr


def test_window_row_missing_a_corner_fails(tmp_path, run_folder, records):
    path = run_folder / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("disabled_pixel_leak,ss_cold")))
    result = generate(tmp_path, run_folder, records)
    assert result.returncode != 0
    assert "row disabled_pixel_leak is not given at each of tt, ss_cold and ff_hot" in result.stderr


def test_missing_record_fails(tmp_path, run_folder, records):
    (records / "bandwidth_model.csv").unlink()
    result = generate(tmp_path, run_folder, records)
    assert result.returncode != 0
    assert "bandwidth_model.csv does not exist" in result.stderr


def test_partial_run_fails(tmp_path, run_folder, records):
    report = run_folder / "report.json"
    report.write_text(report.read_text().replace('"OPEN"', '"PARTIAL"'))
    result = generate(tmp_path, run_folder, records)
    assert result.returncode != 0
    assert "verdict PARTIAL" in result.stderr


def test_missing_waveform_fails(tmp_path, run_folder, records):
    (run_folder / "spec" / "window_rejection" / "tt" / "window_rejection.txt").unlink()
    result = generate(tmp_path, run_folder, records)
    assert result.returncode != 0
    assert "window_rejection.txt does not exist" in result.stderr


def test_missing_model_figure_fails(tmp_path, run_folder, records):
    log = run_folder / "spec" / "model" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("copy_ratio = 4.005\n", ""))
    result = generate(tmp_path, run_folder, records)
    assert result.returncode != 0
    assert "0 'copy_ratio = ...' lines" in result.stderr


def test_residual_of_another_run_fails(tmp_path, run_folder, records):
    log = run_folder / "spec" / "trim" / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("residual_px = -0.013703", "residual_px = -0.02"))
    result = generate(tmp_path, run_folder, records)
    assert result.returncode != 0
    assert "residual is not that of values.csv for sample 2" in result.stderr
