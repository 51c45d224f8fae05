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


def timeline(stop):
    return np.arange(0, stop, STEP)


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


def aval_waves(delay, quench, trigger=GATE + 5e-9):
    time = timeline(GATE + 20e-9)
    return {
        "time": time,
        "v(trig)": pulse(time, trigger - 10e-12, trigger + 90e-12, 1.0),
        "v(det)": pulse(time, trigger + delay - 10e-12, GATE + 19e-9),
        "v(anode)": ramp(time, trigger + quench - 0.5e-9, 0.5e-9 * 3.3 / 2.5, 0, 3.3),
        "v(xafe.sense_r)": pulse(time, trigger, trigger + delay + 0.2e-9, 0.12),
        "v(cathode)": np.full_like(time, 15.0),
        "v(vdd_pad)": np.full_like(time, VDD),
    }


@pytest.mark.parametrize("delays", [(0.9e-9, 0.8e-9, 0.7e-9), (0.7e-9, 0.8e-9, 0.9e-9)])
def test_aval_figures_in_both_orders(delays):
    waves = {amplitude: aval_waves(delay, 2e-9) for amplitude, delay in zip(measure.AMPLITUDES_MV, delays)}
    figures = measure.aval_figures(waves)
    for amplitude, delay in zip(measure.AMPLITUDES_MV, delays):
        assert figures[f"delay_{amplitude}mv_ps"] == pytest.approx(delay * 1e12, abs=2)
        assert figures[f"quench_{amplitude}mv_ps"] == pytest.approx(2000, abs=2)
    assert figures["spread_ps"] == pytest.approx(200, abs=2)


def test_edgearr_delta_is_absolute_in_both_orders():
    later = measure.edgearr_figures(aval_waves(0.8e-9, 2e-9), aval_waves(1.1e-9, 2e-9, trigger=GATE + 1.3e-9))
    sooner = measure.edgearr_figures(aval_waves(1.1e-9, 2e-9), aval_waves(0.8e-9, 2e-9, trigger=GATE + 1.3e-9))
    assert later["delta_ps"] == pytest.approx(300, abs=2)
    assert sooner["delta_ps"] == pytest.approx(300, abs=2)


def quiet_waves(stop=GATE + 66e-9):
    time = timeline(stop)
    return {"time": time, "v(det)": np.zeros_like(time), "v(photon)": np.zeros_like(time),
            "v(cathode)": np.full_like(time, 15.0), "v(vdd_pad)": np.full_like(time, VDD)}


def test_falseout_counts_edge_pulses_and_photon():
    waves = quiet_waves()
    assert measure.falseout_figures(waves, 2)["outputs"] == 0
    time = waves["time"]
    waves["v(det)"] = pulse(time, GATE + 0.3e-9, GATE + 0.6e-9) + pulse(time, GATE + 60.2e-9, GATE + 60.5e-9)
    assert measure.falseout_figures(waves, 2)["outputs"] == 2
    waves["v(photon)"] = pulse(time, GATE + 0.5e-9, GATE + 20e-9)
    assert measure.falseout_figures(waves, 2)["outputs"] == 3


def test_falseout_refuses_a_short_run():
    with pytest.raises(measure.MeasureError):
        measure.falseout_figures(quiet_waves(GATE + 30e-9), 2)


def test_supply_power_of_known_currents():
    time = np.linspace(0, GATE + 600e-9, 8001)
    waves = {"time": time, "v(vdd_pad)": np.full_like(time, 1.2), "v(vdd33_pad)": np.full_like(time, 3.3),
             "i(vvdd)": np.full_like(time, -1e-3), "i(vvdd33)": np.full_like(time, -0.5e-3)}
    assert measure.power_figures(waves, 10)["total_mw"] == pytest.approx(1.2 + 1.65, rel=1e-6)
    waves["i(vvdd33)"] = np.full_like(time, -1e-3)
    assert measure.power_figures(waves, 10)["total_mw"] == pytest.approx(1.2 + 3.3, rel=1e-6)


def function_waves(photon_gates=(1, 2)):
    time = timeline(GATE + 202e-9)
    trig = np.zeros_like(time)
    photon = np.zeros_like(time)
    anode = np.zeros_like(time)
    det = np.zeros_like(time)
    for number, moment in ((1, GATE + 55e-9), (2, GATE + 101.3e-9)):
        trig += pulse(time, moment - 10e-12, moment + 90e-12, 1.0)
        det += pulse(time, moment + 0.8e-9, moment + 1.5e-9)
        anode += pulse(time, moment + 1.5e-9, measure.gate_opens(number) + 25e-9, 3.3, edge=0.3e-9)
    for number in photon_gates:
        photon += pulse(time, measure.gate_opens(number) + 6e-9, measure.gate_opens(number) + 20e-9)
    return {"time": time, "v(trig)": trig, "v(photon)": photon, "v(det)": det, "v(anode)": anode,
            "v(xafe.danode)": anode.copy(), "v(cathode)": np.full_like(time, 15.0) + anode * 0.5,
            "v(vdd_pad)": np.full_like(time, VDD), "v(xafe.xcore.outr)": np.full_like(time, 0.4),
            "v(xafe.xcore.outd)": np.full_like(time, 0.3)}


def test_function_passes_a_good_record():
    figures = measure.function_figures(function_waves(), (1, 2))
    assert figures["ok"] == 1
    assert figures["outr_peak_v"] == pytest.approx(0.4)


def test_function_fails_a_photon_in_the_wrong_gate():
    figures = measure.function_figures(function_waves((1, 3)), (1, 2))
    assert figures["photon_ok"] == 0
    assert figures["ok"] == 0


def test_function_fails_an_anode_left_high():
    waves = function_waves()
    time = waves["time"]
    waves["v(xafe.danode)"] = waves["v(xafe.danode)"] + pulse(time, GATE + 140e-9, GATE + 202e-9, 0.2)
    figures = measure.function_figures(waves, (1, 2))
    assert figures["recharge_ok"] == 0
    assert figures["ok"] == 0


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


@pytest.mark.parametrize("late", ["spread_high", "spread_low"])
def test_spread_adds_both_cases(tmp_path, late):
    quiet = quiet_waves()
    noisy = quiet_waves()
    noisy["v(det)"] = pulse(noisy["time"], GATE + 0.3e-9, GATE + 0.6e-9)
    for name in ("spread_high", "spread_low"):
        write(tmp_path / f"{name}.dat", noisy if name == late else quiet)
    figures = measure.figures("spread", tmp_path)
    assert figures["outputs"] == 1
    assert figures["outputs_high" if late == "spread_high" else "outputs_low"] == 1


def test_gate_off_levels_pick_the_worst_gate_in_both_orders():
    for low_gate in (0, 1):
        waves = quiet_waves()
        time = waves["time"]
        start = measure.gate_opens(low_gate) - 1e-9
        waves["v(cathode)"] = waves["v(cathode)"] - pulse(time, start, start + 0.9e-9, 0.05, edge=1e-12)
        figures = measure.falseout_figures(waves, 2)
        assert figures["gate_off_error_mv"] == pytest.approx(50, abs=0.5)
        assert figures[f"cathode_before_gate{low_gate}_v"] == pytest.approx(14.95, abs=1e-3)
        assert figures[f"cathode_before_gate{1 - low_gate}_v"] == pytest.approx(15.0, abs=1e-3)


def test_function_fails_a_spad_back_above_breakdown():
    waves = function_waves()
    time = waves["time"]
    waves["v(cathode)"] = waves["v(cathode)"] + pulse(time, GATE + 65e-9, GATE + 66e-9, 2.0)
    figures = measure.function_figures(waves, (1, 2))
    assert figures["below_breakdown_ok"] == 0
    assert figures["ok"] == 0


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
    figures = measure.lv_figures(lv_waves({"v(xafe.xquenchshift.mx)": 1.45, "v(xafe.q)": 0.0}))
    assert figures["lv_max_v"] == pytest.approx(1.45, abs=1e-3)
    assert figures["lv_shifter_max_v"] == pytest.approx(1.45, abs=1e-3)
    assert figures["lv_core_max_v"] == pytest.approx(VDD, abs=1e-3)


def test_lv_voltage_counts_a_node_below_ground():
    figures = measure.lv_figures(lv_waves({"v(xafe.xcore.outd)": -0.25}))
    assert figures["lv_core_max_v"] == pytest.approx(VDD + 0.25, abs=1e-3)
    assert figures["lv_max_v"] == pytest.approx(VDD + 0.25, abs=1e-3)


@pytest.mark.parametrize("order", [("v(xafe.xgateshift.my)", "v(photon)"), ("v(photon)", "v(xafe.xgateshift.my)")])
def test_lv_voltage_picks_the_worst_in_both_orders(order):
    figures = measure.lv_figures(lv_waves({order[0]: 1.5, order[1]: 1.35}))
    assert figures["lv_max_v"] == pytest.approx(1.5, abs=1e-3)


def test_lv_voltage_keeps_to_each_device():
    # mx below ground while its gate is low, and the gate high while mx is at ground, are two moments
    waves = lv_waves({})
    time = waves["time"]
    waves["v(xafe.xgateshift.mx)"] = -pulse(time, GATE, GATE + 1e-9, 0.3)
    waves["v(gate)"] = pulse(time, GATE + 2e-9, GATE + 4e-9, 1.2)
    waves["v(xafe.xgateshift.inb)"] = 1.2 - waves["v(gate)"]
    assert measure.lv_figures(waves)["lv_shifter_max_v"] == pytest.approx(1.2, abs=1e-3)
    waves["v(gate)"] = pulse(time, GATE - 1e-9, GATE + 4e-9, 1.2)
    assert measure.lv_figures(waves)["lv_shifter_max_v"] == pytest.approx(1.5, abs=1e-3)


def test_lv_voltage_fails_without_a_net():
    waves = lv_waves({})
    del waves["v(xafe.xtrimshift2.my)"]
    with pytest.raises(measure.MeasureError):
        measure.lv_figures(waves)
