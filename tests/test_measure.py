import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

STEP = 1e-12
VDD = 1.2
GATE = measure.FIRST_GATE


def ramp(time, start, duration, low, high):
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as file:
        file.write(" ".join(names) + "\n")
        np.savetxt(file, rows, fmt="%.12e")
    return path


def timeline(stop, step=STEP):
    return np.arange(0, stop, step)


def pulse(time, start, stop, high=VDD, edge=20e-12):
    return ramp(time, start, edge, 0, high) - ramp(time, stop, edge, 0, high)


def test_transition_time_of_a_known_ramp():
    time = timeline(5e-9)
    rising = ramp(time, 1e-9, 1e-9, 0, 1)
    assert measure.transition_time(time, rising, 0, 5e-9, 0, 1, True) == pytest.approx(0.6e-9, rel=1e-3)
    falling = 1 - ramp(time, 1e-9, 0.5e-9, 0, 1)
    assert measure.transition_time(time, falling, 0, 5e-9, 0, 1, False) == pytest.approx(0.3e-9, rel=1e-3)


def test_transition_time_refuses_the_wrong_edge():
    time = timeline(5e-9)
    falling = 1 - ramp(time, 1e-9, 1e-9, 0, 1)
    with pytest.raises(measure.MeasureError):
        measure.transition_time(time, falling, 0, 5e-9, 0, 1, True)


def edge_waves(rise, fall):
    time = timeline(GATE + 20e-9)
    cathode = 15 + ramp(time, GATE, rise, 0, 2.5) - ramp(time, GATE + 10e-9, fall, 0, 2.5)
    return {"time": time, "v(cathode)": cathode, "v(vdd_pad)": np.full_like(time, VDD)}


def test_edge_figures_keep_rise_and_fall_apart():
    figures = measure.edge_figures(edge_waves(400e-12, 300e-12))
    assert figures["rise_ps"] == pytest.approx(240, rel=1e-2)
    assert figures["fall_ps"] == pytest.approx(180, rel=1e-2)
    assert figures["swing_v"] == pytest.approx(2.5, rel=1e-3)
    swapped = measure.edge_figures(edge_waves(300e-12, 400e-12))
    assert swapped["rise_ps"] == pytest.approx(180, rel=1e-2)
    assert swapped["fall_ps"] == pytest.approx(240, rel=1e-2)


def marks(time, marked):
    """v(mark) as the search benches set it: each slot's mark from 15 ns before it opens."""
    mark = np.zeros_like(time)
    for opens, value in marked.items():
        mark[(time >= opens - 15e-9) & (time < opens + measure.PERIOD - 15e-9)] = value
    return mark


def slot(number):
    return measure.gate_opens(number)


def aval_waves(delays, quench=2e-9, first=3, stop=None, early=None, labels=measure.AMPLITUDES_MV):
    """Mid-gate avalanches in consecutive slots from first, marked with their labels (or with
    1 and 2, the second one early), each detected after its delay."""
    last = slot(first + len(delays) - 1)
    time = timeline(stop or last + 20e-9, 4 * STEP)
    trig, det, anode = (np.zeros_like(time) for _ in range(3))
    sense = np.zeros_like(time)
    marked = {}
    for number, delay in enumerate(delays):
        opens = slot(first + number)
        trigger = early if (early is not None and number == 1) else opens + 5e-9
        trig += pulse(time, trigger - 10e-12, trigger + 90e-12, 1.0)
        det += pulse(time, trigger + delay - 10e-12, opens + 19e-9)
        anode += ramp(time, trigger + quench - 0.5e-9, 0.5e-9 * 3.3 / 2.5, 0, 3.3) - ramp(time, opens + 25e-9, 1e-9, 0, 3.3)
        sense += pulse(time, trigger, trigger + delay + 0.2e-9, 0.12)
        marked[opens] = labels[number] if early is None else number + 1
    cathode = np.full_like(time, 15.0)
    for number in range(len(delays)):
        opens = slot(first + number)
        cathode += ramp(time, opens + 0.3e-9, 0.6e-9, 0, 2.5) - ramp(time, opens + 10.3e-9, 0.6e-9, 0, 2.5)
    return {"time": time, "v(trig)": trig, "v(det)": det, "v(anode)": anode, "v(xafe.sense_r)": sense,
            "v(cathode)": cathode, "v(vdd_pad)": np.full_like(time, VDD), "v(mark)": marks(time, marked)}


@pytest.mark.parametrize("delays", [(0.9e-9, 0.8e-9, 0.7e-9), (0.7e-9, 0.8e-9, 0.9e-9)])
def test_aval_figures_in_both_orders(delays):
    figures = measure.aval_figures(aval_waves(delays))
    for amplitude, delay in zip(measure.AMPLITUDES_MV, delays):
        assert figures[f"delay_{amplitude}mv_ps"] == pytest.approx(delay * 1e12, abs=2)
        assert figures[f"quench_{amplitude}mv_ps"] == pytest.approx(2000, abs=2)
        assert figures[f"det_to_quench_{amplitude}mv_ps"] == pytest.approx(2000 - delay * 1e12, abs=2)
    assert figures["spread_ps"] == pytest.approx(200, abs=2)


NEXT_LABELS = (*measure.AMPLITUDES_MV, measure.NEXT_CODE_MARK)


@pytest.mark.parametrize("next_delay, slope", [(1.0e-9, 40.0), (0.85e-9, -20.0)])
def test_threshold_slope_of_a_known_step(next_delay, slope):
    # 100 mV at 0.9 ns on the chosen code (41.0 mV) and at next_delay on the next one (43.5 mV)
    waves = aval_waves((0.9e-9, 0.8e-9, 0.7e-9, next_delay), labels=NEXT_LABELS)
    figures = measure.threshold_slope(waves, {"th_trip_mv": 41.0, "th_next_trip_mv": 43.5})
    assert figures["delay_100mv_next_code_ps"] == pytest.approx(next_delay * 1e12, abs=2)
    assert figures["next_code_step_mv"] == pytest.approx(2.5)
    assert figures["threshold_slope_ps_per_mv"] == pytest.approx(slope, abs=1)
    assert figures["next_code_detected"] == 1


def test_threshold_slope_refuses_a_step_down_and_a_missing_gate():
    waves = aval_waves((0.9e-9, 0.8e-9, 0.7e-9, 1.0e-9), labels=NEXT_LABELS)
    with pytest.raises(measure.MeasureError, match="below the chosen code"):
        measure.threshold_slope(waves, {"th_trip_mv": 43.5, "th_next_trip_mv": 41.0})
    with pytest.raises(measure.MeasureError, match="marked 1100"):
        measure.threshold_slope(aval_waves((0.9e-9, 0.8e-9, 0.7e-9)), {"th_trip_mv": 41.0, "th_next_trip_mv": 43.5})


def test_threshold_slope_of_a_next_code_that_misses():
    # the fourth gate's avalanche leaves DET low: a figure of its own, no slope
    waves = aval_waves((0.9e-9, 0.8e-9, 0.7e-9, 1.0e-9), labels=NEXT_LABELS)
    waves["v(det)"][waves["time"] > slot(6)] = 0.0
    figures = measure.threshold_slope(waves, {"th_trip_mv": 41.0, "th_next_trip_mv": 43.5})
    assert figures == {"next_code_detected": 0, "next_code_step_mv": pytest.approx(2.5)}
    # the same gate without its trigger is a broken run, not a miss
    waves["v(trig)"][waves["time"] > slot(6)] = 0.0
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measure.threshold_slope(waves, {"th_trip_mv": 41.0, "th_next_trip_mv": 43.5})


def test_echoed_once_reads_each_name_once():
    log = "threshold_level     =  3.9e-02\nth_code = 12\nth_trip_mv = 41.7112\nth_next_trip_mv = 44.95\n"
    assert measure.echoed_once(log, ("th_trip_mv", "th_next_trip_mv")) == {"th_trip_mv": 41.7112,
                                                                           "th_next_trip_mv": 44.95}
    for broken in (log.replace("th_next_trip_mv = 44.95\n", ""), log + "th_trip_mv = 41.8\n",
                   log.replace("44.95", "nan-ish")):
        with pytest.raises(measure.MeasureError):
            measure.echoed_once(broken, ("th_trip_mv", "th_next_trip_mv"))


def test_aval_bench_reads_its_waves_and_log(tmp_path):
    write(tmp_path / "aval.dat", aval_waves((0.9e-9, 0.8e-9, 0.7e-9, 1.0e-9), labels=NEXT_LABELS))
    with pytest.raises(measure.MeasureError, match="no such log"):
        measure.figures("aval", tmp_path)
    (tmp_path / "run.log").write_text("th_code = 12\nth_trip_mv = 41.0\nth_next_trip_mv = 43.5\n")
    figures = measure.figures("aval", tmp_path)
    assert figures["threshold_slope_ps_per_mv"] == pytest.approx(40, abs=1)
    assert figures["spread_ps"] == pytest.approx(200, abs=2)


def test_aval_takes_each_amplitude_from_its_mark():
    waves = aval_waves((0.9e-9, 0.8e-9, 0.7e-9))
    time = waves["time"]
    waves["v(mark)"] = marks(time, {slot(3): 200, slot(4): 150, slot(5): 100})
    figures = measure.aval_figures(waves)
    assert figures["delay_200mv_ps"] == pytest.approx(900, abs=2)
    assert figures["delay_100mv_ps"] == pytest.approx(700, abs=2)


def test_aval_refuses_a_missing_or_doubled_mark():
    waves = aval_waves((0.9e-9, 0.8e-9, 0.7e-9))
    waves["v(mark)"] = marks(waves["time"], {slot(3): 100, slot(4): 100, slot(5): 200})
    with pytest.raises(measure.MeasureError, match="marked 100"):
        measure.aval_figures(waves)
    del waves["v(mark)"]
    with pytest.raises(measure.MeasureError):
        measure.aval_figures(waves)


def test_detection_bench_reads_its_own_file(tmp_path):
    write(tmp_path / "detection.dat", aval_waves((1.2e-9, 0.9e-9, 0.75e-9)))
    figures = measure.figures("detection", tmp_path)
    assert figures["spread_ps"] == pytest.approx(450, abs=2)
    assert figures["delay_150mv_ps"] == pytest.approx(900, abs=2)


def test_detection_refuses_det_before_the_avalanche():
    waves = aval_waves((0.9e-9, 0.8e-9, 0.7e-9))
    waves["v(det)"] = waves["v(det)"] + pulse(waves["time"], slot(4) + 0.5e-9, slot(4) + 1e-9)
    with pytest.raises(measure.MeasureError, match="before the avalanche"):
        measure.aval_figures(waves)


def test_marked_gates_keep_to_gates_that_close_inside_the_run():
    time = timeline(slot(5) + 8e-9)
    waves = {"time": time, "v(mark)": marks(time, {slot(3): 1, slot(4): 1, slot(5): 1})}
    assert measure.marked_gates(waves, 1) == pytest.approx([slot(3), slot(4)])
    with pytest.raises(measure.MeasureError):
        measure.marked_gates(waves, 2)


@pytest.mark.parametrize("later", [True, False])
def test_edgearr_delta_is_absolute_in_both_orders(later):
    # the cathode's 50 % point is 0.6 ns after the slot, so the early trigger's onset is 1.6 ns in
    early = slot(4) + 1.6e-9
    delays = (0.8e-9, 1.1e-9) if later else (1.1e-9, 0.8e-9)
    figures = measure.edgearr_figures(aval_waves(delays, early=early))
    assert figures["delta_ps"] == pytest.approx(300, abs=2)
    assert figures["delay_early_ps"] == pytest.approx(delays[1] * 1e12, abs=2)
    assert figures["early_after_edge_ps"] == pytest.approx(1000, abs=1)


def test_edgearr_takes_a_gate_whose_cathode_droops_before_3_5_ns():
    waves = aval_waves((0.8e-9, 1.1e-9), early=slot(4) + 1.6e-9)
    time = waves["time"]
    waves["v(cathode)"] = waves["v(cathode)"] - ramp(time, slot(4) + 1.7e-9, 1e-9, 0, 2.0) + \
        ramp(time, slot(4) + 9e-9, 1e-9, 0, 2.0)
    assert measure.edgearr_figures(waves)["delta_ps"] == pytest.approx(300, abs=2)


def test_edgearr_refuses_an_early_avalanche_off_its_time():
    with pytest.raises(measure.MeasureError, match="50 % point"):
        measure.edgearr_figures(aval_waves((0.8e-9, 1.1e-9), early=slot(4) + 1.61e-9))


def gated_cathode(time, opening_times):
    cathode = np.full_like(time, 15.0)
    for opens in opening_times:
        cathode += ramp(time, opens + 0.3e-9, 0.6e-9, 0, 2.5) - ramp(time, opens + 10.3e-9, 0.6e-9, 0, 2.5)
    return cathode


def quiet_waves(stop=GATE + 66e-9, marked=None):
    time = timeline(stop, 4 * STEP)
    marked = marked or {GATE: 1, GATE + measure.PERIOD: 1}
    return {"time": time, "v(det)": np.zeros_like(time), "v(photon)": np.zeros_like(time),
            "v(cathode)": gated_cathode(time, marked), "v(vdd_pad)": np.full_like(time, VDD),
            "v(mark)": marks(time, marked)}


def test_falseout_counts_edge_pulses_and_photon():
    waves = quiet_waves()
    gates = measure.marked_gates(waves, 1)
    assert measure.falseout_figures(waves, gates)["outputs"] == 0
    time = waves["time"]
    waves["v(det)"] = pulse(time, GATE + 0.3e-9, GATE + 0.6e-9) + pulse(time, GATE + 60.2e-9, GATE + 60.5e-9)
    assert measure.falseout_figures(waves, gates)["outputs"] == 2
    waves["v(photon)"] = pulse(time, GATE + 0.5e-9, GATE + 20e-9)
    assert measure.falseout_figures(waves, gates)["outputs"] == 3


def test_falseout_refuses_a_short_run():
    waves = quiet_waves(GATE + 66e-9)
    short = {name: values[waves["time"] < GATE + 30e-9] for name, values in waves.items()}
    with pytest.raises(measure.MeasureError):
        measure.falseout_figures(short, [GATE, GATE + measure.PERIOD])


def test_falseout_refuses_a_marked_slot_without_a_gate():
    waves = quiet_waves()
    waves["v(cathode)"] = gated_cathode(waves["time"], [GATE])
    with pytest.raises(measure.MeasureError, match="no gate opened"):
        measure.falseout_figures(waves, measure.marked_gates(waves, 1))


def test_falseout_refuses_photon_high_before_the_first_gate():
    waves = quiet_waves()
    waves["v(photon)"] = pulse(waves["time"], GATE - 20e-9, GATE + 20e-9)
    with pytest.raises(measure.MeasureError, match="already high"):
        measure.falseout_figures(waves, measure.marked_gates(waves, 1))


def power_waves(gates=10, first=3):
    time = np.linspace(0, slot(first + gates) + 2e-9, 200001)
    opening_times = [slot(first + number) for number in range(gates)]
    return {"time": time, "v(vdd_pad)": np.full_like(time, 1.2), "v(vdd33_pad)": np.full_like(time, 3.3),
            "i(vvdd)": np.full_like(time, -1e-3), "i(vvdd33)": np.full_like(time, -0.5e-3),
            "v(mark)": marks(time, {opens: 1 for opens in opening_times}), "v(cathode)": gated_cathode(time, opening_times)}


def test_supply_power_of_known_currents():
    waves = power_waves()
    assert measure.power_figures(waves, 10)["total_mw"] == pytest.approx(1.2 + 1.65, rel=1e-3)
    waves["i(vvdd33)"] = np.full_like(waves["time"], -1e-3)
    assert measure.power_figures(waves, 10)["total_mw"] == pytest.approx(1.2 + 3.3, rel=1e-3)


def test_supply_power_takes_only_the_marked_gates():
    waves = power_waves()
    time = waves["time"]
    waves["i(vvdd)"] = np.where(time < slot(3), -5e-3, -1e-3)
    assert measure.power_figures(waves, 10)["total_mw"] == pytest.approx(1.2 + 1.65, rel=1e-3)


def test_supply_power_refuses_a_wrong_count_of_gates():
    with pytest.raises(measure.MeasureError, match="not 10"):
        measure.power_figures(power_waves(gates=9), 10)


def test_supply_power_refuses_a_marked_slot_without_a_gate():
    waves = power_waves()
    waves["v(cathode)"] = gated_cathode(waves["time"], [slot(3 + number) for number in range(9)])
    with pytest.raises(measure.MeasureError, match="no gate opened"):
        measure.power_figures(waves, 10)


TOP_STEP = 10e-12
MID, LATE = 255e-9, 360.6e-9  # trigger onsets in the lit periods at 250 and 350 ns


def top_waves(extra_photons=(), lit_gdrv=(), held_anode=None):
    """A clean record of benches/top.sp's plan, with faults added on request."""
    time = np.arange(0, 490e-9, TOP_STEP)
    flat = lambda level: np.full_like(time, level)
    waves = {"time": time, "v(vdd_pad)": flat(VDD), "v(vdd33)": flat(3.3), "v(xtop.xafe.xcore.outr)": flat(0.4),
             "v(xtop.xafe.xcore.outd)": flat(0.3)}
    gate_in, gate, gdrv, arm = (np.zeros_like(time) for _ in range(4))
    arm += pulse(time, -1e-9, measure.TOP_RELEASE + 5e-9)
    for period in measure.TOP_PERIODS:
        opens = period.opens
        gate_in += pulse(time, opens, opens + 10e-9)
        if period.released or opens in lit_gdrv:
            gate += pulse(time, opens + 0.3e-9, opens + 10.3e-9)
            gdrv += pulse(time, opens + 0.8e-9, opens + 11.2e-9, 3.3, edge=0.3e-9)
        if period.arm:
            arm += pulse(time, opens + 20.2e-9, opens + 30.2e-9)
    trig, det, photon, anode = (np.zeros_like(time) for _ in range(4))
    for onset, cleared in ((MID, 270.2e-9), (LATE, 420.2e-9), *extra_photons):
        trig += pulse(time, onset - 10e-12, onset + 90e-12, 1.0)
        det += pulse(time, onset + 0.8e-9, onset + 1.5e-9)
        photon += pulse(time, onset + 1e-9, cleared)
        anode += pulse(time, onset + 1.5e-9, cleared + 3e-9, 3.3, edge=0.3e-9)
    dummy = anode.copy()
    if held_anode is not None:
        dummy += pulse(time, held_anode - 5e-9, held_anode, 0.2)
    waves.update({"v(gate_in)": gate_in, "v(xtop.gate)": gate, "v(gdrv)": gdrv, "v(xtop.arm)": arm, "v(trig)": trig,
                  "v(det)": det, "v(photon)": photon, "v(anode)": anode, "v(xtop.xafe.danode)": dummy,
                  "v(cathode)": 15.0 + 0.5 * anode})
    return waves


def test_function_passes_a_good_record():
    figures = measure.function_figures(top_waves())
    assert figures["ok"] == 1
    assert all(value == 1 for name, value in figures.items() if name.endswith("_ok"))
    assert figures["late_lead_ps"] == pytest.approx(630, abs=15)
    assert figures["gate_delay_ps"] == pytest.approx(300, abs=5)
    assert figures["arm_delay_ps"] == pytest.approx(200, abs=5)
    assert figures["outr_peak_v"] == pytest.approx(0.4)


def test_function_rails_of_a_clean_record_are_zero():
    figures = measure.function_figures(top_waves())
    assert figures["gdrv_beyond_rails_v"] == 0
    assert figures["anode_below_vss_v"] == 0


@pytest.mark.parametrize("over, under", [(0.45, 0.2), (0.2, 0.45)])
def test_function_rails_take_the_worst_side_of_gdrv(over, under):
    waves = top_waves()
    time = waves["time"]
    waves["v(gdrv)"] = waves["v(gdrv)"] + pulse(time, 256e-9, 256.3e-9, over, edge=50e-12) - \
        pulse(time, 262e-9, 262.3e-9, under, edge=50e-12)
    assert measure.function_figures(waves)["gdrv_beyond_rails_v"] == pytest.approx(max(over, under), abs=1e-3)


def test_function_rails_follow_the_supply():
    # GDRV at 3.5 V is within its rail while VDD33 is 3.63 V, and 0.2 V over it at 3.3 V
    waves = top_waves()
    waves["v(gdrv)"] = waves["v(gdrv)"] * 3.5 / 3.3
    assert measure.function_figures(waves)["gdrv_beyond_rails_v"] == pytest.approx(0.2, abs=1e-3)
    waves["v(vdd33)"] = np.full_like(waves["time"], 3.63)
    assert measure.function_figures(waves)["gdrv_beyond_rails_v"] == 0


@pytest.mark.parametrize("real, dummy", [(0.43, 0.2), (0.2, 0.43)])
def test_function_anode_dip_takes_the_lower_anode(real, dummy):
    waves = top_waves()
    time = waves["time"]
    waves["v(anode)"] = waves["v(anode)"] - pulse(time, 290.5e-9, 290.7e-9, real, edge=30e-12)
    waves["v(xtop.xafe.danode)"] = waves["v(xtop.xafe.danode)"] - pulse(time, 290.5e-9, 290.7e-9, dummy, edge=30e-12)
    assert measure.function_figures(waves)["anode_below_vss_v"] == pytest.approx(0.43, abs=1e-3)


def test_function_rails_need_the_supply():
    waves = top_waves()
    del waves["v(vdd33)"]
    with pytest.raises(measure.MeasureError, match="vdd33"):
        measure.function_figures(waves)


def test_function_fails_a_photon_in_a_dark_gate():
    # a detection in the dark gate at 300 ns, cleared by its own ARM
    figures = measure.function_figures(top_waves(extra_photons=[(305e-9, 320.2e-9)]))
    assert figures["photon_ok"] == 0
    assert figures["ok"] == 0


def test_function_fails_a_withheld_gate_that_opens():
    figures = measure.function_figures(top_waves(lit_gdrv=(400e-9,)))
    assert figures["withheld_ok"] == 0
    assert figures["released_ok"] == 1
    assert figures["ok"] == 0


@pytest.mark.parametrize("before", [300e-9, 450e-9])
def test_function_fails_a_dummy_anode_left_high(before):
    figures = measure.function_figures(top_waves(held_anode=before))
    assert figures["recharge_ok"] == 0
    assert figures["ok"] == 0


def test_function_fails_a_missing_arm():
    waves = top_waves()
    time = waves["time"]
    waves["v(xtop.arm)"] = waves["v(xtop.arm)"] - pulse(time, 420.2e-9, 430.2e-9)
    figures = measure.function_figures(waves)
    assert figures["arm_ok"] == 0
    assert figures["ok"] == 0


def test_function_fails_a_spad_back_above_breakdown():
    waves = top_waves()
    waves["v(cathode)"] = waves["v(cathode)"] + pulse(waves["time"], 265e-9, 266e-9, 2.0)
    figures = measure.function_figures(waves)
    assert figures["below_breakdown_ok"] == 0
    assert figures["ok"] == 0


@pytest.mark.parametrize("low_gate", [0, 3])
def test_function_gate_off_error_picks_the_worst_gate_in_both_orders(low_gate):
    waves = top_waves()
    opens = [period.opens for period in measure.TOP_PERIODS if period.released][low_gate]
    waves["v(cathode)"] = waves["v(cathode)"] - pulse(waves["time"], opens - 1e-9, opens - 0.1e-9, 0.03, edge=1e-12)
    figures = measure.function_figures(waves)
    assert figures["gate_off_error_mv"] == pytest.approx(30, abs=0.5)
    assert figures[f"cathode_before_gate{low_gate}_v"] == pytest.approx(14.97, abs=1e-3)
    assert figures[f"cathode_before_gate{3 - low_gate}_v"] == pytest.approx(15.0, abs=1e-3)
    assert figures["gate_off_ok"] == 0


def test_function_refuses_a_late_photon_outside_the_last_nanosecond():
    waves = top_waves()
    time = waves["time"]
    waves["v(trig)"] = waves["v(trig)"] - pulse(time, LATE - 10e-12, LATE + 90e-12, 1.0) + \
        pulse(time, LATE - 2e-9 - 10e-12, LATE - 2e-9 + 90e-12, 1.0)
    with pytest.raises(measure.MeasureError, match="last nanosecond"):
        measure.function_figures(waves)


def test_function_refuses_a_short_run_and_a_missing_net():
    waves = top_waves()
    short = {name: values[waves["time"] < 470e-9] for name, values in waves.items()}
    with pytest.raises(measure.MeasureError):
        measure.function_figures(short)
    del waves["v(xtop.arm)"]
    with pytest.raises(measure.MeasureError):
        measure.function_figures(waves)


def test_function_refuses_a_schematic_core(tmp_path):
    # the file has every net but the one that only the extracted core has
    time = timeline(2e-9)
    write(tmp_path / "function.dat", {"time": time, **{net: np.zeros_like(time) for net in measure.TOP_NETS
                                                         if net != measure.EXTRACTED_ONLY}})
    with pytest.raises(measure.MeasureError, match="xout_z"):
        measure.figures("function", tmp_path)


def test_function_codes_must_all_be_read():
    import function
    output = "th_code = 4\nth_trip_mv = 39.8\ntrim_code = 6\nresidue_mv = 4.2\nedge_delay_ps = 643.9\n"
    assert function.read_codes(output) == {"th_code": 4, "th_trip_mv": 39.8, "trim_code": 6, "residue_mv": 4.2,
                                           "edge_delay_ps": 643.9}
    for broken in (output.replace("trim_code = 6\n", ""), output.replace("= 4\n", "= four\n"),
                   output.replace("trim_code = 6", "trim_code = 16"), output + "th_code = 5\n",
                   output.replace("th_code = 4", f"th_code = {2**measure.THRESHOLD_BITS}"),
                   output.replace("th_code = 4", "th_code = 4.5")):
        with pytest.raises(function.BenchError):
            function.read_codes(broken)


def test_function_codes_follow_the_number_of_threshold_bits(monkeypatch):
    import function
    output = "th_code = 40\nth_trip_mv = 40.3\ntrim_code = 6\nresidue_mv = 4.2\nedge_delay_ps = 643.9\n"
    monkeypatch.setattr(measure, "THRESHOLD_BITS", 4)
    with pytest.raises(function.BenchError, match="4-bit"):
        function.read_codes(output)
    monkeypatch.setattr(measure, "THRESHOLD_BITS", 6)
    assert function.read_codes(output)["th_code"] == 40
    with pytest.raises(function.BenchError, match="6-bit"):
        function.read_codes(output.replace("th_code = 40", "th_code = 64"))


def test_read_waves_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waves(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(det)\n0 0\n1e-12 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(garbled)
    headless = tmp_path / "headless.dat"
    headless.write_text("0 0\n1e-12 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_waves(headless)


def test_command_line_fails_without_waveforms(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "edge"], cwd=tmp_path,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert run.returncode == 1
    assert "no such waveform file" in run.stderr


def test_command_line_prints_figures(tmp_path):
    write(tmp_path / "edge.dat", edge_waves(400e-12, 300e-12))
    run = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "edge"], cwd=tmp_path,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "rise_ps = 240" in run.stdout


@pytest.mark.parametrize("late", ["high", "low"])
def test_spread_adds_both_cases(tmp_path, late):
    # gates at slots 3 and 4 with the SPAD at +12 % (mark 1), then slots 8 and 9 at -12 % (mark 2)
    waves = quiet_waves(slot(9) + 16e-9, {slot(3): 1, slot(4): 1, slot(8): 2, slot(9): 2})
    first = slot(3) if late == "high" else slot(8)
    waves["v(det)"] = pulse(waves["time"], first + 0.3e-9, first + 0.6e-9)
    write(tmp_path / "spread.dat", waves)
    figures = measure.figures("spread", tmp_path)
    assert figures["outputs"] == 1
    assert figures[f"outputs_{late}"] == 1
    assert figures["outputs_low" if late == "high" else "outputs_high"] == 0


def test_spread_counts_a_photon_in_its_own_case_only(tmp_path):
    waves = quiet_waves(slot(9) + 16e-9, {slot(3): 1, slot(4): 1, slot(8): 2, slot(9): 2})
    waves["v(photon)"] = pulse(waves["time"], slot(9) + 2e-9, slot(9) + 12e-9)
    write(tmp_path / "spread.dat", waves)
    figures = measure.figures("spread", tmp_path)
    assert (figures["outputs_high"], figures["outputs_low"]) == (0, 1)


def test_gate_off_levels_pick_the_worst_gate_in_both_orders():
    for low_gate in (0, 1):
        waves = quiet_waves()
        time = waves["time"]
        start = measure.gate_opens(low_gate) - 1e-9
        waves["v(cathode)"] = waves["v(cathode)"] - pulse(time, start, start + 0.9e-9, 0.05, edge=1e-12)
        figures = measure.falseout_figures(waves, measure.marked_gates(waves, 1))
        assert figures["gate_off_error_mv"] == pytest.approx(50, abs=0.5)
        assert figures[f"cathode_before_gate{low_gate}_v"] == pytest.approx(14.95, abs=1e-3)
        assert figures[f"cathode_before_gate{1 - low_gate}_v"] == pytest.approx(15.0, abs=1e-3)


def lv_waves(peaks):
    """Every saved lv net at a rest level, with a 2 ns bump to the given peak on some of them."""
    time = timeline(GATE + 20e-9)
    nets = {net for nets in measure.LV_DEVICES.values() for net in nets if net is not None}
    waves = {"time": time, **{net: np.full_like(time, 0.4) for net in nets}}
    waves["v(vdd)"] = np.full_like(time, VDD)
    for net, peak in peaks.items():
        waves[net] = waves[net] + pulse(time, GATE, GATE + 2e-9, peak - 0.4)
    return waves


def test_lv_voltage_of_a_known_drain():
    figures = measure.lv_figures(lv_waves({"v(xtop.xafe.xquenchlatch.mx)": 1.45, "v(xtop.xafe.q)": 0.0}))
    assert figures["lv_max_v"] == pytest.approx(1.45, abs=1e-3)
    assert figures["lv_shifter_max_v"] == pytest.approx(1.45, abs=1e-3)
    assert figures["lv_core_max_v"] == pytest.approx(VDD, abs=1e-3)


def test_lv_voltage_counts_the_quench_pull_downs():
    figures = measure.lv_figures(lv_waves({"v(xtop.xafe.xquenchdummy.gm)": 1.42}))
    assert figures["lv_shifter_max_v"] == pytest.approx(1.42, abs=1e-3)
    assert figures["lv_flag_max_v"] == pytest.approx(VDD, abs=1e-3)


def test_lv_voltage_counts_a_node_below_ground():
    figures = measure.lv_figures(lv_waves({"v(xtop.xafe.xcore.outd)": -0.25}))
    assert figures["lv_core_max_v"] == pytest.approx(VDD + 0.25, abs=1e-3)
    assert figures["lv_max_v"] == pytest.approx(VDD + 0.25, abs=1e-3)


@pytest.mark.parametrize("order", [("v(xtop.xafe.xgateshift.my)", "v(photon)"), ("v(photon)", "v(xtop.xafe.xgateshift.my)")])
def test_lv_voltage_picks_the_worst_in_both_orders(order):
    figures = measure.lv_figures(lv_waves({order[0]: 1.5, order[1]: 1.35}))
    assert figures["lv_max_v"] == pytest.approx(1.5, abs=1e-3)


def test_lv_voltage_keeps_to_each_device():
    # mx below ground while its gate is low, and the gate high while mx is at ground, are two moments
    waves = lv_waves({})
    time = waves["time"]
    waves["v(xtop.xafe.xgateshift.mx)"] = -pulse(time, GATE, GATE + 1e-9, 0.3)
    waves["v(xtop.gate)"] = pulse(time, GATE + 2e-9, GATE + 4e-9, 1.2)
    waves["v(xtop.xafe.xgateshift.inb)"] = 1.2 - waves["v(xtop.gate)"]
    assert measure.lv_figures(waves)["lv_shifter_max_v"] == pytest.approx(1.2, abs=1e-3)
    waves["v(xtop.gate)"] = pulse(time, GATE - 1e-9, GATE + 4e-9, 1.2)
    assert measure.lv_figures(waves)["lv_shifter_max_v"] == pytest.approx(1.5, abs=1e-3)


def test_lv_voltage_fails_without_a_net():
    waves = lv_waves({})
    del waves["v(xtop.xafe.xtrimshift2.my)"]
    with pytest.raises(measure.MeasureError):
        measure.lv_figures(waves)


def test_lv_voltage_counts_the_sequencer_buffers():
    figures = measure.lv_figures(lv_waves({"v(xtop.xarmbuf.net1)": 1.4}))
    assert figures["lv_sequencer_max_v"] == pytest.approx(1.4, abs=1e-3)
    assert figures["lv_max_v"] == pytest.approx(1.4, abs=1e-3)


# lv voltage held for 200 ps

def held_waves(time, **devices):
    """One two-net device per keyword, its upper net carrying the given wave over a grounded lower net."""
    waves = {"time": time, **{f"v({name})": values for name, values in devices.items()}}
    return waves, {name: [f"v({name})", None] for name in devices}


def test_held_voltage_ignores_a_50_ps_kick():
    time = timeline(3e-9)
    waves, devices = held_waves(time, kicked=VDD + pulse(time, 1e-9, 1.05e-9, 0.3, edge=1e-12))
    assert measure.lv_device_voltages(waves, devices)["kicked"] == pytest.approx(1.5, abs=1e-3)
    assert measure.lv_held_voltages(waves, devices)["kicked"] == pytest.approx(VDD, abs=1e-3)


def test_held_voltage_counts_a_300_ps_level():
    time = timeline(3e-9)
    waves, devices = held_waves(time, held=VDD + pulse(time, 1e-9, 1.3e-9, 0.2, edge=1e-12))
    assert measure.lv_held_voltages(waves, devices)["held"] == pytest.approx(1.4, abs=1e-3)


def test_held_voltage_needs_the_whole_200_ps():
    time = timeline(3e-9)
    short = VDD + pulse(time, 1e-9, 1.19e-9, 0.2, edge=1e-12)
    long = VDD + pulse(time, 1e-9, 1.21e-9, 0.2, edge=1e-12)
    waves, devices = held_waves(time, short=short, long=long)
    held = measure.lv_held_voltages(waves, devices)
    assert held["short"] == pytest.approx(VDD, abs=1e-3)
    assert held["long"] == pytest.approx(1.4, abs=1e-3)


@pytest.mark.parametrize("order", [(1.45, 1.35), (1.35, 1.45)])
def test_held_voltage_picks_the_worst_in_both_orders(order):
    waves = lv_waves({})
    time = waves["time"]
    for net, level in zip(("v(xtop.xafe.xgateshift.my)", "v(photon)"), order):
        waves[net] = waves[net] + pulse(time, GATE, GATE + 0.3e-9, level - 0.4)
    figures = measure.lv_figures(waves)
    assert figures["lv_held_max_v"] == pytest.approx(1.45, abs=1e-3)
    assert figures["lv_held_shifter_max_v"] == pytest.approx(order[0], abs=1e-3)
    assert figures["lv_held_flag_max_v"] == pytest.approx(order[1], abs=1e-3)
    assert figures["lv_held_core_max_v"] == pytest.approx(VDD, abs=1e-3)


def test_held_voltage_of_a_triangle_on_uneven_steps():
    # 1.2 V up to 1.5 V over 1 ns and back: 200 ps wide at 1.47 V, 100 ps at 1.485 V, 400 ps at 1.44 V
    steps = np.random.default_rng(7).uniform(0.2e-12, 9e-12, 2000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    apex = time[-1] / 2
    triangle = 1.5 - 0.3 * np.clip(np.abs(time - apex) / 1e-9, 0, 1)
    assert measure.held_level(time, triangle) == pytest.approx(1.47, abs=1e-4)
    assert measure.held_level(time, triangle, 100e-12) == pytest.approx(1.485, abs=1e-4)
    assert measure.held_level(time, triangle, 400e-12) == pytest.approx(1.44, abs=1e-4)


def test_held_voltage_across_both_nets_of_a_device():
    # the source below ground while the drain is high counts as the difference
    time = timeline(3e-9)
    waves = {"time": time, "v(drain)": np.full_like(time, VDD), "v(source)": -pulse(time, 1e-9, 1.5e-9, 0.1, edge=1e-12)}
    held = measure.lv_held_voltages(waves, {"device": ["v(drain)", "v(source)", None]})
    assert held["device"] == pytest.approx(1.3, abs=1e-3)


def test_held_voltage_refuses_missing_and_garbled_input(tmp_path):
    time = timeline(3e-9)
    waves, devices = held_waves(time, device=np.full_like(time, VDD))
    with pytest.raises(measure.MeasureError):
        measure.lv_held_voltages(waves, {"device": ["v(device)", "v(absent)"]})
    broken = waves["v(device)"].copy()
    broken[1000] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.lv_held_voltages({**waves, "v(device)": broken}, devices)
    short = timeline(150e-12)
    with pytest.raises(measure.MeasureError):
        measure.lv_held_voltages(*held_waves(short, device=np.full_like(short, VDD)))
    record = lv_waves({})
    del record["v(xtop.xafe.xflag.qb)"]
    with pytest.raises(measure.MeasureError):
        measure.lv_figures(record)
    garbled = tmp_path / "function.dat"
    garbled.write_text(" time v(det)\n 0 0\n 1e-9 1.2.0\n")
    with pytest.raises(measure.MeasureError):
        measure.figures("function", tmp_path)
