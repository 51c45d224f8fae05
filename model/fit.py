"""The model's parameters from the block simulations of one corner."""

import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model.equations import (ANODE, CATHODE, GATE, GATE_WIDTH_S, REPLICA, SENSE, STEP_S, Comparator, ModelError,
                             Network, NoDecision, QuenchPath, Spad, decision_s, differential_input_v, first_reached, first_stage_v,
                             graded_junction_f, integrated_overdrive_vs, series_resistance_ohm, simulate_network)
from model.waves import BlockError, crossing, resample, value_at, wave, window

# core block: a slow ramp for the trip point, then steps of SENSE_R, as bench currents
CORE_RAMP_S = (10e-9, 90e-9)
CORE_RAMP_A = (0.3e-3, 0.75e-3)
CORE_FIRST_STEP_S = 110e-9
CORE_STEP_PERIOD_S = 26e-9
CORE_STEP_HOLD_S = 14e-9
CORE_STEPS_MV = (60, 90, 140, 180)
# Avalanches after the steps: the sense difference that the fitted anode network gives for each
# amplitude at mid-gate, from just under the smallest one detected to 200 mV. The steps alone
# leave comp_out's memory of a signal that has dropped back below the trip unfitted, and a law
# fitted to steps and to plain exponential pulses came out 12 ps fast on a 150 mV avalanche.
CORE_PULSES_MV = (50, 60, 64, 68, 72, 76, 80, 90, 150, 200)
CORE_PULSE_LENGTH_S = 8e-9
CORE_PULSE_MOMENTS_S = 1e-12 * np.array([0, 10, 20, 30, 40, 50, 60, 70, 80, 100, 120, 140, 170, 200, 240, 280, 330,
                                         400, 500, 600, 750, 900, 1100, 1300, 1600, 2000, 2500, 3000, 3500, 4000,
                                         5000, 6000, 7000, 8000])
BENCH_EDGE_S = 30e-12
CORE_SENSE_NOMINAL_OHM = 90
CORE_INNER_NET = "v(xcore.xout_z)"  # comp_out's comparison node, a net of the extraction
CORE_GRID_BEFORE_S = 0.2e-9
CORE_GRID_LENGTH_S = 4e-9
CORE_GRID_STEP_S = 50e-12

# anode block: gate 1 for the edge, gate 2 for the network steps, gate 3 for the quench
ANODE_GATE_S = 40e-9
ANODE_PERIOD_S = 50e-9
MID_GATE_S = 5e-9
STEP_CURRENT_A = 1e-3
ANODE_STEP_A = 1.5e-3  # near the avalanche current, since MN's resistance rises with its current
# The network steps come once the opening edge has settled on the sense nodes. Taken 2 ns after
# the gate opened, the anode step read SENSE_R against an edge residue of 2.3 mV that was still
# decaying at ss_hot, and the sense resistance came out 1.6 % low.
ANODE_STEP_S = ANODE_GATE_S + ANODE_PERIOD_S + 4e-9
GDRV_STEP_S = ANODE_GATE_S + ANODE_PERIOD_S + 7e-9
STEP_LENGTH_S = 2e-9
QUIET_FRACTION = 0.01  # of the step on SENSE_R, which SENSE_D may move during it
DET_S = ANODE_GATE_S + 2 * ANODE_PERIOD_S + 3e-9
ANODE_STOP_S = ANODE_GATE_S + 2 * ANODE_PERIOD_S + 6e-9
PULSE_SCALE_PS = 1000  # a pulse's peak charge one decision level away costs as much as 1 ns

# comp_out's law: a coarse search, then a least-squares polish from its best few points
LEAD_POINTS = 33
LEAK_RANGE_S = (0.05e-9, 30e-9)
LEAK_POINTS = 24
LAW_LEVELS = 40
POLISH_STARTS = 2
POLISH_EVALUATIONS = 100
LATENCY_MAX_S = 2e-9
DECISION_TAIL_S = 2e-9


def avalanche_pulses_v(spad, network, excess_v, amplitudes_mv=CORE_PULSES_MV):
    """The sense difference of each avalanche at CORE_PULSE_MOMENTS_S after its onset, in volts,
    for a cathode at excess_v from the onset on (held at its last value past its end)."""
    count = int(round(CORE_PULSE_MOMENTS_S[-1] / STEP_S)) + 1
    excess = np.r_[excess_v, np.full(max(count - len(excess_v), 0), excess_v[-1])][:count]
    pulses = []
    for millivolts in amplitudes_mv:
        voltages, _ = simulate_network(network, count, excess, series_resistance_ohm(millivolts * 1e-3, spad),
                                       spad.buildup_s)
        pulses.append(differential_input_v(voltages)[np.round(CORE_PULSE_MOMENTS_S / STEP_S).astype(int)])
    return pulses


def core_current_pwl(pulses_v, sense_ohm):
    """Bench current into SENSE_R for the core block, as PWL pairs of seconds and amperes: the ramp,
    the steps, and each pulse (sense difference at CORE_PULSE_MOMENTS_S) through sense_ohm."""
    if len(pulses_v) != len(CORE_PULSES_MV):
        raise BlockError(f"{len(pulses_v)} pulses for the core block, which has room for {len(CORE_PULSES_MV)}")
    points = [(0, 0), (CORE_RAMP_S[0] - 5e-9, 0), (CORE_RAMP_S[0], CORE_RAMP_A[0]),
              (CORE_RAMP_S[1], CORE_RAMP_A[1]), (CORE_RAMP_S[1] + 1e-9, 0)]
    for number, millivolts in enumerate(CORE_STEPS_MV):
        start = core_segment_start_s(number)
        current = millivolts * 1e-3 / CORE_SENSE_NOMINAL_OHM
        points += [(start, 0), (start + BENCH_EDGE_S, current), (start + CORE_STEP_HOLD_S, current),
                   (start + CORE_STEP_HOLD_S + BENCH_EDGE_S, 0)]
    for number, pulse in enumerate(pulses_v, len(CORE_STEPS_MV)):
        start = core_segment_start_s(number)
        points += [(start + moment, float(value) / sense_ohm) for moment, value in zip(CORE_PULSE_MOMENTS_S, pulse)]
        points += [(start + CORE_PULSE_LENGTH_S + BENCH_EDGE_S, 0)]
    return points


def core_grid_pwl():
    """One period of the core block's time-step grid, as PWL pairs from CORE_GRID_BEFORE_S ahead of
    a segment's start: a corner every CORE_GRID_STEP_S over CORE_GRID_LENGTH_S, then flat."""
    count = int(round(CORE_GRID_LENGTH_S / CORE_GRID_STEP_S))
    points = [(0, 0)] + [((index + 0.5) * CORE_GRID_STEP_S, (index + 1) % 2) for index in range(count)]
    return points + [(CORE_STEP_PERIOD_S, 0)]


def core_segment_start_s(number):
    """Start of the core block's step or pulse number, counted over the steps and then the pulses."""
    return CORE_FIRST_STEP_S + number * CORE_STEP_PERIOD_S


def core_stop_s():
    return core_segment_start_s(len(CORE_STEPS_MV) + len(CORE_PULSES_MV))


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
        start = core_segment_start_s(number)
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


def core_pulses(waves, before_s=0.2e-9, length_s=CORE_STEP_PERIOD_S - 2e-9):
    """For each pulse: the sense difference on the model's grid, and DET's delay or None where DET
    stayed below half swing."""
    time, differential, _, det = core_inputs(waves)
    count = int(round((before_s + length_s) / STEP_S))
    pulses = []
    for number in range(len(CORE_STEPS_MV), len(CORE_STEPS_MV) + len(CORE_PULSES_MV)):
        start = core_segment_start_s(number)
        _, input_v = resample(time, differential, start - before_s, STEP_S, count)
        try:
            delay = crossing(time, det, logic_half(waves), True, start, start + length_s) - start + before_s
        except BlockError:
            delay = None
        pulses.append((input_v, delay))
    return pulses


def pulse_residual_ps(law, overdrive_v, delay):
    """How far the law lies from a pulse's DET delay (None where DET stayed low), in ps, for comp_in's
    overdrive on the pulse. Where one of the two does not decide, the law's peak charge stands in
    for its decision, so that the residual moves smoothly as the law starts or stops deciding."""
    charge = integrated_overdrive_vs(overdrive_v, law.lead_v, law.leak_s)
    peak = int(np.argmax(charge))
    ratio = charge[peak] / law.charge_vs
    if delay is None:
        return PULSE_SCALE_PS * max(ratio - 1, 0.0)
    if ratio >= 1:
        reached = first_reached(charge, law.charge_vs)[0]
        if reached == 0:
            raise ModelError("the comparator has decided before the input moved")
        return 1e12 * (reached * STEP_S + law.latency_s - delay)
    return 1e12 * (peak * STEP_S + law.latency_s - delay) + PULSE_SCALE_PS * (1 - ratio)


def second_stage_residuals_ps(law, steps, pulses):
    """The law's DET delays less the core block's, in ps, for the steps (comp_in's overdrive and
    the delay) and then the pulses (the same, with None where DET stayed low). A law that never
    decides on a step is scored at the step's end, so that the search can move away from it."""
    found = []
    for overdrive, delay in steps:
        try:
            decided = decision_s(overdrive, law)
        except NoDecision:
            decided = len(overdrive) * STEP_S + law.latency_s
        found.append(1e12 * (decided - delay))
    return np.array(found + [pulse_residual_ps(law, overdrive, delay) for overdrive, delay in pulses])


def coarse_second_stage(steps, pulses, leads_v, leaks_s, levels=LAW_LEVELS):
    """Starting points for comp_out's law, best first, as (cost, charge, latency, lead, leak) in
    volt-seconds, seconds, volts and seconds. For each lead and leak the decision level runs over
    a range below the weakest step's peak charge, and the latency is the mean that the steps leave."""
    delays = np.array([delay for _, delay in steps])
    found = []
    for lead in leads_v:
        for leak in leaks_s:
            charges = [integrated_overdrive_vs(overdrive, lead, leak) for overdrive, _ in steps]
            weakest = min(float(charge.max()) for charge in charges)
            if weakest <= 0:
                continue
            candidates = weakest * np.geomspace(0.02, 0.999, levels)
            reached = np.array([first_reached(charge, candidates) for charge in charges]) * STEP_S
            usable = np.all(reached > 0, axis=0)
            if not np.any(usable):
                continue
            candidates, reached = candidates[usable], reached[:, usable]
            latency = np.clip(np.mean(delays[:, None] - reached, axis=0), 0, LATENCY_MAX_S)
            residual = reached + latency - delays[:, None]
            cost = np.sum((1e12 * residual) ** 2, axis=0)
            for overdrive, delay in pulses:
                charge = integrated_overdrive_vs(overdrive, lead, leak)
                ratio = charge.max() / candidates
                if delay is None:
                    cost += (PULSE_SCALE_PS * np.maximum(ratio - 1, 0)) ** 2
                    continue
                moment = first_reached(charge, candidates) * STEP_S
                late = np.where(np.isnan(moment), np.argmax(charge) * STEP_S, moment) + latency - delay
                cost += (1e12 * late + PULSE_SCALE_PS * np.maximum(1 - ratio, 0)) ** 2
            best = int(np.argmin(cost))
            found.append((float(cost[best]), float(candidates[best]), float(latency[best]), lead, leak))
    if not found:
        raise BlockError("no decision level of comp_out's law reaches every step")
    return sorted(found)


def fit_second_stage(segments, pulses, trip_v, gain, pole_s, swing_v, zero_s):
    """comp_out's law (charge, latency, lead and leak) from the DET delays of the steps and the
    pulses, with the worst error on the steps and on the detected pulses (s) and the number of
    pulses whose detection the law gets wrong. A coarse search over lead and leak comes first,
    because a least-squares fit from one fixed start stopped far from the best law at ss_hot."""
    first = Comparator(trip_v, gain, pole_s, 1.0, 0.0, 0.0, swing_v, zero_s)

    def until_decided(input_v, delay):
        # A law that has not decided within DECISION_TAIL_S of the block's DET is wrong anyway,
        # and one that stays below its decision level peaks before a pulse's input has ended.
        overdrive = first_stage_v(input_v, first)
        end = CORE_PULSE_LENGTH_S + DECISION_TAIL_S if delay is None else delay + DECISION_TAIL_S
        return overdrive[:int(round(end / STEP_S))]

    steps = [(until_decided(input_v, delay), delay) for input_v, _, delay in segments]
    pulses = [(until_decided(input_v, delay), delay) for input_v, delay in pulses]
    # At a lead of depth the comparison node leaves its rail with the input at rest, so the
    # search goes on to twice that, for a node that rests above its rail.
    depth = max(-float(np.min(overdrive)) for overdrive, _ in steps + pulses)
    if depth <= 0:
        raise BlockError("comp_in's output never lies below its trip in the core block")
    leads = np.linspace(0, 2 * depth, LEAD_POINTS)
    leaks = np.geomspace(*LEAK_RANGE_S, LEAK_POINTS)

    def stage(values):
        charge, latency_ps, lead_mv, leak_ns = values
        return Comparator(trip_v, gain, pole_s, charge * 1e-12, latency_ps * 1e-12, lead_mv * 1e-3, swing_v, zero_s,
                          leak_ns * 1e-9)

    best = None
    try:
        for _, charge, latency, lead, leak in coarse_second_stage(steps, pulses, leads, leaks)[:POLISH_STARTS]:
            start = [1e12 * charge, 1e12 * latency, 1e3 * lead, 1e9 * leak]
            upper = [1e3, 1e12 * LATENCY_MAX_S, 3e3 * depth, 1e9 * LEAK_RANGE_S[1]]
            result = least_squares(lambda values: second_stage_residuals_ps(stage(values), steps, pulses), start,
                                   x_scale=[10.0, 100.0, 10.0, 1.0], diff_step=1e-3,
                                   bounds=([0.01, 0, 0, 1e9 * LEAK_RANGE_S[0]], upper), max_nfev=POLISH_EVALUATIONS)
            if result.status < 0:
                raise BlockError(f"comp_out's law does not fit the core block ({result.message})")
            if best is None or result.cost < best.cost:
                best = result
        law = stage(best.x)
        step_errors = [decision_s(overdrive, law) - delay for overdrive, delay in steps]
    except ModelError as error:
        raise BlockError(f"comp_out's law does not fit the core block ({error})") from None
    pulse_errors, misses = [], 0
    for overdrive, delay in pulses:
        try:
            found = decision_s(overdrive, law)
        except NoDecision:
            found = None
        if (found is None) != (delay is None):
            misses += 1
        elif found is not None:
            pulse_errors.append(found - delay)
    return law, {"second_stage_error_s": float(np.max(np.abs(step_errors))),
                 "pulse_error_s": float(np.max(np.abs(pulse_errors))) if pulse_errors else 0.0,
                 "pulse_misses": misses}


def det_rise_s(time, det, supply_v, start_s):
    """10-90 % rise of DET's first edge after start_s, in seconds."""
    low = crossing(time, det, 0.1 * supply_v, True, start_s)
    return crossing(time, det, 0.9 * supply_v, True, low) - low


def inner_swing_v(waves, name=CORE_INNER_NET):
    """How far comp_out's comparison node moves over the core block's smallest pulse, in volts."""
    time = wave(waves, "time")
    start = core_segment_start_s(len(CORE_STEPS_MV))
    return float(np.ptp(window(time, wave(waves, name), start, start + CORE_PULSE_LENGTH_S)))


def fit_comparator(waves):
    trip_v = trip_point_v(waves)
    segments = core_segments(waves)
    pulses = core_pulses(waves)
    if all(delay is None for _, delay in pulses) or all(delay is not None for _, delay in pulses):
        raise BlockError("the core block's pulses do not straddle the smallest one detected")
    gain, pole_s, zero_s, swing, output_trip, output_error = fit_first_stage(segments, trip_v)
    comparator, quality = fit_second_stage(segments, pulses, trip_v, gain, pole_s, swing, zero_s)
    return comparator, {"output_trip_v": output_trip, "first_stage_error_v": output_error, **quality}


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
    dummy_before, dummy_during = step_levels(waves, "v(sense_d)", ANODE_STEP_S)
    # SENSE_D carries the same edge residue as SENSE_R and no step, so it shows whether the
    # residue had settled
    if abs(dummy_during - dummy_before) > QUIET_FRACTION * abs(sense_during - sense_before):
        raise BlockError(f"SENSE_D moved by {1e3 * (dummy_during - dummy_before):.3g} mV during the anode step,"
                         " so the opening edge had not settled")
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
    _, dummy_measured = resample(time, wave(waves, "v(sense_d)") - dummy_before, ANODE_STEP_S, STEP_S, count)

    # SENSE_D's kick during the step is comp_in's input pair at work
    def anode_residual(values):
        network.anode_f, network.sense_f, network.pair_f = values * 1e-15
        voltages, _ = simulate_network(network, count, injected_a=injected)
        return np.concatenate([voltages[:, ANODE] - anode_measured, voltages[:, SENSE] - sense_measured,
                               voltages[:, SENSE + REPLICA - CATHODE] - dummy_measured])

    result = least_squares(anode_residual, [50.0, 100.0, 10.0], bounds=([1.0, 1.0, 0.0], [2000.0, 2000.0, 2000.0]))
    network.anode_f, network.sense_f, network.pair_f = result.x * 1e-15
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
    """DET at half swing to the anode at 2.5 V. Only DET and ANODE are read, so the path between
    them may change."""
    time = wave(waves, "time")
    det = crossing(time, wave(waves, "v(det)"), logic_half(waves), True, DET_S - 1e-9, DET_S + 2e-9)
    anode_high = crossing(time, wave(waves, "v(anode)"), 2.5, True, det)
    return QuenchPath(anode_s=anode_high - det)
