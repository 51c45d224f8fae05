import functools
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from model import decks, fit
from model.equations import (ANODE, CATHODE, GATE, GATE_WIDTH_S, REPLICA, SENSE, STEP_S, Comparator, ModelError, Network,
                             NoDecision, QuenchPath, Spad, avalanche_current_a, buildup_fraction, decision_s,
                             detected_within_gate, detection_delay_s, differential_input_v, first_reached,
                             first_stage_v, graded_junction_f, integrated_overdrive_vs, largest_departure,
                             quench_time_s, series_resistance_ohm, simulate_network, spread)
from model.pixel import Pixel, detected, figures, in_range, min_amplitude_mv
from model.waves import BlockError, crossing, read_waves

ROOT = Path(__file__).resolve().parents[1]
SPAD = Spad(breakdown_v=15, junction_f=200e-15, built_in_v=0.7, buildup_s=30e-12, sense_nominal_ohm=90)


def network(**changes):
    values = dict(gate_ohm=300, gate_f=400e-15, coupling_f=960e-15, cathode_f=100e-15, junction_f=200e-15,
                  anode_f=70e-15, sense_f=120e-15, switch_ohm=45, sense_ohm=90)
    values.update(changes)
    return Network(**values)


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model_bench.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# equations

def test_series_resistance_gives_the_amplitude():
    assert series_resistance_ohm(0.1, SPAD) == pytest.approx(2160)
    assert series_resistance_ohm(0.2, SPAD) == pytest.approx(1035)
    with pytest.raises(ModelError):
        series_resistance_ohm(0, SPAD)


def test_graded_junction():
    assert graded_junction_f(SPAD, 2.5) == pytest.approx(200e-15)
    assert graded_junction_f(SPAD, 0) == pytest.approx(200e-15 * math.sqrt((1 + 17.5 / 0.7) / (1 + 15 / 0.7)))


def test_buildup_and_current():
    assert buildup_fraction(30e-12, 30e-12) == pytest.approx(1 - math.exp(-1))
    assert buildup_fraction(-5e-12, 30e-12) == 0
    assert avalanche_current_a(0.5, 2.0, 1000) == pytest.approx(1e-3)
    assert avalanche_current_a(1.0, -0.2, 1000) == 0


def test_network_dc_levels_and_time_constant():
    count = 3000
    injected = np.zeros((count, 4))
    injected[:, ANODE] = 1e-3
    voltages, _ = simulate_network(network(), count, injected_a=injected)
    assert voltages[-1, SENSE] == pytest.approx(0.090, rel=1e-3)
    assert voltages[-1, ANODE] == pytest.approx(0.135, rel=1e-3)

    single = network(junction_f=1e-21, anode_f=1e-21, switch_ohm=1e-3, sense_f=1e-12, sense_ohm=100)
    injected = np.zeros((400, 4))
    injected[:, SENSE] = 1e-3
    voltages, _ = simulate_network(single, 400, injected_a=injected)
    assert voltages[100, SENSE] == pytest.approx(0.1 * (1 - math.exp(-1)), rel=0.02)


def test_replica_cancels_the_gate_and_keeps_the_avalanche():
    count = 2000
    injected = np.zeros((count, 4))
    injected[:, GATE] = -1e-3
    voltages, _ = simulate_network(network(), count, injected_a=injected)
    assert voltages[200, GATE] < -0.1
    assert np.max(np.abs(differential_input_v(voltages))) < 1e-9

    voltages, current = simulate_network(network(), count, np.full(count, 2.5), 1410, 30e-12)
    assert 1.3e-3 < np.max(current) < 1.7e-3 and current[-1] < np.max(current)
    assert voltages[-1, CATHODE] < -0.5
    assert np.max(differential_input_v(voltages)) > 0.08


def test_pair_coupling_kicks_the_dummy_sense():
    # 1 pF on each sense node and 1 pF between them: a charge dropped on SENSE_R first shows on
    # SENSE_D at half its level, and both then drain through their 100 Ohm
    stiff = dict(sense_f=1e-12, sense_ohm=100, anode_f=1e-18, junction_f=1e-18, switch_ohm=1e-3)
    injected = np.zeros((3000, 4))
    injected[1, SENSE] = 1e-15 / STEP_S
    voltages, _ = simulate_network(network(pair_f=1e-12, **stiff), 3000, injected_a=injected)
    real, dummy = voltages[:, SENSE], voltages[:, SENSE + REPLICA - CATHODE]
    assert dummy[1] / real[1] == pytest.approx(0.5, rel=0.02)
    assert real[1] + dummy[1] == pytest.approx(1e-15 / 1e-12, rel=0.02)
    assert abs(dummy[-1]) < 0.01 * dummy[1] and abs(real[-1]) < 0.01 * real[1]
    voltages, _ = simulate_network(network(**stiff), 3000, injected_a=injected)
    assert np.max(np.abs(voltages[:, SENSE + REPLICA - CATHODE])) < 1e-3 * voltages[1, SENSE]


def test_first_stage_gain_pole_and_sign():
    stage = Comparator(trip_v=0.04, gain=2.0, pole_s=100e-12, charge_vs=1e-12, latency_s=0)
    above = first_stage_v(np.r_[0.0, np.full(2000, 0.09)], stage)
    assert above[0] == pytest.approx(-0.08)
    assert above[-1] == pytest.approx(0.10, rel=1e-3)
    assert above[101] == pytest.approx(-0.08 + 0.18 * (1 - math.exp(-1)), rel=0.02)
    below = first_stage_v(np.full(100, 0.01), stage)
    assert below[-1] == pytest.approx(-0.06)


def test_decision_is_charge_over_overdrive_plus_latency():
    stage = Comparator(trip_v=0, gain=1, pole_s=1e-12, charge_vs=1e-12, latency_s=200e-12)
    assert decision_s(np.full(1000, 0.01), stage) == pytest.approx(300e-12, abs=2e-12)
    assert decision_s(np.full(1000, 0.02), stage) == pytest.approx(250e-12, abs=2e-12)
    with pytest.raises(ModelError):
        decision_s(np.full(1000, -0.01), stage)


def test_detection_faster_for_larger_avalanches_and_quench_after_it():
    stage = Comparator(trip_v=0.044, gain=2.25, pole_s=360e-12, charge_vs=3e-12, latency_s=330e-12)
    excess, residue = np.full(6000, 2.5), np.zeros(6000)
    small = detection_delay_s(0.1, SPAD, network(), stage, excess, residue, 500)
    large = detection_delay_s(0.2, SPAD, network(), stage, excess, residue, 500)
    assert 0.5e-9 < large < small < 1.5e-9
    assert quench_time_s(0.7e-9, QuenchPath(0.8e-9)) == pytest.approx(1.5e-9)
    with pytest.raises(ModelError):
        detection_delay_s(0.1, SPAD, network(), stage, excess, np.full(6000, 0.2), 500)


def test_spread_and_departure_in_both_orders():
    assert spread([3, 1, 2]) == 2
    assert spread([1, 2, 3]) == 2
    assert largest_departure([5, 1], 2) == 3
    assert largest_departure([1, 5], 2) == 3
    assert largest_departure([-1, 2.5], 2) == 3
    with pytest.raises(ModelError):
        spread([])


def test_leaky_decision_of_a_known_overdrive():
    # with a 1 ns leak a step of overdrive y decides after -tau ln(1 - charge / (tau (y + lead)))
    stage = Comparator(trip_v=0, gain=1, pole_s=1e-12, charge_vs=10e-12, latency_s=100e-12, lead_v=0.01, leak_s=1e-9)
    assert decision_s(np.r_[-1.0, np.full(5000, 0.01)], stage) == pytest.approx(1e-9 * math.log(2) + 100e-12, abs=2e-12)
    assert decision_s(np.r_[-1.0, np.full(5000, 0.03)], stage) == pytest.approx(1e-9 * math.log(4 / 3) + 100e-12,
                                                                               abs=2e-12)
    plain = Comparator(trip_v=0, gain=1, pole_s=1e-12, charge_vs=10e-12, latency_s=100e-12, lead_v=0.01)
    assert decision_s(np.r_[-1.0, np.full(5000, 0.01)], plain) == pytest.approx(600e-12, abs=2e-12)


def test_charge_starts_settled_above_its_rail():
    # At rest the drive is 30 mV, so the charge starts at 30 pV s and a step of the drive to 50 mV
    # reaches 40 pV s after tau ln 2.
    stage = Comparator(trip_v=0, gain=1, pole_s=1e-12, charge_vs=40e-12, latency_s=0, lead_v=0.05, leak_s=1e-9)
    overdrive = np.r_[np.full(1000, -0.02), np.zeros(5000)]
    assert decision_s(overdrive, stage) == pytest.approx(1e-9 + 1e-9 * math.log(2), abs=2e-12)
    charge = integrated_overdrive_vs(np.full(100, -0.02), 0.05, 1e-9)
    assert charge[0] == pytest.approx(30e-12) and charge[-1] == pytest.approx(30e-12)
    with pytest.raises(ModelError):
        decision_s(np.full(100, -0.02), Comparator(trip_v=0, gain=1, pole_s=1e-12, charge_vs=20e-12, latency_s=0,
                                                   lead_v=0.05, leak_s=1e-9))


def test_first_reached_interpolates_and_marks_never():
    charge = np.array([0.0, 1.0, 3.0, 2.0, 5.0])
    found = first_reached(charge, [0.5, 2.0, 4.0, 6.0, -1.0])
    assert found[:3] == pytest.approx([0.5, 1.5, 3 + 2 / 3])
    assert np.isnan(found[3]) and found[4] == 0
    assert first_reached(charge[::-1], [4.0])[0] == pytest.approx(0.0)


def test_leak_forgets_an_input_too_small_to_decide():
    # The charge settles at tau (y + lead), 10 pV s for y = 0 here, which the decision level equals.
    stage = Comparator(trip_v=0, gain=1, pole_s=1e-12, charge_vs=10e-12, latency_s=0, lead_v=0.01, leak_s=1e-9)
    for overdrive in (0.0, -0.002, -0.009):
        with pytest.raises(NoDecision):
            decision_s(np.r_[-1.0, np.full(20000, overdrive)], stage)
    # a short pulse that the plain integrator keeps is forgotten by the leaky one
    pulse = np.r_[-1.0, np.full(300, 0.04), np.full(20000, -0.005)]
    decision_s(pulse, Comparator(trip_v=0, gain=1, pole_s=1e-12, charge_vs=20e-12, latency_s=0, lead_v=0.01))
    with pytest.raises(NoDecision):
        decision_s(pulse, Comparator(trip_v=0, gain=1, pole_s=1e-12, charge_vs=20e-12, latency_s=0, lead_v=0.01,
                                     leak_s=1e-9))


def test_detected_within_the_gate():
    assert GATE_WIDTH_S == pytest.approx(10e-9)
    assert detected_within_gate(5e-9, 9.99e-9)
    assert not detected_within_gate(5e-9, 10e-9)
    assert not detected_within_gate(5e-9, None)
    assert not detected_within_gate(5e-9, 4.9e-9)
    assert detected_within_gate(255e-9, 259.9e-9, 250e-9)
    assert not detected_within_gate(255e-9, 260.1e-9, 250e-9)
    assert not detected_within_gate(265e-9, 269.9e-9, 250e-9)


def held_pixel(stage):
    """A pixel whose cathode does not droop, whose anode nodes carry next to no capacitance and
    whose avalanche builds up in 1 ps, so that the sense pair steps to exactly the avalanche's
    amplitude at its onset, with no edge residue."""
    count = int(GATE_WIDTH_S / STEP_S)
    spad = Spad(breakdown_v=15, junction_f=200e-15, built_in_v=0.7, buildup_s=1e-12, sense_nominal_ohm=90)
    net = network(coupling_f=1e-21, cathode_f=1e-6, junction_f=1e-18, anode_f=1e-18, sense_f=1e-18, switch_ohm=1e-3)
    return Pixel(spad, net, stage, QuenchPath(0.8e-9), np.full(count, 2.5), np.zeros(count), 0.5e-9, 5e-9)


def test_smallest_amplitude_of_a_plain_integrator():
    # With no lead the decision takes charge / (G (A - trip)), which must end within the 4.99 ns
    # from the onset at 5.01 ns to the closing edge: A = 44 + 50 / 4.99 / 2 mV.
    stage = Comparator(trip_v=0.044, gain=2.0, pole_s=1e-12, charge_vs=50e-12, latency_s=0)
    smallest = min_amplitude_mv(held_pixel(stage))
    assert smallest == pytest.approx(44 + 25 / 4.99, abs=0.1)
    assert detected(held_pixel(stage), smallest)
    assert not detected(held_pixel(stage), smallest - 0.2)
    # the latency comes out of the same 4.99 ns
    late = Comparator(trip_v=0.044, gain=2.0, pole_s=1e-12, charge_vs=50e-12, latency_s=0.5e-9)
    assert min_amplitude_mv(held_pixel(late)) == pytest.approx(44 + 25 / 4.49, abs=0.1)


def test_smallest_amplitude_keeps_to_the_dc_trip():
    # A lead of 15 mV lets the integrator start 7.5 mV of input below the trip, and a leak of
    # charge over lead must still keep every amplitude under the trip undetected.
    stage = Comparator(trip_v=0.044, gain=2.0, pole_s=1e-12, charge_vs=15e-12, latency_s=0, lead_v=0.015, leak_s=1e-9)
    smallest = min_amplitude_mv(held_pixel(stage))
    assert 44.0 < smallest < 44.2
    assert not detected(held_pixel(stage), 43.0)


def test_smallest_amplitude_refuses_a_pixel_that_detects_nothing_or_everything():
    deaf = Comparator(trip_v=0.3, gain=2.0, pole_s=1e-12, charge_vs=50e-12, latency_s=0)
    with pytest.raises(ModelError):
        min_amplitude_mv(held_pixel(deaf))
    eager = Comparator(trip_v=0.005, gain=2.0, pole_s=1e-12, charge_vs=1e-12, latency_s=0)
    with pytest.raises(ModelError):
        min_amplitude_mv(held_pixel(eager))


def test_curves_start_at_the_smallest_amplitude():
    stage = Comparator(trip_v=0.044, gain=2.0, pole_s=1e-12, charge_vs=50e-12, latency_s=0.2e-9)
    found, rows = figures(held_pixel(stage))
    amplitudes = [row[1] for row in rows if row[0] == "amplitude"]
    assert amplitudes[0] == found["min_amplitude_mv"] == pytest.approx(44 + 25 / 4.79, abs=0.1)
    assert amplitudes == sorted(amplitudes) and amplitudes[1] == 50
    assert found["delay_min_amplitude_ps"] == pytest.approx(4990, abs=100)
    assert "delay_50mv_ps" in found and "delay_40mv_ps" not in found
    assert all(row[3] is not None for row in rows)


def test_range_keeps_only_100_to_200_mv():
    assert max(in_range({70: 9.0, 100: 3.0, 150: 2.0, 200: 1.0, 250: 0.5})) == 3.0
    assert max(in_range({70: 0.1, 100: 1.0, 150: 2.0, 200: 3.0, 250: 9.0})) == 3.0


# waveforms

def test_read_waves_missing_and_garbled(tmp_path):
    with pytest.raises(BlockError):
        read_waves(tmp_path / "none.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(det)\n 0 0\n 1e-9 oops\n")
    with pytest.raises(BlockError):
        read_waves(garbled)
    short = tmp_path / "short.dat"
    short.write_text(" time v(det) v(trig)\n 0 0\n 1e-9 1\n")
    with pytest.raises(BlockError):
        read_waves(short)


def test_read_waves_time_and_frequency(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" frequency onoise_spectrum\n 1e6 2e-8\n 1e7 1e-8\n")
    assert read_waves(good)["onoise_spectrum"][1] == pytest.approx(1e-8)
    backwards = tmp_path / "backwards.dat"
    backwards.write_text(" time v(det)\n 1e-9 0\n 0 1\n")
    with pytest.raises(BlockError):
        read_waves(backwards)
    unnamed = tmp_path / "unnamed.dat"
    unnamed.write_text(" 0 0\n 1e-9 1\n")
    with pytest.raises(BlockError):
        read_waves(unnamed)


def test_crossing_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossing(time, values, 0.25, True, 0) == pytest.approx(0.25)
    assert crossing(time, values, 0.25, False, 0) == pytest.approx(1.75)
    assert crossing(time, values, 0.25, True, 1) == pytest.approx(2.25)
    with pytest.raises(BlockError):
        crossing(time, values, 2, True, 0)


# fits

@functools.cache
def bench_pulses():
    return tuple(fit.avalanche_pulses_v(SPAD, network(), np.full(5000, 2.5)))


def core_waves(stage, output_trip, pulses=None):
    """Synthetic core block: a slow ramp, the steps and the avalanches, with comp_in's output, the
    comparison node and DET from the model itself. The time grid is fine only around the steps and
    avalanches, where the fits look."""
    before = 0.2e-9
    segments = len(fit.CORE_STEPS_MV) + len(fit.CORE_PULSES_MV)
    starts = [fit.core_segment_start_s(number) for number in range(segments)]
    fine = [start - before + STEP_S * np.arange(int(24.5e-9 / STEP_S)) for start in starts]
    time = np.unique(np.concatenate([np.arange(0, fit.core_stop_s(), 50e-12), *fine]))
    points = np.array(fit.core_current_pwl(bench_pulses() if pulses is None else pulses, 90))
    differential = 90 * np.interp(time, points[:, 0], points[:, 1])
    output = first_stage_v(differential, stage) + output_trip
    inner = np.full_like(time, 0.08)
    det = np.where((time > fit.CORE_RAMP_S[0]) & (time < fit.CORE_RAMP_S[1]) & (differential > stage.trip_v), 1.2, 0)
    for number, (start, grid) in enumerate(zip(starts, fine)):
        input_v = 90 * np.interp(grid, points[:, 0], points[:, 1])
        response = first_stage_v(input_v, stage)
        inside = (time >= grid[0]) & (time <= grid[-1])
        output[inside] = np.interp(time[inside], grid, response) + output_trip
        charge = integrated_overdrive_vs(response, stage.lead_v, stage.leak_s)
        inner[inside] = 0.08 + 0.2 * np.interp(time[inside], grid, np.minimum(charge / stage.charge_vs, 5))
        try:
            decided = start - before + decision_s(response, stage)
        except NoDecision:
            continue
        hold = fit.CORE_STEP_HOLD_S if number < len(fit.CORE_STEPS_MV) else fit.CORE_PULSE_LENGTH_S
        det[(time >= decided) & (time < start + max(hold, decided - start + 1e-9))] = 1.2
    return {"time": time, "v(sense_r)": differential, "v(sense_d)": 0 * time, "v(xcore.outd)": output,
            "v(xcore.outr)": 0 * time, "v(det)": det, "v(vdd)": np.full_like(time, 1.2), fit.CORE_INNER_NET: inner}


def test_comparator_fit_recovers_its_parameters():
    stage = Comparator(trip_v=0.0442, gain=2.25, pole_s=360e-12, charge_vs=15e-12, latency_s=200e-12,
                       lead_v=0.02, swing_v=0.9, zero_s=50e-12, leak_s=0.9e-9)
    found, quality = fit.fit_comparator(core_waves(stage, -0.03))
    assert found.trip_v == pytest.approx(0.0442, abs=0.3e-3)
    assert found.gain == pytest.approx(2.25, rel=0.02)
    assert found.pole_s == pytest.approx(360e-12, rel=0.02)
    assert found.zero_s == pytest.approx(50e-12, rel=0.1)
    assert found.swing_v == pytest.approx(0.9, rel=0.1)
    assert quality["output_trip_v"] == pytest.approx(-0.03, abs=1e-3)
    assert found.charge_vs == pytest.approx(15e-12, rel=0.1)
    assert found.latency_s == pytest.approx(200e-12, abs=10e-12)
    assert found.lead_v == pytest.approx(0.02, abs=2e-3)
    assert found.leak_s == pytest.approx(0.9e-9, rel=0.1)
    assert quality["pulse_misses"] == 0 and quality["second_stage_error_s"] < 2e-12


def test_core_pulses_follow_the_network():
    pulses = bench_pulses()
    points = np.array(fit.core_current_pwl(pulses, 90))
    first = fit.core_segment_start_s(len(fit.CORE_STEPS_MV))
    for number, pulse in enumerate(pulses):
        start = first + number * fit.CORE_STEP_PERIOD_S
        moments = start + fit.CORE_PULSE_MOMENTS_S
        assert np.interp(moments, points[:, 0], points[:, 1]) == pytest.approx(pulse / 90, abs=1e-9)
        assert np.interp(start + fit.CORE_PULSE_LENGTH_S + 2 * fit.BENCH_EDGE_S, points[:, 0], points[:, 1]) == 0
    peaks = [float(np.max(pulse)) for pulse in pulses]
    assert peaks == sorted(peaks) and peaks[0] > 0
    assert fit.core_stop_s() == pytest.approx(fit.core_segment_start_s(len(fit.CORE_STEPS_MV) + len(fit.CORE_PULSES_MV)))
    with pytest.raises(BlockError):
        fit.core_current_pwl(pulses[:-1], 90)


def test_avalanche_pulses_of_a_stiff_pixel_carry_their_amplitude():
    # no droop and next to no capacitance: the sense difference is the amplitude once built up
    stiff = network(coupling_f=1e-21, cathode_f=1e-6, junction_f=1e-18, anode_f=1e-18, sense_f=1e-18, switch_ohm=1e-3)
    spad = Spad(breakdown_v=15, junction_f=200e-15, built_in_v=0.7, buildup_s=1e-12, sense_nominal_ohm=90)
    pulses = fit.avalanche_pulses_v(spad, stiff, np.full(100, 2.5), (60, 150))
    assert pulses[0][-1] == pytest.approx(0.060, rel=1e-3)
    assert pulses[1][-1] == pytest.approx(0.150, rel=1e-3)
    assert pulses[0][0] == 0


def test_core_pulses_read_each_detection_or_its_absence():
    stage = Comparator(trip_v=0.0442, gain=2.25, pole_s=360e-12, charge_vs=15e-12, latency_s=200e-12,
                       lead_v=0.02, swing_v=0.9, zero_s=50e-12, leak_s=0.9e-9)
    waves = core_waves(stage, -0.03)
    pulses = fit.core_pulses(waves)
    assert len(pulses) == len(fit.CORE_PULSES_MV)
    for (input_v, delay), pulse in zip(pulses, bench_pulses()):
        assert np.max(input_v) == pytest.approx(np.max(pulse), rel=0.01)
        try:
            expected = decision_s(first_stage_v(input_v, stage), stage)
        except NoDecision:
            expected = None
        assert (delay is None) == (expected is None)
        if delay is not None:
            assert delay == pytest.approx(expected, abs=30e-12)
    assert pulses[0][1] is None and pulses[-1][1] is not None
    del waves["v(det)"]
    with pytest.raises(BlockError):
        fit.core_pulses(waves)


def test_comparator_fit_needs_pulses_either_side_of_detection():
    stage = Comparator(trip_v=0.0442, gain=2.25, pole_s=360e-12, charge_vs=15e-12, latency_s=200e-12,
                       lead_v=0.02, swing_v=0.9, zero_s=50e-12, leak_s=0.9e-9)
    waves = core_waves(stage, -0.03)
    for number in range(len(fit.CORE_STEPS_MV), len(fit.CORE_STEPS_MV) + len(fit.CORE_PULSES_MV)):
        start = fit.core_segment_start_s(number)
        waves["v(det)"][(waves["time"] >= start) & (waves["time"] < start + 20e-9)] = 0
    with pytest.raises(BlockError):
        fit.fit_comparator(waves)


def test_first_stage_zero_moves_the_output_against_its_input():
    stage = Comparator(trip_v=0.0, gain=2.0, pole_s=300e-12, charge_vs=1e-12, latency_s=0, zero_s=50e-12)
    step = np.r_[0.0, np.full(5000, 0.05)]
    assert first_stage_v(step, stage)[1] < 0
    assert first_stage_v(step, stage)[-1] == pytest.approx(0.1, rel=1e-3)
    limited = Comparator(trip_v=0.0, gain=2.0, pole_s=1e-12, charge_vs=1e-12, latency_s=0, swing_v=0.5)
    assert first_stage_v(np.full(10, 1.0), limited)[-1] == pytest.approx(0.5 * math.tanh(4.0))


def test_det_rise_of_the_first_edge_after_the_start():
    # a 200 ps ramp from 0 to 1.2 V takes 160 ps from 10 to 90 %; an earlier 100 ps edge is skipped
    time = np.arange(0, 10e-9, 1e-12)
    det = 1.2 * (np.clip((time - 2e-9) / 100e-12, 0, 1) - np.clip((time - 3e-9) / 100e-12, 0, 1))
    det += 1.2 * np.clip((time - 6e-9) / 200e-12, 0, 1)
    assert fit.det_rise_s(time, det, 1.2, 4e-9) == pytest.approx(160e-12, abs=2e-12)
    assert fit.det_rise_s(time, det, 1.2, 0) == pytest.approx(80e-12, abs=2e-12)
    with pytest.raises(BlockError):
        fit.det_rise_s(time, det, 1.2, 7e-9)


def test_inner_swing_on_the_smallest_pulse():
    stage = Comparator(trip_v=0.0442, gain=2.25, pole_s=360e-12, charge_vs=15e-12, latency_s=200e-12, lead_v=0.02,
                       leak_s=0.9e-9)
    waves = core_waves(stage, -0.03)
    start = fit.core_segment_start_s(len(fit.CORE_STEPS_MV))
    inside = (waves["time"] >= start) & (waves["time"] <= start + fit.CORE_PULSE_LENGTH_S)
    waves[fit.CORE_INNER_NET][inside] = 0.08 + 0.03 * np.sin(waves["time"][inside] * 1e9)
    assert fit.inner_swing_v(waves) == pytest.approx(0.06, abs=1e-3)
    del waves[fit.CORE_INNER_NET]
    with pytest.raises(BlockError):
        fit.inner_swing_v(waves)


def test_comparator_fit_fails_without_a_decision():
    stage = Comparator(trip_v=0.0442, gain=2.25, pole_s=360e-12, charge_vs=15e-12, latency_s=200e-12, lead_v=0.02,
                       leak_s=0.9e-9)
    waves = core_waves(stage, -0.03)
    waves["v(det)"] = np.zeros_like(waves["time"])
    with pytest.raises(BlockError):
        fit.fit_comparator(waves)
    del waves["v(xcore.outd)"]
    with pytest.raises(BlockError):
        fit.fit_comparator(waves)


def anode_waves(net):
    """Synthetic anode block: the bench steps through the model's own network, and the quench edges.
    The time grid is fine only after the two network steps."""
    windows = {fit.ANODE_STEP_S: ANODE, fit.GDRV_STEP_S: GATE}
    count = int(2.5e-9 / STEP_S)
    time = np.unique(np.concatenate([np.arange(0, fit.ANODE_STOP_S, 20e-12),
                                     *(start + STEP_S * np.arange(count) for start in windows)]))
    gate, anode, sense, dummy = (np.zeros_like(time) for _ in range(4))
    for start, node in windows.items():
        injected = np.zeros((count, 4))
        injected[:, node] = fit.bench_step_a(count, fit.ANODE_STEP_A) if node == ANODE else -fit.bench_step_a(count, 1e-3)
        voltages, _ = simulate_network(net, count, injected_a=injected)
        inside = (time >= start) & (time < start + count * STEP_S)
        grid = start + STEP_S * np.arange(count)
        for wave, column in ((gate, GATE), (anode, ANODE), (sense, SENSE), (dummy, SENSE + REPLICA - CATHODE)):
            wave[inside] = np.interp(time[inside], grid, voltages[:, column])
            wave[(time >= start + count * STEP_S) & (time < start + fit.STEP_LENGTH_S)] = voltages[-1, column]
    anode += np.where(time > fit.DET_S + 0.7e-9, 3.3, 0)
    ramp = np.clip((time - fit.DET_S) / 0.3e-9, 0, 1)
    edge = np.clip((time - fit.ANODE_GATE_S - 0.5e-9) / 0.3e-9, 0, 1)
    return {"time": time, "v(gdrv)": gate + 3.3 * edge, "v(cathode)": 15 + 2.5 * edge,
            "v(anode)": anode, "v(sense_r)": sense, "v(sense_d)": dummy, "v(det)": 1.2 * ramp,
            "v(vdd33)": np.full_like(time, 3.3), "v(vdd)": np.full_like(time, 1.2)}


def test_network_fit_recovers_resistances_and_capacitances():
    true = network(pair_f=40e-15)
    waves = anode_waves(true)
    found, _ = fit.fit_network(waves, SPAD, 960e-15, 100e-15, 2.5)
    assert found.pair_f == pytest.approx(40e-15, rel=0.1)
    assert found.sense_ohm == pytest.approx(90, rel=0.01)
    assert found.switch_ohm == pytest.approx(45, rel=0.02)
    assert found.gate_ohm == pytest.approx(300, rel=0.02)
    assert found.anode_f == pytest.approx(70e-15, rel=0.1)
    assert found.sense_f == pytest.approx(120e-15, rel=0.1)
    assert found.gate_f == pytest.approx(400e-15, rel=0.1)
    assert fit.quench_path(waves).anode_s == pytest.approx(0.55e-9, abs=15e-12)
    half, excess, residue = fit.edge_waveforms(waves, SPAD)
    assert half == pytest.approx(0.65e-9, abs=5e-12)
    assert excess[int(5e-9 / STEP_S)] == pytest.approx(2.5, abs=1e-6)


def test_network_fit_fails_on_a_dead_node():
    waves = anode_waves(network())
    waves["v(gdrv)"] = np.zeros_like(waves["time"])
    with pytest.raises(BlockError):
        fit.fit_network(waves, SPAD, 960e-15, 100e-15, 2.5)


def test_network_fit_needs_a_settled_edge():
    # an edge residue still decaying on both sense nodes through the anode step would bias the
    # sense resistance, and SENSE_D shows it: 2 mV against a 135 mV step fails, 1 mV passes
    for residue, fails in ((2e-3, True), (1e-3, False)):
        waves = anode_waves(network())
        time = waves["time"]
        decay = residue * np.clip((fit.ANODE_STEP_S + fit.STEP_LENGTH_S - time) / fit.STEP_LENGTH_S, 0, 1)
        decay[time < fit.ANODE_STEP_S - 1e-9] = 0
        waves["v(sense_r)"] = waves["v(sense_r)"] + decay
        waves["v(sense_d)"] = waves["v(sense_d)"] + decay
        if fails:
            with pytest.raises(BlockError):
                fit.fit_network(waves, SPAD, 960e-15, 100e-15, 2.5)
        else:
            assert fit.fit_network(waves, SPAD, 960e-15, 100e-15, 2.5)[0].sense_ohm == pytest.approx(90 - 0.67, abs=0.1)


def test_quench_path_reads_det_and_anode_only():
    waves = anode_waves(network())
    assert set(waves) == {"time", "v(gdrv)", "v(cathode)", "v(anode)", "v(sense_r)", "v(sense_d)", "v(det)", "v(vdd33)",
                          "v(vdd)"}
    late = dict(waves, **{"v(anode)": np.where(waves["time"] > fit.DET_S + 0.9e-9, 3.3, 0.0)})
    assert fit.quench_path(late).anode_s == pytest.approx(0.75e-9, abs=15e-12)
    del waves["v(anode)"]
    with pytest.raises(BlockError):
        fit.quench_path(waves)


def test_bench_constants_from_the_spad_model():
    spad = fit.bench_spad(ROOT)
    assert spad.breakdown_v == 15 and spad.junction_f == pytest.approx(200e-15)
    assert fit.bench_coupling_f(ROOT) == pytest.approx(0.96e-12)
    assert fit.element_value(ROOT / "benches/spad.sp", "cathode_sub") == pytest.approx(100e-15)
    assert fit.spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(BlockError):
        fit.spice_number("many")


# bench checks

def test_extracted_core_is_required(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text("* cells\n* core, extracted by Magic\n.subckt core A B\n.ends\n")
    decks.check_extracted(good)
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("* core\n.subckt core A B\n.ends\n")
    with pytest.raises(decks.BenchError):
        decks.check_extracted(schematic)
    twice = tmp_path / "twice.spice"
    twice.write_text(good.read_text() + "* core\n.subckt core A B\n.ends\n")
    with pytest.raises(decks.BenchError):
        decks.check_extracted(twice)


def test_a_deck_including_the_schematic_core_is_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* deck\n.include {ROOT}/benches/pixel.sp\n")
    decks.check_no_schematic_core(ROOT, deck, set())
    deck.write_text(f"* deck\n.include {ROOT}/benches/pixel.sp\n.include {ROOT}/cells/core.sp\n")
    with pytest.raises(decks.BenchError):
        decks.check_no_schematic_core(ROOT, deck, set())
    deck.write_text(f"* deck\n.include {ROOT}/benches/core_harness.sp\n")
    with pytest.raises(decks.BenchError):
        decks.check_no_schematic_core(ROOT, deck, set())


def test_error_lines_of_a_log():
    assert decks.ERROR.search("Error: no such vector v(xafe.xcore.xout_z)")
    assert decks.ERROR.search("doAnalyses: TRAN:  Timestep too small; time = 2.5e-07")
    assert not decks.ERROR.search("th_code = 5")
    assert not decks.ERROR.search("search_bottom = -0.003")


def test_afe_delay_needs_the_inner_net_to_move():
    bench = load_bench()
    time = np.arange(0, 260e-9, 10e-12)
    trig = np.clip((time - 255e-9) / 20e-12, 0, 1)
    det = 1.2 * np.clip((time - 255.71e-9) / 100e-12, 0, 1)
    waves = {"time": time, "v(trig)": trig, "v(det)": det, "v(vdd_pad)": np.full_like(time, 1.2),
             bench.INNER_NET: 0.8 * np.clip((time - 255.3e-9) / 0.5e-9, 0, 1)}
    assert bench.afe_delay_s(waves, 0.2) == pytest.approx(750e-12, abs=2e-12)
    assert bench.afe_det_rise_s(waves) == pytest.approx(80e-12, abs=2e-12)
    with pytest.raises(decks.BenchError):
        bench.afe_delay_s(waves, 0.9)
    waves[bench.INNER_NET] = np.full_like(time, 0.1)
    with pytest.raises(decks.BenchError):
        bench.afe_delay_s(waves, 0.01)


def sense_waves(det_at=None, det_high_from=None, stop=260.6e-9, gate_s=250e-9, scale=1.0, time=None):
    """A mid-gate avalanche on afe: GATE for 10 ns from gate_s, onset 5.01 ns later, a sense peak of
    60 mV times scale."""
    time = np.arange(0, stop, 10e-12) if time is None else time
    moment = time - gate_s + 250e-9
    gate = 1.2 * (np.clip((moment - 250e-9) / 100e-12, 0, 1) - np.clip((moment - 260e-9) / 100e-12, 0, 1))
    trig = np.clip((moment - 255e-9) / 20e-12, 0, 1) - np.clip((moment - 255.1e-9) / 20e-12, 0, 1)
    det = np.zeros_like(time)
    if det_at is not None:
        det = 1.2 * (np.clip((time - det_at) / 100e-12 + 0.5, 0, 1) - np.clip((moment - 270e-9) / 100e-12, 0, 1))
    if det_high_from is not None:
        det = np.where(time >= det_high_from, 1.2, det)
    sense = 0.06 * scale * np.clip((moment - 255.01e-9) / 0.2e-9, 0, 1) * np.exp(-np.maximum(moment - 255.21e-9, 0) / 2e-9)
    sense[moment > 270e-9] = 0
    return {"time": time, "v(gate)": gate, "v(trig)": trig, "v(det)": det, "v(vdd_pad)": np.full_like(time, 1.2),
            "v(xafe.sense_r)": sense, "v(xafe.sense_d)": 0.002 * gate / 1.2,
            "v(xafe.xcore.xout_z)": 0.1 + 0.1 * (np.clip((moment - 255e-9) / 1e-9, 0, 1)
                                                  - np.clip((moment - 270e-9) / 1e-9, 0, 1))}


def test_afe_case_within_and_after_the_gate():
    bench = load_bench()
    delay, peak = bench.afe_case(sense_waves(det_at=256.21e-9), 250e-9, 0.05)
    assert delay == pytest.approx(1.2e-9, abs=2e-12)
    assert peak == pytest.approx(0.058, abs=1e-3)
    assert bench.afe_case(sense_waves(det_at=259.8e-9), 250e-9, 0.05)[0] == pytest.approx(4.79e-9, abs=2e-12)
    assert bench.afe_case(sense_waves(det_at=260.2e-9), 250e-9, 0.05)[0] is None
    assert bench.afe_case(sense_waves(), 250e-9, 0.05) == (None, pytest.approx(0.058, abs=1e-3))


def test_afe_cases_in_two_gates_of_one_run():
    # detected 1.5 ns after its onset in the gate at 500 ns, a half-size one not detected at 550 ns
    bench = load_bench()
    time = np.arange(0, 560.6e-9, 10e-12)
    first = sense_waves(det_at=506.51e-9, gate_s=500e-9, time=time)
    second = sense_waves(gate_s=550e-9, scale=0.5, time=time)
    waves = {name: first[name] + second[name] for name in first if name not in ("time", "v(vdd_pad)")}
    waves |= {"time": time, "v(vdd_pad)": first["v(vdd_pad)"]}
    assert bench.afe_case(waves, 500e-9, 0.05) == (pytest.approx(1.5e-9, abs=2e-12), pytest.approx(0.058, abs=1e-3))
    assert bench.afe_case(waves, 550e-9, 0.05) == (None, pytest.approx(0.028, abs=1e-3))
    swapped = dict(waves, **{"v(det)": sense_waves(det_at=556.51e-9, gate_s=550e-9, time=time)["v(det)"]})
    assert bench.afe_case(swapped, 500e-9, 0.05)[0] is None
    assert bench.afe_case(swapped, 550e-9, 0.05)[0] == pytest.approx(1.5e-9, abs=2e-12)


def test_afe_case_refuses_a_broken_run():
    bench = load_bench()
    with pytest.raises(decks.BenchError):
        bench.afe_case(sense_waves(det_high_from=254e-9), 250e-9, 0.05)
    with pytest.raises(decks.BenchError):
        bench.afe_case(sense_waves(det_at=256.21e-9, stop=259e-9), 250e-9, 0.05)
    waves = sense_waves(det_at=256.21e-9)
    waves["v(gate)"] = np.zeros_like(waves["time"])
    with pytest.raises(BlockError):
        bench.afe_case(waves, 250e-9, 0.05)
    waves = sense_waves(det_at=256.21e-9)
    with pytest.raises(decks.BenchError):
        bench.afe_case(waves, 250e-9, 0.2)
    waves[bench.INNER_NET] = np.full_like(waves["time"], 0.1)
    with pytest.raises(decks.BenchError):
        bench.afe_case(waves, 250e-9, 0.01)
    waves = sense_waves(det_at=256.21e-9)
    del waves["v(xafe.sense_d)"]
    with pytest.raises(BlockError):
        bench.afe_case(waves, 250e-9, 0.05)
    with pytest.raises(decks.BenchError):
        bench.afe_case(sense_waves(det_at=256.21e-9), 300e-9, 0.05)


@pytest.mark.parametrize("above, below, count", [(1e-9, None, 0), (None, None, 1), (1e-9, 2e-9, 1), (None, 2e-9, 2)])
def test_sensitivity_counts_each_disagreement(above, below, count):
    bench = load_bench()
    found = bench.sensitivity_figures({"above": (85.0, above, 0.064), "below": (65.0, below, 0.050)})
    assert found["sensitivity_disagreements"] == count
    assert found["afe_above_detected"] == int(above is not None)
    assert found["afe_below_detected"] == int(below is not None)
    assert found["afe_above_peak_mv"] == pytest.approx(64) and found["afe_below_peak_mv"] == pytest.approx(50)
    assert ("afe_above_delay_ps" in found) == (above is not None)
    if below is not None:
        assert found["afe_below_delay_ps"] == pytest.approx(2000)


def test_sensitivity_refuses_cases_in_the_wrong_order():
    bench = load_bench()
    with pytest.raises(decks.BenchError):
        bench.sensitivity_figures({"above": (65.0, 1e-9, 0.05), "below": (85.0, None, 0.064)})


def test_codes_must_be_whole_and_fit_their_bits():
    assert decks.echoed_code({"th_code": "5"}, "th_code", "deck", decks.THRESHOLD_BITS) == 5
    for text in ("5.5", "-1", str(2 ** decks.THRESHOLD_BITS), "many"):
        with pytest.raises(decks.BenchError):
            decks.echoed_code({"th_code": text}, "th_code", "deck", decks.THRESHOLD_BITS)
    with pytest.raises(decks.BenchError):
        decks.echoed_code({}, "th_code", "deck", decks.THRESHOLD_BITS)


def test_sensitivity_deck_fills_every_token(tmp_path):
    tokens = {"HEADER": "h.spice", "NETLIST": "n.spice", "ROOT": ROOT, "AMP_FIRST": "0.085", "AMP_SECOND": "0.065",
              "TRIMCODE": 6, "THCODE": 5, "TRIGGER_FIRST": "4.55e-07", "TRIGGER_SECOND": "5.05e-07", "GATE": "4.5e-07",
              "SWITCH": "4.9e-07", "STOP": "5.105e-07", "NAME": "model_sense"}
    deck = decks.write_deck(ROOT, "model_sense.sp", tmp_path, tokens)
    text = deck.read_text()
    assert "alterparam amp = 0.085" in text and "alter v.xspad.vamplitude dc = 0.065" in text
    assert "alterparam tgate = 4.5e-07" in text and "alterparam grid_from = 4.5e-07" in text
    assert text.index("stop when time > 4.9e-07") < text.index("tran ") < text.index("alter v.xspad")
    assert "alterparam trig1 = 4.55e-07" in text and "alterparam trig2 = 5.05e-07" in text
    assert text.count("\ntran ") == 1 and "wrdata model_sense.dat" in text
    del tokens["THCODE"]
    with pytest.raises(decks.BenchError):
        decks.write_deck(ROOT, "model_sense.sp", tmp_path, tokens)


def test_sensitivity_gates_come_after_settling_and_in_order():
    bench = load_bench()
    first, second = bench.SENSE_GATES_S
    assert first >= 450e-9 and second - first == pytest.approx(50e-9)
    assert GATE_WIDTH_S + 20e-9 < bench.SENSE_SWITCH_AFTER_S < second - first


def test_wiring_copied_from_a_cell(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt top A Q VSS\ncwire_a A VSS 20f\nCWIRE_Q q vss 3f\nxinv A Q VSS inv\n.ends\n")
    assert decks.wiring_lines(cell) == ["cwire_a A 0 20f", "CWIRE_Q q 0 3f"]
    assert decks.wiring_lines(ROOT / "cells/afe.sp")[0] == "cwire_gdrv GDRV 0 20f"
    cell.write_text(".subckt top A VSS\ncwire_a A VSS\n.ends\n")
    with pytest.raises(decks.BenchError):
        decks.wiring_lines(cell)
    cell.write_text(".subckt top A VSS\nxinv A VSS inv\n.ends\n")
    with pytest.raises(decks.BenchError):
        decks.wiring_lines(cell)


def test_wiring_must_land_on_a_used_net(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nxflag det arm photon q vdd 0 flag\ncwire_q q 0 3f\n")
    decks.check_wiring(deck, ["cwire_q q 0 3f"])
    deck.write_text("* deck\nxflag det arm photon qh vdd 0 flag\ncwire_q q 0 3f\n")
    with pytest.raises(decks.BenchError):
        decks.check_wiring(deck, ["cwire_q q 0 3f"])


def test_anode_deck_takes_the_wiring_of_afe(tmp_path):
    tokens = {"HEADER": "h.spice", "NETLIST": "n.spice", "ROOT": ROOT, "TRIMCODE": 4, "TGATE": "4e-08", "DET": "1.43e-07",
              "DET_TOP": "1.432e-07", "ANODE_STEPS": "0 0", "GDRV_STEPS": "0 0", "STOP": "1.46e-07",
              "WIRING": "\n".join(decks.wiring_lines(ROOT / "cells/afe.sp"))}
    deck = decks.write_deck(ROOT, "model_anode.sp", tmp_path, tokens)
    decks.check_wiring(deck, decks.wiring_lines(ROOT / "cells/afe.sp"))
    assert "cwire_sense_r SENSE_R 0 3f" in deck.read_text()


def test_core_grid_covers_each_decision_window():
    points = np.array(fit.core_grid_pwl())
    assert np.all(np.diff(points[:, 0]) > 0) and points[-1, 0] == pytest.approx(fit.CORE_STEP_PERIOD_S)
    corners = points[1:-1, 0]
    assert np.diff(corners) == pytest.approx(np.full(len(corners) - 1, 50e-12))
    assert corners[0] < fit.CORE_GRID_BEFORE_S and corners[-1] > fit.CORE_GRID_BEFORE_S + 3.5e-9
    assert corners[-1] < fit.CORE_STEP_HOLD_S
    assert set(points[1:-1, 1]) == {0, 1} and points[-1, 1] == 0


def test_core_deck_fills_every_token(tmp_path):
    tokens = {"HEADER": "h.spice", "NETLIST": "n.spice", "ROOT": ROOT, "THCODE": 12, "STEPS": "0 0 1e-9 1e-4",
              "GRID": decks.pwl(fit.core_grid_pwl()), "GRID_FROM": "1.098e-07", "STOP": "5.78e-07"}
    text = decks.write_deck(ROOT, "model_core.sp", tmp_path, tokens).read_text()
    assert "tran 50p 5.78e-07 0 1n" in text and "r=0 td=1.098e-07" in text and fit.CORE_INNER_NET in text
    del tokens["GRID"]
    with pytest.raises(decks.BenchError):
        decks.write_deck(ROOT, "model_core.sp", tmp_path, tokens)


def test_coarse_search_finds_a_law_on_its_grid():
    # steps of overdrive from rest, decided by a known law whose lead and leak lie on the grid
    law = Comparator(trip_v=0, gain=1, pole_s=1e-12, charge_vs=20e-12, latency_s=150e-12, lead_v=0.02, leak_s=1e-9)
    steps = []
    for level in (0.01, 0.03, 0.06, 0.1):
        overdrive = np.r_[np.full(200, -0.1), np.full(3000, level)]
        steps.append((overdrive, decision_s(overdrive, law)))
    found = fit.coarse_second_stage(steps, [], [0.0, 0.02, 0.04], [0.5e-9, 1e-9, 2e-9], levels=400)
    cost, charge, latency, lead, leak = found[0]
    assert (lead, leak) == (0.02, 1e-9)
    assert charge == pytest.approx(20e-12, rel=0.02) and latency == pytest.approx(150e-12, abs=5e-12)
    assert [item[0] for item in found] == sorted(item[0] for item in found)
    with pytest.raises(BlockError):
        fit.coarse_second_stage([(np.full(100, -0.1), 1e-9)], [], [0.0], [1e-9])


def test_pulse_residual_signs_and_misses():
    # plain integrator: 10 mV of drive reaches 10 pV s after 1 ns, plus 100 ps of latency
    law = Comparator(trip_v=0, gain=1, pole_s=1e-12, charge_vs=10e-12, latency_s=100e-12, lead_v=0.01)
    pulse = np.r_[-1.0, np.zeros(3000), np.full(2000, -1.0)]
    assert fit.pulse_residual_ps(law, pulse, 1.0e-9) == pytest.approx(101, abs=2)
    assert fit.pulse_residual_ps(law, pulse, 1.2e-9) == pytest.approx(-99, abs=2)
    assert fit.pulse_residual_ps(law, pulse, None) == pytest.approx(2000, rel=0.01)
    short = np.r_[-1.0, np.zeros(500), np.full(2000, -1.0)]
    assert fit.pulse_residual_ps(law, short, None) == 0
    assert fit.pulse_residual_ps(law, short, 1.0e-9) == pytest.approx(-400 + 500, abs=3)
