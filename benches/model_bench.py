"""model bench: block simulations, the model fitted to them, and the 150 mV mid-gate case on afe."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from model.equations import GATE_WIDTH_S, ModelError, STEP_S, detected_within_gate  # noqa: E402
from model.pixel import Pixel, figures  # noqa: E402
from model.decks import (THRESHOLD_BITS, TRIM_BITS, BenchError, check_extracted, check_no_schematic_core,  # noqa: E402
                         check_wiring, echoed_code, echoed_number, pwl, simulate, wiring_lines, write_deck)
from model.waves import BlockError, crossing, read_waves, value_at, wave, window  # noqa: E402

MID_GATE_S = 5e-9
AFE_FIRST_GATE_S = 250e-9  # tgate of benches/pixel.sp
INNER_NET = "v(xafe.xcore.xout_z)"
SENSITIVITY_STEP_MV = 10
SENSE_STOP_S = 0.5e-9  # past the closing edge
# The cases beside the smallest detected amplitude come in the first two gates of one run, late
# enough for the pixel to have settled, and the amplitude changes while the SPAD is restored.
SENSE_GATES_S = (450e-9, 500e-9)
SENSE_SWITCH_AFTER_S = 40e-9
INNER_SHARE = 0.5  # of the swing of the core block's inner net on its smallest pulse


# the transistor case

def check_inner_net(time, waves, start, stop, least_v):
    """The extracted core's comparison node must move after the avalanche, by least_v or more."""
    inner = window(time, wave(waves, INNER_NET), start, stop)
    swing = float(np.max(inner) - np.min(inner))
    if swing < least_v:
        raise BenchError(f"{INNER_NET} moved by only {swing:.3g} V after the avalanche, against {least_v:.3g} V")


def afe_onset_s(waves):
    return crossing(wave(waves, "time"), wave(waves, "v(trig)"), 0.5, True, AFE_FIRST_GATE_S)


def afe_delay_s(waves, least_v):
    """Onset of the mid-gate avalanche to DET at half swing, after checking that the extracted core's inner net moved."""
    time = wave(waves, "time")
    onset = afe_onset_s(waves)
    half = float(np.median(wave(waves, "v(vdd_pad)"))) / 2
    detected = crossing(time, wave(waves, "v(det)"), half, True, onset)
    check_inner_net(time, waves, onset, detected + 0.5e-9, least_v)
    return detected - onset


def afe_det_rise_s(waves):
    """10-90 % rise of DET after the mid-gate avalanche's onset, in seconds."""
    time = wave(waves, "time")
    return fit.det_rise_s(time, wave(waves, "v(det)"), float(np.median(wave(waves, "v(vdd_pad)"))), afe_onset_s(waves))


def afe_case(waves, gate_s, least_v):
    """One avalanche in one gate: its delay where it was detected within the gate (else None), and
    the sense pair's peak difference from its onset to the gate's closing edge, in volts."""
    time = wave(waves, "time")
    closing = gate_s + GATE_WIDTH_S
    if time[-1] < closing:
        raise BenchError("the run ends before the gate's closing edge")
    half = float(np.median(wave(waves, "v(vdd_pad)"))) / 2
    crossing(time, wave(waves, "v(gate)"), half, True, gate_s, gate_s + 1e-9)
    onset = crossing(time, wave(waves, "v(trig)"), 0.5, True, gate_s, closing)
    det = wave(waves, "v(det)")
    if value_at(time, det, onset) > half:
        raise BenchError("DET was high at the avalanche's onset")
    try:
        rise = crossing(time, det, half, True, onset)
    except BlockError:
        rise = None
    peak = float(np.max(window(time, wave(waves, "v(xafe.sense_r)") - wave(waves, "v(xafe.sense_d)"), onset, closing)))
    check_inner_net(time, waves, onset, closing, least_v)
    if not detected_within_gate(onset, rise, gate_s):
        return None, peak
    return rise - onset, peak


def sensitivity_figures(cases):
    """Figures of the cases above and below the model's smallest detected amplitude, each given as
    (amplitude in mV, delay in s or None, sense peak in V), with the count of those that disagree
    with the model: the case above must be detected within the gate and the case below must not."""
    (above, above_delay, _), (below, below_delay, _) = cases["above"], cases["below"]
    if not above > below:
        raise BenchError(f"the case above ({above:.4g} mV) is not above the case below ({below:.4g} mV)")
    found = {"sensitivity_disagreements": int(above_delay is None) + int(below_delay is not None)}
    for side, (amplitude, delay, peak) in cases.items():
        found |= {f"afe_{side}_amplitude_mv": amplitude, f"afe_{side}_detected": int(delay is not None),
                  f"afe_{side}_peak_mv": 1e3 * peak}
        if delay is not None:
            found[f"afe_{side}_delay_ps"] = 1e12 * delay
    return found


def sensitivity(folder, common, smallest_mv, trim_code, threshold_code, skip, least_v):
    """The transistors SENSITIVITY_STEP_MV above and below the model's smallest detected amplitude,
    in the first two gates of one run from power-up, at static codes."""
    amplitudes = {"above": smallest_mv + SENSITIVITY_STEP_MV, "below": smallest_mv - SENSITIVITY_STEP_MV}
    first, second = SENSE_GATES_S
    name = "model_sense"
    deck = write_deck(ROOT, "model_sense.sp", folder, {
        **common, "TRIMCODE": trim_code, "THCODE": threshold_code,
        "AMP_FIRST": f"{amplitudes['above'] * 1e-3:.6g}", "AMP_SECOND": f"{amplitudes['below'] * 1e-3:.6g}",
        "TRIGGER_FIRST": f"{first + MID_GATE_S:.6g}", "TRIGGER_SECOND": f"{second + MID_GATE_S:.6g}",
        "GATE": f"{first:.6g}", "SWITCH": f"{first + SENSE_SWITCH_AFTER_S:.6g}",
        "STOP": f"{second + GATE_WIDTH_S + SENSE_STOP_S:.6g}", "NAME": name})
    check_no_schematic_core(ROOT, deck, skip)
    simulate(deck)
    waves = read_waves(folder / f"{name}.dat")
    cases = {side: (amplitudes[side], *afe_case(waves, gate, least_v))
             for side, gate in zip(("above", "below"), SENSE_GATES_S)}
    return sensitivity_figures(cases)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    check_extracted(netlist)
    skip = {Path(header).resolve(), Path(netlist).resolve()}
    common = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}

    # afe first: its trim search picks the codes that the blocks use
    deck = write_deck(ROOT, "model_afe.sp", folder, common)
    check_no_schematic_core(ROOT, deck, skip)
    echoed = simulate(deck)
    threshold_code = echoed_code(echoed, "th_code", deck.name, THRESHOLD_BITS)
    trim_code = echoed_code(echoed, "trim_code", deck.name, TRIM_BITS)
    afe_trip_mv = echoed_number(echoed, "th_trip_mv", deck.name)
    afe_waves = read_waves(folder / "model_afe.dat")
    det_rise = afe_det_rise_s(afe_waves)

    # anode networks, gate path and quench path, with afe's own wiring and DET edge
    wiring = wiring_lines(ROOT / "cells/afe.sp")
    deck = write_deck(ROOT, "model_anode.sp", folder, {
        **common, "WIRING": "\n".join(wiring), "TRIMCODE": trim_code,
        "TGATE": f"{fit.ANODE_GATE_S:.6g}", "DET": f"{fit.DET_S:.6g}", "DET_TOP": f"{fit.DET_S + det_rise / 0.8:.6g}",
        "ANODE_STEPS": pwl([(0, 0)] + fit.step_pwl(fit.ANODE_STEP_S, fit.ANODE_STEP_A)),
        "GDRV_STEPS": pwl([(0, 0)] + fit.step_pwl(fit.GDRV_STEP_S, fit.STEP_CURRENT_A)),
        "STOP": f"{fit.ANODE_STOP_S:.6g}"})
    check_no_schematic_core(ROOT, deck, skip)
    check_wiring(deck, wiring)
    simulate(deck)
    waves = read_waves(folder / "model_anode.dat")
    spad = fit.bench_spad(ROOT)
    edge_half, excess, residue = fit.edge_waveforms(waves, spad)
    mid = int(round(MID_GATE_S / STEP_S))
    network, network_fit = fit.fit_network(waves, spad, fit.bench_coupling_f(ROOT),
                                           fit.element_value(ROOT / "benches/spad.sp", "cathode_sub"), excess[mid])
    path = fit.quench_path(waves)

    # comparator core with its bias, driven with the network's own avalanches
    pulses = fit.avalanche_pulses_v(spad, network, excess[mid:])
    deck = write_deck(ROOT, "model_core.sp", folder, {
        **common, "THCODE": threshold_code, "STEPS": pwl(fit.core_current_pwl(pulses, network.sense_ohm)),
        "GRID": pwl(fit.core_grid_pwl()), "GRID_FROM": f"{fit.CORE_FIRST_STEP_S - fit.CORE_GRID_BEFORE_S:.6g}",
        "STOP": f"{fit.core_stop_s():.6g}"})
    check_no_schematic_core(ROOT, deck, skip)
    simulate(deck)
    waves = read_waves(folder / "model_core.dat")
    comparator, comparator_fit = fit.fit_comparator(waves)
    inner_least = INNER_SHARE * fit.inner_swing_v(waves)
    afe_delay = afe_delay_s(afe_waves, inner_least)

    # the model
    pixel = Pixel(spad, network, comparator, path, excess, residue, edge_half, MID_GATE_S)
    found, rows = figures(pixel)
    model_delay = found["delay_150mv_ps"]

    # the transistors either side of the smallest amplitude detected
    beside = sensitivity(folder, common, found["min_amplitude_mv"], trim_code, threshold_code, skip, inner_least)

    results = {
        "delta_ps": abs(model_delay - 1e12 * afe_delay),
        "model_delay_150mv_ps": model_delay,
        "afe_delay_150mv_ps": 1e12 * afe_delay,
        **found,
        **beside,
        "th_code": threshold_code,
        "trim_code": trim_code,
        "afe_trip_mv": afe_trip_mv,
        "trip_mv": 1e3 * comparator.trip_v,
        "comp_in_gain": comparator.gain,
        "comp_in_pole_ps": 1e12 * comparator.pole_s,
        "comp_in_swing_v": comparator.swing_v,
        "comp_in_zero_ps": 1e12 * comparator.zero_s,
        "comp_in_fit_error_mv": 1e3 * comparator_fit["first_stage_error_v"],
        "comp_out_charge_mv_ns": 1e12 * comparator.charge_vs,
        "comp_out_latency_ps": 1e12 * comparator.latency_s,
        "comp_out_lead_mv": 1e3 * comparator.lead_v,
        "comp_out_leak_ps": 1e12 * comparator.leak_s,
        "comp_out_fit_error_ps": 1e12 * comparator_fit["second_stage_error_s"],
        "comp_out_pulse_error_ps": 1e12 * comparator_fit["pulse_error_s"],
        "comp_out_pulse_misses": comparator_fit["pulse_misses"],
        "sense_ohm": network.sense_ohm,
        "mn_ohm": network.switch_ohm,
        "gdrv_ohm": network.gate_ohm,
        "gdrv_ff": 1e15 * network.gate_f,
        "anode_ff": 1e15 * network.anode_f,
        "sense_ff": 1e15 * network.sense_f,
        "pair_ff": 1e15 * network.pair_f,
        "junction_ff": 1e15 * network.junction_f,
        "excess_mid_gate_v": float(excess[mid]),
        "edge_half_ps": 1e12 * edge_half,
        "residue_peak_mv": 1e3 * float(np.max(np.abs(residue))),
        "det_rise_ps": 1e12 * det_rise,
        "inner_least_v": inner_least,
        "quench_det_to_anode_ps": 1e12 * path.anode_s,
    }
    with open(folder / "model_curves.csv", "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["curve", "amplitude_mv", "arrival_ns", "delay_ps", "quench_ps"])
        for row in rows:
            writer.writerow(["" if value is None else (f"{value:.6g}" if isinstance(value, float) else value) for value in row])
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BlockError, ModelError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
