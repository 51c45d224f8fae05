"""The model's curves: detection delay against amplitude and arrival time, and the quench time."""

from dataclasses import dataclass

import numpy as np

from model.equations import (STEP_S, Comparator, ModelError, Network, NoDecision, QuenchPath, Spad, detected_within_gate,
                             detection_delay_s, largest_departure, quench_time_s, spread)

AMPLITUDES_MV = (50, 60, 70, 80, 90, 100, 125, 150, 175, 200, 225, 250)
RANGE_MV = (100, 200)
UNDETECTED_MV = 10  # far below any threshold code, where the bisection starts
RESOLUTION_MV = 0.1
QUENCH_AMPLITUDES_MV = (100, 150, 200)
ARRIVAL_STEP_S = 0.25e-9
TRIGGER_HALF_S = 10e-12  # the bench trigger's 50 % point after its start


@dataclass
class Pixel:
    spad: Spad
    network: Network
    comparator: Comparator
    path: QuenchPath
    excess_v: np.ndarray  # from the gate's start, on the model's grid
    residue_v: np.ndarray
    edge_half_s: float  # cathode's 50 % point after the gate's start
    mid_gate_s: float


def arrival_step(pixel, arrival_s):
    return int(round((arrival_s + TRIGGER_HALF_S) / STEP_S))


def delay_s(pixel, amplitude_mv, arrival_s=None):
    arrival = arrival_step(pixel, pixel.mid_gate_s if arrival_s is None else arrival_s)
    return detection_delay_s(amplitude_mv * 1e-3, pixel.spad, pixel.network, pixel.comparator,
                             pixel.excess_v, pixel.residue_v, arrival)


def onset_s(pixel, arrival_s=None):
    return arrival_step(pixel, pixel.mid_gate_s if arrival_s is None else arrival_s) * STEP_S


def detected(pixel, amplitude_mv, arrival_s=None):
    """Whether the model detects the avalanche within the gate."""
    try:
        delay = delay_s(pixel, amplitude_mv, arrival_s)
    except NoDecision:
        return False
    onset = onset_s(pixel, arrival_s)
    return detected_within_gate(onset, onset + delay)


def min_amplitude_mv(pixel, low_mv=UNDETECTED_MV, high_mv=RANGE_MV[0], resolution_mv=RESOLUTION_MV):
    """Smallest amplitude detected within the gate at mid-gate, to resolution_mv, by bisection
    between an amplitude that is not detected and one that is. Returns the detected end."""
    if not detected(pixel, high_mv):
        raise ModelError(f"a {high_mv} mV avalanche is not detected within the gate")
    if detected(pixel, low_mv):
        raise ModelError(f"a {low_mv} mV avalanche is detected already")
    while high_mv - low_mv > resolution_mv:
        middle = (low_mv + high_mv) / 2
        if detected(pixel, middle):
            high_mv = middle
        else:
            low_mv = middle
    return high_mv


def quench_s(pixel, amplitude_mv):
    return quench_time_s(delay_s(pixel, amplitude_mv), pixel.path)


def arrival_times_s(pixel):
    """From the opening edge's 50 % point plus 1 ns to mid-gate, both ends included."""
    first = pixel.edge_half_s + 1e-9
    if first > pixel.mid_gate_s:
        raise ModelError("the opening edge ends after mid-gate")
    count = int(np.ceil((pixel.mid_gate_s - first) / ARRIVAL_STEP_S)) + 1
    return np.linspace(first, pixel.mid_gate_s, count)


def amplitude_curve(pixel, smallest_mv, amplitudes_mv=AMPLITUDES_MV):
    """Mid-gate delay in seconds from the smallest detected amplitude up. Every amplitude on it
    must be detected within the gate."""
    curve = {}
    for amplitude in (smallest_mv, *(value for value in amplitudes_mv if value > smallest_mv)):
        if not detected(pixel, amplitude):
            raise ModelError(f"a {amplitude:.4g} mV avalanche is not detected, above the smallest one detected")
        curve[amplitude] = delay_s(pixel, amplitude)
    return curve


def in_range(curve, limits=RANGE_MV):
    return [delay for amplitude, delay in curve.items() if limits[0] <= amplitude <= limits[1]]


def figures(pixel):
    """The model's figures in picoseconds, and its curves as rows for the CSV."""
    smallest = min_amplitude_mv(pixel)
    curve = amplitude_curve(pixel, smallest)
    arrivals = arrival_times_s(pixel)
    middle = delay_s(pixel, 150)
    arrival_delays = [delay_s(pixel, 150, arrival) for arrival in arrivals]
    found = {"min_amplitude_mv": smallest, "delay_min_amplitude_ps": 1e12 * curve[smallest]}
    found |= {f"delay_{amplitude}mv_ps": 1e12 * delay for amplitude, delay in curve.items() if amplitude in AMPLITUDES_MV}
    found["delay_max_ps"] = 1e12 * max(in_range(curve))
    found["spread_ps"] = 1e12 * spread(in_range(curve))
    found["arrival_delta_ps"] = 1e12 * largest_departure(arrival_delays, middle)
    quench = {amplitude: quench_s(pixel, amplitude) for amplitude in QUENCH_AMPLITUDES_MV}
    found.update({f"quench_{amplitude}mv_ps": 1e12 * value for amplitude, value in quench.items()})
    rows = [("amplitude", amplitude, 1e9 * pixel.mid_gate_s, 1e12 * delay,
             1e12 * quench[amplitude] if amplitude in quench else None) for amplitude, delay in curve.items()]
    rows += [("arrival", 150, 1e9 * arrival, 1e12 * delay, None) for arrival, delay in zip(arrivals, arrival_delays)]
    return found, rows
