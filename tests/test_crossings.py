import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

CEILING = {"name": "lv_device_voltage", "figure": "function.lv_max_v", "max": 1.32}
FLOOR = {"name": "threshold_span_high", "figure": "threshold.trip_code63_mv", "min": 100}


def test_verdict_of_a_ceiling_in_both_orders():
    assert crossings.verdict(CEILING, [1.25, 1.31]) == "met"
    assert crossings.verdict(CEILING, [1.31, 1.25]) == "met"
    assert crossings.verdict(CEILING, [1.25, 1.40]) == "missed"
    assert crossings.verdict(CEILING, [1.40, 1.25]) == "missed"
    assert crossings.worst(CEILING, [1.25, 1.40]) == 1.40
    assert crossings.worst(CEILING, [1.40, 1.25]) == 1.40


def test_verdict_of_a_floor_in_both_orders():
    assert crossings.verdict(FLOOR, [118.0, 104.0]) == "met"
    assert crossings.verdict(FLOOR, [96.0, 118.0]) == "missed"
    assert crossings.worst(FLOOR, [118.0, 96.0]) == 96.0
    assert crossings.worst(FLOOR, [96.0, 118.0]) == 96.0


def test_verdict_without_a_figure_fails():
    assert crossings.verdict(CEILING, []) == "no figure"


def test_stretch_miss_is_marked():
    assert crossings.verdict({**CEILING, "stretch": True}, [2.0]) == "stretch missed"


def test_rows_follow_the_case():
    rows = [CEILING, FLOOR, {"name": "no_output_at_edges_mismatch", "figure": "falseout.outputs", "max": 0, "samples": 30},
            {"name": "no_output_at_edges", "figure": "falseout.outputs", "max": 0},
            {"name": "function_typical", "figure": "function.ok", "min": 1, "corners": ["tt"]}]
    assert [row["name"] for row in crossings.rows_of(rows, "falseout", 30)] == ["no_output_at_edges_mismatch"]
    assert [row["name"] for row in crossings.rows_of(rows, "falseout", 0)] == ["no_output_at_edges"]
    assert [row["name"] for row in crossings.rows_of(rows, "function", 0)] == ["lv_device_voltage"]


def test_read_values_refuses_missing_and_garbled_runs(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit,netlist\nno_output_at_edges,ss_hot,zero,,schematic\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(tmp_path)
    (tmp_path / "spec/values.csv").write_text("row,where,value,unit,netlist\nno_output_at_edges,ss_hot,0,,schematic\n"
                                              "no_output_at_edges,ss_hot_sample_1,2,,schematic\n")
    values, netlists = crossings.read_values(tmp_path)
    assert values == {"no_output_at_edges": [0.0, 2.0]}
    assert netlists == {"schematic"}


def test_a_case_with_no_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    lines, passed = crossings.judge(("function", "ff_hot_high", 0), [CEILING])
    assert not passed
    assert "no figure" in lines[0]


def test_crossing_corners_are_in_the_configuration():
    corners, rows = crossings.load_config(ROOT / crossings.CONFIG)
    names = {corner["name"] for corner in corners}
    assert set(crossings.CROSSINGS) <= names
    assert {"tt", "ss_cold", "ss_hot", "ff_cold"} <= names
    assert any(row["name"] == "no_output_at_edges" for row in rows)


def test_a_case_with_no_row_is_judged_by_its_noted_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", tmp_path)
    case = ("offset", "ff_hot_low", 0)
    rows = [{"name": "threshold_offset_sigma", "figure": "offset.trip_mv", "max": 8, "samples": 30}]
    folder = crossings.case_folder(*case) / "spec/offset/ff_hot_low"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("trip_mv = 57.92\noutr_trip_code15 = 0.3959\n")
    noted = crossings.read_noted(crossings.case_folder(*case), "offset", "ff_hot_low")
    assert crossings.case_verdict(case, rows, False, noted) == "fail"
    (folder / "run.log").write_text("trip_mv = 57.92\noutr_trip_code15 = 0.3959\noutd_trip_code15 = 0.3855\n")
    noted = crossings.read_noted(crossings.case_folder(*case), "offset", "ff_hot_low")
    assert crossings.case_verdict(case, rows, False, noted) == "ran, no row here"
    # a case with rows keeps its rows' verdict, whatever it noted
    assert crossings.case_verdict(("falseout", "ff_hot_low", 0), [{"name": "no_output_at_edges",
                                  "figure": "falseout.outputs", "max": 0}], False, noted) == "fail"
