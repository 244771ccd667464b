#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# selftest.py  sequencer RTL through d_cosim against the whole macro
# ---------------------------------------------------------------------------

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from irr_post import column_name  # noqa: E402
from model import blocks  # noqa: E402
from model.bench import SETTLED_BIAS_MV, SETTLED_DRIFT_PCT  # noqa: E402

TEMPLATE    = ROOT / "benches" / "selftest.sp"
SOURCES     = (ROOT / "logic" / "powqo_seq_cosim.sv", ROOT / "logic" / "powqo_seq.sv")
WRAPPER     = "powqo_seq_cosim"
DATA_FILE   = "selftest.dat"

# The reference runs at 250 MHz in place of 32 MHz, so that both windows
# and their settling fit into some 250 ns of transistor simulation. It runs
# above div_out here, so the counter moves at most once between two samples,
# and seq_tb keeps the product's 32 MHz. Twenty periods (80 ns) is the
# shortest window in which codes 0 and 7 differ by two counts at every
# corner, 414 MHz apart at ff_cold in the model's table. Nine periods of
# settling give code 7 28 ns from the band step to its window.
CLOCK_PERIOD  = 4e-9
CLOCK_DELAY   = 4e-9
RESET_END     = 2e-9
START_TIME    = 10e-9
SETTLE_CYCLES = 9
WINDOW_CYCLES = 20
CODES         = (0, 7)
DIVIDE        = 16

NOISE_STEP    = 50e-12
NOISE_END     = 30e-9
NOISE_SEED    = 1

LOGIC_LOW   = 0.1
LOGIC_HIGH  = 0.9
BIAS_NODES  = ("xdut.xrf.vtail", "xdut.xrf.vpg", "xdut.xrf.xcore.xi.t", "xdut.xrf.xcore.xq.t")
COUNT_BITS  = tuple(f"c{bit}" for bit in range(11, -1, -1))
STATUS      = ("s_order", "s_range", "s_fc2", "s_fc1", "s_fc0", "s_fail", "s_done", "s_busy")
BAND_PINS   = ("b2", "b1", "b0")
COLUMNS     = (("time", "xdut.xrf.ip", "xdut.xrf.in", "div_out", "clk", "test_en")
               + BAND_PINS + BIAS_NODES + COUNT_BITS + STATUS)


class MeasurementError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading the run
# ---------------------------------------------------------------------------

def read_data(path, columns=COLUMNS):
    """Columns of a wrdata file with its names in the first line. A missing
    column, a short or non-numeric row, or a time that does not increase
    fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path.name}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path.name}: fewer than two rows of data")
    names = [column_name(word) for word in lines[0]]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path.name}: missing columns {' '.join(missing)}")
    try:
        data = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path.name}: non-numeric value") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path.name}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path.name}: non-finite value")
    time = data[:, names.index("time")]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path.name}: time does not increase")
    return {name: data[:, names.index(name)] for name in columns}


# ---------------------------------------------------------------------------
# Crossings and frequency
# ---------------------------------------------------------------------------

def crossings(time, signal, level, rising=True):
    """Interpolated times at which signal passes level in one direction."""
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0)*(t1 - t0)/(v1 - v0)


def frequency(edges, start, stop, minimum=3):
    """Frequency from the whole periods between the first and the last
    edge inside start to stop, and those two edges."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < minimum:
        raise MeasurementError(f"{len(inside)} edges between {start*1e9:.2f} and "
                               f"{stop*1e9:.2f} ns, at least {minimum} needed")
    return (len(inside) - 1)/(inside[-1] - inside[0]), inside[0], inside[-1]


def mean_over(time, signal, start, stop):
    """Time average of signal from start to stop."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"no data over {start*1e9:.2f} to {stop*1e9:.2f} ns")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, signal)
    return np.sum(0.5*(v[1:] + v[:-1])*np.diff(t))/(stop - start)


def expected_count(tank_hz, window_s):
    return tank_hz/DIVIDE*window_s


# ---------------------------------------------------------------------------
# Logic levels
# ---------------------------------------------------------------------------

def logic_level(value, vdd):
    """0 or 1 for a clean level, else an error: a bit between the levels
    was never driven."""
    if value <= LOGIC_LOW*vdd:
        return 0
    if value >= LOGIC_HIGH*vdd:
        return 1
    raise MeasurementError(f"level {value:.3f} V is neither 0 nor 1 at vdd {vdd} V")


def read_word(data, names, when, vdd):
    """Value of the bits named, most significant first, at time when."""
    if not (data["time"][0] <= when <= data["time"][-1]):
        raise MeasurementError(f"no data at {when*1e9:.2f} ns")
    word = 0
    for name in names:
        word = 2*word + logic_level(np.interp(when, data["time"], data[name]), vdd)
    return word


def pin_code(data, start, stop, vdd):
    """Band code on the macro's pins if it holds over start to stop, else None."""
    inside = (data["time"] >= start) & (data["time"] <= stop)
    if not np.any(inside):
        raise MeasurementError(f"no data over {start*1e9:.2f} to {stop*1e9:.2f} ns")
    code = 0
    for name in BAND_PINS:
        low, high = np.min(data[name][inside]), np.max(data[name][inside])
        if high <= LOGIC_LOW*vdd:
            bit = 0
        elif low >= LOGIC_HIGH*vdd:
            bit = 1
        else:
            return None
        code = 2*code + bit
    return code


def held_high(data, name, start, stop, vdd):
    inside = (data["time"] >= start) & (data["time"] <= stop)
    if not np.any(inside):
        raise MeasurementError(f"no data over {start*1e9:.2f} to {stop*1e9:.2f} ns")
    return bool(np.min(data[name][inside]) >= LOGIC_HIGH*vdd)


# ---------------------------------------------------------------------------
# Windows
# ---------------------------------------------------------------------------

def launching_edge(clock_edges, when):
    """Index of the last clock edge before when."""
    index = np.searchsorted(clock_edges, when) - 1
    if index < 0:
        raise MeasurementError(f"no clock edge before {when*1e9:.2f} ns")
    return int(index)


def code_starts(data, clock_edges, vdd):
    """Clock edges at which each code began: test_en rising for the first,
    a band pin rising for the next."""
    half = vdd/2
    test_rise = crossings(data["time"], data["test_en"], half)
    band_rise = np.sort(np.concatenate([crossings(data["time"], data[name], half)
                                        for name in BAND_PINS]))
    if len(test_rise) < 1:
        raise MeasurementError("test_en never rises on the macro's pin")
    if len(band_rise) < 1:
        raise MeasurementError("no band pin ever rises")
    return [launching_edge(clock_edges, test_rise[0]),
            launching_edge(clock_edges, band_rise[0])]


def window_edges(clock_edges, start_index, settle=SETTLE_CYCLES, window=WINDOW_CYCLES):
    """Times of the edges that bound a code's count. Each sample shows the
    counter of two edges earlier, so the count covers settle - 2 to
    settle - 2 + window edges after the code began. count is read one
    edge after the window closes."""
    first = start_index + settle - 2
    last = first + window
    read = start_index + settle + window + 1
    if read >= len(clock_edges):
        raise MeasurementError(f"the run ends before the count of the window from "
                               f"clock edge {start_index} is read")
    return clock_edges[first], clock_edges[last], clock_edges[read]


def measure_window(data, start, stop, vdd):
    """Tank and div_out frequency over a window, and its settling."""
    time = data["time"]
    tank = data["xdut.xrf.ip"] - data["xdut.xrf.in"]
    tank_edges = crossings(time, tank, 0.0)
    div_edges = crossings(time, data["div_out"], vdd/2)

    tank_hz, _, _ = frequency(tank_edges, start, stop)
    div_hz, _, _ = frequency(div_edges, start, stop)

    # halves over whole periods, as the points deck judges settling
    middle = (start + stop)/2
    first_hz, a1, b1 = frequency(tank_edges, start, middle)
    second_hz, a2, b2 = frequency(tank_edges, middle, stop)
    drift_pct = 100*abs(second_hz - first_hz)/second_hz
    bias_mv = max(1000*abs(mean_over(time, data[node], a2, b2) - mean_over(time, data[node], a1, b1))
                  for node in BIAS_NODES)
    return {"tank_hz": tank_hz, "div_hz": div_hz*DIVIDE, "drift_pct": drift_pct,
            "bias_mv": bias_mv,
            "settled": drift_pct < SETTLED_DRIFT_PCT and bias_mv < SETTLED_BIAS_MV}


# ---------------------------------------------------------------------------
# Judging the run
# ---------------------------------------------------------------------------

def judge(data, vdd, codes=CODES):
    """Report lines and the number of failed checks."""
    lines = []
    failures = 0
    clock_edges = crossings(data["time"], data["clk"], vdd/2)
    starts = code_starts(data, clock_edges, vdd)
    if len(starts) != len(codes):
        raise MeasurementError(f"found {len(starts)} codes, expected {len(codes)}")

    for code, start_index in zip(codes, starts):
        start, stop, read = window_edges(clock_edges, start_index)
        window = measure_window(data, start, stop, vdd)
        count = read_word(data, COUNT_BITS, read, vdd)
        expected = expected_count(window["tank_hz"], stop - start)
        on_pins = pin_code(data, start, stop, vdd)
        test_on = held_high(data, "test_en", start, stop, vdd)

        lines.append(f"code {code}: window {start*1e9:.2f} to {stop*1e9:.2f} ns, count {count}, "
                     f"expected {expected:.3f}")
        lines.append(f"code {code}: tank {window['tank_hz']/1e9:.5f} GHz, div_out times {DIVIDE} "
                     f"{window['div_hz']/1e9:.5f} GHz")
        lines.append(f"code {code}: halves differ by {window['drift_pct']:.4f} %, bias nodes moved "
                     f"{window['bias_mv']:.2f} mV, {'settled' if window['settled'] else 'not settled'}")

        if abs(count - expected) > 1:
            failures += 1
            lines.append(f"code {code}: count {count} is off the expected {expected:.3f}")
        if not window["settled"]:
            failures += 1
            lines.append(f"code {code}: window read before the oscillator and its bias settled")
        if on_pins != code or not test_on:
            failures += 1
            shown = "changing" if on_pins is None else on_pins
            lines.append(f"code {code}: macro pins show band {shown}, test_en "
                         f"{'high' if test_on else 'not high'} over the window")

    # verdict at the end of the run
    end = data["time"][-1]
    order, range_, fail_code, fail, done, busy = (
        read_word(data, ("s_order",), end, vdd), read_word(data, ("s_range",), end, vdd),
        read_word(data, ("s_fc2", "s_fc1", "s_fc0"), end, vdd), read_word(data, ("s_fail",), end, vdd),
        read_word(data, ("s_done",), end, vdd), read_word(data, ("s_busy",), end, vdd))
    lines.append(f"sequencer: done {done}, busy {busy}, fail {fail}, fail_code {fail_code}, "
                 f"fail_range {range_}, fail_order {order}")
    if not done or busy:
        failures += 1
        lines.append("sequencer not done by the end of the run")
    if fail:
        failures += 1
        lines.append("sequencer failed a good part")
    return lines, failures


# ---------------------------------------------------------------------------
# Building and running
# ---------------------------------------------------------------------------

def compile_rtl(folder):
    image = Path(folder) / "selftest_seq.vvp"
    overrides = [f"-P{WRAPPER}.SETTLE_CYCLES={SETTLE_CYCLES}",
                 f"-P{WRAPPER}.WINDOW_CYCLES={WINDOW_CYCLES}",
                 f"-P{WRAPPER}.CODE_STEP={CODES[1] - CODES[0]}",
                 f"-P{WRAPPER}.CLOCK_PS={round(CLOCK_PERIOD*1e12)}"]
    result = subprocess.run(["iverilog", "-g2012", "-s", WRAPPER, *overrides, "-o", str(image),
                             *map(str, SOURCES)], capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def stop_time():
    """Half a clock period past the edge that raises done. The sequence
    begins on the third clock edge, once reset has left its synchroniser."""
    edges = 2 + len(CODES)*(SETTLE_CYCLES + WINDOW_CYCLES + 1)
    return CLOCK_DELAY + (edges + 0.5)*CLOCK_PERIOD


def noise_source(sigma, generator):
    """PWL text of Gaussian samples every NOISE_STEP up to NOISE_END, then
    zero. Joining the samples by lines leaves about 5 % less power at the
    tank frequency than the held steps that the .noise sizing assumes."""
    samples = sigma*generator.standard_normal(round(NOISE_END/NOISE_STEP))
    times = NOISE_STEP*np.arange(len(samples))
    pairs = [f"{when:.6g} {value:.5g}" for when, value in zip(times, samples)]
    pairs.append(f"{NOISE_END:.6g} 0")
    rows = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "\n+ ".join(rows)


def check_cosim(text, started=True):
    """d_cosim only warns, and goes on, when Icarus did not load. Icarus
    prints its first line only once the transient has started."""
    if "mismatched XSPICE/co-simulator" in text or (started and "cosim limits" not in text):
        raise RuntimeError("d_cosim did not run the sequencer in Icarus")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    image = compile_rtl(folder)

    # ngspice reads the .model line in lower case, path and all, so the image
    # is named relative to the run folder, where ngspice runs. The sine rises
    # through half the supply 50 ps after CLOCK_DELAY, where a pulse with
    # 100 ps edges would.
    timing = {"vvp": image.name, "clock_frequency": 1/CLOCK_PERIOD,
              "clock_start": CLOCK_DELAY + 50e-12 - CLOCK_PERIOD/4,
              "reset_end": RESET_END, "reset_end_edge": RESET_END + 100e-12,
              "start_time": START_TIME, "start_time_edge": START_TIME + 100e-12,
              "stop_time": stop_time(), "data": DATA_FILE}

    # tank noise, then the run
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = blocks.run_deck(blocks.write_deck("selftest_noise", folder, netlist, template=TEMPLATE,
                                             sizing=1, noise_i="0 0", noise_q="0 0", **timing))
    check_cosim(text, started=False)
    sigma = blocks.read_records(text, "sigma", 1)
    if sigma.shape != (1, 1) or not sigma[0, 0] > 0:
        raise ValueError("the sizing run gave no tank noise")
    print(f"tank noise current step sigma {sigma[0, 0]:.4g} A")

    (folder / DATA_FILE).unlink(missing_ok=True)
    # SIGNOFF_SEED is empty outside mismatch samples
    generator = np.random.default_rng(int(os.environ.get("SIGNOFF_SEED") or NOISE_SEED))
    noise = {"noise_i": noise_source(sigma[0, 0], generator),
             "noise_q": noise_source(sigma[0, 0], generator)}
    text = blocks.run_deck(blocks.write_deck("selftest", folder, netlist, template=TEMPLATE,
                                             sizing=0, **noise, **timing))
    check_cosim(text)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time {usage.ru_utime + usage.ru_stime:.1f} s")

    lines, failures = judge(read_data(folder / DATA_FILE), vdd)
    for line in lines:
        print(line)
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, ValueError, RuntimeError, KeyError, OSError) as failure:
        print(f"selftest bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
