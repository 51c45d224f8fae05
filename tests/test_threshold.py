import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import threshold  # noqa: E402

VDD = 1.2
STEP = 0.1e-9
SLOPE = 0.15e6  # V/s of the sense difference, as the bench's ramp


def stepped_run(trip_points_mv, first_code=1, shift_mv=3.0):
    """Waveforms of a stepped run: DET rises where the difference reaches the code's trip point,
    the code goes up one sample later and the difference drops by shift_mv, so DET falls."""
    samples = []
    time, difference, code = 0.0, -0.02, first_code
    for index, trip in enumerate(trip_points_mv):
        while difference < trip / 1e3:
            samples.append((time, difference, code, 0.0))
            time += STEP
            difference += SLOPE * STEP
        samples.append((time, difference, code, VDD))
        time += STEP
        difference -= shift_mv / 1e3
        code = first_code + index + 1
        samples.append((time, difference, code, VDD))
        time += STEP
    samples.append((time, difference, code, 0.0))
    return np.array(samples)


def write(path, samples, swap_sense=False):
    time, difference, code, det = samples.T
    sense_r, sense_d = difference / 2, -difference / 2
    if swap_sense:
        sense_r, sense_d = sense_d, sense_r
    columns = {"time": time, "v(det)": det, "v(half)": np.full_like(time, VDD / 2), "v(sense_r)": sense_r,
               "v(sense_d)": sense_d, "v(xcore.outr)": 0.4 + difference, "v(xcore.outd)": 0.4 - difference}
    for bit in range(threshold.BITS):
        columns[f"v(th{bit})"] = VDD * ((code.astype(int) >> bit) & 1)
    names = list(columns)
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        np.savetxt(file, np.column_stack([columns[name] for name in names]), fmt="%.12e")
    return path


def linear_trips(count=24, offset=6.0, step=3.0):
    return [offset + step * index for index in range(count)]


def test_trips_are_the_difference_where_det_rises(tmp_path):
    points = linear_trips()
    found = threshold.trips(threshold.read_waves(write(tmp_path / "steps.dat", stepped_run(points))))
    assert [code for code, *_ in found] == list(range(1, len(points) + 1))
    # DET rises between the last sample below the trip and the first above it
    for (_, trip, _, _), expected in zip(found, points):
        assert trip == pytest.approx(expected, abs=SLOPE * STEP * 1e3)


def test_interface_levels_follow_the_crossing(tmp_path):
    found = threshold.trips(threshold.read_waves(write(tmp_path / "steps.dat", stepped_run(linear_trips()))))
    code, trip, outr, outd = found[4]
    assert code == 5
    assert outr == pytest.approx(0.4 + trip / 1e3, abs=1e-4)
    assert outd == pytest.approx(0.4 - trip / 1e3, abs=1e-4)


def test_swapped_sense_nodes_give_negative_trips(tmp_path):
    found = threshold.trips(threshold.read_waves(write(tmp_path / "steps.dat", stepped_run(linear_trips()),
                                                      swap_sense=True)))
    assert all(trip < 0 for _, trip, *_ in found)


def test_falling_edges_are_not_trips(tmp_path):
    samples = stepped_run(linear_trips())
    falls = np.count_nonzero((samples[:-1, 3] > VDD / 2) & (samples[1:, 3] <= VDD / 2))
    found = threshold.trips(threshold.read_waves(write(tmp_path / "steps.dat", samples)))
    assert len(found) == len(linear_trips()) == falls


def test_uniform_step_is_found():
    found = [(code, 6.0 + 3.0 * (code - 1), 0, 0) for code in range(1, 25)]
    step, first, last = threshold.largest_step(found)
    assert step == pytest.approx(3.0)
    # code 5 trips at 18 mV, the last under 20; code 20 at 63 mV, the first over 60
    assert (first, last) == (5, 20)


@pytest.mark.parametrize("where", [5, 19])
def test_largest_step_anywhere_in_the_band(where):
    points = linear_trips()
    points = [trip + (4.5 if index >= where else 0.0) for index, trip in enumerate(points)]
    found = [(index + 1, trip, 0, 0) for index, trip in enumerate(points)]
    step, _, _ = threshold.largest_step(found)
    assert step == pytest.approx(7.5)


def test_steps_outside_the_band_do_not_count():
    points = linear_trips(count=30)
    points[1] += 10.0  # between codes 1 and 2 and codes 2 and 3, both under 20 mV
    points[-1] += 10.0  # after the first code over 60 mV
    found = [(index + 1, trip, 0, 0) for index, trip in enumerate(points)]
    step, _, _ = threshold.largest_step(found)
    assert step == pytest.approx(3.0)


def test_a_skipped_code_fails():
    found = [(code, 3.0 * code, 0, 0) for code in range(1, 30) if code != 9]
    with pytest.raises(threshold.MeasureError, match="consecutive"):
        threshold.largest_step(found)


@pytest.mark.parametrize("offset", [21.0, -40.0])
def test_a_run_short_of_the_band_fails(offset):
    found = [(code, offset + 3.0 * code, 0, 0) for code in range(1, 20)]
    with pytest.raises(threshold.MeasureError, match="span"):
        threshold.largest_step(found)


def test_whole_bench_from_its_files(tmp_path):
    write(tmp_path / threshold.STEPS_FILE, stepped_run(linear_trips()))
    write(tmp_path / threshold.TOP_FILE, stepped_run([95.0, 140.0], first_code=32))
    # the top run goes from code 32 to 63, not 33
    samples = stepped_run([95.0, 140.0], first_code=32)
    samples[samples[:, 2] == 33, 2] = 63
    write(tmp_path / threshold.TOP_FILE, samples)
    values = threshold.figures(tmp_path)
    assert values["trip_code1_mv"] == pytest.approx(6.0, abs=0.05)
    assert values["step_max_mv"] == pytest.approx(3.0, abs=0.05)
    assert values["trip_code32_mv"] == pytest.approx(95.0, abs=0.05)
    assert values["trip_code63_mv"] == pytest.approx(140.0, abs=0.05)
    assert f"trip_code{threshold.INTERFACE_CODE}_mv" in values
    assert "outr_trip_code63" in values


def test_top_run_without_the_top_code_fails(tmp_path):
    write(tmp_path / threshold.STEPS_FILE, stepped_run(linear_trips()))
    write(tmp_path / threshold.TOP_FILE, stepped_run([95.0, 140.0], first_code=32))
    with pytest.raises(threshold.MeasureError, match="top run"):
        threshold.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(threshold.MeasureError, match="no such"):
        threshold.read_waves(tmp_path / "absent.dat")


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "steps.dat", stepped_run(linear_trips()))
    text = path.read_text().replace("v(th3)", "v(th9)", 1)
    path.write_text(text)
    with pytest.raises(threshold.MeasureError, match="no column"):
        threshold.read_waves(path)


def test_garbled_number_fails(tmp_path):
    path = write(tmp_path / "steps.dat", stepped_run(linear_trips()))
    lines = path.read_text().split("\n")
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(threshold.MeasureError, match="unreadable"):
        threshold.read_waves(path)


def test_script_fails_without_its_files(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/threshold.py")], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such waveform file" in result.stderr
    assert "step_max_mv" not in result.stdout


def test_deck_writes_every_column_the_script_reads():
    deck = (ROOT / "benches/threshold.sp").read_text().lower()
    writes = [line.split()[1:] for line in deck.split("\n") if line.startswith("wrdata")]
    assert [names[0] for names in writes] == [threshold.STEPS_FILE, threshold.TOP_FILE]
    for names in writes:
        assert set(threshold.COLUMNS) <= set(names[1:])
