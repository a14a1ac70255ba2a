import pytest

from conftest import CASES, ROOT, parse_figures, run_module
from icentra.readout import TraceError, parse_log, parse_trace, time_to_band

READOUT = CASES / "readout"

SAMPLE_FILES = {"run.log": "sample_run.txt", "readout_sample_trace.txt": "sample_3.txt",
                "readout_sample_12.txt": "sample_12.txt"}
SWITCH_FILES = {"run.log": "switch_run.txt", "readout_switch_10n.txt": "switch_10n.txt",
                "readout_switch_1n.txt": "switch_1n.txt"}


def run_post(tmp_path, bench, files, edit=None):
    """Copies the cases into a run folder, applies edit(name, text) to each, and runs the post script."""
    for name, case in files.items():
        text = (READOUT / case).read_text()
        if edit is not None:
            text = edit(name, text)
        if text is not None:
            (tmp_path / name).write_text(text)
    return run_module("icentra.readout", bench, env={"SIGNOFF_DIR": str(tmp_path)})


def failure(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


# DECKS

def test_channel_b_wire_loads_follow_the_generated_file():
    generated = []
    for line in (ROOT / "benches/centroid_wires.spice").read_text().splitlines():
        if line.startswith("cw_"):
            name, node, reference, value = line.split()
            node = "xdut_b." + node.removeprefix("xdut.") if node.startswith("xdut.") else node + "_b"
            generated.append(f"{name}_b {node} {reference} {value}")
    deck = (ROOT / "benches/readout_switch.sp").read_text().splitlines()
    assert [line for line in deck if line.startswith("cw_")] == generated, \
        "channel B's wire loads in the switch deck differ from the generated file"


# PARSING

def test_log_lines_are_read():
    samples, switches = parse_log((READOUT / "sample_run.txt").read_text() + (READOUT / "switch_run.txt").read_text())
    assert samples["readout_sample_12.txt"].pixel == 12
    assert samples["readout_sample_trace.txt"].start == pytest.approx(10e-6)
    assert samples["readout_sample_trace.txt"].count == 2
    assert switches["readout_switch_1n.txt"].spot == "1n"
    assert switches["readout_switch_1n.txt"].to_b == pytest.approx(45e-6)


def test_trace_columns_are_read():
    trace = parse_trace((READOUT / "switch_10n.txt").read_text(), "switch", ["v(line)", "v(vc)", "v(vc_b)"])
    assert len(trace.times) == 11
    assert trace.at("v(vc_b)", 45.25e-6) == pytest.approx(0.44625)


@pytest.mark.parametrize("line, message", [
    ("readout_trace a.txt pixel=3 start=1e-5 period=1e-5", "garbled readout trace"),
    ("readout_trace a.txt pixel=3 start=0 period=1e-5 width=2e-6 count=2", "start=0"),
    ("readout_trace a.txt pixel=3 start=1e-5 period=1e-6 width=2e-6 count=2", "every"),
    ("switch_trace a.txt spot=1n first=5e-6 to_a=2e-5 to_b=2.1e-5 wait=2e-6", "out of order"),
])
def test_bad_log_line_fails(line, message):
    with pytest.raises(TraceError, match=message):
        parse_log(line)


def test_repeated_log_line_fails():
    line = "readout_trace a.txt pixel=3 start=1e-5 period=1e-5 width=2e-6 count=2\n"
    with pytest.raises(TraceError, match="a second readout_trace"):
        parse_log(line * 2)


def test_repeated_time_keeps_the_later_point():
    text = (READOUT / "switch_10n.txt").read_text().replace("6.0000000000e-06", "5.0000000000e-06")
    trace = parse_trace(text, "switch", ["v(line)", "v(vc)", "v(vc_b)"])
    assert len(trace.times) == 10
    assert trace.at("v(line)", 5e-6) == pytest.approx(0.40)


def test_band_entry_is_interpolated():
    # 2 mV low at 1 us, 0.3 mV high at 1.5 us, so the 0.75 mV band is entered at 1.2717 us
    times = [0.0, 1e-6, 1.5e-6, 2e-6]
    values = [0.0, 0.278, 0.2803, 0.2801]
    assert time_to_band(times, values, 0.28, 0.75e-3) == pytest.approx(1.27174e-6, rel=1e-4)


def test_band_never_entered_takes_the_whole_sample():
    assert time_to_band([0.0, 1e-6, 2e-6], [0.0, 0.27, 0.275], 0.28, 0.75e-3) == pytest.approx(2e-6)


# KNOWN FIGURES

def test_sample_figures(tmp_path):
    result = run_post(tmp_path, "sample", SAMPLE_FILES)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)

    # Pixel 12's first sample ends 0.6 mV above the line, pixel 3's second one enters the band
    # from 1.5 mV above at 1.4167 us
    assert values["worst_err_px"] == pytest.approx(0.04, abs=1e-6)
    assert values["shortest_sample_us"] == pytest.approx(1.416667, abs=1e-5)
    assert values["line_3_px"] == pytest.approx(3.0, abs=1e-6)
    assert values["worst_err_3_px"] == pytest.approx(0.02, abs=1e-6)
    assert values["shortest_sample_12_us"] == pytest.approx(0.74, abs=1e-5)


def test_switch_figures(tmp_path):
    result = run_post(tmp_path, "switch", SWITCH_FILES)
    assert result.returncode == 0, result.stderr
    values = parse_figures(result.stdout)

    # At 1 nA the line is 1.2 mV from A's reading 2 us after A takes it back
    assert values["worst_px"] == pytest.approx(0.08, abs=1e-6)
    assert values["line_err_10n_px"] == pytest.approx(0.04, abs=1e-6)
    assert values["line_err_1n_px"] == pytest.approx(0.08, abs=1e-6)
    # A's vC is 0.4 mV off at the judged moment, B's dips 2.5 mV while it takes the line
    assert values["vc_shift_px"] == pytest.approx(0.4e-3 / 0.015, abs=1e-6)
    assert values["vc_excursion_px"] == pytest.approx(2.5e-3 / 0.015, abs=1e-6)


# BROKEN RUNS

def test_missing_trace_fails(tmp_path):
    result = run_post(tmp_path, "sample", SAMPLE_FILES,
                      lambda name, text: None if name == "readout_sample_12.txt" else text)
    failure(result, "readout_sample_12.txt does not exist")


def test_missing_run_log_fails(tmp_path):
    result = run_post(tmp_path, "switch", SWITCH_FILES, lambda name, text: None if name == "run.log" else text)
    failure(result, "run.log does not exist")


def test_unfinished_run_fails(tmp_path):
    result = run_post(tmp_path, "switch", SWITCH_FILES,
                      lambda name, text: "\n".join(text.splitlines()[:3]) if name == "run.log" else text)
    failure(result, "no switch_trace line for readout_switch_1n.txt")


@pytest.mark.parametrize("old, new, count, message", [
    ("2.8150000000e-01", "2.81x0000000e-01", 1, "garbled numbers"),
    ("2.8150000000e-01", "nan", 1, "not a finite number"),
    ("2.8150000000e-01", "2.5", 1, "outside"),
    ("2.1500000000e-05", "2.0900000000e-05", 2, "goes back"),
    ("2.1500000000e-05", "2.0900000000e-05", 1, "time columns differ"),
    ("  2.8060000000e-01\n", "\n", 1, "columns"),
    (" time ", " t ", 1, "first line must name"),
])
def test_garbled_trace_fails(tmp_path, old, new, count, message):
    def edit(name, text):
        return text.replace(old, new, count) if name == "readout_sample_trace.txt" else text
    failure(run_post(tmp_path, "sample", SAMPLE_FILES, edit), message)


def test_short_trace_fails(tmp_path):
    def edit(name, text):
        return "\n".join(text.splitlines()[:12]) if name == "readout_sample_trace.txt" else text
    failure(run_post(tmp_path, "sample", SAMPLE_FILES, edit), "outside the trace")


def test_unsettled_reading_fails(tmp_path):
    def edit(name, text):
        return text.replace(" 2.5000000000e-05  4.4500000000e-01", " 2.5000000000e-05  4.4700000000e-01") \
            if name == "readout_switch_10n.txt" else text
    failure(run_post(tmp_path, "switch", SWITCH_FILES, edit), "has not settled")


def test_unknown_bench_fails(tmp_path):
    failure(run_post(tmp_path, "ramp", SAMPLE_FILES), "usage")
