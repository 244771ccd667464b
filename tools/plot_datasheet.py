#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_datasheet.py  datasheet curves from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

from model import qvco  # noqa: E402
import results_tables  # noqa: E402

CONFIG  = ROOT / "signoff" / "powqo.toml"
SIZE    = (6.4, 4.2)
DPI     = 100
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
MARKERS = {"tt": "o", "ss_cold": "v", "ss_hot": "^", "ff_cold": "s"}

# tune bench: points 0 to 7 are codes 0 to 7 at the low vtune, 8 to 15
# codes 7 to 0 at the high one
TUNE_VTUNE  = (0.2, 0.9)
TUNE_POINTS = 16
TUNE_LINE   = re.compile(r"^point (\d+) code (\d+): (.*)$")
TUNE_FIGURE = re.compile(r"^(\S+) GHz, windows differ by (\S+) %$")
SETTLED_PCT = 0.05
MODEL_STEPS = 15

# top bench: start-up waveform of one code, and the windows of its t90
STARTUP_CORNER  = "ss_hot"
STARTUP_CODE    = 7
STARTUP_COLUMNS = ("ip", "in", "qp", "qn", "en")
EARLY_WINDOW    = (92e-9, 102e-9)
FINAL_WINDOW    = (102e-9, 112e-9)
SETTLED_MOVE    = 0.01
T90_AGREEMENT   = 0.2

PN_FILE   = "pn_offsets.txt"
PN_SPOT   = 1e6
PN_AGREES = 0.01


class PlotError(Exception):
    pass


def require(path):
    if not Path(path).is_file():
        raise PlotError(f"{path} not found")
    return Path(path)


def figure():
    return plt.subplots(figsize=SIZE, dpi=DPI)


def finish(fig, axes, path):
    axes.grid(True, linewidth=0.4)
    axes.tick_params(labelsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"plot_datasheet: wrote {path}")


# ---------------------------------------------------------------------------
# Limits and corners
# ---------------------------------------------------------------------------

def configuration():
    corners, rows = results_tables.read_configuration(CONFIG)
    return corners, {row["name"]: row for row in rows}


def corner_vdd(corner):
    top = results_tables.read_toml(CONFIG)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    for document in [top] + [results_tables.read_toml(ROOT / name) for name in includes]:
        for entry in document.get("corner", []):
            if entry["name"] == corner and "vdd" in entry:
                return float(entry["vdd"])
    raise PlotError(f"corner {corner} has no vdd in {CONFIG} or its includes")


# ---------------------------------------------------------------------------
# Tuning curves
# ---------------------------------------------------------------------------

def read_tune_points(path):
    """Frequency in GHz of every code at both vtune ends, keyed by
    (code, vtune). Every point must be there and settled."""
    points = {}
    for line in require(path).read_text().splitlines():
        match = TUNE_LINE.match(line.strip())
        if not match:
            continue
        index, code, rest = int(match.group(1)), int(match.group(2)), match.group(3)
        expected = index if index < 8 else 15 - index
        if not 0 <= index < TUNE_POINTS or code != expected:
            raise PlotError(f"{path}: point {index} is code {code}, expected code {expected}")
        figures = TUNE_FIGURE.match(rest)
        if not figures:
            raise PlotError(f"{path}: point {index} code {code} has no frequency ({rest})")
        try:
            freq, drift = float(figures.group(1)), float(figures.group(2))
        except ValueError:
            raise PlotError(f"{path}: garbled point {index}: {rest}") from None
        if drift >= SETTLED_PCT:
            raise PlotError(f"{path}: point {index} code {code} did not settle ({drift} %)")
        key = (code, TUNE_VTUNE[0] if index < 8 else TUNE_VTUNE[1])
        if key in points:
            raise PlotError(f"{path}: point {index} appears twice")
        points[key] = freq
    if len(points) != TUNE_POINTS:
        raise PlotError(f"{path}: {len(points)} of {TUNE_POINTS} tune points found")
    return points


def model_curves(params, steps=MODEL_STEPS):
    vtune = np.linspace(TUNE_VTUNE[0], TUNE_VTUNE[1], steps)
    return vtune, {code: np.array([qvco.oscillation(params, code, v)["freq"]/1e9 for v in vtune])
                   for code in range(8)}


def plot_tuning(spec, out, corners, rows, parameters=None):
    source = "the run's model bench"
    if parameters is None:
        parameters = spec / "model" / "tt" / "parameters.json"
        if not parameters.is_file():
            raise PlotError(f"{parameters} not found; give --parameters to draw the model from "
                            "other parameters, named in the legend")
    else:
        source = str(parameters)
    params = qvco.from_json(json.loads(require(parameters).read_text()))
    points = {corner: read_tune_points(spec / "tune" / corner / "run.log") for corner in corners}
    vtune, curves = model_curves(params)

    fig, axes = figure()
    colours = plt.cm.viridis(np.linspace(0.0, 0.9, 8))
    for code, freq in curves.items():
        axes.plot(vtune, freq, color=colours[code], linewidth=1.2,
                  label=f"model at tt, parameters from {source}" if code == 0 else None)
        axes.annotate(str(code), (vtune[-1], freq[-1]), xytext=(4, 0), textcoords="offset points",
                      fontsize=8, va="center", color=colours[code])
    for corner in corners:
        for (code, v), freq in points[corner].items():
            axes.plot(v, freq, MARKERS[corner], markersize=5, color=colours[code],
                      markerfacecolor=colours[code] if corner == "tt" else "none", markeredgewidth=1.0)
        axes.plot([], [], MARKERS[corner], color="grey", markerfacecolor="grey" if corner == "tt" else "none",
                  label=f"extracted core, {corner}")
    low, high = rows["tune_low"]["max"], rows["tune_high"]["min"]
    for level in (low, high):
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.9,
                     label=f"band limits {low:.2f} and {high:.2f} GHz" if level == low else None)
    axes.set_xlabel("vtune (V), one curve a bank code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(TUNE_VTUNE[0] - 0.03, TUNE_VTUNE[1] + 0.06)

    # headroom above the curves for the legend
    bottom, top = axes.get_ylim()
    axes.set_ylim(bottom, top + 0.35*(top - bottom))
    axes.legend(fontsize=7, loc="upper center", ncol=2, frameon=True, framealpha=0.9)
    finish(fig, axes, out / "tuning.png")


# ---------------------------------------------------------------------------
# Image rejection
# ---------------------------------------------------------------------------

def plot_image_rejection(spec, out, corners, rows):
    row = rows["image_rejection"]
    values = results_tables.read_values(spec / "values.csv", corners, list(rows.values()))
    fig, axes = figure()
    held = row.get("corners", corners)
    width = 0.16
    for offset, corner in enumerate(held):
        entries = sorted((sample, value) for _, value, sample in values.get(("image_rejection", corner), []))
        if [sample for sample, _ in entries] != list(range(1, row["samples"] + 1)):
            raise PlotError(f"{spec / 'values.csv'}: image_rejection at {corner} holds samples "
                            f"{[sample for sample, _ in entries]}, expected 1 to {row['samples']}")
        samples = np.array([sample for sample, _ in entries]) + (offset - (len(held) - 1)/2)*width
        axes.plot(samples, [value for _, value in entries], MARKERS[corner], color=COLOURS[corner],
                  markersize=5, label=corner)
    axes.axhline(row["min"], color="grey", linestyle="--", linewidth=0.9)
    axes.annotate(f"limit {row['min']:g} dB", (0.6, row["min"]), xytext=(0, 3), textcoords="offset points",
                  fontsize=8, color="dimgrey")
    axes.set_xlabel("mismatch sample, the same seeds at every corner")
    axes.set_ylabel("image rejection (dB), extracted core")
    axes.set_xticks(range(1, row["samples"] + 1))
    axes.set_xlim(0.4, row["samples"] + 0.6)
    axes.set_ylim(0, None)
    axes.legend(fontsize=8, ncol=len(held), loc="lower right", frameon=True, framealpha=0.9)
    finish(fig, axes, out / "image_rejection.png")


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def read_waveform(path):
    """Time and the saved nodes from wrdata, which writes a time column
    before each vector. Every time column must be the same."""
    try:
        data = np.loadtxt(require(path), ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} does not parse: {error}") from None
    if data.shape[1] != 2*len(STARTUP_COLUMNS) or data.shape[0] < 100:
        raise PlotError(f"{path}: {data.shape[1]} columns and {data.shape[0]} lines, "
                        f"expected {2*len(STARTUP_COLUMNS)} columns of a whole run")
    time = data[:, 0]
    if not np.array_equal(data[:, 0::2], np.repeat(time[:, None], len(STARTUP_COLUMNS), axis=1)):
        raise PlotError(f"{path}: the time columns differ")
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) <= 0):
        raise PlotError(f"{path}: time does not rise or a value is not finite")
    return time, dict(zip(STARTUP_COLUMNS, data[:, 1::2].T))


def crossing(time, signal, level, start=0.0):
    """First rising crossing of level after start, interpolated."""
    above = (signal >= level) & (time >= start)
    index = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    if index.size == 0:
        return None
    k = index[0]
    return time[k - 1] + (level - signal[k - 1])*(time[k] - time[k - 1])/(signal[k] - signal[k - 1])


def startup_figures(time, nodes, vdd):
    """en instant, final peak-to-peak amplitude and t90 from en, as the top
    bench measures them."""
    tank = nodes["ip"] - nodes["in"]
    enable = crossing(time, nodes["en"], vdd/2)
    swings = []
    for start, end in (EARLY_WINDOW, FINAL_WINDOW):
        window = (time >= start) & (time <= end)
        if not window.any():
            raise PlotError(f"the waveform ends before {end*1e9:g} ns")
        swings.append(tank[window].max() - tank[window].min())
    early, final = swings
    if enable is None:
        raise PlotError("the waveform holds no en edge")
    if final <= 0:
        raise PlotError("the tank does not oscillate in the last 10 ns")
    if abs(final - early)/final >= SETTLED_MOVE:
        raise PlotError(f"the tank swing moved from {early:.4f} to {final:.4f} Vpp over the last 20 ns")
    t90 = crossing(time, tank, 0.45*final)
    if t90 is None or t90 <= enable:
        raise PlotError("the tank never reaches 90 % of its final amplitude")
    return enable, final, t90 - enable


def logged_t90(path, code):
    pattern = re.compile(rf"^code {code}: amplitude \S+ Vpp differential, moved \S+ % over 10 ns, t90 (\S+) ns$")
    for line in require(path).read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            return float(match.group(1))
    raise PlotError(f"{path} holds no t90 of code {code}")


def plot_startup(spec, out, rows):
    folder = spec / "top" / STARTUP_CORNER
    time, nodes = read_waveform(folder / f"top_start_code{STARTUP_CODE}.txt")
    enable, final, t90 = startup_figures(time, nodes, corner_vdd(STARTUP_CORNER))
    logged = logged_t90(folder / "run.log", STARTUP_CODE)
    if abs(t90*1e9 - logged) > T90_AGREEMENT:
        raise PlotError(f"t90 from the waveform is {t90*1e9:.2f} ns, the run log gives {logged:.2f} ns")
    print(f"plot_datasheet: start-up at {STARTUP_CORNER}, code {STARTUP_CODE}: t90 {t90*1e9:.2f} ns "
          f"from the waveform, {logged:.2f} ns in the run log")

    fig, axes = figure()
    axes.plot((time - enable)*1e9, nodes["ip"] - nodes["in"], color="tab:blue", linewidth=0.3,
              label=f"v(ip) - v(in), extracted core, {STARTUP_CORNER}, code {STARTUP_CODE}")
    for sign in (1, -1):
        axes.axhline(sign*0.45*final, color="black", linestyle="--", linewidth=0.9,
                     label="90 % of the final amplitude" if sign == 1 else None)
    axes.axvline(t90*1e9, color="tab:red", linewidth=0.9, label=f"t90 = {t90*1e9:.1f} ns")
    limit = rows["startup_time"]["max"]
    axes.axvline(limit, color="grey", linestyle=":", linewidth=1.2, label=f"limit {limit:g} ns")
    axes.set_xlabel("time from en (ns)")
    axes.set_ylabel("I tank voltage, differential (V)")
    axes.set_xlim(-2, (time[-1] - enable)*1e9)
    legend = axes.legend(fontsize=8, loc="lower left", frameon=True, framealpha=0.9)
    legend.legend_handles[0].set_linewidth(1.5)
    finish(fig, axes, out / "startup.png")


# ---------------------------------------------------------------------------
# Phase noise
# ---------------------------------------------------------------------------

def read_offsets(path):
    """Offset in Hz and total phase noise in dBc/Hz from pn_offsets.txt."""
    names = None
    for line in require(path).read_text().splitlines():
        if line.startswith("# columns:"):
            names = line.split(":", 1)[1].split()
    if not names or "offset_hz" not in names or "total" not in names:
        raise PlotError(f"{path} has no columns line naming offset_hz and total")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} does not parse: {error}") from None
    if data.shape[1] != len(names) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: {data.shape[1]} columns for {len(names)} names, or too few lines")
    return data[:, names.index("offset_hz")], data[:, names.index("total")]


def plot_phase_noise(spec, out, corners, rows):
    row = rows["phase_noise"]
    values = results_tables.read_values(spec / "values.csv", corners, list(rows.values()))
    fig, axes = figure()
    for corner in corners:
        offset, total = read_offsets(spec / "pnoise" / corner / PN_FILE)
        spot = np.flatnonzero(np.isclose(offset, PN_SPOT, rtol=1e-6))
        table = values.get(("phase_noise", corner))
        if spot.size != 1 or not table:
            raise PlotError(f"no phase noise at 1 MHz for {corner} in {PN_FILE} or values.csv")
        if abs(total[spot[0]] - table[0][1]) > PN_AGREES:
            raise PlotError(f"{corner}: {PN_FILE} gives {total[spot[0]]:.3f} dBc/Hz at 1 MHz, "
                            f"values.csv {table[0][1]:.2f}")
        axes.semilogx(offset, total, color=COLOURS[corner], linewidth=1.2, label=corner)
    axes.plot(PN_SPOT, row["max"], "x", color="grey", markersize=8, markeredgewidth=1.5,
              label=f"limit {row['max']:g} dBc/Hz at 1 MHz")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz),\nLeeson estimate from the model")
    axes.legend(fontsize=8, frameon=True, framealpha=0.9)
    finish(fig, axes, out / "phase_noise.png")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

PLOTS = ("tuning", "image_rejection", "startup", "phase_noise")


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet's curves from a sign-off run")
    parser.add_argument("--spec", type=Path, required=True, help="the run's spec folder of powqo")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--parameters", type=Path,
                        help="model parameters for the tuning curves in place of the run's own")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=PLOTS)
    arguments = parser.parse_args(argv)

    try:
        if not arguments.spec.is_dir():
            raise PlotError(f"{arguments.spec} not found")
        corners, rows = configuration()
        arguments.out.mkdir(parents=True, exist_ok=True)
        if "tuning" in arguments.only:
            plot_tuning(arguments.spec, arguments.out, corners, rows, arguments.parameters)
        if "image_rejection" in arguments.only:
            plot_image_rejection(arguments.spec, arguments.out, corners, rows)
        if "startup" in arguments.only:
            plot_startup(arguments.spec, arguments.out, rows)
        if "phase_noise" in arguments.only:
            plot_phase_noise(arguments.spec, arguments.out, corners, rows)
    except (PlotError, results_tables.TableError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
