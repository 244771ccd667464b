# ---------------------------------------------------------------------------
# test_irr_post.py  I/Q error post script of the irr bench
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import irr_post  # noqa: E402

FREQUENCY = 2.44e9
STEP      = 1e-12
PERIODS   = 24
VDD       = 1.2
FIGURE    = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# ---------------------------------------------------------------------------
# Signals
# ---------------------------------------------------------------------------

def time_axis(frequency=FREQUENCY, periods=PERIODS):
    return np.arange(0.0, periods / frequency, STEP)


def sine(t, amplitude=1.0, lag_deg=0.0, frequency=FREQUENCY):
    return amplitude * np.cos(2 * np.pi * frequency * t - np.radians(lag_deg))


def square(t, delay, high=VDD, rise=25e-12, fall=35e-12, frequency=FREQUENCY):
    """Rail-to-rail wave with straight edges, rising at delay."""
    phase = ((t - delay) * frequency) % 1.0
    r, f = rise * frequency, fall * frequency
    return high * np.interp(phase, [0, r, 0.5, 0.5 + f, 1], [0, 1, 1, 0, 0])


def buffer_outputs(t, q_delay, q_high=VDD, frequency=FREQUENCY):
    """lo_ip, lo_in, lo_qp, lo_qn, with Q delayed from I by q_delay."""
    period = 1 / frequency
    start = 0.13 * period
    return (square(t, start, frequency=frequency),
            square(t, start + period / 2, frequency=frequency),
            square(t, start + q_delay, q_high, frequency=frequency),
            square(t, start + q_delay + period / 2, q_high, frequency=frequency))


def tank_voltages(t, q_delay, frequency=FREQUENCY, amplitude=0.4):
    """Differential I and Q tank voltages, leading the LO outputs by 0.13 period."""
    return (amplitude * np.sin(2 * np.pi * frequency * t),
            amplitude * np.sin(2 * np.pi * frequency * (t - q_delay)))


def window(t, q_delay, q_high=VDD, frequency=FREQUENCY):
    """Every column after time of a settled window."""
    return (*buffer_outputs(t, q_delay, q_high, frequency),
            *tank_voltages(t, q_delay, frequency), np.full_like(t, VDD))


def closed_form_irr_db(gain_error, phase_error_deg):
    """Wanted over image sideband of a quadrature mixer with these errors."""
    a = (1 + gain_error) * np.exp(1j * np.radians(phase_error_deg))
    return 20 * np.log10(abs(1 + a) / abs(1 - a))


def write_lo(folder, t, columns, names=irr_post.COLUMNS):
    assert len(columns) + 1 == len(names)
    lines = [" ".join(f"{name:<16}" for name in names)]
    data = np.column_stack([t, *columns])
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    (folder / irr_post.DATA_FILE).write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/irr_post.py"], cwd=ROOT,
                          env=environment, capture_output=True, text=True,
                          timeout=60)


def figures(stdout):
    return {m.group(1): float(m.group(2))
            for m in map(FIGURE.match, stdout.splitlines()) if m}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_phase_convention():
    t = time_axis()
    result = irr_post.iq_error(t, sine(t), np.sin(2 * np.pi * FREQUENCY * t))
    assert result.i_lead_deg == pytest.approx(90.0, abs=1e-6)
    assert result.phase_error_deg == pytest.approx(0.0, abs=1e-6)
    assert result.gain_error == pytest.approx(0.0, abs=1e-8)
    assert result.irr_db > 60


def test_three_percent_two_degrees():
    # IRR = 10 log10((1 + 2.06 cos 2 + 1.0609) / (1 - 2.06 cos 2 + 1.0609))
    t = time_axis()
    result = irr_post.iq_error(t, sine(t), sine(t, 1.03, 92.0))
    assert result.gain_error == pytest.approx(0.03, abs=1e-6)
    assert result.phase_error_deg == pytest.approx(2.0, abs=1e-4)
    assert result.i_lead_deg == pytest.approx(92.0, abs=1e-4)
    assert result.irr_db == pytest.approx(32.8143, abs=1e-3)
    assert result.irr_db == pytest.approx(closed_form_irr_db(0.03, 2.0), abs=1e-3)


def test_irr_formula_against_sidebands():
    for gain_error, phase_error in ((0.0, 5.0), (-0.05, 0.0), (0.02, -3.0), (0.1, 170.0)):
        expected = closed_form_irr_db(gain_error, phase_error)
        got = irr_post.image_rejection_db(gain_error, np.radians(phase_error))
        assert got == pytest.approx(expected, abs=1e-9)


def test_swapped_pair_reads_far_below_zero():
    t = time_axis()
    result = irr_post.iq_error(t, sine(t), sine(t, 1.0, -90.0))
    assert result.irr_db < -20
    assert result.i_lead_deg == pytest.approx(-90.0, abs=1e-4)
    assert abs(result.phase_error_deg) == pytest.approx(180.0, abs=1e-4)


def test_nearly_swapped_pair():
    t = time_axis()
    result = irr_post.iq_error(t, sine(t), sine(t, 1.02, -85.0))
    assert result.i_lead_deg == pytest.approx(-85.0, abs=1e-4)
    assert result.phase_error_deg == pytest.approx(-175.0, abs=1e-4)
    assert result.irr_db == pytest.approx(closed_form_irr_db(0.02, -175.0), abs=1e-3)
    assert result.irr_db < -20


@pytest.mark.parametrize("q_amplitude, q_lag", [
    (1.04, 93.0),    # Q larger, lagging by more than 90
    (0.96, 93.0),    # I larger, lagging by more than 90
    (1.04, 87.0),    # Q larger, lagging by less than 90
    (0.96, 87.0),    # I larger, lagging by less than 90
])
def test_signs_of_unequal_errors(q_amplitude, q_lag):
    t = time_axis()
    result = irr_post.iq_error(t, sine(t), sine(t, q_amplitude, q_lag))
    assert result.gain_error == pytest.approx(q_amplitude - 1, abs=1e-6)
    assert result.phase_error_deg == pytest.approx(q_lag - 90, abs=1e-4)
    expected = closed_form_irr_db(q_amplitude - 1, q_lag - 90)
    assert result.irr_db == pytest.approx(expected, abs=1e-3)


def test_larger_error_gives_lower_irr():
    t = time_axis()
    small = irr_post.iq_error(t, sine(t), sine(t, 1.01, 91.0))
    large = irr_post.iq_error(t, sine(t), sine(t, 1.02, 92.0))
    assert small.irr_db - large.irr_db == pytest.approx(6.02, abs=0.05)


# ---------------------------------------------------------------------------
# Square waves with finite edges
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("skew_ps, q_high", [(3.0, VDD * 1.02), (-3.0, VDD / 1.02)])
def test_square_waves(skew_ps, q_high):
    t = time_axis()
    period = 1 / FREQUENCY
    ip, in_, qp, qn = buffer_outputs(t, period / 4 + skew_ps * 1e-12, q_high)
    result = irr_post.iq_error(t, ip - in_, qp - qn)

    lag = 90 + 360 * skew_ps * 1e-12 * FREQUENCY
    gain_error = q_high / VDD - 1
    assert result.i_lead_deg == pytest.approx(lag, abs=0.02)
    assert result.phase_error_deg == pytest.approx(lag - 90, abs=0.02)
    assert result.gain_error == pytest.approx(gain_error, abs=1e-4)
    assert result.irr_db == pytest.approx(closed_form_irr_db(gain_error, lag - 90), abs=0.05)


def test_swapped_square_waves():
    t = time_axis()
    ip, in_, qp, qn = buffer_outputs(t, -1 / FREQUENCY / 4)
    result = irr_post.iq_error(t, ip - in_, qp - qn)
    assert result.i_lead_deg == pytest.approx(-90.0, abs=0.02)
    assert result.irr_db < -20


@pytest.mark.parametrize("frequency", [2.15e9, 2.75e9])
def test_square_waves_at_span_ends(frequency):
    t = time_axis(frequency)
    period = 1 / frequency
    ip, in_, qp, qn = buffer_outputs(t, period / 4 + 2e-12, frequency=frequency)
    result = irr_post.iq_error(t, ip - in_, qp - qn)
    assert result.phase_error_deg == pytest.approx(360 * 2e-12 * frequency, abs=0.02)
    assert result.gain_error == pytest.approx(0.0, abs=1e-4)


# ---------------------------------------------------------------------------
# Settling checks
# ---------------------------------------------------------------------------

def chirped_window(drift=0.0, growth=0.0, periods=PERIODS):
    """Settled window whose frequency and tank amplitude change linearly.

    drift is the relative frequency change from start to end and growth the
    relative amplitude change. The LO outputs switch at the tank's zero
    crossings with steep, rail-to-rail edges.
    """
    t = time_axis(periods=periods)
    span = t[-1]
    phase = 2 * np.pi * FREQUENCY * (t + 0.5 * drift * t ** 2 / span)
    amplitude = 0.4 * (1 + growth * t / span)

    def lo(offset):
        return VDD * np.clip(0.5 + 4 * np.sin(phase - offset), 0, 1)

    columns = (lo(0), lo(np.pi), lo(np.pi / 2), lo(3 * np.pi / 2),
               amplitude * np.sin(phase), amplitude * np.sin(phase - np.pi / 2),
               np.full_like(t, VDD))
    return {"time": t, **dict(zip(irr_post.COLUMNS[1:], columns))}


def test_settled_window_passes():
    lo = chirped_window()
    irr_post.check_settled(lo)
    result = irr_post.iq_error(lo["time"], lo["lo_ip"] - lo["lo_in"], lo["lo_qp"] - lo["lo_qn"])
    assert result.i_lead_deg == pytest.approx(90.0, abs=0.05)


# The halves' frequencies differ by about half the end-to-end drift, so 6e-4
# reads 3e-4 and 1.5e-3 reads 7.5e-4 against the 5e-4 allowed.
@pytest.mark.parametrize("drift", [6e-4, -6e-4])
def test_small_drift_passes(drift):
    irr_post.check_settled(chirped_window(drift=drift))


@pytest.mark.parametrize("drift", [1.5e-3, -1.5e-3])
def test_drifting_frequency_fails(drift):
    with pytest.raises(irr_post.MeasurementError, match="drifts by"):
        irr_post.check_settled(chirped_window(drift=drift))


@pytest.mark.parametrize("growth", [0.015, -0.015])
def test_small_amplitude_change_passes(growth):
    irr_post.check_settled(chirped_window(growth=growth))


@pytest.mark.parametrize("growth", [0.03, -0.03])
def test_drifting_amplitude_fails(growth):
    with pytest.raises(irr_post.MeasurementError, match="amplitude moves"):
        irr_post.check_settled(chirped_window(growth=growth))


@pytest.mark.parametrize("output", irr_post.LO_OUTPUTS)
@pytest.mark.parametrize("level", [0.5, 1.5])
def test_one_short_cycle_fails(output, level):
    # One cycle of one output becomes a pulse that misses a rail: scaled by
    # 0.5 it never reaches the top, lifted by 0.5 V it never reaches vss.
    lo = chirped_window()
    t = lo["time"]
    cycle = (t >= 10 / FREQUENCY) & (t < 11 / FREQUENCY)
    if level < 1:
        lo[output][cycle] *= level
    else:
        lo[output][cycle] = np.minimum(lo[output][cycle] + 0.5, VDD)
    with pytest.raises(irr_post.MeasurementError, match=f"{output} swings .* not rail to rail"):
        irr_post.check_settled(lo)


def test_rail_margin_scales_with_supply():
    # LO outputs of 1.2 V read against a 1.4 V supply miss the top rail.
    lo = chirped_window()
    lo["supply"] = np.full_like(lo["time"], 1.4)
    with pytest.raises(irr_post.MeasurementError, match="not rail to rail"):
        irr_post.check_settled(lo)


def test_dying_tank_fails(tmp_path):
    # The LO outputs shrink to pulses while the tank amplitude dips.
    lo = chirped_window()
    t = lo["time"]
    dip = 1 - 0.8 * np.exp(-((t - t[-1] / 2) / 2e-9) ** 2)
    for name in ("tank_i", "tank_q"):
        lo[name] = lo[name] * dip
    for name in irr_post.LO_OUTPUTS:
        lo[name] = VDD / 2 + (lo[name] - VDD / 2) * dip
    write_lo(tmp_path, t, [lo[name] for name in irr_post.COLUMNS[1:]])
    assert_fails(tmp_path, "amplitude moves")


# ---------------------------------------------------------------------------
# Whole script on files
# ---------------------------------------------------------------------------

def test_script_prints_figures(tmp_path):
    t = time_axis()
    write_lo(tmp_path, t, window(t, 1 / FREQUENCY / 4 + 2e-12, VDD * 1.03))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr

    printed = figures(result.stdout)
    assert set(printed) == {"irr_db", "gain_error_pct", "phase_error_deg", "i_lead_deg"}
    phase_error = 360 * 2e-12 * FREQUENCY
    assert printed["gain_error_pct"] == pytest.approx(3.0, abs=0.01)
    assert printed["phase_error_deg"] == pytest.approx(phase_error, abs=0.02)
    assert printed["i_lead_deg"] == pytest.approx(90 + phase_error, abs=0.02)
    assert printed["irr_db"] == pytest.approx(closed_form_irr_db(0.03, phase_error), abs=0.05)


def test_script_reads_voltage_names(tmp_path):
    t = time_axis()
    names = ["time", "v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)", "tank_i", "tank_q",
             "supply"]
    write_lo(tmp_path, t, window(t, 1 / FREQUENCY / 4), names)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["i_lead_deg"] == pytest.approx(90.0, abs=0.02)


def assert_fails(folder, reason):
    result = run_post(folder)
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert reason in result.stderr


def test_missing_file_fails(tmp_path):
    assert_fails(tmp_path, "no such file")


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "irr_lo_garbled.dat", tmp_path / irr_post.DATA_FILE)
    assert_fails(tmp_path, "non-numeric")


def test_truncated_row_fails(tmp_path):
    shutil.copy(CASES / "irr_lo_truncated.dat", tmp_path / irr_post.DATA_FILE)
    assert_fails(tmp_path, "values for")


def test_missing_column_fails(tmp_path):
    t = time_axis()
    columns = window(t, 1 / FREQUENCY / 4)
    names = [name for name in irr_post.COLUMNS if name != "lo_qn"]
    write_lo(tmp_path, t, columns[:3] + columns[4:], names)
    assert_fails(tmp_path, "missing columns lo_qn")


@pytest.mark.parametrize("flat_phase", ["I", "Q"])
def test_flat_signal_fails(tmp_path, flat_phase):
    t = time_axis()
    ip, in_, qp, qn, tank_i, tank_q, supply = window(t, 1 / FREQUENCY / 4)
    flat = np.full_like(t, VDD / 2)
    if flat_phase == "I":
        ip, in_ = flat, flat + 1e-3
    else:
        qp, qn = flat, flat + 1e-3
    write_lo(tmp_path, t, (ip, in_, qp, qn, tank_i, tank_q, supply))
    assert_fails(tmp_path, "lo_ip" if flat_phase == "I" else "lo_qp")


def test_too_few_periods_fail(tmp_path):
    t = time_axis(periods=6)
    write_lo(tmp_path, t, window(t, 1 / FREQUENCY / 4))
    assert_fails(tmp_path, "whole periods")


@pytest.mark.parametrize("frequency", [0.5e9, 5.0e9])
def test_frequency_out_of_range_fails(tmp_path, frequency):
    t = time_axis(frequency)
    write_lo(tmp_path, t, window(t, 1 / frequency / 4, frequency=frequency))
    assert_fails(tmp_path, "outside")


def test_unset_folder_fails():
    environment = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "benches/irr_post.py"], cwd=ROOT,
                            env=environment, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert figures(result.stdout) == {}
