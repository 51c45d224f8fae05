"""The model's parameters from the block simulations of one corner."""

import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model.equations import (ANODE, GATE, GATE_WIDTH_S, SENSE, STEP_S, Comparator, ModelError, Network, NoDecision,
                             QuenchPath, Spad, decision_s, first_stage_v, graded_junction_f, simulate_network)
from model.waves import BlockError, crossing, resample, value_at, wave

# core block: a slow ramp for the trip point, then steps of SENSE_R, as bench currents
CORE_RAMP_S = (10e-9, 90e-9)
CORE_RAMP_A = (0.3e-3, 0.75e-3)
CORE_FIRST_STEP_S = 110e-9
CORE_STEP_PERIOD_S = 26e-9
CORE_STEP_HOLD_S = 14e-9
CORE_STEPS_MV = (60, 66, 75, 90, 110, 140, 180)
CORE_SENSE_NOMINAL_OHM = 90
BENCH_EDGE_S = 30e-12

# anode block: gate 1 for the edge, gate 2 for the network steps, gate 3 for the quench
ANODE_GATE_S = 40e-9
ANODE_PERIOD_S = 50e-9
MID_GATE_S = 5e-9
STEP_CURRENT_A = 1e-3
ANODE_STEP_A = 1.5e-3  # near the avalanche current, since MN's resistance rises with its current
ANODE_STEP_S = ANODE_GATE_S + ANODE_PERIOD_S + 2e-9
GDRV_STEP_S = ANODE_GATE_S + ANODE_PERIOD_S + 5e-9
STEP_LENGTH_S = 2e-9
DET_S = ANODE_GATE_S + 2 * ANODE_PERIOD_S + 3e-9
ANODE_STOP_S = ANODE_GATE_S + 2 * ANODE_PERIOD_S + 6e-9
SWITCH_OFF_V = 0.5


def core_current_pwl():
    """Bench current into SENSE_R for the core block, as PWL pairs of seconds and amperes."""
    points = [(0, 0), (CORE_RAMP_S[0] - 5e-9, 0), (CORE_RAMP_S[0], CORE_RAMP_A[0]),
              (CORE_RAMP_S[1], CORE_RAMP_A[1]), (CORE_RAMP_S[1] + 1e-9, 0)]
    for number, millivolts in enumerate(CORE_STEPS_MV):
        start = CORE_FIRST_STEP_S + number * CORE_STEP_PERIOD_S
        current = millivolts * 1e-3 / CORE_SENSE_NOMINAL_OHM
        points += [(start, 0), (start + BENCH_EDGE_S, current), (start + CORE_STEP_HOLD_S, current),
                   (start + CORE_STEP_HOLD_S + BENCH_EDGE_S, 0)]
    return points


def core_stop_s():
    return CORE_FIRST_STEP_S + len(CORE_STEPS_MV) * CORE_STEP_PERIOD_S


def step_pwl(start_s, current_a, length_s=STEP_LENGTH_S):
    return [(start_s, 0), (start_s + BENCH_EDGE_S, current_a), (start_s + length_s, current_a),
            (start_s + length_s + BENCH_EDGE_S, 0)]


def bench_step_a(count, current_a, length_s=STEP_LENGTH_S):
    """The same bench step on the model's grid, from step 0."""
    time = np.arange(count) * STEP_S
    return current_a * np.interp(time, [0, BENCH_EDGE_S, length_s, length_s + BENCH_EDGE_S], [0, 1, 1, 0])


# bench constants

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise BlockError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def deck_parameters(path):
    """Every name=value of the .param lines of a bench file, as numbers where they are numbers."""
    values = {}
    for line in Path(path).read_text().split("\n"):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=([^\s{}]+)(?=\s|$)", line):
                try:
                    values[name.lower()] = spice_number(value)
                except BlockError:
                    pass
    return values


def element_value(path, name):
    """Value of a two-terminal element line of a netlist file, such as 'cathode_sub CATHODE 0 100f'."""
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0].lower() == name.lower():
            return spice_number(words[3])
    raise BlockError(f"{Path(path).name}: no element {name}")


def bench_spad(root):
    values = deck_parameters(Path(root, "benches/spad.sp"))
    try:
        return Spad(breakdown_v=values["vbd"], junction_f=values["cj"], built_in_v=values["vj"],
                    buildup_s=values["buildup"], sense_nominal_ohm=values["rsense"])
    except KeyError as error:
        raise BlockError(f"spad.sp: no parameter {error}") from None


def bench_coupling_f(root):
    values = deck_parameters(Path(root, "benches/hv_node.sp"))
    if "chv" not in values:
        raise BlockError("hv_node.sp: no parameter chv")
    return values["chv"]


# core block

def logic_half(waves):
    return float(np.median(wave(waves, "v(vdd)"))) / 2


def core_inputs(waves):
    time = wave(waves, "time")
    differential = wave(waves, "v(sense_r)") - wave(waves, "v(sense_d)")
    output = wave(waves, "v(xcore.outd)") - wave(waves, "v(xcore.outr)")
    return time, differential, output, wave(waves, "v(det)")


def trip_point_v(waves):
    """Sense difference at which DET rises on the slow ramp, in volts."""
    time, differential, _, det = core_inputs(waves)
    moment = crossing(time, det, logic_half(waves), True, CORE_RAMP_S[0], CORE_RAMP_S[1])
    return value_at(time, differential, moment)


def core_segments(waves, before_s=0.2e-9, length_s=CORE_STEP_HOLD_S - 0.5e-9):
    """For each step: its start, and the sense difference, comp_in output and DET on the model's grid."""
    time, differential, output, det = core_inputs(waves)
    count = int(round((before_s + length_s) / STEP_S))
    segments = []
    for number in range(len(CORE_STEPS_MV)):
        start = CORE_FIRST_STEP_S + number * CORE_STEP_PERIOD_S
        _, input_v = resample(time, differential, start - before_s, STEP_S, count)
        _, output_v = resample(time, output, start - before_s, STEP_S, count)
        delay = crossing(time, det, logic_half(waves), True, start, start + CORE_STEP_HOLD_S) - start + before_s
        segments.append((input_v, output_v, delay))
    return segments


def fit_first_stage(segments, trip_v):
    """comp_in's gain, pole (s), zero (s), full switch (V) and output at the trip point (V), from its output on the steps."""
    def residual(values):
        gain, pole_ps, zero_ps, swing, output_trip = values
        stage = Comparator(trip_v, gain, pole_ps * 1e-12, 1.0, 0.0, 0.0, swing, zero_ps * 1e-12)
        return np.concatenate([first_stage_v(input_v, stage) + output_trip - output_v
                               for input_v, output_v, _ in segments])
    result = least_squares(residual, [2.0, 200.0, 10.0, 1.0, 0.0], x_scale=[1.0, 100.0, 10.0, 0.5, 0.1],
                           bounds=([0.1, 1.0, -500.0, 0.05, -2.0], [20.0, 5000.0, 500.0, 10.0, 2.0]))
    gain, pole_ps, zero_ps, swing, output_trip = result.x
    if not result.success:
        raise BlockError("comp_in's gain and pole do not fit the core block")
    return gain, pole_ps * 1e-12, zero_ps * 1e-12, swing, output_trip, float(np.sqrt(np.mean(result.fun ** 2)))


def fit_second_stage(segments, trip_v, gain, pole_s, swing_v, zero_s):
    """comp_out's charge (V s), latency (s) and lead (V), from the DET delays of the steps."""
    def stage(values):
        charge, latency_ps, lead_mv = values
        return Comparator(trip_v, gain, pole_s, charge * 1e-12, latency_ps * 1e-12, lead_mv * 1e-3, swing_v, zero_s)

    def predicted(values, strict=False):
        law, found = stage(values), []
        for input_v, _, _ in segments:
            try:
                found.append(decision_s(first_stage_v(input_v, law), law))
            except NoDecision:
                # A trial law that never decides is scored at the segment's end, so that the
                # search can move away from it. The fitted law must decide on every step.
                if strict:
                    raise
                found.append(len(input_v) * STEP_S)
        return np.array(found)

    delays = np.array([delay for _, _, delay in segments])
    try:
        result = least_squares(lambda values: (predicted(values) - delays) * 1e12, [20.0, 300.0, 10.0],
                               x_scale=[10.0, 100.0, 10.0], diff_step=1e-3, bounds=([0.1, 0, 0], [1e3, 2e3, 80]))
        errors = predicted(result.x, strict=True) - delays
    except ModelError as error:
        raise BlockError(f"comp_out's law does not fit the core block ({error})") from None
    charge, latency_ps, lead_mv = result.x
    if not result.success:
        raise BlockError("comp_out's charge, latency and lead do not fit the core block")
    return charge * 1e-12, latency_ps * 1e-12, lead_mv * 1e-3, float(np.max(np.abs(errors)))


def det_rise_s(waves):
    """Median 10-90 % rise of DET over the steps, in seconds."""
    time, _, _, det = core_inputs(waves)
    supply = float(np.median(wave(waves, "v(vdd)")))
    rises = []
    for number in range(len(CORE_STEPS_MV)):
        start = CORE_FIRST_STEP_S + number * CORE_STEP_PERIOD_S
        low = crossing(time, det, 0.1 * supply, True, start, start + CORE_STEP_HOLD_S)
        rises.append(crossing(time, det, 0.9 * supply, True, low, start + CORE_STEP_HOLD_S) - low)
    return float(np.median(rises))


def fit_comparator(waves):
    trip_v = trip_point_v(waves)
    segments = core_segments(waves)
    gain, pole_s, zero_s, swing, output_trip, output_error = fit_first_stage(segments, trip_v)
    charge, latency, lead, delay_error = fit_second_stage(segments, trip_v, gain, pole_s, swing, zero_s)
    comparator = Comparator(trip_v, gain, pole_s, charge, latency, lead, swing, zero_s)
    return comparator, {"output_trip_v": output_trip, "first_stage_error_v": output_error,
                        "second_stage_error_s": delay_error}


# anode block

def step_levels(waves, name, start_s, length_s=STEP_LENGTH_S):
    """A node's level just before a bench step and at its end, in volts."""
    time, values = wave(waves, "time"), wave(waves, name)
    return value_at(time, values, start_s - 0.1e-9), value_at(time, values, start_s + length_s - 0.1e-9)


def edge_waveforms(waves, spad):
    """Gate 1: the cathode's 50 % point (s), and from the gate's start to its closing edge the
    excess bias and the residue on the sense pair on the model's grid."""
    time = wave(waves, "time")
    cathode = wave(waves, "v(cathode)")
    low = value_at(time, cathode, ANODE_GATE_S - 0.2e-9)
    high = value_at(time, cathode, ANODE_GATE_S + MID_GATE_S)
    half = crossing(time, cathode, (low + high) / 2, True, ANODE_GATE_S - 0.5e-9, ANODE_GATE_S + GATE_WIDTH_S)
    count = int(round(GATE_WIDTH_S / STEP_S))
    _, excess = resample(time, cathode - wave(waves, "v(anode)") - spad.breakdown_v, ANODE_GATE_S, STEP_S, count)
    _, residue = resample(time, wave(waves, "v(sense_r)") - wave(waves, "v(sense_d)"), ANODE_GATE_S, STEP_S, count)
    return half - ANODE_GATE_S, excess, residue


def fit_network(waves, spad, coupling_f, cathode_f, excess_v):
    """Resistances from the DC levels of the bench steps, capacitances from their waveforms."""
    sense_before, sense_during = step_levels(waves, "v(sense_r)", ANODE_STEP_S)
    anode_before, anode_during = step_levels(waves, "v(anode)", ANODE_STEP_S)
    gate_before, gate_during = step_levels(waves, "v(gdrv)", GDRV_STEP_S)
    sense_ohm = (sense_during - sense_before) / ANODE_STEP_A
    switch_ohm = (anode_during - anode_before) / ANODE_STEP_A - sense_ohm
    gate_ohm = (gate_before - gate_during) / STEP_CURRENT_A
    for name, value in (("sense", sense_ohm), ("MN", switch_ohm), ("GDRV", gate_ohm)):
        if not 1 < value < 10e3:
            raise BlockError(f"the {name} resistance of the anode block is {value:.4g} Ohm")
    time = wave(waves, "time")
    network = Network(gate_ohm=gate_ohm, gate_f=300e-15, coupling_f=coupling_f, cathode_f=cathode_f,
                      junction_f=graded_junction_f(spad, excess_v), anode_f=50e-15, sense_f=100e-15,
                      switch_ohm=switch_ohm, sense_ohm=sense_ohm)

    count = int(round(0.6e-9 / STEP_S))
    injected = np.zeros((count, 4))
    injected[:, ANODE] = bench_step_a(count, ANODE_STEP_A)
    _, anode_measured = resample(time, wave(waves, "v(anode)") - anode_before, ANODE_STEP_S, STEP_S, count)
    _, sense_measured = resample(time, wave(waves, "v(sense_r)") - sense_before, ANODE_STEP_S, STEP_S, count)

    def anode_residual(values):
        network.anode_f, network.sense_f = values * 1e-15
        voltages, _ = simulate_network(network, count, injected_a=injected)
        return np.concatenate([voltages[:, ANODE] - anode_measured, voltages[:, SENSE] - sense_measured])

    result = least_squares(anode_residual, [50.0, 100.0], bounds=([1.0, 1.0], [2000.0, 2000.0]))
    network.anode_f, network.sense_f = result.x * 1e-15
    anode_error = float(np.sqrt(np.mean(result.fun ** 2)))

    count = int(round(1.0e-9 / STEP_S))
    injected = np.zeros((count, 4))
    injected[:, GATE] = -bench_step_a(count, STEP_CURRENT_A)
    _, gate_measured = resample(time, wave(waves, "v(gdrv)") - gate_before, GDRV_STEP_S, STEP_S, count)

    def gate_residual(values):
        network.gate_f = values[0] * 1e-15
        voltages, _ = simulate_network(network, count, injected_a=injected)
        return voltages[:, GATE] - gate_measured

    result = least_squares(gate_residual, [300.0], bounds=([1.0], [5000.0]))
    network.gate_f = result.x[0] * 1e-15
    gate_error = float(np.sqrt(np.mean(result.fun ** 2)))
    return network, {"anode_step_error_v": anode_error, "gate_step_error_v": gate_error}


def quench_path(waves):
    """DET at half swing to MN's gate below 0.5 V and to MP's gate below half of VDD33, and to the anode at 2.5 V."""
    time = wave(waves, "time")
    det = crossing(time, wave(waves, "v(det)"), logic_half(waves), True, DET_S - 1e-9, DET_S + 2e-9)
    supply = value_at(time, wave(waves, "v(vdd33)"), DET_S)
    switch_off = crossing(time, wave(waves, "v(xquenchreal.gn)"), SWITCH_OFF_V, False, det)
    pullup_on = crossing(time, wave(waves, "v(xquenchreal.gp)"), supply / 2, False, det)
    anode_high = crossing(time, wave(waves, "v(anode)"), 2.5, True, det)
    return QuenchPath(off_s=switch_off - det, on_s=pullup_on - det, anode_s=anode_high - det)
