# ---------------------------------------------------------------------------
# test_sizing_tables.py  reading ngspice output for the sizing tables
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import sizing_tables as tables  # noqa: E402


def nmos_names():
    return [tables.op_vector("nmos", 0, q) for q in tables.OP_QUANTITIES]


def test_reads_gmid_case():
    table = tables.read_wrdata(CASES / "gmid_nmos_tt.dat", nmos_names())
    assert list(table)[0] == "v-sweep"
    assert np.allclose(table["v-sweep"], [0.1, 0.3, 0.5, 0.7, 0.9, 1.1])
    assert table[tables.op_vector("nmos", 0, "gm")][2] == pytest.approx(1.32370437e-3)


def test_gmid_row_from_case():
    # vgs = 0.5 V: ids 100.78 uA, gm 1.3237 mS, cgg + cgsol + cgdol 15.26 fF
    table = tables.read_wrdata(CASES / "gmid_nmos_tt.dat", nmos_names())
    rows = tables.gmid_rows("tt", "nmos", 0.13, table)
    row = dict(zip(tables.GMID_FIELDS, rows[2]))

    assert row["vgs_v"] == pytest.approx(0.5)
    assert row["gm_id_per_v"] == pytest.approx(13.1343, rel=1e-4)
    assert row["id_per_w_ua_per_um"] == pytest.approx(10.0782, rel=1e-4)
    assert row["cgg_per_w_ff_per_um"] == pytest.approx(1.52596, rel=1e-4)
    assert row["ft_ghz"] == pytest.approx(13.806, rel=1e-3)
    assert row["vth_v"] == pytest.approx(0.417579, rel=1e-5)


def test_garbled_case_fails():
    with pytest.raises(ValueError, match="values"):
        tables.read_wrdata(CASES / "gmid_nmos_garbled.dat")


def test_missing_column_fails():
    names = nmos_names() + [tables.op_vector("nmos", 0, "cgs")]
    with pytest.raises(ValueError, match="no column"):
        tables.read_wrdata(CASES / "gmid_nmos_tt.dat", names)


def test_non_numeric_value_fails(tmp_path):
    text = (CASES / "gmid_nmos_tt.dat").read_text().replace("1.32370437e-03", "nan?")
    path = tmp_path / "nmos0.dat"
    path.write_text(text)
    with pytest.raises(ValueError, match="non-numeric"):
        tables.read_wrdata(path)


def test_headerless_file_fails(tmp_path):
    lines = (CASES / "gmid_nmos_tt.dat").read_text().splitlines()[1:]
    path = tmp_path / "nmos0.dat"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="header"):
        tables.read_wrdata(path)


def test_crossings_of_a_ramp():
    t = np.linspace(0, 4e-9, 401)
    v = np.where(t < 2e-9, t / 2e-9, (4e-9 - t) / 2e-9) * 1.2
    assert tables.crossings(t, v, 0.6, +1) == pytest.approx([1e-9])
    assert tables.crossings(t, v, 0.6, -1) == pytest.approx([3e-9])


def test_mean_delay_takes_next_edge():
    starts = np.array([1.0, 3.0, 5.0])
    ends = np.array([1.2, 3.3, 5.1])
    assert tables.mean_delay(starts, ends, 2.0) == pytest.approx(0.2)
