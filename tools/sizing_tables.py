#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sizing_tables.py  gm/ID and delay tables at four corners
# ---------------------------------------------------------------------------

import argparse
import csv
import os
import shutil
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT          = Path(__file__).resolve().parent.parent
OUT_DIR       = ROOT / "build" / "tables"
KIT           = "ihp-sg13g2"
WORKERS       = 2
RUN_TIMEOUT_S = 600

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

Corner = namedtuple("Corner", "mos res cap vdd temp")

CORNERS = {
    "tt":      Corner("mos_tt", "res_typ", "cap_typ", 1.20,  27),
    "ss_cold": Corner("mos_ss", "res_wcs", "cap_wcs", 1.14, -40),
    "ss_hot":  Corner("mos_ss", "res_wcs", "cap_wcs", 1.14, 105),
    "ff_cold": Corner("mos_ff", "res_bcs", "cap_bcs", 1.26, -40),
}

# ---------------------------------------------------------------------------
# Sweep and circuit settings
# ---------------------------------------------------------------------------

# gm/ID sweep
DEVICES         = ("nmos", "pmos")
LENGTHS_UM      = (0.13, 0.2, 0.3, 0.5, 1.0)
WIDTH_UM        = 10.0
VDS             = 0.6
VGS_START       = 0.1
VGS_STEP        = 0.01
OP_QUANTITIES   = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth")

# FO4 inverters
INVERTER_WN_UM  = (0.5, 1.0, 2.0, 4.0)
INVERTER_BETA   = 2.0
INVERTER_L_UM   = 0.13
INPUT_EDGE_PS   = 40
INPUT_PERIOD_NS = 2.0

# CML divide-by-2 stages
TAIL_UA           = (50, 100, 200, 400)
CML_SWING_V       = 0.3
CML_CLOCK_GHZ     = 2.75
CML_CLOCK_EDGE_PS = 30
CML_UNIT_UA       = 50
PAIR_UNIT_UM      = 1.0
CLOCK_UNIT_UM     = 2.0
TAIL_UNIT_UM      = 2.0
TAIL_L_UM         = 0.5
RPPD_W_UM         = 1.0

# rppd at w = 1 um and typical sheet resistance, heads and body
RPPD_HEAD_OHM     = 70.0
RPPD_OHM_PER_UM   = 257.0

# transient
TRAN_STOP_NS      = 8.0
TRAN_MAX_PS       = 2.0
SETTLE_NS         = 4.0


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

def header(title, corner):
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib {corner.mos}",
        f".lib cornerRES.lib {corner.res}",
        f".lib cornerCAP.lib {corner.cap}",
        f".temp {corner.temp}",
        "",
    ]


def op_vector(device, index, quantity):
    return f"@n.x{device}{index}.nsg13_lv_{device}[{quantity}]"


def gmid_deck(name, corner):
    """DC sweep of VGS for every length, both devices, at VDS = 0.6 V."""
    lines = header(f"{name}  gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos",
                   corner)

    # PMOS mirrored below ground, so one swept source drives both
    lines += [
        "vgs   gn  0   0",
        "egp   gp  0   gn  0  -1",
        f"vdn   dn  0   {VDS}",
        f"vdp   dp  0   {-VDS}",
        "",
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xnmos{index}  dn  gn  0  0  sg13_lv_nmos"
                     f"  w={WIDTH_UM}u  l={length}u")
        lines.append(f"xpmos{index}  dp  gp  0  0  sg13_lv_pmos"
                     f"  w={WIDTH_UM}u  l={length}u")

    lines += ["", ".control", "set num_threads=1"]
    for device in DEVICES:
        for index in range(len(LENGTHS_UM)):
            vectors = [op_vector(device, index, q) for q in OP_QUANTITIES]
            lines.append("save " + " ".join(vectors))
    lines += [
        f"dc vgs {VGS_START} {corner.vdd} {VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for device in DEVICES:
        for index in range(len(LENGTHS_UM)):
            vectors = [op_vector(device, index, q) for q in OP_QUANTITIES]
            lines.append(f"wrdata {device}{index}.dat " + " ".join(vectors))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def rppd_length_um(resistance):
    return (resistance - RPPD_HEAD_OHM) / RPPD_OHM_PER_UM


def cml_sizes(tail_ua):
    """Loads for a fixed swing, and units of 50 uA for the transistors."""
    load = CML_SWING_V / (tail_ua * 1e-6)
    units = tail_ua / CML_UNIT_UA
    return {
        "load_ohm":   load,
        "load_l_um":  rppd_length_um(load),
        "units":      units,
        "w_pair_um":  PAIR_UNIT_UM * units,
        "w_clock_um": CLOCK_UNIT_UM * units,
        "w_tail_um":  TAIL_UNIT_UM * units,
    }


SUBCIRCUITS = f"""
.subckt inverter a y vdd vss wn=1u wp=2u mult=1
xn  y  a  vss  vss  sg13_lv_nmos  w={{wn}}  l={INVERTER_L_UM}u  m={{mult}}
xp  y  a  vdd  vdd  sg13_lv_pmos  w={{wp}}  l={INVERTER_L_UM}u  m={{mult}}
.ends inverter

.subckt cml_latch dp dn ck ckb qp qn tail vdd vss units=1 lload=10u
xrp  vdd  qp  vss  rppd  w={RPPD_W_UM}u  l={{lload}}
xrn  vdd  qn  vss  rppd  w={RPPD_W_UM}u  l={{lload}}
xm1  qn   dp  t1   vss  sg13_lv_nmos  w={PAIR_UNIT_UM}u   l=0.13u  m={{units}}
xm2  qp   dn  t1   vss  sg13_lv_nmos  w={PAIR_UNIT_UM}u   l=0.13u  m={{units}}
xm3  qn   qp  t2   vss  sg13_lv_nmos  w={PAIR_UNIT_UM}u   l=0.13u  m={{units}}
xm4  qp   qn  t2   vss  sg13_lv_nmos  w={PAIR_UNIT_UM}u   l=0.13u  m={{units}}
xm5  t1   ck  tail vss  sg13_lv_nmos  w={CLOCK_UNIT_UM}u  l=0.13u  m={{units}}
xm6  t2   ckb tail vss  sg13_lv_nmos  w={CLOCK_UNIT_UM}u  l=0.13u  m={{units}}
.ends cml_latch
"""


def delay_deck(name, corner):
    """FO4 inverter chains and CML divide-by-2 stages in one transient."""
    vdd = corner.vdd
    lines = header(f"{name}  FO4 inverters and CML latch stages", corner)
    lines += [".options method=gear reltol=1e-4", SUBCIRCUITS, f"vsup vdd 0 {vdd}"]

    # inverter chains: shaping stage, stage under test, FO4 load, its load
    edge = INPUT_EDGE_PS * 1e-12
    period = INPUT_PERIOD_NS * 1e-9
    lines.append(f"vin a0 0 pulse(0 {vdd} 0.2n {edge} {edge} "
                 f"{period / 2 - edge} {period})")
    for index, wn in enumerate(INVERTER_WN_UM):
        wp = INVERTER_BETA * wn
        size = f"wn={wn}u wp={wp}u"
        lines += [
            f"xshape{index}  a0        inv{index}_a  vdd 0 inverter {size}",
            f"xdut{index}    inv{index}_a  inv{index}_y  vdd 0 inverter {size}",
            f"xfo{index}     inv{index}_y  inv{index}_z  vdd 0 inverter {size} mult=4",
            f"xfofo{index}   inv{index}_z  inv{index}_zz vdd 0 inverter {size} mult=16",
        ]

    # rail-to-rail clock, as the tap buffers deliver it
    clock_period = 1e-9 / CML_CLOCK_GHZ
    clock_edge = CML_CLOCK_EDGE_PS * 1e-12
    high = clock_period / 2 - clock_edge
    lines += [
        "",
        f"vck  ck  0 pulse(0 {vdd} 0.5n {clock_edge} {clock_edge} {high} {clock_period})",
        f"vckb ckb 0 pulse({vdd} 0 0.5n {clock_edge} {clock_edge} {high} {clock_period})",
    ]

    # master-slave dividers, each latch with its own mirrored tail
    initial = []
    for index, tail_ua in enumerate(TAIL_UA):
        sizes = cml_sizes(tail_ua)
        latch = f"units={sizes['units']:g} lload={sizes['load_l_um']:.4g}u"
        tail = f"w={TAIL_UNIT_UM}u l={TAIL_L_UM}u m={sizes['units']:g}"
        m, s = f"cml{index}_m", f"cml{index}_s"
        lines += [
            "",
            f"iref{index}   vdd  cml{index}_bias  {tail_ua}u",
            f"xbias{index}  cml{index}_bias cml{index}_bias 0 0 sg13_lv_nmos {tail}",
            f"xtm{index}    {m}t cml{index}_bias 0 0 sg13_lv_nmos {tail}",
            f"xts{index}    {s}t cml{index}_bias 0 0 sg13_lv_nmos {tail}",
            f"xmaster{index} {s}n {s}p ck  ckb {m}p {m}n {m}t vdd 0 cml_latch {latch}",
            f"xslave{index}  {m}p {m}n ckb ck  {s}p {s}n {s}t vdd 0 cml_latch {latch}",
        ]
        # a symmetric start would sit at the metastable point
        initial.append(f"v({m}p)={vdd} v({m}n)={vdd - CML_SWING_V:.3f}")
    lines.append(".ic " + " ".join(initial))

    nodes = ["a0"]
    for index in range(len(INVERTER_WN_UM)):
        nodes += [f"inv{index}_a", f"inv{index}_y"]
    nodes += ["ck"]
    for index in range(len(TAIL_UA)):
        nodes += [f"cml{index}_mp", f"cml{index}_mn"]

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(nodes),
        f"tran 1p {TRAN_STOP_NS}n 0 {TRAN_MAX_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata delay.dat " + " ".join(f"v({n})" for n in nodes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Running ngspice
# ---------------------------------------------------------------------------

def kit_environment():
    environment = dict(os.environ)
    environment["PDK"] = KIT
    if "PDK_ROOT" not in environment:
        raise RuntimeError("PDK_ROOT is not set")
    return environment


def spiceinit_path(environment):
    path = Path(environment["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise RuntimeError(f"kit .spiceinit not found at {path}")
    return path


def write_deck(folder, name, text, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.dat"):
        old.unlink()
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def run_deck(deck, environment):
    """Run one deck in its own folder and keep the log beside it."""
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                env=environment, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT_S)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-15:]
        raise RuntimeError(f"ngspice failed on {deck}:\n" + "\n".join(tail))
    return deck.parent


# ---------------------------------------------------------------------------
# Reading wrdata output
# ---------------------------------------------------------------------------

def read_wrdata(path, names=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array. Raises ValueError on a file
    that is empty, ragged, non-numeric, non-finite or lacks a named column.
    """
    lines = [line.split() for line in Path(path).read_text().splitlines()
             if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")

    columns = lines[0]
    if any(_is_number(word) for word in columns):
        raise ValueError(f"{path}: first line is not a header of names")
    if len(set(columns)) != len(columns):
        raise ValueError(f"{path}: repeated column names")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(columns):
            raise ValueError(f"{path}:{number}: {len(words)} values "
                             f"for {len(columns)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric value") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    table = {name: data[:, k] for k, name in enumerate(columns)}
    for name in names or ():
        if name not in table:
            raise ValueError(f"{path}: no column {name}")
    return table


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------------------
# gm/ID table
# ---------------------------------------------------------------------------

GMID_FIELDS = ("corner", "device", "l_um", "vgs_v", "id_per_w_ua_per_um",
               "gm_id_per_v", "ft_ghz", "gds_id_per_v", "cgg_per_w_ff_per_um",
               "vth_v")


def gmid_rows(corner_name, device, length_um, table):
    """One row per VGS point of one device and length, PMOS as magnitudes."""
    def column(quantity):
        return np.abs(table[op_vector(device, LENGTHS_UM.index(length_um), quantity)])

    vgs = table[next(iter(table))]
    ids = column("ids")
    gm = column("gm")
    gds = column("gds")

    # PSP gives cgg without overlap, so the fringe and overlap terms are added
    cgg = column("cgg") + column("cgsol") + column("cgdol")

    gm_id = gm / ids
    id_per_w = ids / WIDTH_UM * 1e6
    ft = gm / (2 * np.pi * cgg) * 1e-9
    gds_id = gds / ids
    cgg_per_w = cgg / WIDTH_UM * 1e15
    vth = column("vth")

    return [(corner_name, device, length_um, round(vgs[k], 4), id_per_w[k],
             gm_id[k], ft[k], gds_id[k], cgg_per_w[k], vth[k])
            for k in range(len(vgs))]


def gmid_table(corner_name, folder):
    rows = []
    for device in DEVICES:
        for index, length in enumerate(LENGTHS_UM):
            names = [op_vector(device, index, q) for q in OP_QUANTITIES]
            table = read_wrdata(folder / f"{device}{index}.dat", names)
            rows += gmid_rows(corner_name, device, length, table)
    return rows


# ---------------------------------------------------------------------------
# Delay tables
# ---------------------------------------------------------------------------

INVERTER_FIELDS = ("corner", "wn_um", "wp_um", "l_um", "fanout", "tphl_ps",
                   "tplh_ps", "tpd_ps", "fall_ps", "rise_ps")

CML_FIELDS = ("corner", "tail_ua", "load_ohm", "load_l_um", "w_pair_um",
              "w_clock_um", "w_tail_um", "clock_ghz", "divides", "swing_mv",
              "clk_q_ps")


def crossings(t, v, level, direction):
    """Times where v passes level, rising for direction +1, falling for -1."""
    above = v > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def mean_delay(starts, ends, after):
    """Mean time from each start to the first end behind it."""
    delays = []
    for start in starts[starts > after]:
        following = ends[ends > start]
        if following.size:
            delays.append(following[0] - start)
    if not delays:
        return float("nan")
    return float(np.mean(delays))


def inverter_rows(corner_name, vdd, table):
    t = table["time"]
    after = INPUT_PERIOD_NS * 1e-9
    rows = []
    for index, wn in enumerate(INVERTER_WN_UM):
        a = table[f"v(inv{index}_a)"]
        y = table[f"v(inv{index}_y)"]
        half = vdd / 2

        tphl = mean_delay(crossings(t, a, half, +1), crossings(t, y, half, -1), after)
        tplh = mean_delay(crossings(t, a, half, -1), crossings(t, y, half, +1), after)
        fall = mean_delay(crossings(t, y, 0.8 * vdd, -1), crossings(t, y, 0.2 * vdd, -1), after)
        rise = mean_delay(crossings(t, y, 0.2 * vdd, +1), crossings(t, y, 0.8 * vdd, +1), after)

        if not np.all(np.isfinite([tphl, tplh, fall, rise])):
            raise ValueError(f"{corner_name}: inverter wn = {wn} um did not switch")
        rows.append((corner_name, wn, INVERTER_BETA * wn, INVERTER_L_UM, 4,
                     tphl * 1e12, tplh * 1e12, (tphl + tplh) / 2 * 1e12,
                     fall * 1e12, rise * 1e12))
    return rows


def cml_rows(corner_name, vdd, table):
    t = table["time"]
    after = SETTLE_NS * 1e-9
    window = t > after
    clock_rising = crossings(t, table["v(ck)"], vdd / 2, +1)
    clock_rising = clock_rising[clock_rising > after]

    rows = []
    for index, tail_ua in enumerate(TAIL_UA):
        qp = table[f"v(cml{index}_mp)"]
        qn = table[f"v(cml{index}_mn)"]
        difference = qp - qn

        # the master must flip once after every clock edge that opens it
        flips = np.sort(np.concatenate([crossings(t, difference, 0.0, +1),
                                        crossings(t, difference, 0.0, -1)]))
        flips = flips[flips > after]
        divides = abs(flips.size - clock_rising.size) <= 1 and flips.size > 4
        swing = np.ptp(qp[window]) * 1e3
        clk_q = mean_delay(clock_rising, flips, after) * 1e12 if divides else float("nan")

        sizes = cml_sizes(tail_ua)
        rows.append((corner_name, tail_ua, sizes["load_ohm"], sizes["load_l_um"],
                     sizes["w_pair_um"], sizes["w_clock_um"], sizes["w_tail_um"],
                     CML_CLOCK_GHZ, int(divides), swing, clk_q))
    return rows


# ---------------------------------------------------------------------------
# CSV output
# ---------------------------------------------------------------------------

def write_csv(path, fields, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(fields)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value
                             for value in row])


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="gm/ID and delay tables")
    parser.add_argument("--out", type=Path, default=OUT_DIR,
                        help="output folder (default build/tables)")
    out_dir = parser.parse_args().out.resolve()
    try:
        make_tables(out_dir)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sizing_tables: {error}", file=sys.stderr)
        return 1
    for path in sorted(out_dir.glob("*.csv")):
        print(path)
    return 0


def make_tables(out_dir):
    environment = kit_environment()
    spiceinit = spiceinit_path(environment)
    out_dir.mkdir(parents=True, exist_ok=True)
    for old in out_dir.glob("*.csv"):
        old.unlink()

    jobs = []
    for corner_name, corner in CORNERS.items():
        for kind, make in (("gmid", gmid_deck), ("delay", delay_deck)):
            name = f"{kind}_{corner_name}"
            deck = write_deck(out_dir / "decks" / name, name,
                              make(name, corner), spiceinit)
            jobs.append((kind, corner_name, deck))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        folders = list(pool.map(lambda job: run_deck(job[2], environment), jobs))

    gmid = {device: [] for device in DEVICES}
    inverters, latches = [], []
    for (kind, corner_name, _), folder in zip(jobs, folders):
        if kind == "gmid":
            for row in gmid_table(corner_name, folder):
                gmid[row[1]].append(row)
        else:
            vdd = CORNERS[corner_name].vdd
            table = read_wrdata(folder / "delay.dat")
            inverters += inverter_rows(corner_name, vdd, table)
            latches += cml_rows(corner_name, vdd, table)

    for device in DEVICES:
        write_csv(out_dir / f"gmid_{device}.csv", GMID_FIELDS, gmid[device])
    write_csv(out_dir / "inverter_fo4.csv", INVERTER_FIELDS, inverters)
    write_csv(out_dir / "cml_latch.csv", CML_FIELDS, latches)


if __name__ == "__main__":
    sys.exit(main())
