# ---------------------------------------------------------------------------
# test_plot_datasheet.py  readers and start-up figures of the curves
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import plot_datasheet as plots  # noqa: E402

VDD = 1.14


def tune_log(drift="0.001", skip=None):
    lines = ["tran simulation interrupted"]
    for index in range(16):
        if index == skip:
            continue
        code = index if index < 8 else 15 - index
        freq = 2.7 - 0.07*code - (0.1 if index >= 8 else 0.0)
        lines.append(f"point {index} code {code}: {freq:g} GHz, windows differ by {drift} %")
    return "\n".join(lines) + "\n"


def startup_file(path, tau=10e-9, final=0.6, freq=2.5e9, step=10e-12):
    """wrdata columns of a tank that grows as 1 - exp(-t/tau) from en."""
    time = np.arange(0.0, 112e-9 + step/2, step)
    en = np.clip((time - 1e-9)/100e-12, 0.0, 1.0)*VDD
    since = np.clip(time - 1.05e-9, 0.0, None)
    tank = final*(1.0 - np.exp(-since/tau))*np.sin(2*np.pi*freq*since)
    nodes = [0.6 + tank/2, 0.6 - tank/2, 0.6 + tank/2, 0.6 - tank/2, en]
    columns = []
    for node in nodes:
        columns += [time, node]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


# ---------------------------------------------------------------------------
# Tune points
# ---------------------------------------------------------------------------

def test_tune_points(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(tune_log())
    points = plots.read_tune_points(path)
    assert len(points) == 16
    assert points[(0, 0.2)] == pytest.approx(2.7, abs=1e-9)
    assert points[(7, 0.2)] == pytest.approx(2.21, abs=1e-9)
    assert points[(7, 0.9)] == pytest.approx(2.11, abs=1e-9)
    assert points[(0, 0.9)] == pytest.approx(2.6, abs=1e-9)


@pytest.mark.parametrize("text, message", [
    (tune_log(skip=9), "15 of 16"),
    (tune_log(drift="0.2"), "did not settle"),
    (tune_log().replace("point 3 code 3", "point 3 code 4"), "expected code 3"),
    (tune_log().replace("point 5 code 5: 2.35 GHz, windows differ by 0.001 %",
                        "point 5 code 5: no oscillation found"), "no frequency"),
])
def test_bad_tune_log_fails(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_tune_points(path)


def test_missing_tune_log_names_the_file(tmp_path):
    with pytest.raises(plots.PlotError, match="run.log not found"):
        plots.read_tune_points(tmp_path / "run.log")


# ---------------------------------------------------------------------------
# Start-up waveform
# ---------------------------------------------------------------------------

def test_startup_figures(tmp_path):
    time, nodes = plots.read_waveform(startup_file(tmp_path / "start.txt"))
    enable, final, t90 = plots.startup_figures(time, nodes, VDD)
    assert enable == pytest.approx(1.05e-9, abs=1e-12)
    assert final == pytest.approx(1.2, rel=1e-3)

    # 90 % of the envelope after tau ln 10, then within a period
    assert 10e-9*np.log(10) - 1e-11 < t90 < 10e-9*np.log(10) + 0.4e-9


def test_waveform_with_shifted_time_fails(tmp_path):
    path = startup_file(tmp_path / "start.txt")
    data = np.loadtxt(path)
    data[5, 4] += 1e-12
    np.savetxt(path, data)
    with pytest.raises(plots.PlotError, match="time columns"):
        plots.read_waveform(path)


def test_waveform_with_a_column_short_fails(tmp_path):
    path = startup_file(tmp_path / "start.txt")
    np.savetxt(path, np.loadtxt(path)[:, :8])
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_waveform(path)


@pytest.mark.parametrize("tau, final, message", [(1.0, 0.6, "swing moved"), (10e-9, 0.0, "does not oscillate")])
def test_tank_still_growing_or_dead_fails(tmp_path, tau, final, message):
    time, nodes = plots.read_waveform(startup_file(tmp_path / "start.txt", tau=tau, final=final))
    with pytest.raises(plots.PlotError, match=message):
        plots.startup_figures(time, nodes, VDD)


def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert plots.crossing(time, np.array([0.0, 0.0, 2.0, 2.0]), 0.5) == pytest.approx(1.25)
    assert plots.crossing(time, np.array([0.0, 2.0, 0.0, 2.0]), 1.0, start=1.5) == pytest.approx(2.5)
    assert plots.crossing(time, np.zeros(4), 1.0) is None


# ---------------------------------------------------------------------------
# Phase-noise file
# ---------------------------------------------------------------------------

def test_offsets_file(tmp_path):
    path = tmp_path / "pn_offsets.txt"
    path.write_text("# columns: offset_hz  total  tank\n1e4 -76.0 -76.3\n1e6 -115.96 -116.28\n")
    offset, total = plots.read_offsets(path)
    assert offset.tolist() == [1e4, 1e6]
    assert total.tolist() == [-76.0, -115.96]


def test_offsets_file_without_columns_fails(tmp_path):
    path = tmp_path / "pn_offsets.txt"
    path.write_text("1e4 -76.0 -76.3\n1e6 -115.96 -116.28\n")
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_offsets(path)
