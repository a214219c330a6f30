import os
import pathlib
import subprocess
import sys

import pytest

from prism.logic import BenchError, count

CASES = pathlib.Path(__file__).parent / "cases"


def test_counts_of_good_logs():
    assert count((CASES / "logic_bench.log").read_text(), "failures") == 0
    assert count((CASES / "logic_reset.log").read_text(), "reset_x_outputs") == 0


def test_a_count_above_zero_is_read():
    text = (CASES / "logic_bench.log").read_text().replace("failures = 0", "FAIL frame 3, half cycle 2: SAMP and CH are on together\nfailures = 17")
    assert count(text, "failures") == 17


@pytest.mark.parametrize("log, name", [("logic_bench.log", "failures"), ("logic_reset.log", "reset_x_outputs")])
def test_a_missing_figure_fails(log, name):
    text = "\n".join(line for line in (CASES / log).read_text().splitlines() if not line.startswith(name))
    with pytest.raises(BenchError, match=name):
        count(text, name)


def test_a_garbled_figure_fails():
    with pytest.raises(BenchError, match="failures"):
        count((CASES / "logic_bench_garbled.log").read_text(), "failures")


@pytest.mark.parametrize("value", ["", "x", "-1", "2.5", "nan"])
def test_a_count_that_is_not_a_whole_number_fails(value):
    with pytest.raises(BenchError):
        count(f"reset_x_outputs = {value}\n", "reset_x_outputs")


def test_a_count_printed_twice_fails():
    text = (CASES / "logic_bench.log").read_text()
    with pytest.raises(BenchError):
        count(text + "failures = 0\n", "failures")


def test_a_bench_that_cannot_run_prints_no_figure(tmp_path):
    done = subprocess.run([sys.executable, "-m", "prism.logic"], cwd=pathlib.Path(__file__).parent.parent,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "PATH": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout and "reset_x_outputs =" not in done.stdout
