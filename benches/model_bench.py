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
                         echoed_code, echoed_number, pwl, simulate, write_deck)
from model.waves import BlockError, crossing, read_waves, value_at, wave, window  # noqa: E402

MID_GATE_S = 5e-9
AFE_FIRST_GATE_S = 250e-9  # tgate of benches/pixel.sp
INNER_NET = "v(xafe.xcore.xout_z)"
SENSITIVITY_STEP_MV = 10
SENSE_STOP_S = 0.5e-9  # past the closing edge
INNER_SWING_V = 0.2
NEAR_TRIP_SWING_V = 0.05  # an avalanche near the smallest detected moves the inner net by about 0.1 V


# the transistor case

def check_inner_net(time, waves, start, stop, least_v=INNER_SWING_V):
    inner = window(time, wave(waves, INNER_NET), start, stop)
    swing = float(np.max(inner) - np.min(inner))
    if swing < least_v:
        raise BenchError(f"{INNER_NET} moved by only {swing:.3f} V after the avalanche")


def afe_delay_s(waves):
    """Onset of the mid-gate avalanche to DET at half swing, after checking that the extracted core's inner net moved."""
    time = wave(waves, "time")
    onset = crossing(time, wave(waves, "v(trig)"), 0.5, True, AFE_FIRST_GATE_S)
    half = float(np.median(wave(waves, "v(vdd_pad)"))) / 2
    detected = crossing(time, wave(waves, "v(det)"), half, True, onset)
    check_inner_net(time, waves, onset, detected + 0.5e-9)
    return detected - onset


def afe_case(waves, gate_s=AFE_FIRST_GATE_S):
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
    check_inner_net(time, waves, onset, closing, NEAR_TRIP_SWING_V)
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


def sensitivity(folder, common, smallest_mv, trim_code, threshold_code, skip):
    """The transistors SENSITIVITY_STEP_MV above and below the model's smallest detected amplitude,
    each in its own run from power-up, at static codes."""
    cases = {}
    for side, sign in (("above", 1), ("below", -1)):
        amplitude = smallest_mv + sign * SENSITIVITY_STEP_MV
        name = f"model_sense_{side}"
        deck = write_deck(ROOT, "model_sense.sp", folder, {
            **common, "AMP": f"{amplitude * 1e-3:.6g}", "TRIMCODE": trim_code, "THCODE": threshold_code,
            "TRIGGER": f"{AFE_FIRST_GATE_S + MID_GATE_S:.6g}", "GATE": f"{AFE_FIRST_GATE_S:.6g}",
            "STOP": f"{AFE_FIRST_GATE_S + GATE_WIDTH_S + SENSE_STOP_S:.6g}", "NAME": name}, f"{name}.sp")
        check_no_schematic_core(ROOT, deck, skip)
        simulate(deck)
        cases[side] = (amplitude, *afe_case(read_waves(folder / f"{name}.dat")))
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
    afe_delay = afe_delay_s(read_waves(folder / "model_afe.dat"))

    # comparator core with its bias
    deck = write_deck(ROOT, "model_core.sp", folder, {**common, "THCODE": threshold_code,
                                                         "STEPS": pwl(fit.core_current_pwl()),
                                                         "STOP": f"{fit.core_stop_s():.6g}"})
    check_no_schematic_core(ROOT, deck, skip)
    simulate(deck)
    waves = read_waves(folder / "model_core.dat")
    comparator, comparator_fit = fit.fit_comparator(waves)
    det_rise = fit.det_rise_s(waves)

    # anode networks, gate path and quench path
    afe = ROOT / "cells/afe.sp"
    wiring = {f"CWIRE_{node.upper()}": fit.element_value(afe, f"cwire_{node}")
              for node in ("gdrv", "anode", "danode", "sense_r", "sense_d", "q")}
    deck = write_deck(ROOT, "model_anode.sp", folder, {
        **common, **{key: f"{value:.6g}" for key, value in wiring.items()}, "TRIMCODE": trim_code,
        "TGATE": f"{fit.ANODE_GATE_S:.6g}", "DET": f"{fit.DET_S:.6g}", "DET_TOP": f"{fit.DET_S + det_rise / 0.8:.6g}",
        "ANODE_STEPS": pwl([(0, 0)] + fit.step_pwl(fit.ANODE_STEP_S, fit.ANODE_STEP_A)),
        "GDRV_STEPS": pwl([(0, 0)] + fit.step_pwl(fit.GDRV_STEP_S, fit.STEP_CURRENT_A)),
        "STOP": f"{fit.ANODE_STOP_S:.6g}"})
    check_no_schematic_core(ROOT, deck, skip)
    simulate(deck)
    waves = read_waves(folder / "model_anode.dat")
    spad = fit.bench_spad(ROOT)
    edge_half, excess, residue = fit.edge_waveforms(waves, spad)
    mid = int(round(MID_GATE_S / STEP_S))
    network, network_fit = fit.fit_network(waves, spad, fit.bench_coupling_f(ROOT),
                                           fit.element_value(ROOT / "benches/spad.sp", "cathode_sub"), excess[mid])
    path = fit.quench_path(waves)

    # the model
    pixel = Pixel(spad, network, comparator, path, excess, residue, edge_half, MID_GATE_S)
    found, rows = figures(pixel)
    model_delay = found["delay_150mv_ps"]

    # the transistors either side of the smallest amplitude detected
    beside = sensitivity(folder, common, found["min_amplitude_mv"], trim_code, threshold_code, skip)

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
        "junction_ff": 1e15 * network.junction_f,
        "excess_mid_gate_v": float(excess[mid]),
        "edge_half_ps": 1e12 * edge_half,
        "residue_peak_mv": 1e3 * float(np.max(np.abs(residue))),
        "det_rise_ps": 1e12 * det_rise,
        "quench_mn_off_ps": 1e12 * path.off_s,
        "quench_mp_on_ps": 1e12 * path.on_s,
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
