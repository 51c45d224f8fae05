import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model.decks import BenchError

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("jitter_bench", ROOT / "benches/jitter.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


jitter = load_bench()


def test_rppd_ratio_against_4ktr():
    density = math.sqrt(4 * jitter.BOLTZMANN * 300 * 1000)
    assert jitter.rppd_noise_ratio(f"rppd resistance 1000\nrppd density {density}\n", 300) == pytest.approx(1)
    assert jitter.rppd_noise_ratio(f"rppd resistance 1000\nrppd density {density / 10}\n", 300) == pytest.approx(0.01)
    with pytest.raises(BenchError):
        jitter.rppd_noise_ratio("rppd resistance 1000\n", 300)
    with pytest.raises(BenchError):
        jitter.rppd_noise_ratio("rppd resistance 1000\nrppd density nan-ish\n", 300)


def test_code_choice_is_the_lowest_at_40_mv_or_more():
    log = "trip code 3 source 30 sense 0.031\ntrip code 4 source 40 sense 0.041\ntrip code 5 source 50 sense 0.052\n"
    assert jitter.chosen_code(jitter.trip_points(log)) == 4
    reordered = "trip code 5 source 50 sense 0.052\ntrip code 4 source 40 sense 0.039\ntrip code 3 source 30 sense 0.031\n"
    assert jitter.chosen_code(jitter.trip_points(reordered)) == 5
    with pytest.raises(BenchError):
        jitter.chosen_code(jitter.trip_points("trip code 3 source 30 sense 0.031\n"))
    with pytest.raises(BenchError):
        jitter.chosen_code(jitter.trip_points("trip code 4 source 40 sense 0.041\ntrip code 5 source 50 sense 0.052\n"))
    with pytest.raises(BenchError):
        jitter.chosen_code(jitter.trip_points("trip code 3 source 30 sense 0.031\ntrip code 5 source 50 sense 0.052\n"))
    with pytest.raises(BenchError):
        jitter.trip_points("trip code 3 source -1 sense -1\n")
    with pytest.raises(BenchError):
        jitter.trip_points("nothing here\n")


def test_single_pole_noise_band():
    corner = 1e8
    frequency = np.logspace(3, 11, 801)
    gain = 2 / np.sqrt(1 + (frequency / corner) ** 2)
    white = 1e-9
    noise, high = jitter.input_referred(frequency, white * gain, gain)
    assert high == pytest.approx(math.pi / 2 * corner, rel=0.01)
    assert noise == pytest.approx(white * math.sqrt(math.pi / 2 * corner), rel=0.01)
    notched = gain * np.where((frequency > 2e7) & (frequency < 4e7), 0.6, 1.0)
    assert jitter.band_edge_hz(frequency, notched) == pytest.approx(math.pi / 2 * corner, rel=0.01)
    flat = np.full_like(frequency, 2.0)
    with pytest.raises(BenchError):
        jitter.input_referred(frequency, white * flat, flat)
    with pytest.raises(BenchError):
        jitter.band_power(frequency[::-1], gain, 1e8)


def test_shares_of_device_spectra():
    frequency = np.logspace(3, 11, 801)
    gain = 2 / np.sqrt(1 + (frequency / 1e8) ** 2)
    total = 4e-9 * gain
    quarter = 2e-9 * gain
    assert jitter.share(frequency, [quarter], total, gain) == pytest.approx(0.25, rel=1e-3)
    assert jitter.share(frequency, [quarter, quarter], total, gain) == pytest.approx(0.5, rel=1e-3)
    assert jitter.share(frequency, [], total, gain) == 0


def test_core_resistors_by_their_nodes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* core, extracted by Magic\n.subckt core SENSE_R SENSE_D VSS\n"
                       "X1 SENSE_R VSS VSS rppd l=2.5u w=4u\nX2 outr n1 VSS rppd l=9.25u w=4u\n"
                       "X3 n1 VSS VSS rppd l=9.25u w=4u\nX4 SENSE_D VSS VSS rppd l=2.5u w=4u\n.ends\n"
                       ".subckt bias A B\nxrb A B B rppd w=1u l=52u\n.ends\n")
    sense, loads = jitter.core_resistors(netlist)
    assert sense == ["x1", "x4"]
    assert loads == ["x2", "x3"]
    netlist.write_text(".subckt bias A B\n.ends\n")
    with pytest.raises(BenchError):
        jitter.core_resistors(netlist)


def test_slope_at_the_threshold():
    time = np.arange(0, 260e-9, 1e-12)
    trig = np.clip((time - 255e-9) / 20e-12, 0, 1)
    sense = np.clip((time - 255.02e-9) * 1e9, 0, 0.1)
    waves = {"time": time, "v(trig)": trig, "v(xafe.sense_r)": sense, "v(xafe.sense_d)": 0 * time}
    slope, crossed = jitter.slope_at(waves, 0.044)
    assert slope == pytest.approx(1e9, rel=1e-3)
    assert crossed == pytest.approx(54e-12, abs=1e-12)
    waves["v(xafe.sense_r)"] = 0 * time
    with pytest.raises(Exception):
        jitter.slope_at(waves, 0.044)
