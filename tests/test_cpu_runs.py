# ---------------------------------------------------------------------------
# test_cpu_runs.py  CPU time of each run from process samples
# ---------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("cpu_runs", ROOT / "tools" / "cpu_runs.py")
cpu_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_runs)


def samples(name="cpu_samples"):
    return cpu_runs.read_samples(CASES / f"{name}.txt")


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_last_reading_of_each_process_counts():
    benches = cpu_runs.table(samples())
    assert benches[("powqo", "top")]["cpu"]["tt"] == pytest.approx(121.0)
    assert benches[("powqo", "top")]["last"] == pytest.approx(120.0)


def test_longest_run_is_the_longest_folder_not_the_bench():
    # irr's two samples span 60 s each, the bench 120 s
    irr = cpu_runs.table(samples())[("powqo", "irr")]
    assert irr["longest"] == pytest.approx(60.0)
    assert irr["last"] - irr["first"] == pytest.approx(120.0)
    assert cpu_runs.table(samples())[("powqo", "top")]["longest"] == pytest.approx(120.0)


def test_mismatch_samples_add_into_their_corner():
    irr = cpu_runs.table(samples())[("powqo", "irr")]
    assert irr["cpu"]["ss_hot"] == pytest.approx(32.0 + 30.5)
    assert len(irr["runs"]["ss_hot"]) == 2
    assert set(irr["cpu"]) == {"ss_hot"}


def test_groups_outside_the_benches_keep_their_name():
    benches = cpu_runs.table(samples())
    assert benches[("qvco_core", "lvs")]["cpu"][""] == pytest.approx(3.0)
    assert benches[("powqo", "fault div_stage3_clock")]["cpu"][""] == pytest.approx(12.0)


def test_busy_cores_from_the_cpu_gained_in_each_minute():
    # top gains 60 s in each minute, irr sample 1 30 s in the first and
    # sample 2 30 s in the second
    assert cpu_runs.busy_cores(samples()) == pytest.approx([1.5, 1.5])


def test_run_keys():
    assert cpu_runs.run_key("powqo/spec/tune/ss_cold") == ("powqo", "tune", "ss_cold")
    assert cpu_runs.run_key("powqo/spec/irr/ff_cold_sample_16") == ("powqo", "irr", "ff_cold")
    assert cpu_runs.run_key("qvco_core/drc") == ("qvco_core", "drc", "")


def test_printed_total():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "cpu_runs.py"), "table",
                             str(CASES / "cpu_samples.txt")], capture_output=True, text=True)
    assert result.returncode == 0
    assert "total CPU 3.3 min" in result.stdout


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["cpu_samples_garbled", "cpu_samples_short"])
def test_garbled_samples_fail(name):
    with pytest.raises(cpu_runs.SampleError):
        samples(name)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(cpu_runs.SampleError):
        cpu_runs.read_samples(tmp_path / "none.txt")


def test_empty_samples_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(cpu_runs.SampleError):
        cpu_runs.read_samples(empty)


def test_cpu_going_back_fails(tmp_path):
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("1000.0 11 ngspice 9.00 powqo/spec/top/tt\n"
                         "1060.0 11 ngspice 3.00 powqo/spec/top/tt\n")
    with pytest.raises(cpu_runs.SampleError):
        cpu_runs.runs(cpu_runs.read_samples(backwards))


def test_failing_table_exits_non_zero():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "cpu_runs.py"), "table",
                             str(CASES / "cpu_samples_garbled.txt")], capture_output=True, text=True)
    assert result.returncode == 1
