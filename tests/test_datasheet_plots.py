import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet_plots as plots


def write(folder, name, text):
    path = Path(folder, name)
    path.write_text(text)
    return path


def test_log_figures_reads_named_numbers_only(tmp_path):
    path = write(tmp_path, "run.log", "Circuit: * run\ntrip_code2_mv = 13.97\nnote = x y\ntrip_mv = 36.5\n")
    assert plots.log_figures(path) == {"trip_code2_mv": 13.97, "trip_mv": 36.5}


def test_log_figures_fails_on_garbled_number_and_missing_file(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.log_figures(write(tmp_path, "run.log", "trip_mv = 3x.5\n"))
    with pytest.raises(plots.PlotError):
        plots.log_figures(tmp_path / "absent.log")


def test_figure_fails_when_the_bench_printed_no_such_name(tmp_path):
    folder = tmp_path / "spec" / "offset" / "tt"
    folder.mkdir(parents=True)
    write(folder, "run.log", "trip_code1_mv = 7.8\n")
    assert plots.figure(tmp_path, ["run.log"], "offset", "tt", "trip_code1_mv") == 7.8
    with pytest.raises(plots.PlotError):
        plots.figure(tmp_path, ["run.log"], "offset", "tt", "trip_code15_mv")


def test_trim_residues_sum_signed_peaks_and_keep_the_last_visit(tmp_path):
    text = ("trim residue: code 7 top 0.001 bottom -0.006\n"
            "trim residue: code 3 top 0.0136 bottom -0.0005\n"
            "trim residue: code 3 top 0.0140 bottom -0.0004\n")
    residues = plots.trim_residues(write(tmp_path, "run.log", text))
    assert list(residues) == [3, 7]
    assert residues[7] == pytest.approx(-0.005)
    assert residues[3] == pytest.approx(0.0136)


def test_trim_residues_fail_without_a_search(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.trim_residues(write(tmp_path, "run.log", "th_code = 4\n"))


def test_read_curves_sorted_by_x_without_undetected_points(tmp_path):
    text = ("curve,amplitude_mv,arrival_ns,delay_ps,quench_ps\namplitude,70,5,,\namplitude,200,5,870,\n"
            "amplitude,100,5,1310,2480\narrival,150,1.9,1000,\narrival,150,5,990,\n")
    curves = plots.read_curves(write(tmp_path, "model_curves.csv", text))
    assert curves["amplitude"].tolist() == [[100, 1310], [200, 870]]
    assert curves["arrival"].tolist() == [[1.9, 1000], [5, 990]]


def test_read_curves_fail_on_garbled_rows_or_a_missing_curve(tmp_path):
    header = "curve,amplitude_mv,arrival_ns,delay_ps,quench_ps\n"
    with pytest.raises(plots.PlotError):
        plots.read_curves(write(tmp_path, "a.csv", header + "amplitude,100,5,12x,\narrival,150,5,990,\n"))
    with pytest.raises(plots.PlotError):
        plots.read_curves(write(tmp_path, "b.csv", header + "amplitude,100,5,1310,\n"))
    with pytest.raises(plots.PlotError):
        plots.read_curves(write(tmp_path, "c.csv", header + "sideways,100,5,1310,\narrival,150,5,990,\n"))


def test_edge_half_from_the_last_search(tmp_path):
    folder = tmp_path / "spec" / "edgearr" / "tt"
    folder.mkdir(parents=True)
    write(folder, "run.log", "edge_delay_ps = 652.1\nedge_delay_ps = 639.7\n")
    assert plots.edge_half_ns(tmp_path, "tt") == pytest.approx(0.6397)
    write(folder, "run.log", "search_t50          =  5.5064e-07\n")
    with pytest.raises(plots.PlotError):
        plots.edge_half_ns(tmp_path, "tt")
    write(folder, "run.log", "edge_delay_ps = 6x9.7\n")
    with pytest.raises(plots.PlotError):
        plots.edge_half_ns(tmp_path, "tt")


def test_marked_gate_finds_the_one_slot_with_the_mark():
    time = np.linspace(0, 720e-9, 7201)
    marks = np.select([time < 585e-9, time < 635e-9, time < 685e-9], [0, 100, 150], 200)
    assert plots.marked_gate({"time": time, "v(mark)": marks}, 150) == pytest.approx(650e-9)
    assert plots.marked_gate({"time": time, "v(mark)": marks}, 100) == pytest.approx(600e-9)
    with pytest.raises(plots.PlotError):
        plots.marked_gate({"time": time, "v(mark)": np.where(time < 585e-9, 0, 150)}, 150)
    with pytest.raises(plots.PlotError):
        plots.marked_gate({"time": time}, 150)


def write_run(tmp_path, values):
    (tmp_path / "signoff").mkdir()
    write(tmp_path / "signoff", "limits.toml", '[[spec]]\nname = "edge"\nfigure = "edge.rise_ps"\nmax = 500\nunit = "ps"\n')
    write(tmp_path / "signoff", "top.toml", 'include = "signoff/limits.toml"\n[[spec]]\nname = "low"\n'
          'figure = "offset.trip_mv"\nmin = 1\nsamples = 3\n')
    (tmp_path / "run" / "spec").mkdir(parents=True)
    write(tmp_path / "run" / "spec", "values.csv", "row,where,value,unit,netlist\n" + values)
    return tmp_path / "run", tmp_path / "signoff" / "top.toml"


def test_results_table_by_corner_with_the_worst_sample_either_way(tmp_path):
    run, config = write_run(tmp_path, "edge,ss_hot,436,ps,x\nedge,tt,320,ps,x\n"
                            "edge,ss_cold sample 1,380,ps,x\nedge,ss_cold sample 2,410,ps,x\nedge,ss_cold sample 3,390,ps,x\n"
                            "low,tt sample 1,5,mV,x\nlow,tt sample 2,2,mV,x\nlow,tt sample 3,9,mV,x\n")
    table = plots.results_table(run, config).splitlines()
    assert table[2] == "| edge | <= 500 ps | 320 | 410 (worst of 3 samples) | 436 |  | extracted core |"
    assert table[3].startswith("| low | >= 1 | 2 (worst of 3 samples) |")


def test_results_table_fails_on_a_missing_row_or_corner(tmp_path):
    run, config = write_run(tmp_path, "edge,tt,320,ps,x\n")
    with pytest.raises(plots.PlotError):
        plots.results_table(run, config)
    write(run / "spec", "values.csv", "row,where,value,unit,netlist\nedge,unknown_corner,1,ps,x\nlow,tt,2,mV,x\n")
    with pytest.raises(plots.PlotError):
        plots.results_table(run, config)


def test_threshold_trips_join_both_runs_by_code(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    from test_threshold import stepped_run, write as write_run
    folder = tmp_path / "spec" / "threshold" / "tt"
    folder.mkdir(parents=True)
    write_run(folder / plots.threshold.STEPS_FILE, stepped_run([10.0, 13.0, 16.5]))
    write_run(folder / plots.threshold.TOP_FILE, stepped_run([120.0], first_code=63))
    trips = plots.threshold_trips(tmp_path, "tt")
    assert sorted(trips) == [1, 2, 3, 63]
    assert trips[3] == pytest.approx(16.5, abs=0.05) and trips[63] == pytest.approx(120.0, abs=0.05)
    (folder / plots.threshold.TOP_FILE).unlink()
    with pytest.raises(plots.PlotError):
        plots.threshold_trips(tmp_path, "tt")
