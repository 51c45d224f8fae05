"""Figures of the pixel benches, from the waveforms that their decks write with wrdata."""

import collections
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.decks import ECHO, THRESHOLD_BITS, TRIM_BITS  # noqa: E402

BREAKDOWN = 15.0  # V_BD of benches/spad.sp
RESTORE_TOLERANCE = 0.02
QUENCH_LEVEL = 2.5
RECHARGED = 0.05
FIRST_GATE = 250e-9  # tgate of benches/pixel.sp, the first gate slot
PERIOD = 50e-9
MARK_TOLERANCE = 0.25
GATE_SWING = 1.0  # least cathode swing of a gate that opened
GATE_WIDTH = 10e-9
ARM_START, ARM_END = 20e-9, 30e-9  # after each gate's rise
AMPLITUDES_MV = (100, 150, 200)
NEXT_CODE_MARK = 1100  # aval's 100 mV avalanche once more, at the next threshold code up
EARLY_AFTER_EDGE = 1e-9  # edgearr's onset after the opening edge's 50 % point
EARLY_TOLERANCE = 5e-12


class MeasureError(Exception):
    """A waveform is missing, garbled, or never shows the event measured."""


def read_waves(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: no such waveform file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise MeasureError(f"{path.name}: the first line names no time column")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path.name}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path.name}: expected {len(names)} columns of data")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path.name}: time runs backwards")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def echoed_once(text, names):
    """Numbers that a deck echoed as 'name = value' lines, each exactly once."""
    lines = text.split("\n")
    found = {}
    for name in names:
        values = [match[2] for match in map(ECHO.match, lines) if match and match[1] == name]
        if len(values) != 1:
            raise MeasureError(f"the log printed {name} {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise MeasureError(f"the log printed {name} = {values[0]}") from None
    return found


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: no such log")
    return path.read_text()


def wave(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"no waveform {name}") from None


def crossings(time, values, level, rising=True):
    """Interpolated times at which values cross level in the given direction."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1] if rising is None else
                           (above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_crossing(time, values, level, rising, start, stop=np.inf):
    found = [moment for moment in crossings(time, values, level, rising) if start <= moment < stop]
    if not found:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:.4g} between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return found[0]


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment * 1e9:.3f} ns is outside the run")
    return float(np.interp(moment, time, values))


def window(time, values, start, stop):
    selected = values[(time >= start) & (time <= stop)]
    if selected.size == 0:
        raise MeasureError(f"no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return selected


def gate_opens(number):
    return FIRST_GATE + number * PERIOD


def marked_gates(waves, mark):
    """Opening times of the gate slots that a search bench marked for measurement with v(mark), of
    gates that close inside the run. The deck sets the mark between gates, so it is read 1 ns
    before each slot."""
    time, marks = wave(waves, "time"), wave(waves, "v(mark)")
    slots = [gate_opens(number) for number in range(int((time[-1] - GATE_WIDTH - FIRST_GATE) // PERIOD) + 1)]
    found = [opens for opens in slots if abs(value_at(time, marks, opens - 1e-9) - mark) < MARK_TOLERANCE]
    if not found:
        raise MeasureError(f"no gate marked {mark:g}")
    return found


def one_marked_gate(waves, mark):
    found = marked_gates(waves, mark)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} gates marked {mark:g}, not one")
    return found[0]


def check_opened(waves, opening_times):
    """A marked slot must hold a gate, or a count of outputs in it would pass for nothing."""
    time, cathode = wave(waves, "time"), wave(waves, "v(cathode)")
    for opens in opening_times:
        rise = np.max(window(time, cathode, opens, opens + 3.5e-9)) - value_at(time, cathode, opens - 0.5e-9)
        if rise < GATE_SWING:
            raise MeasureError(f"no gate opened at {opens * 1e9:.0f} ns")


def transition_time(time, values, start, stop, low, high, rising):
    """20-80 % time of one edge between the settled levels low and high."""
    span = high - low
    if span <= 0:
        raise MeasureError("the edge has no swing")
    first = first_crossing(time, values, low + (0.2 if rising else 0.8) * span, rising, start, stop)
    second = first_crossing(time, values, low + (0.8 if rising else 0.2) * span, rising, first, stop)
    return second - first


def gate_off_levels(waves, opening_times):
    """The cathode just before each gate, in volts."""
    time, cathode = wave(waves, "time"), wave(waves, "v(cathode)")
    return [value_at(time, cathode, opens - 0.2e-9) for opens in opening_times]


def gate_off_error(waves, opening_times):
    """Worst distance of the cathode from V_BD just before a gate, in volts."""
    return max(abs(level - BREAKDOWN) for level in gate_off_levels(waves, opening_times))


def gate_off_figures(waves, opening_times, prefix=""):
    """The worst gate-off error and the cathode level before each gate, as printed figures."""
    figures = {f"{prefix}gate_off_error_mv": 1e3 * gate_off_error(waves, opening_times)}
    for number, level in enumerate(gate_off_levels(waves, opening_times)):
        figures[f"{prefix}cathode_before_gate{number}_v"] = level
    return figures


def logic_half(waves):
    return float(np.median(wave(waves, "v(vdd_pad)"))) / 2


def edge_figures(waves):
    time, cathode = wave(waves, "time"), wave(waves, "v(cathode)")
    opens, closes = gate_opens(0), gate_opens(0) + GATE_WIDTH
    low = value_at(time, cathode, opens - 0.2e-9)
    high = value_at(time, cathode, closes - 0.2e-9)
    after = value_at(time, cathode, closes + 4e-9)
    return {
        "rise_ps": 1e12 * transition_time(time, cathode, opens - 1e-9, closes, low, high, True),
        "fall_ps": 1e12 * transition_time(time, cathode, closes - 1e-9, closes + 4e-9, after, high, False),
        "swing_v": high - low,
        "gate_off_error_mv": 1e3 * gate_off_error(waves, [gate_opens(0)]),
    }


def detection(waves, opens):
    """Avalanche onset (the trigger's 50 % point) to DET and to the anode at 2.5 V, in seconds, for
    the avalanche in the gate that opens at opens. DET must not have risen earlier in that gate."""
    time = wave(waves, "time")
    check_opened(waves, [opens])
    onset = first_crossing(time, wave(waves, "v(trig)"), 0.5, True, opens, opens + PERIOD)
    early = rises_between(waves, "v(det)", opens, onset)
    if early:
        raise MeasureError(f"DET rose {1e12 * (early[0] - opens):.0f} ps into the gate, before the avalanche")
    detected = first_crossing(time, wave(waves, "v(det)"), logic_half(waves), True, onset, opens + PERIOD)
    quenched = first_crossing(time, wave(waves, "v(anode)"), QUENCH_LEVEL, True, onset, opens + PERIOD)
    peak = float(np.max(window(time, wave(waves, "v(xafe.sense_r)"), onset, detected)))
    return onset, detected - onset, quenched - onset, peak


def aval_figures(waves):
    """Mid-gate avalanches, one a gate, each marked with its amplitude in mV."""
    figures, delays = {}, []
    for amplitude in AMPLITUDES_MV:
        opens = one_marked_gate(waves, amplitude)
        _, delay, quench, peak = detection(waves, opens)
        delays.append(delay)
        figures[f"delay_{amplitude}mv_ps"] = 1e12 * delay
        figures[f"quench_{amplitude}mv_ps"] = 1e12 * quench
        figures[f"det_to_quench_{amplitude}mv_ps"] = 1e12 * (quench - delay)
        figures[f"peak_{amplitude}mv_mv"] = 1e3 * peak
        figures[f"gate_off_error_{amplitude}mv_mv"] = 1e3 * gate_off_error(waves, [opens])
    figures["spread_ps"] = 1e12 * (max(delays) - min(delays))
    return figures


def threshold_slope(waves, trips):
    """The 100 mV delay at the next threshold code up against the chosen code's, per mV between the
    two codes' trip points (th_trip_mv and th_next_trip_mv, as the search measured them). A next code
    that misses the 100 mV avalanche (no DET in its gate) is printed as next_code_detected 0, with no
    slope, since the slope has no finite value there."""
    _, delay, _, _ = detection(waves, one_marked_gate(waves, 100))
    step = trips["th_next_trip_mv"] - trips["th_trip_mv"]
    if step <= 0:
        raise MeasureError(f"the next code up trips {-step:.3g} mV below the chosen code")
    opens = one_marked_gate(waves, NEXT_CODE_MARK)
    check_opened(waves, [opens])
    time = wave(waves, "time")
    onset = first_crossing(time, wave(waves, "v(trig)"), 0.5, True, opens, opens + PERIOD)
    if not rises_between(waves, "v(det)", onset, opens + PERIOD):
        return {"next_code_detected": 0, "next_code_step_mv": step}
    _, delay_next, _, _ = detection(waves, opens)
    return {"next_code_detected": 1, "delay_100mv_next_code_ps": 1e12 * delay_next, "next_code_step_mv": step,
            "threshold_slope_ps_per_mv": 1e12 * (delay_next - delay) / step}


def edge_half_level(waves, opens):
    """The cathode halfway between its level before a gate and 3.5 ns into it, as the trim search takes it."""
    time, cathode = wave(waves, "time"), wave(waves, "v(cathode)")
    return (value_at(time, cathode, opens - 0.5e-9) + value_at(time, cathode, opens + 3.5e-9)) / 2


def edgearr_figures(waves):
    """The mid-gate avalanche (mark 1) against the early one (mark 2), which must come 1 ns after the
    early gate's opening edge crosses the mid-gate's 50 % level, within EARLY_TOLERANCE."""
    middle, early = one_marked_gate(waves, 1), one_marked_gate(waves, 2)
    _, delay_middle, _, _ = detection(waves, middle)
    onset, delay_early, _, _ = detection(waves, early)
    half = first_crossing(wave(waves, "time"), wave(waves, "v(cathode)"), edge_half_level(waves, middle), True,
                          early - 0.5e-9, onset)
    after = onset - half
    if abs(after - EARLY_AFTER_EDGE) > EARLY_TOLERANCE:
        raise MeasureError(f"the early avalanche came {1e12 * after:.1f} ps after the opening edge's 50 % point")
    return {"delay_mid_ps": 1e12 * delay_middle, "delay_early_ps": 1e12 * delay_early,
            "delta_ps": 1e12 * abs(delay_early - delay_middle), "early_after_edge_ps": 1e12 * after}


def rises_between(waves, name, start, stop):
    time = wave(waves, "time")
    level = logic_half(waves)
    return [moment for moment in crossings(time, wave(waves, name), level, True) if start <= moment < stop]


def outside(moments, windows):
    return [moment for moment in moments if not any(start <= moment < stop for start, stop in windows)]


def falseout_figures(waves, opening_times, prefix=""):
    """DET rises at either edge of the given gates, plus PHOTON rises from the first of them to the end
    of the last one's period, with no avalanche. PHOTON must be low before the first, or a later rise
    could not be seen."""
    time, half = wave(waves, "time"), logic_half(waves)
    if time[-1] < opening_times[-1] + GATE_WIDTH + 5e-9:
        raise MeasureError("the run ends before the last gate's closing edge has settled")
    if value_at(time, wave(waves, "v(photon)"), opening_times[0] - 1e-9) > half:
        raise MeasureError("PHOTON is already high before the first gate measured")
    check_opened(waves, opening_times)
    outputs = 0
    for opens in opening_times:
        for edge in (opens, opens + GATE_WIDTH):
            outputs += len(rises_between(waves, "v(det)", edge - 1e-9, edge + 4e-9))
    outputs += len(rises_between(waves, "v(photon)", opening_times[0] - 1e-9, min(time[-1], opening_times[-1] + PERIOD)))
    return {"outputs": outputs, **gate_off_figures(waves, opening_times, prefix)}


def supply_power(waves, start, stop):
    """Mean power drawn from the two supply sources over [start, stop]."""
    time = wave(waves, "time")
    total = np.zeros_like(time)
    for supply in ("vdd", "vdd33"):
        total += wave(waves, f"v({supply}_pad)") * -wave(waves, f"i(v{supply})")
    selected = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop or selected.sum() < 2:
        raise MeasureError("the power window lies outside the run")
    return float(np.trapezoid(total[selected], time[selected]) / (time[selected][-1] - time[selected][0]))


def power_figures(waves, gates):
    """Mean supply power over the marked gates, which must be gates periods in a row."""
    opening_times = marked_gates(waves, 1)
    if len(opening_times) != gates or opening_times[-1] - opening_times[0] > (gates - 0.5) * PERIOD:
        raise MeasureError(f"{len(opening_times)} gates marked for the power, not {gates} in a row")
    check_opened(waves, opening_times)
    start = opening_times[0]
    return {"total_mw": 1e3 * supply_power(waves, start, start + gates * PERIOD)}


# gate periods of benches/top.sp, by the time GATE_IN rises at its source
# RST_N is low through the first three. The fourth is the period withheld after reset, whose
# ARM clears the flag. HOLDOFF is 0 for the first two released gates and 1 from the third on.
Period = collections.namedtuple("Period", "opens released photon arm")
TOP_RELEASE = 185e-9
TOP_PERIODS = (
    Period(50e-9, False, None, False),
    Period(100e-9, False, None, False),
    Period(150e-9, False, None, False),
    Period(200e-9, False, None, True),
    Period(250e-9, True, "mid", True),
    Period(300e-9, True, None, True),
    Period(350e-9, True, "late", False),
    Period(400e-9, False, None, True),
    Period(450e-9, True, None, True),
)
QUENCH_LIMIT = 3e-9  # the specification's quench time
GDRV_LOW, GDRV_MID = 0.3, 1.5
LATE_LEAD = (0.4e-9, 0.9e-9)  # the late photon's lead on the closing edge, for the case to count
ARM_SLACK = 1.5e-9
GATE, ARM, DUMMY = "v(xtop.gate)", "v(xtop.arm)", "v(xtop.xafe.danode)"
EXTRACTED_ONLY = "v(xtop.xafe.xcore.xout_z)"


def high_windows(time, values, level, extend):
    """Intervals in which values stay above level, each extended by extend at its end."""
    above = values > level
    edges = np.flatnonzero(above[1:] != above[:-1]) + 1
    bounds = np.concatenate(([0] if above[0] else [], edges, [len(time) - 1] if above[-1] else []))
    return [(time[int(start)], time[int(stop)] + extend) for start, stop in zip(bounds[::2], bounds[1::2])]


def count_between(moments, start, stop):
    return sum(start <= moment < stop for moment in moments)


def late_lead(time, gdrv, onset):
    """Time from the trigger to the start of GDRV's closing edge (10 % down)."""
    top = value_at(time, gdrv, onset)
    return first_crossing(time, gdrv, 0.9 * top, False, onset) - onset


def rise_after(time, values, level, start, stop, reference):
    """The rise's delay from reference as a list of one, or none where it never came."""
    try:
        return [first_crossing(time, values, level, True, start, stop) - reference]
    except MeasureError:
        return []


def rail_excursions(waves):
    """How far GDRV goes above VDD33 or below VSS, and the lower anode below VSS, over the run, in volts."""
    gdrv = wave(waves, "v(gdrv)")
    anodes = np.minimum(wave(waves, "v(anode)"), wave(waves, DUMMY))
    above = float(np.max(gdrv - wave(waves, "v(vdd33)")))
    return {"gdrv_beyond_rails_v": max(0.0, above, float(-np.min(gdrv))),
            "anode_below_vss_v": max(0.0, float(-np.min(anodes)))}


def function_figures(waves, periods=TOP_PERIODS):
    """The verdict of the top run and its parts. Every period runs to the next GATE_IN rise."""
    time = wave(waves, "time")
    if time[-1] < periods[-1].opens + ARM_END + 5e-9:
        raise MeasureError("the run ends before the last period's ARM is over")
    half = logic_half(waves)
    gdrv, gate_in, gate, arm = (wave(waves, name) for name in ("v(gdrv)", "v(gate_in)", GATE, ARM))
    anode, dummy, photon = wave(waves, "v(anode)"), wave(waves, DUMMY), wave(waves, "v(photon)")
    reverse = wave(waves, "v(cathode)") - anode
    ends = [period.opens for period in periods[1:]] + [periods[-1].opens + PERIOD]
    photon_rises = [moment for moment in crossings(time, photon, half) if moment >= periods[0].opens]
    arm_rises = [moment for moment in crossings(time, arm, half) if moment >= TOP_RELEASE]
    arm_falls = [moment for moment in crossings(time, arm, half, False) if moment >= TOP_RELEASE]
    armed = high_windows(time, arm, half, 5e-9)
    det_rises = rises_between(waves, "v(det)", 0, time[-1])
    parts = {name: 1 for name in ("photon_ok", "flag_ok", "withheld_ok", "released_ok", "arm_ok", "recharge_ok",
                                  "det_quiet_ok", "quench_ok", "below_breakdown_ok")}
    figures, flag_set, lit = {}, False, 0
    for period, end in zip(periods, ends):
        opens = period.opens
        lit += period.photon is not None
        if count_between(photon_rises, opens, end) != (period.photon is not None):
            parts["photon_ok"] = 0
        if (value_at(time, photon, opens - 1e-9) > half) != flag_set:
            parts["flag_ok"] = 0
        flag_set = (flag_set or period.photon is not None) and not period.arm
        gated = window(time, gdrv, opens, opens + GATE_WIDTH + 3e-9)
        if not period.released and np.max(gated) > GDRV_LOW:
            parts["withheld_ok"] = 0
        if period.released:
            if count_between(crossings(time, gdrv, GDRV_MID), opens, opens + 3e-9) != 1 or \
                    count_between(crossings(time, gdrv, GDRV_MID, False), opens + GATE_WIDTH, opens + GATE_WIDTH + 3e-9) != 1:
                parts["released_ok"] = 0
            if max(value_at(time, node, opens - 1e-9) for node in (anode, dummy)) > RECHARGED:
                parts["recharge_ok"] = 0
        if opens >= TOP_RELEASE:
            expected = int(period.arm)
            if count_between(arm_rises, opens + ARM_START - 0.5e-9, opens + ARM_START + ARM_SLACK) != expected or \
                    count_between(arm_falls, opens + ARM_END - 0.5e-9, opens + ARM_END + ARM_SLACK) != expected or \
                    count_between(arm_rises, opens, end) != expected:
                parts["arm_ok"] = 0
        if period.photon is None:
            if outside([moment for moment in det_rises if opens - 1e-9 <= moment < end], armed):
                parts["det_quiet_ok"] = 0
            continue
        onset = first_crossing(time, wave(waves, "v(trig)"), 0.5, True, opens, end)
        if count_between(crossings(time, anode, QUENCH_LEVEL), onset, onset + QUENCH_LIMIT) < 1:
            parts["quench_ok"] = 0
        # The avalanche ends once the anode has risen by the excess bias, which is 2.75 V
        # at VDD33 = 3.63 V, so the hold is judged from 90 % of the anode's quenched level.
        held = 0.9 * np.max(window(time, anode, onset, onset + 10e-9))
        try:
            quenched = first_crossing(time, anode, held, True, onset, onset + 10e-9)
        except MeasureError:
            quenched = onset + 10e-9
        if np.max(window(time, reverse, quenched, end - 1e-9)) > BREAKDOWN + RESTORE_TOLERANCE:
            parts["below_breakdown_ok"] = 0
        if period.photon == "late" and value_at(time, gdrv, onset) > GDRV_MID:
            lead = late_lead(time, gdrv, onset)
            if not LATE_LEAD[0] <= lead <= LATE_LEAD[1]:
                raise MeasureError(f"the late photon leads the closing edge by {lead * 1e12:.0f} ps, not in its last nanosecond")
            figures["late_lead_ps"] = 1e12 * lead
    if len(photon_rises) != lit:
        parts["photon_ok"] = 0
    if np.min(window(time, arm, 30e-9, TOP_RELEASE - 1e-9)) < half:
        parts["arm_ok"] = 0

    # cathode before each released gate
    released = [period.opens for period in periods if period.released]
    cathode = wave(waves, "v(cathode)")
    levels = [value_at(time, cathode, opens - 0.2e-9) for opens in released]
    error = max(abs(level - BREAKDOWN) for level in levels)
    parts["gate_off_ok"] = int(error <= RESTORE_TOLERANCE)

    # sequencer edges at afe's pins, wherever they came
    delays, arm_delays = [], []
    for period in periods:
        rose = first_crossing(time, gate_in, half, True, period.opens - 1e-9, period.opens + GATE_WIDTH)
        if period.released:
            delays += rise_after(time, gate, half, period.opens, period.opens + GATE_WIDTH, rose)
        if period.arm and period.opens >= TOP_RELEASE:
            arm_delays += rise_after(time, arm, half, period.opens + ARM_START - 0.5e-9, period.opens + ARM_START + ARM_SLACK,
                                     rose + ARM_START)
    if delays and arm_delays:
        figures |= {"gate_delay_ps": 1e12 * max(delays), "arm_delay_ps": 1e12 * max(arm_delays)}
    in_arm = len(det_rises) - len(outside(det_rises, armed))
    return {**parts, "ok": int(all(parts.values())), **figures, "det_during_arm": int(in_arm > 0),
            "outr_peak_v": float(np.max(wave(waves, "v(xtop.xafe.xcore.outr)"))),
            "outd_peak_v": float(np.max(wave(waves, "v(xtop.xafe.xcore.outd)"))),
            "gate_off_error_mv": 1e3 * error, **rail_excursions(waves),
            **{f"cathode_before_gate{number}_v": level for number, level in enumerate(levels)}}


# lv devices by the nets on their terminals, ground as None
# Nets inside the core are labelled there and saved sparingly. comp_in's unit sources and
# inverter outputs and comp_out's inner nodes are not saved, since they lie between ground
# and VDD, so those devices are judged by the nets that bound them.
def shifter_devices(afe, name, pin):
    inverted, drain_x, drain_y = f"v({afe}.{name}.inb)", f"v({afe}.{name}.mx)", f"v({afe}.{name}.my)"
    return {f"{name} input inverter": [inverted, pin, "v(vdd)", None],
            f"{name} pull-down x": [drain_x, pin, None], f"{name} pull-down y": [drain_y, inverted, None]}


def buffer_devices(name, cell, pin, output):
    inner = f"v({cell}.net1)"
    return {f"{name} input inverter": [inner, pin, "v(vdd)", None], f"{name} output inverter": [output, inner, "v(vdd)", None]}


def flag_devices(afe, det, arm, q, photon):
    detb, set0, armb, set1, qb, state = (f"v({afe}.xflag.{net})" for net in ("detb", "set0", "armb", "set1", "qb", "state"))
    return {"flag DET inverter": [detb, det, "v(vdd)", None], "flag set inverter": [set0, detb, "v(vdd)", None],
            "flag ARM inverter": [armb, arm, "v(vdd)", None], "flag set gate": [set1, set0, armb, "v(vdd)", None],
            "flag set driver": [q, set1, "v(vdd)", None],
            "flag latch set gate": [qb, q, state, "v(vdd)", None], "flag latch reset gate": [state, arm, qb, "v(vdd)", None],
            "flag output buffer": [photon, state, "v(vdd)", None]}


def quench_devices(afe, q, arm):
    return {"xquenchlatch pull-down x": [f"v({afe}.xquenchlatch.mx)", q, None],
            "xquenchlatch pull-down y": [f"v({afe}.xquenchlatch.my)", arm, None],
            **{f"{cell} pull-down": [f"v({afe}.{cell}.gm)", q, None] for cell in ("xquenchreal", "xquenchdummy")}}


def lv_devices(top="xtop"):
    afe = f"{top}.xafe"
    gate, arm, q = f"v({top}.gate)", f"v({top}.arm)", f"v({afe}.q)"
    shifters = {"xgateshift": gate, **{f"xtrimshift{bit}": f"v(trim{bit}_pin)" for bit in range(TRIM_BITS)}}
    thresholds = [f"v(th{bit}_pin)" for bit in range(THRESHOLD_BITS)]
    outr, outd, nb, pb12 = (f"v({afe}.{net})" for net in ("xcore.outr", "xcore.outd", "nb", "pb12"))
    return {
        **{group: nets for name, pin in shifters.items() for group, nets in shifter_devices(afe, name, pin).items()},
        **quench_devices(afe, q, arm),
        **{f"comp_in threshold switch {bit}": [outd, pin, None] for bit, pin in enumerate(thresholds)},
        **{f"comp_in threshold inverter {bit}": [pin, "v(vdd)", None] for bit, pin in enumerate(thresholds)},
        "comp_in threshold units": [nb, "v(vdd)", None],
        "comp_out": [outr, outd, pb12, "v(det)", "v(vdd)", None],
        **flag_devices(afe, "v(det)", arm, q, "v(photon)"),
        "bias lv mirrors": [nb, pb12, "v(vdd)", None],
        **buffer_devices("sequencer gate buffer", f"{top}.xgatebuf", f"v({top}.gate_seq)", gate),
        **buffer_devices("sequencer arm buffer", f"{top}.xarmbuf", f"v({top}.arm_seq)", arm),
    }


LV_DEVICES = lv_devices()


LV_HOLD = 200e-12


def lv_differences(waves, devices):
    """Each device's highest net minus its lowest at every instant, with the time scale."""
    time = wave(waves, "time")
    differences = {}
    for device, nets in devices.items():
        levels = np.array([np.zeros_like(time) if net is None else wave(waves, net) for net in nets])
        if not np.all(np.isfinite(levels)):
            raise MeasureError(f"{device}: a voltage is not finite")
        differences[device] = levels.max(axis=0) - levels.min(axis=0)
    return time, differences


def lv_device_voltages(waves, devices=LV_DEVICES):
    """Highest voltage between any two nets of each device over the whole run, in volts."""
    _, differences = lv_differences(waves, devices)
    return {device: float(np.max(difference)) for device, difference in differences.items()}


def longest_at_or_above(time, values, level):
    """Longest continuous time in which values, taken as linear between samples, stay at or above level."""
    above = values >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    moments = time[changes] + (level - values[changes]) / (values[changes + 1] - values[changes]) * \
        (time[changes + 1] - time[changes])
    starts = np.concatenate(([time[0]] if above[0] else [], moments[~above[changes]]))
    ends = np.concatenate((moments[above[changes]], [time[-1]] if above[-1] else []))
    return float(np.max(ends - starts)) if starts.size else 0.0


def held_level(time, values, hold=LV_HOLD, tolerance=10e-6):
    """Highest level that values stay at or above for hold seconds without a break, in volts."""
    if time[-1] - time[0] < hold:
        raise MeasureError(f"the run is shorter than {hold * 1e12:.0f} ps")
    low, high = float(np.min(values)), float(np.max(values))
    while high - low > tolerance:
        middle = (low + high) / 2
        if longest_at_or_above(time, values, middle) >= hold:
            low = middle
        else:
            high = middle
    return low


def lv_held_voltages(waves, devices=LV_DEVICES, hold=LV_HOLD):
    """For each device, the highest voltage between its nets that lasts hold seconds or longer."""
    time, differences = lv_differences(waves, devices)
    return {device: held_level(time, difference, hold) for device, difference in differences.items()}


def lv_parts(worst, name):
    part = lambda prefix: max(value for device, value in worst.items() if device.startswith(prefix))
    return {f"{name}_max_v": max(worst.values()), f"{name}_shifter_max_v": part("x"),
            f"{name}_core_max_v": max(part("comp_in"), part("comp_out")), f"{name}_flag_max_v": part("flag"),
            f"{name}_sequencer_max_v": part("sequencer")}


def lv_figures(waves):
    return {**lv_parts(lv_device_voltages(waves), "lv"), **lv_parts(lv_held_voltages(waves), "lv_held")}


# every net that the top run must write
TOP_NETS = sorted({"v(gate_in)", "v(gdrv)", "v(vdd33)", "v(trig)", "v(cathode)", "v(anode)", "v(det)", "v(photon)", "v(vdd_pad)",
                   GATE, ARM, DUMMY, EXTRACTED_ONLY, "v(xtop.xafe.xcore.outr)", "v(xtop.xafe.xcore.outd)",
                   *(net for nets in LV_DEVICES.values() for net in nets if net is not None)})


def figures(bench, folder):
    load = lambda tag: read_waves(Path(folder, f"{tag}.dat"))
    if bench == "edge":
        return edge_figures(load("edge"))
    if bench == "aval":
        waves = load("aval")
        trips = echoed_once(read_log(Path(folder, "run.log")), ("th_trip_mv", "th_next_trip_mv"))
        return {**aval_figures(waves), **threshold_slope(waves, trips)}
    if bench == "detection":
        return aval_figures(load("detection"))
    if bench == "edgearr":
        return edgearr_figures(load("edgearr"))
    if bench == "falseout":
        waves = load("falseout")
        return falseout_figures(waves, marked_gates(waves, 1))
    if bench == "spread":
        waves = load("spread")
        high = falseout_figures(waves, marked_gates(waves, 1), "high_")
        low = falseout_figures(waves, marked_gates(waves, 2), "low_")
        return {**high, **low, "outputs": high["outputs"] + low["outputs"], "outputs_high": high["outputs"],
                "outputs_low": low["outputs"]}
    if bench == "power":
        return power_figures(load("power"), 10)
    if bench == "function":
        waves = load("function")
        if EXTRACTED_ONLY not in waves:
            raise MeasureError(f"no {EXTRACTED_ONLY}, a net of the extracted core only: the core simulated was not the extracted one")
        return {**function_figures(waves), **lv_figures(waves)}
    raise MeasureError(f"no bench {bench}")


def main(argv):
    if len(argv) != 2:
        print("usage: measure.py BENCH", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1], os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
