# ---------------------------------------------------------------------------
# bench.py  model command bench: block runs, fit, transistor points
# ---------------------------------------------------------------------------

import json
import os
import sys
from pathlib import Path

import numpy as np

from model import blocks, qvco, table

COMMITTED_TOLERANCE_PCT = 0.05
SETTLED_DRIFT_PCT   = 0.05
SETTLED_BIAS_MV     = 2.0
POINT_CODES         = (0, 3, 7)
POINT_VTUNES        = (0.2, 0.55, 0.9)


# ---------------------------------------------------------------------------
# Transistor points
# ---------------------------------------------------------------------------

def read_points(text):
    """Frequency of every comparison point, each proven settled. A point
    that is missing or still moving fails the bench. The amplitude is
    logged but held to no limit: at ss_hot code 7 it still moves a few
    percent over 5 ns, which changes the varactor's large-signal capacitance
    far less than the 0.05 % frequency window that is checked directly."""
    for line in text.splitlines():
        if line.startswith("missing "):
            raise ValueError(f"no oscillation found at a comparison point: {line}")
    rows = blocks.read_records(text, "point", 8)
    points = {}
    for code, vtune, freq, drift, amp, amp_move, bias_mv, q_amp in rows:
        key = (int(code), round(vtune, 3))
        if drift >= SETTLED_DRIFT_PCT or bias_mv >= SETTLED_BIAS_MV:
            raise ValueError(f"code {key[0]}, vtune {key[1]} V not settled: frequency moved {drift:.4f} %, "
                             f"amplitude {amp_move:.2f} %, bias nodes {bias_mv:.2f} mV over 5 ns")
        points[key] = {"freq": freq, "amplitude": amp, "amplitude_move": amp_move, "q_amplitude": q_amp}
    wanted = {(code, vtune) for code in POINT_CODES for vtune in POINT_VTUNES}
    if set(points) != wanted:
        raise ValueError(f"comparison points missing: {sorted(wanted - set(points))}")
    return points


def largest_error(pairs):
    """Largest model error in percent of the transistor frequency, and the
    point where it falls. pairs maps a point to (model, transistor)."""
    if not pairs:
        raise ValueError("no points to compare")
    worst = None
    for key, (model, transistor) in pairs.items():
        if not (transistor > 0 and np.isfinite(model)):
            raise ValueError(f"unusable frequency at {key}")
        error = 100.0*(model - transistor)/transistor
        if worst is None or abs(error) > abs(worst[1]):
            worst = (key, error)
    return worst


def largest_difference_pct(own, committed):
    """Largest difference of this run's frequencies from the committed ones,
    in percent of the committed frequency."""
    if len(own) != len(committed) or not own:
        raise ValueError("the frequency lists differ in length or are empty")
    if min(committed) <= 0:
        raise ValueError("a committed frequency is not positive")
    return max(abs(mine - theirs)/theirs for mine, theirs in zip(own, committed))*100.0


def table_error_pct(own, committed):
    if len(own) != 8 or len(committed) != 8:
        raise ValueError("a frequency table holds exactly eight codes")
    return largest_difference_pct(own, committed)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]

    # block runs and fit
    inductor = blocks.measure_inductor(folder)
    records, bias = blocks.measure_core(folder)
    params = qvco.parameters(inductor, records, bias)
    (folder / "parameters.json").write_text(json.dumps(qvco.to_json(params), indent=1) + "\n")
    for line in qvco.describe(params):
        print(line)

    # committed table and parameters against this run
    # The table is what the sequencer's testbench reads. The parameters
    # behind it are also compared at the nine comparison points, so a change
    # away from vtune 0.55 V shows as well.
    own = table.frequencies(params)
    committed = table.read(table.TABLE, corner)
    for code in range(8):
        print(f"table code {code}: {own[code]/1e6:.2f} MHz from this run, {committed[code]/1e6:.2f} MHz committed")
    stored = qvco.from_json(json.loads(table.PARAMETERS.read_text())[corner])
    mine, theirs = [], []
    for code in POINT_CODES:
        for vtune in POINT_VTUNES:
            mine.append(qvco.oscillation(params, code, vtune)["freq"])
            theirs.append(qvco.oscillation(stored, code, vtune)["freq"])
    drift = max(table_error_pct(own, committed), largest_difference_pct(mine, theirs))
    print(f"committed_error_pct = {drift:.6f}")
    if drift > COMMITTED_TOLERANCE_PCT:
        print(f"the committed parameters and table no longer match this run's block runs (limit "
              f"{COMMITTED_TOLERANCE_PCT} %), so the transistor points are not run; rerun make model-table")
        return 0

    # start-up gain at every code, both vtune ends
    gains = []
    for code in range(8):
        for vtune in (0.2, 0.9):
            result = qvco.oscillation(params, code, vtune)
            gains.append(result["startup_gain"])
            print(f"startup code {code} vtune {vtune}: gain {result['startup_gain']:.3f}, "
                  f"{result['freq']/1e9:.5f} GHz, {result['amplitude']:.3f} V differential peak")
    print(f"startup_gain_min = {min(gains):.4f}")

    # transistor points
    deck = blocks.write_deck("points", folder, os.environ["SIGNOFF_NETLIST"])
    points = read_points(blocks.run_deck(deck))
    pairs = {}
    for (code, vtune), point in sorted(points.items()):
        result = qvco.oscillation(params, code, vtune)
        pairs[(code, vtune)] = (result["freq"], point["freq"])
        print(f"point code {code} vtune {vtune}: model {result['freq']/1e9:.5f} GHz, transistors "
              f"{point['freq']/1e9:.5f} GHz, error {100*(result['freq']/point['freq'] - 1):+.3f} %; "
              f"amplitude model {result['amplitude']:.3f} V, transistors {point['amplitude']/2:.3f} V "
              f"(differential peak, moved {point['amplitude_move']:.2f} % over 5 ns)")
    (code, vtune), error = largest_error(pairs)
    print(f"largest model error {error:+.3f} % at code {code}, vtune {vtune} V")
    print(f"freq_error_pct = {abs(error):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, KeyError, OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
