# ---------------------------------------------------------------------------
# test_results_tables.py  datasheet tables from sign-off runs
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import results_tables as tables  # noqa: E402

CONFIG      = ("case", CASES / "results_tables_config.toml", "results-case", "the test block")
RUN_NAME    = "the test run of commit 0000000"
SUPPLY_NAME = "the test supply study of commit 0000000"
HEADINGS    = ("Row", "Unit", "Limit", "tt", "ss_hot", "Worst at", "Margin", "Simulated on")
CORNERS     = ("tt", "ss_hot")
BENCH_LOGS  = (("selftest", "command.log"), ("det", "run.log"))


def run_folder(tmp_path, case="results_tables_values.csv", reverse=False, drop=None):
    """A run folder holding the case as case/spec/values.csv, its data
    lines reversed or one of them left out on request."""
    header, *lines = (CASES / case).read_text().splitlines()
    if reverse:
        lines.reverse()
    if drop:
        assert drop in lines
        lines.remove(drop)
    spec = tmp_path / "run" / "case" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("\n".join([header] + lines) + "\n")
    return tmp_path / "run"


def markdown_rows(run):
    """Cells of each row of the Markdown table, keyed by row name."""
    block = tables.build_tables(run, RUN_NAME, [CONFIG])["results-case"]["markdown"]
    rows = {}
    for line in block.splitlines():
        if line.startswith("| `"):
            cells = [cell.strip() for cell in line.strip("|").split(" | ")]
            assert len(cells) == len(HEADINGS)
            rows[cells[0].split("`")[1]] = dict(zip(HEADINGS, cells))
    return rows


def sheets(tmp_path, markdown="results_tables_sheet.md", rst="results_tables_sheet.rst"):
    paths = (tmp_path / "sheet.md", tmp_path / "sheet.rst")
    paths[0].write_text((CASES / markdown).read_text())
    paths[1].write_text((CASES / rst).read_text())
    return paths


def bench_run(tmp_path, **cases):
    """The test run with the self-test and detector logs of each corner,
    from results_tables_BENCH_CORNER.log unless BENCH_CORNER names another
    case or None for no log."""
    run = run_folder(tmp_path)
    for bench, log in BENCH_LOGS:
        for corner in CORNERS:
            case = cases.get(f"{bench}_{corner}", f"results_tables_{bench}_{corner}.log")
            if case is None:
                continue
            folder = run / "case" / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / log).write_text((CASES / case).read_text())
    return run


def supply_study(tmp_path, ss_hot="results_tables_supply_ss_hot.log"):
    study = tmp_path / "supply"
    for corner, case in (("tt", "results_tables_supply_tt.log"), ("ss_hot", ss_hot)):
        folder = study / "spec" / "supply" / corner
        folder.mkdir(parents=True)
        if case:
            (folder / "run.log").write_text((CASES / case).read_text())
    return study


def grid(block):
    """Cells of each line of a Markdown table, the headings first."""
    return [[cell.strip() for cell in line.strip("|").split(" | ")]
            for line in block.splitlines() if line.startswith("| ") and not line.startswith("| ---")]


@pytest.fixture
def case_only(monkeypatch):
    monkeypatch.setattr(tables, "CONFIGURATIONS", (CONFIG,))
    monkeypatch.setattr(tables, "MACRO", CONFIG)


# ---------------------------------------------------------------------------
# Figures, worst corner and margin
# ---------------------------------------------------------------------------

def test_margin_by_hand():
    assert tables.margin({"min": 90}, 92.25) == 2.25
    assert tables.margin({"max": 2.30}, 2.25) == pytest.approx(0.05, rel=1e-9, abs=0)
    assert tables.margin({"max": -112}, -111.0) == -1.0
    assert tables.margin({"min": 85, "max": 95}, 93.5) == 1.5
    assert tables.margin({"min": 85, "max": 95}, 86.0) == 1.0


def test_negative_figure_against_a_lone_positive_max():
    assert tables.margin({"max": 15}, -14.0) == pytest.approx(1.0, rel=1e-9, abs=0)
    assert tables.margin({"max": 15}, -16.0) == pytest.approx(-1.0, rel=1e-9, abs=0)
    assert tables.margin({"max": 15}, 11.0) == 4.0
    entries = [("tt", -14.0), ("ss_hot", 11.0)]
    for order in (entries, entries[::-1]):
        assert tables.worst({"max": 15}, order) == ("tt", -14.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_min_and_max_rows(tmp_path, reverse):
    rows = markdown_rows(run_folder(tmp_path, reverse=reverse))

    swing = rows["swing"]
    assert (swing["Limit"], swing["Unit"]) == ("\u2265 90", "%")
    assert (swing["tt"], swing["ss_hot"]) == ("95.51", "92.25")
    assert (swing["Worst at"], swing["Margin"]) == ("ss_hot", "2.25")

    # margin in the decimals of the rounded figure
    edge = rows["edge"]
    assert edge["Limit"] == "\u2264 2.3"
    assert (edge["tt"], edge["ss_hot"]) == ("2.2", "2.250")
    assert (edge["Worst at"], edge["Margin"]) == ("ss_hot", "0.050")

    # beyond a max limit the margin is negative
    noise = rows["noise"]
    assert (noise["Worst at"], noise["Margin"]) == ("ss_hot", "-1")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_several_values_at_a_corner(tmp_path, reverse):
    lead = markdown_rows(run_folder(tmp_path, reverse=reverse))["lead"]
    assert lead["Limit"] == "85 to 95"
    assert (lead["tt"], lead["ss_hot"]) == ("93.5", "88.5")
    assert (lead["Worst at"], lead["Margin"]) == ("tt", "1.5")


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_sample(tmp_path, reverse):
    rejection = markdown_rows(run_folder(tmp_path, reverse=reverse))["rejection"]
    assert "worst of 3 samples" in rejection["Row"]
    assert (rejection["tt"], rejection["ss_hot"]) == ("30.5", "28")
    assert (rejection["Worst at"], rejection["Margin"]) == ("ss_hot, sample 1", "2")


def test_marks_and_sources(tmp_path):
    rows = markdown_rows(run_folder(tmp_path))
    assert "stretch" in rows["noise"]["Row"]
    assert "tt only" in rows["power"]["Row"]
    assert rows["power"]["ss_hot"] == tables.NOT_RUN
    assert rows["swing"]["Simulated on"] == "extracted core, other blocks from schematic"
    assert rows["noise"]["Simulated on"] == "Leeson estimate from the model"


def test_row_without_value_is_not_read(tmp_path):
    detector = markdown_rows(run_folder(tmp_path))["detector"]
    for heading in ("tt", "ss_hot", "Worst at", "Margin"):
        assert detector[heading] == "not read"


def test_corner_missing_a_sample_is_not_read(tmp_path):
    run = run_folder(tmp_path, drop="rejection,ss_hot sample 2,45.0,dB,schematic")
    rejection = markdown_rows(run)["rejection"]
    assert rejection["tt"] == "30.5"
    assert rejection["ss_hot"] == "not read"
    assert rejection["Margin"] == "not read"


def test_every_project_row_has_a_source():
    for _, config, _, _ in tables.CONFIGURATIONS:
        _, rows = tables.read_configuration(config)
        for row in rows:
            assert tables.source(row["figure"])


@pytest.mark.parametrize("text, shown", [
    ("105.553", "105.6"), ("0.000222", "0.000222"), ("15.9999", "16.00"), ("16.0", "16"),
    ("99.996", "100.0"), ("-115.96", "-116.0"), ("12345", "12350"), ("0.0", "0"),
])
def test_four_significant_digits(text, shown):
    assert tables.figure_text(text) == shown


@pytest.mark.parametrize("text, spec, shown", [
    ("16.0002", {"min": 15.99, "max": 16.01}, "16.0002"),
    ("15.9999", {"min": 15.99, "max": 16.01}, "15.9999"),
    ("2.16180", {"max": 2.30}, "2.162"),
    ("105.553", {"min": 90}, "105.55"),
    ("-115.96", {"max": -112}, "-115.96"),
    ("0.000217", {"max": 0.05}, "0.000217"),
])
def test_decimals_follow_the_limit(text, spec, shown):
    assert tables.figure_text(text, spec) == shown


def test_margin_in_the_decimals_shown():
    assert tables.margin_text({"min": 90}, ("105.553", 105.553, None)) == "15.55"
    assert tables.margin_text({"min": 15.99, "max": 16.01}, ("16.0002", 16.0002, None)) == "0.0098"
    assert tables.margin_text({"max": 0.05}, ("0.000222", 0.000222, None)) == "0.049778"
    assert tables.margin_text({"min": 15.99, "max": 16.01}, ("16.0", 16.0, None)) == "0.01"


def test_unknown_bench_fails():
    with pytest.raises(tables.TableError, match="noisefloor"):
        tables.source("noisefloor.level_db")


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def test_writes_between_markers(tmp_path, case_only):
    markdown, rst = sheets(tmp_path)
    run = run_folder(tmp_path)
    arguments = ["--run", str(run), "--run-name", RUN_NAME, "--markdown", str(markdown), "--rst", str(rst)]
    assert tables.main(arguments) == 0

    for path, begin, skip in ((markdown, "<!-- generated: results-case -->", 1),
                              (rst, ".. generated: results-case", 2)):
        text = path.read_text()
        assert "stale table" not in text
        assert "Text above the table stays." in text and "Text below the table stays." in text
        lines = text.splitlines()
        sentence = lines[lines.index(begin) + skip]
        assert "tools/results_tables.py" in sentence and RUN_NAME in sentence

    # a second pass changes nothing
    before = markdown.read_text(), rst.read_text()
    assert tables.main(arguments) == 0
    assert (markdown.read_text(), rst.read_text()) == before


def test_rst_parses_cleanly(tmp_path, case_only):
    docutils = pytest.importorskip("docutils.core")
    markdown, rst = sheets(tmp_path)
    assert tables.main(["--run", str(run_folder(tmp_path)), "--run-name", RUN_NAME, "--rst", str(rst)]) == 0
    html = docutils.publish_string(rst.read_text(), writer_name="html",
                                   settings_overrides={"report_level": 1, "halt_level": 1})
    assert b"not read" in html and b"28" in html


@pytest.mark.parametrize("case, message", [
    ("results_tables_values_garbled.csv", "2.2S"),
    ("results_tables_values_unknown.csv", "bandwidth"),
])
def test_bad_values_fail_and_write_nothing(tmp_path, capsys, case_only, case, message):
    markdown, rst = sheets(tmp_path)
    before = markdown.read_text(), rst.read_text()
    run = run_folder(tmp_path, case=case)
    assert tables.main(["--run", str(run), "--run-name", RUN_NAME,
                        "--markdown", str(markdown), "--rst", str(rst)]) == 1
    assert message in capsys.readouterr().err
    assert (markdown.read_text(), rst.read_text()) == before


def test_missing_values_file_fails(tmp_path, capsys, case_only):
    markdown, rst = sheets(tmp_path)
    before = markdown.read_text()
    assert tables.main(["--run", str(tmp_path / "nowhere"), "--run-name", RUN_NAME,
                        "--markdown", str(markdown)]) == 1
    assert "values.csv not found" in capsys.readouterr().err
    assert markdown.read_text() == before


def test_garbled_header_fails(tmp_path):
    run = run_folder(tmp_path)
    path = run / "case" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where,value", "row,value,where", 1))
    with pytest.raises(tables.TableError, match="header"):
        tables.build_tables(run, RUN_NAME, [CONFIG])


@pytest.mark.parametrize("unmarked", ["markdown", "rst"])
def test_missing_marker_fails_and_writes_nothing(tmp_path, capsys, case_only, unmarked):
    names = {"markdown": "results_tables_sheet.md", "rst": "results_tables_sheet.rst"}
    names[unmarked] = names[unmarked].replace("sheet", "sheet_unmarked")
    markdown, rst = sheets(tmp_path, names["markdown"], names["rst"])
    before = markdown.read_text(), rst.read_text()
    assert tables.main(["--run", str(run_folder(tmp_path)), "--run-name", RUN_NAME,
                        "--markdown", str(markdown), "--rst", str(rst)]) == 1
    assert "end: results-case" in capsys.readouterr().err
    assert (markdown.read_text(), rst.read_text()) == before


# ---------------------------------------------------------------------------
# Self-test, detector and supply tables
# ---------------------------------------------------------------------------

def test_selftest_counts(tmp_path):
    block = tables.selftest_block(bench_run(tmp_path) / "case" / "spec", CORNERS, RUN_NAME)["markdown"]
    assert RUN_NAME in block and "extracted core" in block
    headings, tt, ss_hot = grid(block)
    assert headings[1:4] == ["Code 0 tank (GHz)", "Code 0 count", "Code 0 expected"]
    assert headings[4] == "Code 7 tank (GHz)" and headings[-2:] == ["Done", "Fail"]
    assert tt == ["tt", "2.5964", "13", "12.98", "2.1702", "11", "10.85", "1", "0"]
    assert ss_hot == ["ss_hot", "2.5290", "12", "12.65", "2.0951", "11", "10.48", "1", "1"]


def test_detector_windows(tmp_path):
    block = tables.detector_block(bench_run(tmp_path) / "case" / "spec", CORNERS, RUN_NAME)["markdown"]
    headings, *rows = grid(block)
    assert headings[:8] == ["Corner", "Window end (ns)", "Code", "vtune (V)", "iref (uA)", "Tank peak (V)",
                            "Reading (V)", "Error (%)"]
    assert [row[:2] for row in rows] == [[corner, end] for corner in CORNERS for end in ("110", "210", "310")]

    # these logs name no tank, so its three cells are dashes
    assert rows[0] == ["tt", "110"] + [tables.NOT_RUN]*3 + ["0.310", "0.304", "-1.9", "settled"]
    assert rows[5][5:8] == ["0.411", "0.416", "1.3"]

    # the window that did not settle shows what moved and no reading
    unsettled = rows[3]
    assert unsettled[5:8] == [tables.NOT_RUN]*3
    assert unsettled[8] == "not settled, det_out moved 0.0029 V, det_ref 0.00065 V, amplitude 0.0138 %"


def test_detector_names_each_tank(tmp_path):
    windows = tables.read_detector(CASES / "results_tables_det_tanks.log")
    assert list(windows) == ["170", "230"]
    assert windows["170"] == ("settled", ("0.132824", "0.150211", "13.0914"), ("7", "0.9", "50"))
    assert windows["230"][0] == "moved" and windows["230"][2] == ("0", "0.2", "50")


def test_detector_fails_on_a_garbled_tank(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("window to 170n (code 7, vtune 0.9 V): tank 0.13 V peak, reading 0.15 V, error 13 %\n")
    with pytest.raises(tables.TableError, match="line 1: tank 'code 7, vtune 0.9 V' does not parse"):
        tables.read_detector(log)


def test_detector_reads_the_older_unsettled_form(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("window to 70n: reading moved 0.0160137 V, amplitude 0.236518 V\n")
    assert tables.read_detector(log) == {"70": ("moved", [("reading moved", "0.0160137", "V"),
                                                          ("amplitude", "0.236518", "V")], None)}


def test_supply_figures(tmp_path, case_only):
    block = tables.supply_block(supply_study(tmp_path), CORNERS, SUPPLY_NAME)["markdown"]
    assert SUPPLY_NAME in block and "extracted core" in block
    headings, *rows = grid(block)
    assert headings == ["Figure", "Unit", "tt", "ss_hot"]
    assert [row[0] for row in rows] == ["`idd_test_ma`", "`p_test_mw`", "`idd_normal_ma`", "`p_normal_mw`",
                                        "`idd_off_ua`", "`p_off_uw`", "`idd_noref_ma`", "`p_noref_mw`",
                                        "`idd_off_iref_ua`", "`p_off_iref_uw`"]
    assert rows[1] == ["`p_test_mw`", "mW", "9.679", "8.685"]
    assert rows[4] == ["`idd_off_ua`", "uA", "0.05290", "3.841"]


def test_bench_blocks_written_between_markers(tmp_path, case_only):
    markdown, rst = sheets(tmp_path, "results_tables_sheet_benches.md", "results_tables_sheet_benches.rst")
    arguments = ["--run", str(bench_run(tmp_path)), "--run-name", RUN_NAME,
                 "--supply", str(supply_study(tmp_path)), "--supply-run-name", SUPPLY_NAME,
                 "--markdown", str(markdown), "--rst", str(rst)]
    assert tables.main(arguments) == 0

    for path, style in ((markdown, "markdown"), (rst, "rst")):
        text = path.read_text()
        assert "stale" not in text and "Text below the tables stays." in text
        lines = text.splitlines()
        for key, name in (("selftest-counts", RUN_NAME), ("detector", RUN_NAME), ("supply", SUPPLY_NAME)):
            begin = lines.index(tables.markers(style, key)[0])
            sentence = lines[begin + (1 if style == "markdown" else 2)]
            assert "tools/results_tables.py" in sentence and name in sentence

    before = markdown.read_text(), rst.read_text()
    assert tables.main(arguments) == 0
    assert (markdown.read_text(), rst.read_text()) == before


def test_rst_of_bench_blocks_parses_cleanly(tmp_path, case_only):
    docutils = pytest.importorskip("docutils.core")
    _, rst = sheets(tmp_path, "results_tables_sheet_benches.md", "results_tables_sheet_benches.rst")
    assert tables.main(["--run", str(bench_run(tmp_path)), "--run-name", RUN_NAME,
                        "--supply", str(supply_study(tmp_path)), "--supply-run-name", SUPPLY_NAME,
                        "--rst", str(rst)]) == 0
    html = docutils.publish_string(rst.read_text(), writer_name="html",
                                   settings_overrides={"report_level": 1, "halt_level": 1})
    assert b"not settled" in html and b"p_test_mw" in html


@pytest.mark.parametrize("cases, supply, message", [
    ({"selftest_ss_hot": None}, {}, "selftest/ss_hot/command.log not found"),
    ({"selftest_ss_hot": "results_tables_selftest_garbled.log"}, {}, "count 1l"),
    ({"selftest_tt": "results_tables_det_tt.log"}, {}, "holds no code window or tank line"),
    ({"det_ss_hot": None}, {}, "det/ss_hot/run.log not found"),
    ({"det_tt": "results_tables_det_garbled.log"}, {}, "det/tt/run.log line 19"),
    ({"det_tt": "results_tables_selftest_tt.log"}, {}, "holds no window line"),
    ({}, {"ss_hot": None}, "supply/ss_hot/run.log not found"),
    ({}, {"ss_hot": "results_tables_supply_garbled.log"}, "9.0l344"),
    ({}, {"ss_hot": "results_tables_selftest_tt.log"}, "supply/ss_hot/run.log holds no figure"),
])
def test_bad_bench_logs_fail_and_write_nothing(tmp_path, capsys, case_only, cases, supply, message):
    markdown, rst = sheets(tmp_path, "results_tables_sheet_benches.md", "results_tables_sheet_benches.rst")
    before = markdown.read_text(), rst.read_text()
    assert tables.main(["--run", str(bench_run(tmp_path, **cases)), "--run-name", RUN_NAME,
                        "--supply", str(supply_study(tmp_path, **supply)), "--supply-run-name", SUPPLY_NAME,
                        "--markdown", str(markdown), "--rst", str(rst)]) == 1
    assert message in capsys.readouterr().err
    assert (markdown.read_text(), rst.read_text()) == before


def test_supply_figure_missing_at_one_corner_fails(tmp_path, case_only):
    study = supply_study(tmp_path)
    log = study / "spec" / "supply" / "ss_hot" / "run.log"
    log.write_text(log.read_text().replace("p_noref_mw = 1.77034\n", ""))
    with pytest.raises(tables.TableError, match="ss_hot/run.log lacks p_noref_mw"):
        tables.supply_block(study, CORNERS, SUPPLY_NAME)


def test_supply_markers_without_supply_fail(tmp_path, capsys, case_only):
    markdown, _ = sheets(tmp_path, "results_tables_sheet_benches.md", "results_tables_sheet_benches.rst")
    before = markdown.read_text()
    assert tables.main(["--run", str(bench_run(tmp_path)), "--run-name", RUN_NAME,
                        "--markdown", str(markdown)]) == 1
    assert "--supply" in capsys.readouterr().err
    assert markdown.read_text() == before


@pytest.mark.parametrize("dropped", ["<!-- end: detector -->", "<!-- generated: detector -->"])
def test_unpaired_bench_marker_fails(tmp_path, capsys, case_only, dropped):
    markdown, _ = sheets(tmp_path, "results_tables_sheet_benches.md", "results_tables_sheet_benches.rst")
    markdown.write_text(markdown.read_text().replace(dropped + "\n", ""))
    before = markdown.read_text()
    assert tables.main(["--run", str(bench_run(tmp_path)), "--run-name", RUN_NAME,
                        "--supply", str(supply_study(tmp_path)), "--supply-run-name", SUPPLY_NAME,
                        "--markdown", str(markdown)]) == 1
    assert "end: detector" in capsys.readouterr().err
    assert markdown.read_text() == before
