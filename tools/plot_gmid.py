#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_gmid.py  gm/ID and ft curves of sg13_lv devices
# ---------------------------------------------------------------------------

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
TABLES  = ROOT / "build" / "tables"
OUTPUT  = ROOT / "doc" / "plots" / "gmid.png"
CORNER  = "tt"
LENGTHS = (0.13, 0.3, 1.0)
STYLES  = {"nmos": "-", "pmos": "--"}
COLOURS = ("tab:blue", "tab:orange", "tab:green")


def read_curves(path):
    """Curves of one device at CORNER, keyed by length."""
    curves = {}
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            if row["corner"] != CORNER:
                continue
            length = float(row["l_um"])
            curve = curves.setdefault(length, {"id_w": [], "gm_id": [], "ft": []})
            curve["id_w"].append(float(row["id_per_w_ua_per_um"]))
            curve["gm_id"].append(float(row["gm_id_per_v"]))
            curve["ft"].append(float(row["ft_ghz"]))
    return curves


def main():
    parser = argparse.ArgumentParser(description="plot the gm/ID tables")
    parser.add_argument("--tables", type=Path, default=TABLES)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    curves = {}
    for device in STYLES:
        path = arguments.tables / f"gmid_{device}.csv"
        if not path.is_file():
            print(f"plot_gmid: {path} not found, run tools/sizing_tables.py first",
                  file=sys.stderr)
            return 1
        curves[device] = read_curves(path)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for device, style in STYLES.items():
        for length, colour in zip(LENGTHS, COLOURS):
            curve = curves[device].get(length)
            if curve is None:
                print(f"plot_gmid: no {device} curve at L = {length} um", file=sys.stderr)
                return 1
            label = f"{device} L = {length:g} um"
            left.semilogx(curve["id_w"], curve["gm_id"], style, color=colour,
                          label=label, linewidth=1.2)
            right.semilogy(curve["gm_id"], curve["ft"], style, color=colour,
                       label=label, linewidth=1.2)

    left.set_xlabel("ID/W (uA/um)")
    left.set_ylabel("gm/ID (1/V)")
    left.set_xlim(0.01, 1000)
    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("ft (GHz)")
    right.set_xlim(0, 30)
    right.set_ylim(0.1, 100)
    for axes in (left, right):
        axes.grid(True, which="major", linewidth=0.4)
        axes.tick_params(labelsize=8)
    right.legend(fontsize=7, frameon=False)
    figure.suptitle(f"sg13_lv_nmos and sg13_lv_pmos, VDS = 0.6 V, W = 10 um, {CORNER}",
                    fontsize=9)
    figure.tight_layout()

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=100, metadata={"Software": None})
    print(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
