"""Figures of the pixel benches, from the waveforms that their decks write with wrdata."""

import os
import sys
from pathlib import Path

import numpy as np

BREAKDOWN = 15.0  # V_BD of benches/spad.sp
RESTORE_TOLERANCE = 0.02
QUENCH_LEVEL = 2.5
RECHARGED = 0.05
FIRST_GATE = 250e-9  # tgate of benches/pixel.sp
PERIOD = 50e-9
GATE_WIDTH = 10e-9
ARM_START, ARM_END = 20e-9, 30e-9  # after each gate's rise
AMPLITUDES_MV = (100, 150, 200)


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


def transition_time(time, values, start, stop, low, high, rising):
    """20-80 % time of one edge between the settled levels low and high."""
    span = high - low
    if span <= 0:
        raise MeasureError("the edge has no swing")
    first = first_crossing(time, values, low + (0.2 if rising else 0.8) * span, rising, start, stop)
    second = first_crossing(time, values, low + (0.8 if rising else 0.2) * span, rising, first, stop)
    return second - first


def gate_off_levels(waves, gates):
    """The cathode just before each gate, in volts."""
    time, cathode = wave(waves, "time"), wave(waves, "v(cathode)")
    return [value_at(time, cathode, gate_opens(number) - 0.2e-9) for number in range(gates)]


def gate_off_error(waves, gates):
    """Worst distance of the cathode from V_BD just before a gate, in volts."""
    return max(abs(level - BREAKDOWN) for level in gate_off_levels(waves, gates))


def gate_off_figures(waves, gates):
    """The worst gate-off error and the cathode level before each gate, as printed figures."""
    figures = {"gate_off_error_mv": 1e3 * gate_off_error(waves, gates)}
    for number, level in enumerate(gate_off_levels(waves, gates)):
        figures[f"cathode_before_gate{number}_v"] = level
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
        "gate_off_error_mv": 1e3 * gate_off_error(waves, 1),
    }


def detection(waves, trigger_after=0.0):
    """Avalanche onset (the trigger's 50 % point) to DET and to the anode at 2.5 V, in seconds."""
    time = wave(waves, "time")
    onset = first_crossing(time, wave(waves, "v(trig)"), 0.5, True, trigger_after)
    detected = first_crossing(time, wave(waves, "v(det)"), logic_half(waves), True, onset)
    quenched = first_crossing(time, wave(waves, "v(anode)"), QUENCH_LEVEL, True, onset)
    peak = float(np.max(window(time, wave(waves, "v(xafe.sense_r)"), onset, detected)))
    return onset, detected - onset, quenched - onset, peak


def aval_figures(waves_by_amplitude):
    figures, delays = {}, []
    for amplitude in AMPLITUDES_MV:
        waves = waves_by_amplitude[amplitude]
        _, delay, quench, peak = detection(waves)
        delays.append(delay)
        figures[f"delay_{amplitude}mv_ps"] = 1e12 * delay
        figures[f"quench_{amplitude}mv_ps"] = 1e12 * quench
        figures[f"peak_{amplitude}mv_mv"] = 1e3 * peak
        figures[f"gate_off_error_{amplitude}mv_mv"] = 1e3 * gate_off_error(waves, 1)
    figures["spread_ps"] = 1e12 * (max(delays) - min(delays))
    return figures


def edgearr_figures(middle, early):
    _, delay_middle, _, _ = detection(middle)
    _, delay_early, _, _ = detection(early)
    return {"delay_mid_ps": 1e12 * delay_middle, "delay_early_ps": 1e12 * delay_early,
            "delta_ps": 1e12 * abs(delay_early - delay_middle)}


def rises_between(waves, name, start, stop):
    time = wave(waves, "time")
    level = logic_half(waves)
    return [moment for moment in crossings(time, wave(waves, name), level, True) if start <= moment < stop]


def arm_windows(gates):
    return [(gate_opens(number) + ARM_START, gate_opens(number) + ARM_END + 5e-9) for number in range(gates)]


def outside(moments, windows):
    return [moment for moment in moments if not any(start <= moment < stop for start, stop in windows)]


def falseout_figures(waves, gates):
    """DET rises at either edge of any gate, plus PHOTON rises, with no avalanche."""
    time = wave(waves, "time")
    if time[-1] < gate_opens(gates - 1) + GATE_WIDTH + 5e-9:
        raise MeasureError("the run ends before the last gate's closing edge has settled")
    outputs = 0
    for number in range(gates):
        for edge in (gate_opens(number), gate_opens(number) + GATE_WIDTH):
            outputs += len(rises_between(waves, "v(det)", edge - 1e-9, edge + 4e-9))
    outputs += len(rises_between(waves, "v(photon)", gate_opens(0) - 1e-9, time[-1]))
    return {"outputs": outputs, **gate_off_figures(waves, gates)}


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
    start = gate_opens(0)
    return {"total_mw": 1e3 * supply_power(waves, start, start + gates * PERIOD)}


def function_figures(waves, lit):
    """Four gates, with avalanches in the gates numbered in lit. Returns the verdict and its parts."""
    time = wave(waves, "time")
    gates = 4
    if time[-1] < gate_opens(gates) - 1e-9:
        raise MeasureError("the run ends before the fourth gate period is over")
    triggers = {number: first_crossing(time, wave(waves, "v(trig)"), 0.5, True, gate_opens(number), gate_opens(number + 1))
                for number in lit}
    anode, dummy = wave(waves, "v(anode)"), wave(waves, "v(xafe.danode)")
    reverse = wave(waves, "v(cathode)") - anode
    arms = arm_windows(gates)
    parts = {"photon_ok": 1, "det_quiet_ok": 1, "quench_ok": 1, "recharge_ok": 1, "below_breakdown_ok": 1}
    for number in range(gates):
        opens, following = gate_opens(number), gate_opens(number + 1)
        photons = rises_between(waves, "v(photon)", opens, following)
        if len(photons) != (1 if number in triggers else 0):
            parts["photon_ok"] = 0
        if number not in triggers and outside(rises_between(waves, "v(det)", opens - 1e-9, following), arms):
            parts["det_quiet_ok"] = 0
        if number in triggers:
            try:
                first_crossing(time, anode, QUENCH_LEVEL, True, triggers[number], opens + GATE_WIDTH)
            except MeasureError:
                parts["quench_ok"] = 0
            # The avalanche ends once the anode has risen by the excess bias, which is 2.75 V
            # at VDD33 = 3.63 V, so the hold is judged from 90 % of the anode's quenched level.
            held = 0.9 * np.max(window(time, anode, triggers[number], opens + GATE_WIDTH))
            try:
                quenched = first_crossing(time, anode, held, True, triggers[number], opens + GATE_WIDTH)
            except MeasureError:
                quenched = opens + GATE_WIDTH
            if np.max(window(time, reverse, quenched, following - 1e-9)) > BREAKDOWN + RESTORE_TOLERANCE:
                parts["below_breakdown_ok"] = 0
        for node in (anode, dummy):
            if value_at(time, node, following - 1e-9) > RECHARGED:
                parts["recharge_ok"] = 0
    gate_off = gate_off_figures(waves, gates)
    parts["gate_off_ok"] = int(gate_off["gate_off_error_mv"] <= 1e3 * RESTORE_TOLERANCE)
    det_during_arm = int(len(rises_between(waves, "v(det)", 0, time[-1])) > len(outside(rises_between(waves, "v(det)", 0, time[-1]), arms)))
    figures = dict(parts)
    figures["ok"] = int(all(parts.values()))
    figures["det_during_arm"] = det_during_arm
    figures["outr_peak_v"] = float(np.max(wave(waves, "v(xafe.xcore.outr)")))
    figures["outd_peak_v"] = float(np.max(wave(waves, "v(xafe.xcore.outd)")))
    figures.update(gate_off)
    return figures


# lv devices by the nets on their terminals, ground as None
# Nets inside the core are labelled there and saved sparingly. comp_in's unit sources and
# inverter outputs and comp_out's inner nodes are not saved, since they lie between ground
# and VDD, so those devices are judged by the nets that bound them.
SHIFTERS = {"xgateshift": "v(gate)", "xtrimshift0": "v(trim0_pin)", "xtrimshift1": "v(trim1_pin)",
            "xtrimshift2": "v(trim2_pin)", "xtrimshift3": "v(trim3_pin)", "xquenchshift": "v(xafe.q)"}


def shifter_devices(name, pin):
    inverted, drain_x, drain_y = f"v(xafe.{name}.inb)", f"v(xafe.{name}.mx)", f"v(xafe.{name}.my)"
    return {f"{name} input inverter": [inverted, pin, "v(vdd)", None],
            f"{name} pull-down x": [drain_x, pin, None], f"{name} pull-down y": [drain_y, inverted, None]}


THRESHOLD_PINS = ["v(th0_pin)", "v(th1_pin)", "v(th2_pin)", "v(th3_pin)"]
LV_DEVICES = {
    **{group: nets for name, pin in SHIFTERS.items() for group, nets in shifter_devices(name, pin).items()},
    **{f"comp_in threshold switch {bit}": ["v(xafe.xcore.outd)", pin, None] for bit, pin in enumerate(THRESHOLD_PINS)},
    **{f"comp_in threshold inverter {bit}": [pin, "v(vdd)", None] for bit, pin in enumerate(THRESHOLD_PINS)},
    "comp_in threshold units": ["v(xafe.nb)", "v(vdd)", None],
    "comp_out": ["v(xafe.xcore.outr)", "v(xafe.xcore.outd)", "v(xafe.pb12)", "v(det)", "v(vdd)", None],
    "flag set gate": ["v(xafe.xflag.qb)", "v(det)", "v(xafe.q)", "v(vdd)", None],
    "flag reset gate": ["v(xafe.q)", "v(arm)", "v(xafe.xflag.qb)", "v(vdd)", None],
    "flag output buffer": ["v(photon)", "v(xafe.q)", "v(vdd)", None],
    "bias lv mirrors": ["v(xafe.nb)", "v(xafe.pb12)", "v(vdd)", None],
}


def lv_device_voltages(waves, devices=LV_DEVICES):
    """Highest voltage between any two nets of each device over the whole run, in volts."""
    time = wave(waves, "time")
    worst = {}
    for device, nets in devices.items():
        levels = np.array([np.zeros_like(time) if net is None else wave(waves, net) for net in nets])
        worst[device] = float(np.max(levels.max(axis=0) - levels.min(axis=0)))
    return worst


def lv_figures(waves):
    worst = lv_device_voltages(waves)
    part = lambda prefix: max(value for device, value in worst.items() if device.startswith(prefix))
    return {"lv_max_v": max(worst.values()), "lv_shifter_max_v": part("x"),
            "lv_core_max_v": max(part("comp_in"), part("comp_out")), "lv_flag_max_v": part("flag")}


def figures(bench, folder):
    load = lambda tag: read_waves(Path(folder, f"{tag}.dat"))
    if bench == "edge":
        return edge_figures(load("edge"))
    if bench == "aval":
        return aval_figures({amplitude: load(f"aval_{amplitude}") for amplitude in AMPLITUDES_MV})
    if bench == "edgearr":
        return edgearr_figures(load("edgearr_mid"), load("edgearr_early"))
    if bench == "falseout":
        return falseout_figures(load("falseout"), 2)
    if bench == "spread":
        high, low = falseout_figures(load("spread_high"), 2), falseout_figures(load("spread_low"), 2)
        return {"outputs": high["outputs"] + low["outputs"], "outputs_high": high["outputs"], "outputs_low": low["outputs"]}
    if bench == "power":
        return power_figures(load("power"), 10)
    if bench == "function":
        waves = load("function")
        return {**function_figures(waves, (1, 2)), **lv_figures(waves)}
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
