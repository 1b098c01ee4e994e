import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
spec = importlib.util.spec_from_file_location("datasheet", os.path.join(ROOT, "tools", "datasheet.py"))
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def test_values_table_is_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nvout_held_2s,ss config=2 vin=0.445,1.03858,V,schematic\n")
    (row,) = datasheet.read_values(str(path))
    assert row["value"] == pytest.approx(1.03858)
    assert datasheet.where_parts(row["where"]) == ("ss", {"config": "2", "vin": "0.445"})


def test_values_table_refuses_a_garbled_value(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nvout_range,tt vin=0.36,n/a,V,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="no number"):
        datasheet.read_values(str(path))


def test_values_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_values(str(tmp_path / "none.csv"))


def test_where_without_a_corner_fails():
    with pytest.raises(datasheet.DatasheetError, match="names no corner"):
        datasheet.where_parts("vin=0.36")


def test_tags_follow_the_bench():
    figures = datasheet.bench_of_rows('name = "function_typical"\nfigure = "whole.vout"\n'
                                      'name = "clock_ratio"\nfigure = "clock.f_ratio"\n'
                                      'name = "model_agreement"\nfigure = "model.vout_error_pct"\n')
    assert datasheet.tag({"row": "function_typical"}, figures) == "extracted"
    assert datasheet.tag({"row": "clock_ratio"}, figures) == "schematic"
    assert datasheet.tag({"row": "model_agreement"}, figures) == "model and extracted"


def test_sweep_refuses_a_file_without_the_output(tmp_path):
    path = tmp_path / "tt_load.csv"
    path.write_text("vin,pce_pct\n0.36,30\n")
    with pytest.raises(datasheet.DatasheetError, match="not a model sweep"):
        datasheet.read_sweep(str(path))
