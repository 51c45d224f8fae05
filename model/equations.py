"""Detection delay and quench time of the pixel: a lumped anode network and a two-stage comparator."""

from dataclasses import dataclass

import numpy as np
from scipy.signal import lfilter

STEP_S = 1e-12
GATE_WIDTH_S = 10e-9  # from the opening of GATE's bench pulse to the start of its fall


class ModelError(Exception):
    """The model meets a case that it cannot judge, such as no detection at all."""


class NoDecision(ModelError):
    """The comparator does not decide within the waveforms it was given."""


@dataclass
class Spad:
    """Bench SPAD: breakdown and graded junction in volts and farads, build-up in seconds."""
    breakdown_v: float
    junction_f: float  # at 2.5 V of excess bias
    built_in_v: float
    buildup_s: float
    sense_nominal_ohm: float
    nominal_excess_v: float = 2.5


@dataclass
class Network:
    """Lumped anode networks: the gate driver node, the cathode, the real anode and its sense node.
    pair_f couples the two sense nodes, as comp_in's input pair does through its common source."""
    gate_ohm: float
    gate_f: float
    coupling_f: float
    cathode_f: float
    junction_f: float
    anode_f: float
    sense_f: float
    switch_ohm: float
    sense_ohm: float
    pair_f: float = 0.0


@dataclass
class Comparator:
    """comp_in as a limited gain with a pole and a right-half-plane zero; comp_out as an integrator
    that starts lead_v below the DC trip, leaks with leak_s and decides at charge_vs, then a latency."""
    trip_v: float
    gain: float
    pole_s: float
    charge_vs: float
    latency_s: float
    lead_v: float = 0.0
    swing_v: float = np.inf
    zero_s: float = 0.0
    leak_s: float = np.inf


@dataclass
class QuenchPath:
    """DET at half swing to the anode at 2.5 V, in seconds."""
    anode_s: float


def series_resistance_ohm(amplitude_v, spad):
    """R_d of the bench SPAD, which gives amplitude A on the nominal sense resistance: R_S (2.5 V - A) / A."""
    if not 0 < amplitude_v < spad.nominal_excess_v:
        raise ModelError(f"amplitude {amplitude_v} V outside the SPAD's range")
    return spad.sense_nominal_ohm * (spad.nominal_excess_v - amplitude_v) / amplitude_v


def graded_junction_f(spad, excess_v):
    """Junction capacitance at breakdown plus excess_v, for a grading coefficient of 0.5."""
    zero_bias = spad.junction_f * np.sqrt(1 + (spad.breakdown_v + spad.nominal_excess_v) / spad.built_in_v)
    return zero_bias / np.sqrt(1 + (spad.breakdown_v + excess_v) / spad.built_in_v)


def buildup_fraction(elapsed_s, buildup_s):
    """Avalanche build-up after onset: 1 - exp(-t / tau), zero before onset."""
    elapsed = np.asarray(elapsed_s, dtype=float)
    return np.where(elapsed > 0, -np.expm1(-np.maximum(elapsed, 0) / buildup_s), 0.0)


def avalanche_current_a(fraction, excess_v, series_ohm):
    """Avalanche current from cathode to anode, in amperes, for the excess bias across the junction."""
    return fraction * np.maximum(excess_v, 0.0) / series_ohm


# Nodes: GDRV, cathode, anode, SENSE_R, then a replica of cathode, anode and sense node driven
# by GDRV alone. The trimmed dummy answers a GDRV move as the real side does, so the replica
# stands in for SENSE_D. It does not load GDRV, because the dummy's own load is part of gate_f.
GATE, CATHODE, ANODE, SENSE, REPLICA = 0, 1, 2, 3, 4
NODES = 7


def capacitance_matrix(net):
    """Nodal capacitance matrix in farads."""
    matrix = np.zeros((NODES, NODES))

    def between(first, second, farad):
        matrix[first, first] += farad
        if second is not None:
            matrix[second, second] += farad
            matrix[first, second] -= farad
            matrix[second, first] -= farad

    between(GATE, None, net.gate_f + net.coupling_f)
    matrix[GATE, CATHODE] -= net.coupling_f
    for offset in (0, REPLICA - CATHODE):
        between(CATHODE + offset, None, net.cathode_f)
        between(CATHODE + offset, ANODE + offset, net.junction_f)
        between(ANODE + offset, None, net.anode_f)
        between(SENSE + offset, None, net.sense_f)
        matrix[CATHODE + offset, CATHODE + offset] += net.coupling_f
        matrix[CATHODE + offset, GATE] -= net.coupling_f
    between(SENSE, SENSE + REPLICA - CATHODE, net.pair_f)
    return matrix


def conductance_matrix(net):
    """Nodal conductance matrix in siemens, with MN on."""
    matrix = np.zeros((NODES, NODES))

    def resistor(first, second, ohm):
        matrix[first, first] += 1 / ohm
        if second is not None:
            matrix[second, second] += 1 / ohm
            matrix[first, second] -= 1 / ohm
            matrix[second, first] -= 1 / ohm

    resistor(GATE, None, net.gate_ohm)
    for offset in (0, REPLICA - CATHODE):
        resistor(SENSE + offset, None, net.sense_ohm)
        resistor(ANODE + offset, SENSE + offset, net.switch_ohm)
    return matrix


def simulate_network(net, count, excess_v=None, series_ohm=None, buildup_s=None, injected_a=None):
    """Node voltages over count steps of STEP_S, moved from rest by an avalanche starting at step 0
    (excess_v: the cathode's excess bias before the avalanche at each step, in volts) and by
    bench currents injected_a (count by 4, into GDRV, cathode, anode and sense node).
    Backward Euler, with the avalanche current taken from the step before.
    Returns the voltages (count by 7) and the avalanche current (count)."""
    capacitance = capacitance_matrix(net) / STEP_S
    solve = np.linalg.inv(capacitance + conductance_matrix(net))
    voltages = np.zeros((count, NODES))
    current = np.zeros(count)
    fraction = buildup_fraction(np.arange(count) * STEP_S, buildup_s) if series_ohm else np.zeros(count)
    for index in range(1, count):
        previous = voltages[index - 1]
        source = capacitance @ previous
        if series_ohm:
            current[index] = avalanche_current_a(fraction[index], excess_v[index] + previous[CATHODE] - previous[ANODE], series_ohm)
            source[CATHODE] -= current[index]
            source[ANODE] += current[index]
        if injected_a is not None:
            source[:4] += injected_a[index]
        voltages[index] = solve @ source
    return voltages, current


def differential_input_v(voltages):
    """SENSE_R minus SENSE_D from the avalanche alone, in volts."""
    return voltages[:, SENSE] - voltages[:, SENSE + REPLICA - CATHODE]


def pair_output_v(input_v, gain, swing_v):
    """Differential output of comp_in's pair, gain v limited to its full switch: Y tanh(G v / Y)."""
    if np.isinf(swing_v):
        return gain * np.asarray(input_v)
    return swing_v * np.tanh(gain * np.asarray(input_v) / swing_v)


def first_stage_v(input_v, comparator):
    """comp_in's output overdrive, (OUTD - OUTR) less its value at the trip point, in volts:
    tau dy/dt = f(v_in) - f(V_trip) - G tau_z dv_in/dt - y, with f the pair's limited transfer.
    The zero is the pair's gate-drain feedthrough, which first moves OUTR with its input."""
    input_v = np.asarray(input_v, dtype=float)
    drive = (pair_output_v(input_v, comparator.gain, comparator.swing_v)
             - pair_output_v(comparator.trip_v, comparator.gain, comparator.swing_v))
    drive[1:] -= comparator.gain * comparator.zero_s * np.diff(input_v) / STEP_S
    # backward Euler, y[n] = (y[n-1] + w drive[n]) / (1 + w), as a first-order filter
    weight = STEP_S / comparator.pole_s
    keep = 1 / (1 + weight)
    output, _ = lfilter([weight * keep], [1, -keep], drive, zi=[keep * drive[0]])
    output[0] = drive[0]
    return output


def integrated_overdrive_vs(overdrive_v, lead_v, leak_s=np.inf):
    """comp_out's charge from its input above lead_v below the DC trip, in volt-seconds, leaking
    with leak_s. Its comparison node starts to climb before the DC trip, which includes the offset
    of the stage after it, and it forgets a signal that has dropped back below the trip. The
    charge starts settled at the first input, so a node that rests above its rail starts there."""
    drive = np.maximum(np.asarray(overdrive_v, dtype=float) + lead_v, 0.0) * STEP_S
    if np.isinf(leak_s):
        return np.cumsum(drive)
    # backward Euler, q[n] = (q[n-1] + drive[n]) / (1 + STEP_S / leak_s), from q = leak_s drive[0] / STEP_S
    keep = 1 / (1 + STEP_S / leak_s)
    charge, _ = lfilter([keep], [1, -keep], drive, zi=[keep * drive[0] * leak_s / STEP_S])
    return charge


def first_reached(charge_vs, levels_vs):
    """Fractional step at which charge_vs first reaches each of levels_vs: NaN where it never
    does, 0 where it starts there."""
    highest = np.maximum.accumulate(charge_vs)
    levels = np.atleast_1d(np.asarray(levels_vs, dtype=float))
    index = np.searchsorted(highest, levels)
    found = np.full(levels.shape, np.nan)
    inside = (index > 0) & (index < len(charge_vs))
    before, after = charge_vs[index[inside] - 1], charge_vs[index[inside]]
    found[inside] = index[inside] - 1 + (levels[inside] - before) / (after - before)
    found[index == 0] = 0.0
    return found


def decision_s(overdrive_v, comparator):
    """Time at which comp_out's charge reaches its decision level, plus its latency, in seconds from step 0."""
    integral = integrated_overdrive_vs(overdrive_v, comparator.lead_v, comparator.leak_s)
    reached = first_reached(integral, comparator.charge_vs)[0]
    if np.isnan(reached):
        raise NoDecision("the comparator never decides")
    if reached == 0:
        raise ModelError("the comparator has decided before the input moved")
    return reached * STEP_S + comparator.latency_s


def detection_delay_s(amplitude_v, spad, net, comparator, excess_v, residue_v, arrival, window_s=4e-9):
    """Avalanche onset to DET at half swing, in seconds, for an onset at step arrival of the gate.
    excess_v and residue_v are the cathode's excess bias and the trimmed edge's residue on the
    sense pair at each step from the gate's start, which the comparator sees from there on. The
    comparator may decide up to their end, which must lie window_s or more after the onset."""
    count = len(excess_v) - arrival
    if count < window_s / STEP_S or len(residue_v) != len(excess_v):
        raise ModelError("the edge waveforms end too soon after the onset")
    voltages, _ = simulate_network(net, count, excess_v[arrival:], series_resistance_ohm(amplitude_v, spad),
                                   spad.buildup_s)
    input_v = np.array(residue_v, dtype=float)
    input_v[arrival:] += differential_input_v(voltages)
    decided = decision_s(first_stage_v(input_v, comparator), comparator) - arrival * STEP_S
    if decided <= comparator.latency_s:
        raise ModelError("the comparator trips on the edge residue before the avalanche")
    return decided


def detected_within_gate(onset_s, det_s, gate_s=0.0):
    """An avalanche is detected within the gate when DET rises through half swing after its onset
    and before the gate's closing edge, taken as the start of the fall of GATE's bench pulse,
    GATE_WIDTH_S after that pulse opened at gate_s. det_s is None where DET did not rise."""
    return det_s is not None and onset_s <= det_s < gate_s + GATE_WIDTH_S


def quench_time_s(detection_s, path):
    """Avalanche onset to the anode at 2.5 V, in seconds: the detection delay and then the quench
    path's own delay from DET, which the block measured with no avalanche current to help it."""
    return detection_s + path.anode_s


def spread(values):
    """Largest minus smallest."""
    values = list(values)
    if not values:
        raise ModelError("no values to spread")
    return max(values) - min(values)


def largest_departure(values, reference):
    """Largest |value - reference|."""
    values = list(values)
    if not values:
        raise ModelError("no values to compare")
    return max(abs(value - reference) for value in values)
