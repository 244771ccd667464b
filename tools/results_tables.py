#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# results_tables.py  datasheet results tables from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import tomllib
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# configuration, its folder under the run, its markers and its table's subject
CONFIGURATIONS = (
    ("powqo",     ROOT / "signoff" / "powqo.toml",     "results-powqo",     "the whole macro"),
    ("qvco_core", ROOT / "signoff" / "qvco_core.toml", "results-qvco-core", "the drawn core alone"),
)

# what each bench simulates, by bench or by bench.figure where one bench
# reads two kinds of figure
SOURCES = {
    "top":                       "extracted core, other blocks from schematic",
    "mode":                      "extracted core, other blocks from schematic",
    "tune":                      "extracted core, other blocks from schematic",
    "irr":                       "extracted core, other blocks from schematic",
    "push":                      "extracted core, other blocks from schematic",
    "det":                       "extracted core, other blocks from schematic",
    "selftest":                  "extracted core, other blocks from schematic",
    "div":                       "schematic blocks alone",
    "loops":                     "schematic blocks alone",
    "model.freq_error_pct":      "model against extracted core",
    "model.committed_error_pct": "model alone",
    "pnoise":                    "Leeson estimate from the model",
    "seq_tb":                    "RTL in Icarus",
    "seq_flow":                  "routed sequencer, stock flow",
    "core":                      "extracted core alone",
}

# configuration whose benches the self-test and detector tables read, and
# whose corners order every table
MACRO = CONFIGURATIONS[0]

COLUMNS     = ("row", "where", "value", "unit", "netlist")
HEADINGS    = ("Row", "Unit", "Limit")
TAIL        = ("Worst at", "Margin", "Simulated on")
WHERE       = re.compile(r"^(\w+)(?: sample (\d+))?$")
NOT_READ    = "not read"
NOT_RUN     = "\u2014"
SCRIPT      = "tools/results_tables.py"
SIGNIFICANT = 4

# blocks written only into the files that hold their markers
SELFTEST = "selftest-counts"
DETECTOR = "detector"
SUPPLY   = "supply"
OPTIONAL = (SELFTEST, DETECTOR, SUPPLY)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TableError(Exception):
    pass


# ---------------------------------------------------------------------------
# Row definitions
# ---------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise TableError(f"{path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path} does not parse: {error}") from None


def read_configuration(path, root=ROOT):
    """Corners and rows of one configuration with its included files,
    the included rows first, as signoff lists them."""
    top = read_toml(path)
    includes = top.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    documents = [read_toml(root / name) for name in includes] + [top]

    corners, rows = [], []
    for document in documents:
        corners += [corner["name"] for corner in document.get("corner", [])]
        for spec in document.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise TableError(f"a [[spec]] entry of {path} or its includes has no name or figure")
            if "min" not in spec and "max" not in spec:
                raise TableError(f"row {spec['name']} of {path} has neither min nor max")
            rows.append(spec)
    if not corners:
        raise TableError(f"{path} and its includes define no corner")
    names = [row["name"] for row in rows]
    for name in names:
        if names.count(name) > 1:
            raise TableError(f"row {name} is defined twice in {path} and its includes")
    return corners, rows


def source(figure):
    bench = figure.split(".")[0]
    if figure in SOURCES:
        return SOURCES[figure]
    if bench in SOURCES:
        return SOURCES[bench]
    raise TableError(f"no source is known for bench {bench} (figure {figure})")


# ---------------------------------------------------------------------------
# values.csv
# ---------------------------------------------------------------------------

def read_values(path, corners, rows):
    """Values of every row, keyed by row and corner, each a list of
    (value text, value, sample)."""
    if not Path(path).is_file():
        raise TableError(f"{path} not found")
    specs = {row["name"]: row for row in rows}
    values = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or tuple(field.strip() for field in header) != COLUMNS:
            raise TableError(f"{path}: header is {header}, expected {','.join(COLUMNS)}")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(COLUMNS):
                raise TableError(f"{path} line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
            name, where, text, unit, _ = (field.strip() for field in fields)
            if name not in specs:
                raise TableError(f"{path} line {number}: row {name} is defined by no configuration")
            spec = specs[name]
            match = WHERE.match(where)
            if not match or match.group(1) not in corners:
                raise TableError(f"{path} line {number}: {where!r} is not a corner of the configuration")
            corner = match.group(1)
            if corner not in spec.get("corners", corners):
                raise TableError(f"{path} line {number}: row {name} is not held at {corner}")
            sample = int(match.group(2)) if match.group(2) else None
            expected = spec.get("samples")
            if (sample is None) != (expected is None) or (sample is not None and not 1 <= sample <= expected):
                raise TableError(f"{path} line {number}: {where!r} does not fit row {name}, "
                                 f"which draws {expected or 'no'} samples")
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path} line {number}: value {text!r} of row {name} does not parse") from None
            if not math.isfinite(value):
                raise TableError(f"{path} line {number}: value {text!r} of row {name} is not finite")
            if unit != spec.get("unit", ""):
                raise TableError(f"{path} line {number}: unit {unit!r} of row {name}, "
                                 f"expected {spec.get('unit', '')!r}")
            values.setdefault((name, corner), []).append((text, value, sample))
    return values


# ---------------------------------------------------------------------------
# Figures and margins
# ---------------------------------------------------------------------------

def margin(spec, value):
    """Distance inside the limit, negative beyond it, in the row's unit."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)

    # signoff holds a negative figure to a lone positive max by its size,
    # so an error of -14 % against 15 % is 1 point inside, not 29
    if "min" not in spec and spec["max"] > 0 and value < 0:
        distances.append(spec["max"] + value)
    return min(distances)


def worst(spec, entries):
    """The entry nearest to or farthest beyond the limit."""
    return min(entries, key=lambda entry: margin(spec, entry[1]))


def decimals(text):
    return max(0, -Decimal(text).as_tuple().exponent)


def number(value):
    return f"{value:.6g}"


def rounded(text, step):
    return Decimal(text).quantize(Decimal(1).scaleb(step), rounding=ROUND_HALF_UP)


def figure_text(text, spec=None):
    """A printed number to 4 significant digits, or to two decimals more
    than its row's limit where that shows more, never with more decimals
    than it was printed with. A ratio held to 15.99 therefore reads 16.0002,
    not 16.00."""
    value = Decimal(text.strip())
    if value == 0:
        return "0"
    printed = value.normalize().as_tuple().exponent
    step = value.adjusted() - SIGNIFICANT + 1
    if spec is not None:
        limits = [decimals(number(spec[key])) for key in ("min", "max") if key in spec]
        if limits:
            step = min(step, -(max(limits) + 2))
    step = max(step, printed)
    result = rounded(text, step)

    # rounding up to the next decade adds a digit
    if result != 0 and result.adjusted() > value.adjusted() and spec is None:
        result = rounded(text, max(step + 1, printed))
    return f"{result:f}"


def fixed(text, places):
    return f"{rounded(text, -places):f}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}"
    if "min" in spec:
        return f"\u2265 {number(spec['min'])}"
    return f"\u2264 {number(spec['max'])}"


def margin_text(spec, entry):
    """Margin in the decimals of the figure as the table shows it, or of
    the limit where that has more, so that a whole figure against 15.99
    does not read as a margin of 0."""
    places = [decimals(figure_text(entry[0], spec))]
    places += [decimals(number(spec[key])) for key in ("min", "max") if key in spec]
    return f"{margin(spec, entry[1]):.{max(places)}f}"


def row_label(spec, corners):
    notes = []
    if spec.get("stretch"):
        notes.append("stretch")
    held = spec.get("corners", corners)
    if len(held) == 1:
        notes.append(f"{held[0]} only")
    if spec.get("samples"):
        notes.append(f"worst of {spec['samples']} samples")
    return spec["name"], ", ".join(notes)


def table_rows(corners, rows, values):
    """Cells of every row: name, notes, unit, limit, one per corner, worst
    corner, margin and source."""
    out = []
    for spec in rows:
        name, notes = row_label(spec, corners)
        held = spec.get("corners", corners)
        cells, read = [], []
        for corner in corners:
            if corner not in held:
                cells.append(NOT_RUN)
                continue
            entries = values.get((spec["name"], corner), [])
            if spec.get("samples"):
                if len({entry[2] for entry in entries}) != len(entries):
                    raise TableError(f"row {spec['name']} holds a sample twice at {corner}")

                # a corner missing a sample has no worst sample
                if len(entries) != spec["samples"]:
                    entries = []
            if not entries:
                cells.append(NOT_READ)
                read.append(None)
                continue
            entry = worst(spec, entries)
            cells.append(figure_text(entry[0], spec))
            read.append((corner, entry))

        if not read or None in read:
            where, distance = NOT_READ, NOT_READ
        else:
            corner, entry = min(read, key=lambda item: margin(spec, item[1][1]))
            where = corner if entry[2] is None else f"{corner}, sample {entry[2]}"
            distance = margin_text(spec, entry)
        out.append([name, notes, spec.get("unit", ""), limit_text(spec)] + cells
                   + [where, distance, source(spec["figure"])])
    return out


# ---------------------------------------------------------------------------
# Bench logs
# ---------------------------------------------------------------------------

SELFTEST_LINE   = re.compile(r"^code (\d+): (window|tank) [-+.\d]")
SELFTEST_WINDOW = re.compile(rf"^code (\d+): window ({NUMBER}) to ({NUMBER}) ns, count (\d+), expected ({NUMBER})$")
SELFTEST_TANK   = re.compile(rf"^code (\d+): tank ({NUMBER}) GHz, div_out times (\d+) ({NUMBER}) GHz$")
SEQUENCER       = re.compile(r"^sequencer: (\w+ \d+(?:, \w+ \d+)*)$")

DETECTOR_WINDOW = re.compile(r"^window to (\S+?)(?: \((.*)\))?: (.*)$")
DETECTOR_CASE   = re.compile(rf"^code (\d+), vtune ({NUMBER}) V, iref ({NUMBER}) uA$")
SETTLED         = re.compile(rf"^tank ({NUMBER}) V peak, reading ({NUMBER}) V, error ({NUMBER}) %$")
MOVEMENT        = re.compile(rf"^(\w+(?: moved)?) ({NUMBER}) (V|mV|%)$")
WINDOW_END      = re.compile(rf"^({NUMBER})([fpnum]?)s?$")
NANOSECONDS     = {"f": Decimal("1e-6"), "p": Decimal("1e-3"), "n": Decimal(1),
                   "u": Decimal(10**3), "m": Decimal(10**6), "": Decimal(10**9)}

ASSIGNMENT   = re.compile(r"^(\w+)\s*=\s*(.*?)$")
SUPPLY_UNITS = {"ua": "uA", "ma": "mA", "mw": "mW", "uw": "uW", "v": "V", "ns": "ns", "pct": "%"}


class Literal(str):
    """A cell set in code type."""


def read_log(path):
    if not Path(path).is_file():
        raise TableError(f"{path} not found")
    return [line.strip() for line in Path(path).read_text(errors="replace").splitlines()]


def introduce(what, run_name, circuit):
    return f"{what}, as generated by {SCRIPT} from {run_name} on {circuit}."


# ---------------------------------------------------------------------------
# Self-test counts
# ---------------------------------------------------------------------------

def read_selftest(path):
    """Window and tank lines of each code in the order logged, and the
    sequencer's final flags."""
    codes, verdicts = {}, []
    for index, line in enumerate(read_log(path), start=1):
        kind = SELFTEST_LINE.match(line)
        if kind:
            match = (SELFTEST_WINDOW if kind.group(2) == "window" else SELFTEST_TANK).match(line)
            if not match:
                raise TableError(f"{path} line {index}: {line!r} does not parse")
            entry = codes.setdefault(int(match.group(1)), {})
            if kind.group(2) in entry:
                raise TableError(f"{path} line {index}: a second {kind.group(2)} line for code {match.group(1)}")
            entry[kind.group(2)] = match
        elif line.startswith("sequencer:"):
            match = SEQUENCER.match(line)
            if not match:
                raise TableError(f"{path} line {index}: {line!r} does not parse")
            verdicts.append(dict(item.split() for item in match.group(1).split(", ")))

    if not codes:
        raise TableError(f"{path} holds no code window or tank line")
    for code, entry in codes.items():
        for kind in ("window", "tank"):
            if kind not in entry:
                raise TableError(f"{path}: code {code} has no {kind} line")
    if len(verdicts) != 1:
        raise TableError(f"{path} holds {len(verdicts)} sequencer lines, expected one")
    for flag in ("done", "fail"):
        if flag not in verdicts[0]:
            raise TableError(f"{path}: the sequencer line has no {flag}")
    return codes, verdicts[0]


def selftest_block(spec, corners, run_name):
    first, rows = None, []
    for corner in corners:
        path = Path(spec) / "selftest" / corner / "command.log"
        codes, verdict = read_selftest(path)
        if first is None:
            first = (corner, list(codes))
        elif list(codes) != first[1]:
            raise TableError(f"{path} holds codes {', '.join(map(str, codes))}, "
                             f"{first[0]} holds {', '.join(map(str, first[1]))}")
        cells = [corner]
        for entry in codes.values():
            window, tank = entry["window"], entry["tank"]
            cells += [fixed(tank.group(2), 4), str(int(window.group(4))), fixed(window.group(5), 2)]
        rows.append(cells + [verdict["done"], verdict["fail"]])

    headings = ["Corner"]
    for code in first[1]:
        headings += [f"Code {code} tank (GHz)", f"Code {code} count", f"Code {code} expected"]
    headings += ["Done", "Fail"]
    sentence = introduce("The count of each code in the self-test run is listed below at every corner, with "
                         "the count that its tank frequency predicts and the sequencer's final flags",
                         run_name, "the whole macro with the extracted core")
    return tables_of(sentence, headings, rows)


# ---------------------------------------------------------------------------
# Detector
# ---------------------------------------------------------------------------

def window_end(text, path, index):
    match = WINDOW_END.match(text)
    if not match:
        raise TableError(f"{path} line {index}: window end {text!r} does not parse")
    return f"{(Decimal(match.group(1))*NANOSECONDS[match.group(2)]).normalize():f}"


def read_detector(path):
    """Each window as its end in ns with the tank's code, vtune and iref
    where the log names them, and the settled reading's numbers, or what
    moved when it did not settle."""
    windows = {}
    for index, line in enumerate(read_log(path), start=1):
        match = DETECTOR_WINDOW.match(line)
        if not match:
            continue
        text, label, rest = match.groups()
        end = window_end(text, path, index)
        if end in windows:
            raise TableError(f"{path} line {index}: a second line for the window to {text}")
        case = None
        if label is not None:
            named = DETECTOR_CASE.match(label)
            if not named:
                raise TableError(f"{path} line {index}: tank {label!r} does not parse")
            case = named.groups()
        settled = SETTLED.match(rest)
        if settled:
            windows[end] = ("settled", settled.groups(), case)
            continue
        movements = [MOVEMENT.match(item) for item in rest.split(", ")]
        if None in movements or not any(item.group(1).endswith(" moved") for item in movements):
            raise TableError(f"{path} line {index}: {line!r} does not parse")
        windows[end] = ("moved", [item.groups() for item in movements], case)
    if not windows:
        raise TableError(f"{path} holds no window line")
    return windows


def detector_block(spec, corners, run_name):
    rows = []
    for corner in corners:
        windows = read_detector(Path(spec) / "det" / corner / "run.log")
        for end, (state, numbers, case) in windows.items():
            tank = list(case) if case else [NOT_RUN]*3
            if state == "settled":
                peak, reading, error = numbers
                rows.append([corner, end, *tank, fixed(peak, 3), fixed(reading, 3), fixed(error, 1), "settled"])
            else:
                moved = ", ".join(f"{label} {figure_text(value)} {unit}" for label, value, unit in numbers)
                rows.append([corner, end, *tank, NOT_RUN, NOT_RUN, NOT_RUN, f"not settled, {moved}"])

    headings = ["Corner", "Window end (ns)", "Code", "vtune (V)", "iref (uA)", "Tank peak (V)", "Reading (V)",
                "Error (%)", "Settling"]
    sentence = introduce("The detector reading in each window of the detector bench is listed below at every "
                         "corner against the single-ended peak of the tank", run_name,
                         "the RF section of the macro with the extracted core")
    return tables_of(sentence, headings, rows)


# ---------------------------------------------------------------------------
# Supply study
# ---------------------------------------------------------------------------

def read_supply(path):
    """Figures that the supply bench printed, in order, by name."""
    figures = {}
    for index, line in enumerate(read_log(path), start=1):
        match = ASSIGNMENT.match(line)
        if not match:
            continue
        name, value = match.groups()

        # ngspice prints its own measures (ia, swing) and notes (Stack = 0)
        # in the same form. The bench's figures differ by their unit suffix.
        if "_" not in name:
            continue
        if name.rsplit("_", 1)[1] not in SUPPLY_UNITS:
            raise TableError(f"{path} line {index}: {name} ends in no known unit "
                             f"({', '.join('_' + suffix for suffix in SUPPLY_UNITS)})")
        if not re.fullmatch(NUMBER, value):
            raise TableError(f"{path} line {index}: value {value!r} of {name} does not parse")
        if name in figures:
            raise TableError(f"{path} line {index}: {name} is printed twice")
        figures[name] = value
    if not figures:
        raise TableError(f"{path} holds no figure")
    return figures


def supply_block(folder, corners, run_name):
    base = Path(folder) / "spec" / "supply"
    if not base.is_dir():
        raise TableError(f"{base} not found")
    present = sorted(entry.name for entry in base.iterdir() if entry.is_dir())
    strangers = [name for name in present if name not in corners]
    if strangers:
        raise TableError(f"{base} holds {', '.join(strangers)}, not a corner of {MACRO[1].name}")
    held = [corner for corner in corners if corner in present]
    if not held:
        raise TableError(f"{base} holds no corner")

    figures = {corner: read_supply(base / corner / "run.log") for corner in held}
    names = list(figures[held[0]])
    for corner in held[1:]:
        path = base / corner / "run.log"
        missing = [name for name in names if name not in figures[corner]]
        extra = [name for name in figures[corner] if name not in names]
        if missing:
            raise TableError(f"{path} lacks {', '.join(missing)}, which {held[0]} prints")
        if extra:
            raise TableError(f"{path} prints {', '.join(extra)}, which {held[0]} lacks")

    rows = [[Literal(name), SUPPLY_UNITS[name.rsplit("_", 1)[1]]]
            + [figure_text(figures[corner][name]) for corner in held] for name in names]
    sentence = introduce("Every figure of the supply bench is listed below at each corner of the study",
                         run_name, "the whole macro with the extracted core")
    return tables_of(sentence, ["Figure", "Unit"] + held, rows)


# ---------------------------------------------------------------------------
# Markdown and reStructuredText
# ---------------------------------------------------------------------------

def introduction(subject, run_name):
    return (f"Every row of {subject} is listed below with its figure at each corner and its margin "
            f"to the limit, negative where the limit is missed, as generated by {SCRIPT} from {run_name}.")


def markup(cell, style):
    if isinstance(cell, Literal):
        return f"`{cell}`" if style == "markdown" else f"``{cell}``"
    return cell


def rst_cell(field):
    # A cell of punctuation alone (%, a dash) reads to docutils as a
    # possible section line, so it is escaped.
    if field and not any(character.isalnum() for character in field):
        return "\\" + field
    return field


def markdown_grid(headings, rows):
    def line(fields):
        return "| " + " | ".join(markup(field, "markdown").replace("|", "\\|") for field in fields) + " |"

    return "\n".join([line(headings), line(["---"]*len(headings))] + [line(row) for row in rows])


def rst_grid(headings, rows):
    def item(fields):
        first, *others = [markup(field, "rst") for field in fields]
        return [f"   * - {first}"] + [f"     - {rst_cell(field)}" if field else "     -" for field in others]

    lines = [".. list-table::", "   :header-rows: 1", ""]
    for fields in [headings] + rows:
        lines += item(fields)
    return "\n".join(lines)


def tables_of(sentence, headings, rows):
    return {"markdown": sentence + "\n\n" + markdown_grid(headings, rows),
            "rst": sentence + "\n\n" + rst_grid(headings, rows)}


def labelled(cells, style):
    """Result rows with the row's name and notes in one cell."""
    rows = []
    for name, notes, *rest in cells:
        rows.append([markup(Literal(name), style) + (f" ({notes})" if notes else "")] + rest)
    return rows


def markers(style, key):
    if style == "markdown":
        return f"<!-- generated: {key} -->", f"<!-- end: {key} -->"
    return f".. generated: {key}", f".. end: {key}"


def find_markers(lines, style, key, path, required=True):
    """Lines of the begin and end markers of key, or None where the file
    holds neither and the block is not required."""
    begin, end = markers(style, key)
    starts = [index for index, line in enumerate(lines) if line.strip() == begin]
    ends = [index for index, line in enumerate(lines) if line.strip() == end]
    if not starts and not ends and not required:
        return None
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise TableError(f"{path}: expected one {begin!r} line and one {end!r} line after it, "
                         f"found {len(starts)} and {len(ends)}")
    return starts[0], ends[0]


def replace_block(text, style, key, block, path):
    """text with the lines between the markers of key replaced by block."""
    lines = text.split("\n")
    start, end = find_markers(lines, style, key, path)
    # rst wants a blank line to close the marker comment
    opening = [""] if style == "rst" else []
    return "\n".join(lines[:start + 1] + opening + [block, ""] + lines[end:])


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def build_tables(run, run_name, configurations=None, root=ROOT):
    """Markdown and rst blocks of every configuration, keyed by marker."""
    blocks = {}
    for name, config, key, subject in configurations or CONFIGURATIONS:
        corners, rows = read_configuration(config, root)
        values = read_values(Path(run) / name / "spec" / "values.csv", corners, rows)
        cells = table_rows(corners, rows, values)
        headings = list(HEADINGS + tuple(corners) + TAIL)
        sentence = introduction(subject, run_name)
        blocks[key] = {style: sentence + "\n\n" + grid(headings, labelled(cells, style))
                       for style, grid in (("markdown", markdown_grid), ("rst", rst_grid))}
    return blocks


def read_target(path):
    if not Path(path).is_file():
        raise TableError(f"{path} not found")
    return Path(path).read_text()


def fill(text, style, blocks, path):
    for key, block in blocks.items():
        text = replace_block(text, style, key, block[style], path)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet's results tables from a sign-off run")
    parser.add_argument("--run", type=Path, required=True,
                        help="folder that holds NAME/spec/values.csv for each configuration")
    parser.add_argument("--run-name", required=True,
                        help="the run in words, e.g. \"the .ci/run of commit 3aa4869\"")
    parser.add_argument("--supply", type=Path,
                        help="folder of a supply study run, holding spec/supply/CORNER/run.log")
    parser.add_argument("--supply-run-name",
                        help="the supply study run in words")
    parser.add_argument("--markdown", type=Path)
    parser.add_argument("--rst", type=Path)
    arguments = parser.parse_args(argv)
    if not arguments.markdown and not arguments.rst:
        parser.error("give --markdown, --rst or both")
    if not arguments.run_name.strip():
        parser.error("--run-name is empty")
    if (arguments.supply is None) != (arguments.supply_run_name is None):
        parser.error("--supply and --supply-run-name go together")
    if arguments.supply and not arguments.supply_run_name.strip():
        parser.error("--supply-run-name is empty")
    run_name = arguments.run_name.strip()
    targets = [(path, style) for path, style in ((arguments.markdown, "markdown"), (arguments.rst, "rst")) if path]

    # every table and file is made before any is written
    try:
        texts = {path: read_target(path) for path, _ in targets}
        wanted = {key: [path for path, style in targets
                        if find_markers(texts[path].split("\n"), style, key, path, required=False)]
                  for key in OPTIONAL}

        blocks = build_tables(arguments.run, run_name)
        if any(wanted.values()):
            corners, _ = read_configuration(MACRO[1])
        spec = Path(arguments.run) / MACRO[0] / "spec"
        if wanted[SELFTEST]:
            blocks[SELFTEST] = selftest_block(spec, corners, run_name)
        if wanted[DETECTOR]:
            blocks[DETECTOR] = detector_block(spec, corners, run_name)
        if wanted[SUPPLY]:
            if not arguments.supply:
                raise TableError(f"{', '.join(map(str, wanted[SUPPLY]))} holds the {SUPPLY} markers, "
                                 f"which need --supply and --supply-run-name")
            blocks[SUPPLY] = supply_block(arguments.supply, corners, arguments.supply_run_name.strip())

        filled = {}
        for path, style in targets:
            chosen = {key: block for key, block in blocks.items() if key not in OPTIONAL or path in wanted[key]}
            filled[path] = (fill(texts[path], style, chosen, path), chosen)
    except TableError as error:
        print(f"results_tables: {error}", file=sys.stderr)
        return 1

    if arguments.supply and not wanted[SUPPLY]:
        print(f"results_tables: no file holds the {SUPPLY} markers, so {arguments.supply} was not read")
    for path, (text, chosen) in filled.items():
        Path(path).write_text(text)
        print(f"results_tables: wrote {', '.join(chosen)} into {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
