#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cpu_runs.py  CPU time of each run of a sign-off
# ---------------------------------------------------------------------------
"""Sample the processes of a sign-off run and tabulate their CPU time.

`sample` polls /proc while a process runs and writes one line a process
and poll: the poll time, pid, command, user plus system seconds and the run
folder. `table` adds the last reading of every process into its run, groups
the runs by bench and corner, and prints them with each bench's longest run
and the busy cores of each minute.
"""

import argparse
import os
import re
import sys
import time
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
SAMPLE  = re.compile(r"^(?P<corner>[a-z_]+?)_sample_\d+$")


class SampleError(Exception):
    pass


# ---------------------------------------------------------------------------
# Sampling
# ---------------------------------------------------------------------------

def run_folder(pid):
    """SIGNOFF_DIR of a process, else its working folder."""
    try:
        environment = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
        for entry in environment:
            if entry.startswith(b"SIGNOFF_DIR="):
                return entry.split(b"=", 1)[1].decode()
        return os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None


def cpu_seconds(pid, tick):
    """Command and user plus system seconds of one process."""
    text = Path(f"/proc/{pid}/stat").read_text()
    command = text[text.index("(") + 1:text.rindex(")")].replace(" ", "_")
    fields = text[text.rindex(")") + 2:].split()
    return command, (int(fields[11]) + int(fields[12]))/tick


def sample(root, out, watched, interval):
    root = str(Path(root).resolve())
    tick = os.sysconf("SC_CLK_TCK")
    own = os.getpid()
    with open(out, "a") as log:
        while Path(f"/proc/{watched}").exists():
            now = time.time()
            for entry in os.listdir("/proc"):
                if not entry.isdigit() or int(entry) == own:
                    continue
                folder = run_folder(entry)
                if folder is None or not folder.startswith(root + "/"):
                    continue
                try:
                    command, seconds = cpu_seconds(entry, tick)
                except (OSError, ValueError, IndexError):
                    continue
                log.write(f"{now:.1f} {entry} {command} {seconds:.2f} {folder[len(root) + 1:]}\n")
            log.flush()
            time.sleep(interval)


# ---------------------------------------------------------------------------
# Reading the samples
# ---------------------------------------------------------------------------

def read_samples(path):
    """Rows of (time, pid, command, seconds, folder). A missing file, an
    empty one or a garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 5:
            raise SampleError(f"{path}:{number}: expected 5 fields, found {len(fields)}")
        try:
            rows.append((float(fields[0]), int(fields[1]), fields[2], float(fields[3]), fields[4]))
        except ValueError:
            raise SampleError(f"{path}:{number}: garbled line") from None
    if not rows:
        raise SampleError(f"{path}: no samples")
    return rows


def run_key(folder):
    """(configuration, bench, corner) of a run folder. Mismatch samples add
    up into their corner, and folders outside a bench's runs keep their
    group name (drc, lvs, faults/NAME) as the bench."""
    parts = folder.split("/")
    config = parts[0]
    if len(parts) >= 4 and parts[1] == "spec":
        match = SAMPLE.match(parts[3])
        return config, parts[2], match.group("corner") if match else parts[3]
    if len(parts) >= 3 and parts[1] == "faults":
        return config, f"fault {parts[2]}", ""
    return config, parts[1] if len(parts) > 1 else "", ""


def runs(rows):
    """Per process: first and last time seen, CPU seconds at the last
    reading and its run folder."""
    processes = {}
    for when, pid, command, seconds, folder in rows:
        key = (pid, command)
        entry = processes.setdefault(key, {"first": when, "last": when, "cpu": seconds, "folder": folder})
        if when < entry["last"] or seconds < entry["cpu"]:
            raise SampleError(f"process {pid} went back in time or CPU")
        entry.update(last=when, cpu=seconds, folder=folder)
    return processes


def table(rows):
    """CPU seconds by (configuration, bench) and corner, with the first
    start and the last end of each bench in seconds from the first
    sample, the runs of each corner, and the longest time from the first
    to the last sample of any one run folder."""
    start = min(row[0] for row in rows)
    benches = defaultdict(lambda: {"cpu": defaultdict(float), "runs": defaultdict(set),
                                   "first": float("inf"), "last": 0.0, "longest": 0.0})
    spans = defaultdict(lambda: [float("inf"), 0.0])
    for (pid, command), entry in runs(rows).items():
        config, bench, corner = run_key(entry["folder"])
        record = benches[(config, bench)]
        record["cpu"][corner] += entry["cpu"]
        record["runs"][corner].add(entry["folder"])
        record["first"] = min(record["first"], entry["first"] - start)
        record["last"] = max(record["last"], entry["last"] - start)
        span = spans[entry["folder"]]
        span[0], span[1] = min(span[0], entry["first"]), max(span[1], entry["last"])
    for folder, (first, last) in spans.items():
        record = benches[run_key(folder)[:2]]
        record["longest"] = max(record["longest"], last - first)
    return benches


def busy_cores(rows, width=60.0):
    """Mean number of busy processes in each interval of width seconds:
    the CPU seconds that every process gained over it, over its length."""
    start = min(row[0] for row in rows)
    gained = defaultdict(float)
    previous = {}
    for when, pid, command, seconds, folder in sorted(rows):
        key = (pid, command)
        if key in previous:
            then, before = previous[key]
            gained[int((then - start)//width)] += seconds - before
        previous[key] = (when, seconds)
    last = max(gained) if gained else 0
    return [gained[index]/width for index in range(last + 1)]


# ---------------------------------------------------------------------------
# Printing
# ---------------------------------------------------------------------------

def print_table(rows, out=sys.stdout):
    benches = table(rows)
    total = 0.0
    out.write(f"{'configuration':<14} {'bench':<28} {'start':>6} {'end':>6}  "
              + " ".join(f"{corner:>8}" for corner in CORNERS) + f" {'other':>8} {'sum':>8} {'runs':>5} {'longest':>8}\n")
    for (config, bench), record in sorted(benches.items(), key=lambda item: item[1]["first"]):
        cpu = record["cpu"]
        other = sum(seconds for corner, seconds in cpu.items() if corner not in CORNERS)
        bench_total = sum(cpu.values())
        total += bench_total
        cells = " ".join(f"{cpu[corner]/60:8.2f}" if corner in cpu else f"{'':>8}" for corner in CORNERS)
        out.write(f"{config:<14} {bench:<28} {record['first']/60:6.1f} {record['last']/60:6.1f}  "
                  f"{cells} {other/60:8.2f} {bench_total/60:8.2f} {sum(map(len, record['runs'].values())):5d} "
                  f"{record['longest']/60:8.1f}\n")
    out.write(f"total CPU {total/60:.1f} min\n")
    cores = busy_cores(rows)
    out.write("busy cores by minute: " + " ".join(f"{value:.1f}" for value in cores) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    sampler = commands.add_parser("sample", help="poll /proc while a process runs")
    sampler.add_argument("--root", required=True, help="folder whose runs are sampled")
    sampler.add_argument("--out", required=True)
    sampler.add_argument("--pid", type=int, required=True, help="sample while this process runs")
    sampler.add_argument("--interval", type=float, default=1.0)
    printer = commands.add_parser("table", help="CPU time of each bench and corner")
    printer.add_argument("samples")
    args = parser.parse_args()

    if args.command == "sample":
        sample(args.root, args.out, args.pid, args.interval)
        return 0
    try:
        print_table(read_samples(args.samples))
    except SampleError as failure:
        print(f"cpu_runs: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
