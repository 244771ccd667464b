#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# irr_post.py  I/Q error and image rejection of the LO outputs
# ---------------------------------------------------------------------------

import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

DATA_FILE        = "irr_lo.dat"
COLUMNS          = ("time", "lo_ip", "lo_in", "lo_qp", "lo_qn",
                    "tank_i", "tank_q", "supply")
LO_OUTPUTS       = ("lo_ip", "lo_in", "lo_qp", "lo_qn")
F_MIN_HZ         = 1.0e9
F_MAX_HZ         = 4.0e9
MIN_PERIODS      = 16
MIN_SWING_V      = 0.1
HYSTERESIS       = 0.2
HARMONICS        = 7
FREQ_MATCH       = 0.01

# settling checks over the window
RAIL_MARGIN      = 0.05
AMPLITUDE_SPREAD = 0.02
FREQUENCY_DRIFT  = 5e-4

# Beyond 100 dB either way the figure is numerical noise, so it is held there.
IRR_CEILING_DB = 100.0

IQError = namedtuple("IQError", "gain_error phase_error_deg i_lead_deg irr_db")


class MeasurementError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading the waveforms
# ---------------------------------------------------------------------------

def column_name(word):
    """lo_ip and v(lo_ip) name the same column."""
    word = word.lower()
    if word.startswith("v(") and word.endswith(")"):
        word = word[2:-1]
    return word


def read_lo(path):
    """Columns of a wrdata file, as arrays keyed by COLUMNS."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    names = [column_name(word) for word in lines[0]]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasurementError(f"{path}: missing columns {' '.join(missing)}")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} values "
                                   f"for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: non-numeric value") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows of data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, names.index("time")]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")

    return {name: data[:, names.index(name)] for name in COLUMNS}


# ---------------------------------------------------------------------------
# Frequency and fundamentals
# ---------------------------------------------------------------------------

def rising_crossings(t, x):
    """Times where x rises through zero, counted once per period.

    A crossing counts only when x then goes on to the upper hysteresis level,
    so that ringing around zero on a slow edge is not taken as a period.
    """
    level = HYSTERESIS * np.max(np.abs(x))
    state_high = x[0] > 0
    arm_points = []
    for k in range(1, len(x)):
        if state_high and x[k] < -level:
            state_high = False
        elif not state_high and x[k] > level:
            state_high = True
            arm_points.append(k)

    sign_up = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    times = []
    for k in arm_points:
        before = sign_up[sign_up < k]
        if before.size:
            j = before[-1]
            times.append(t[j] - x[j] * (t[j + 1] - t[j]) / (x[j + 1] - x[j]))
    return np.unique(np.array(times))


def check_swing(name, x):
    swing = np.ptp(x)
    if swing < MIN_SWING_V:
        raise MeasurementError(f"{name} is flat ({swing * 1e3:.1f} mV peak to peak)")


def fundamental_frequency(t, x):
    """Frequency and whole-period window from the zero crossings of x."""
    edges = rising_crossings(t, x)
    periods = len(edges) - 1
    if periods < MIN_PERIODS:
        raise MeasurementError(f"{max(periods, 0)} whole periods, "
                               f"at least {MIN_PERIODS} needed")
    frequency = periods / (edges[-1] - edges[0])
    if not F_MIN_HZ <= frequency <= F_MAX_HZ:
        raise MeasurementError(f"frequency {frequency / 1e9:.3f} GHz is outside "
                               f"{F_MIN_HZ / 1e9:g} to {F_MAX_HZ / 1e9:g} GHz")
    return frequency, edges[0], edges[-1]


def phasor(t, x, frequency):
    """Complex fundamental P of x, by least squares, with x = |P| cos(w t + arg P).

    The fit carries the DC term and the low harmonics as well, so that
    the square-wave harmonics do not leak into the fundamental.
    """
    w = 2 * np.pi * frequency
    basis = [np.ones_like(t)]
    for n in range(1, HARMONICS + 1):
        basis += [np.cos(n * w * t), np.sin(n * w * t)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(basis), x, rcond=None)
    a, b = coefficients[1], coefficients[2]
    return complex(a, -b)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def check_rail_to_rail(t, outputs, edges, supply):
    """Every whole cycle of every LO output reaches both rails.

    Cycles run from one rising edge of edges to the next. A cycle counts as
    rail to rail when it rises above (1 - RAIL_MARGIN) of the supply and
    falls below RAIL_MARGIN of it.
    """
    high = (1 - RAIL_MARGIN) * supply
    low = RAIL_MARGIN * supply
    for name, x in outputs.items():
        for number, (start, stop) in enumerate(zip(edges[:-1], edges[1:]), start=1):
            cycle = x[(t >= start) & (t < stop)]
            if cycle.size == 0:
                raise MeasurementError(f"{name} has no samples in cycle {number}")
            if cycle.max() < high or cycle.min() > low:
                raise MeasurementError(
                    f"{name} swings {cycle.min():.3f} to {cycle.max():.3f} V in cycle "
                    f"{number} at {start * 1e9:.2f} ns, not rail to rail")


def check_steady(name, t, x):
    """Amplitude and frequency of one tank steady across the window.

    Each whole cycle's peak-to-peak lies within AMPLITUDE_SPREAD of their mean,
    and the frequencies of the two halves of the window agree within
    FREQUENCY_DRIFT.
    """
    edges = rising_crossings(t, x)
    if len(edges) < MIN_PERIODS + 1:
        raise MeasurementError(f"{name} tank has {max(len(edges) - 1, 0)} whole periods")
    swings = np.array([np.ptp(x[(t >= start) & (t < stop)])
                       for start, stop in zip(edges[:-1], edges[1:])])
    spread = (swings.max() - swings.min()) / swings.mean()
    if spread > AMPLITUDE_SPREAD:
        raise MeasurementError(f"{name} tank amplitude moves by {spread * 100:.2f} % "
                               f"across the window ({swings.min():.3f} to "
                               f"{swings.max():.3f} V)")

    middle = len(edges) // 2
    first = middle / (edges[middle] - edges[0])
    second = (len(edges) - 1 - middle) / (edges[-1] - edges[middle])
    drift = second / first - 1
    if abs(drift) > FREQUENCY_DRIFT:
        raise MeasurementError(f"{name} tank frequency drifts by {drift * 1e6:.0f} ppm "
                               f"between the halves of the window")


def check_settled(lo):
    """The window holds a settled, locked oscillation at full LO swing."""
    t = lo["time"]
    supply = float(np.median(lo["supply"]))
    for name in ("I", "Q"):
        check_steady(name, t, lo[f"tank_{name.lower()}"])
    edges = rising_crossings(t, lo["tank_i"])
    check_rail_to_rail(t, {name: lo[name] for name in LO_OUTPUTS}, edges, supply)


# ---------------------------------------------------------------------------
# I/Q error
# ---------------------------------------------------------------------------

# A phasor P stands for x(t) = |P| cos(w t + arg P), and I leads Q by
# arg(P_I / P_Q). With I = cos(w t) and Q = sin(w t) = cos(w t - 90 deg),
# I leads Q by +90 deg and the phase error is zero.

def wrap_deg(angle):
    """Angle in degrees, wrapped to (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def image_rejection_db(gain_error, phase_error_rad):
    """IRR = (1 + 2 (1+g) cos e + (1+g)^2) / (1 - 2 (1+g) cos e + (1+g)^2).

    Written with sin^2(e/2), which is the same ratio but keeps its precision
    when the denominator is close to zero.
    """
    a = 1 + gain_error
    s = np.sin(phase_error_rad / 2) ** 2
    wanted = (1 + a) ** 2 - 4 * a * s
    image = (1 - a) ** 2 + 4 * a * s
    ceiling = 10 ** (IRR_CEILING_DB / 10)
    if image * ceiling <= wanted:
        return IRR_CEILING_DB
    if wanted * ceiling <= image:
        return -IRR_CEILING_DB
    return float(10 * np.log10(wanted / image))


def iq_error(t, i, q):
    """Gain error, phase error, I lead and IRR of the fundamentals of i and q."""
    check_swing("I", i)
    check_swing("Q", q)

    frequency, start, stop = fundamental_frequency(t, i)
    q_frequency = fundamental_frequency(t, q)[0]
    if abs(q_frequency / frequency - 1) > FREQ_MATCH:
        raise MeasurementError(f"Q runs at {q_frequency / 1e9:.4f} GHz and "
                               f"I at {frequency / 1e9:.4f} GHz")

    window = (t >= start) & (t <= stop)
    p_i = phasor(t[window], i[window], frequency)
    p_q = phasor(t[window], q[window], frequency)

    gain_error = abs(p_q) / abs(p_i) - 1
    i_lead_deg = wrap_deg(float(np.degrees(np.angle(p_i / p_q))))
    phase_error_deg = wrap_deg(i_lead_deg - 90.0)
    irr_db = image_rejection_db(gain_error, np.radians(phase_error_deg))
    return IQError(gain_error, phase_error_deg, i_lead_deg, irr_db)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("irr_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        lo = read_lo(Path(folder) / DATA_FILE)
        check_settled(lo)
        result = iq_error(lo["time"], lo["lo_ip"] - lo["lo_in"],
                          lo["lo_qp"] - lo["lo_qn"])
    except MeasurementError as error:
        print(f"irr_post: {error}", file=sys.stderr)
        return 1

    print(f"irr_db = {result.irr_db:.4f}")
    print(f"gain_error_pct = {result.gain_error * 100:.4f}")
    print(f"phase_error_deg = {result.phase_error_deg:.4f}")
    print(f"i_lead_deg = {result.i_lead_deg:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
