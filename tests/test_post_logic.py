import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
from postscripts import post, run_post  # noqa: E402
import measure  # noqa: E402

FINISH = "logic_tb.sv:148: $finish called at 37150000000 (1ps)\n"


def write_logs(folder, model_failures=0, directed_failures=0, reset_unknowns=0, directed_unknowns=0):
    (folder / "model.log").write_text(f"compared = 37150\nsteps = 893\nfailures = {model_failures}\n" + FINISH)
    (folder / "directed.log").write_text(f"reset_unknowns = {directed_unknowns}\nfailures = {directed_failures}\n" + FINISH)
    (folder / "reset.log").write_text(f"samples = 406\nreset_unknowns = {reset_unknowns}\n" + FINISH)


def figures(result):
    return dict(line.split(" = ") for line in result.stdout.split("\n") if " = " in line)


def test_logic_adds_the_model_and_directed_counts(tmp_path):
    write_logs(tmp_path, model_failures=3, directed_failures=2, reset_unknowns=7, directed_unknowns=1)
    found = figures(run_post("logic", tmp_path))
    assert found == {"clocks_compared": "37150", "failures": "5", "reset_unknowns": "8"}


def test_logic_passes_a_clean_run(tmp_path):
    write_logs(tmp_path)
    found = figures(run_post("logic", tmp_path))
    assert found["failures"] == "0" and found["reset_unknowns"] == "0"


def test_logic_refuses_a_bench_that_did_not_finish(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "reset.log").write_text("samples = 12\nreset_unknowns = 0\n")
    result = run_post("logic", tmp_path)
    assert result.returncode != 0 and "did not finish" in result.stderr


def test_logic_refuses_a_missing_log(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "directed.log").unlink()
    assert run_post("logic", tmp_path).returncode != 0


def test_logic_refuses_a_garbled_count(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "model.log").write_text("compared = 37150\nfailures = x\n" + FINISH)
    with pytest.raises(measure.MeasureError, match="not a count"):
        post("logic").count(tmp_path / "model.log", "failures")


def test_logic_refuses_a_repeated_count(tmp_path):
    (tmp_path / "model.log").write_text("failures = 0\nfailures = 4\n" + FINISH)
    with pytest.raises(measure.MeasureError, match="2 values"):
        post("logic").count(tmp_path / "model.log", "failures")
