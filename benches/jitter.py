"""jitter bench: the comparator's input-referred noise at its trip point, over the sense slope of a 150 mV avalanche.
ngspice has no periodic noise analysis, so this is an estimate from .noise at one operating point."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from model.decks import THRESHOLD_BITS, BenchError, check_extracted, check_no_schematic_core, simulate, write_deck  # noqa: E402
from model.waves import BlockError, crossing, read_waves, wave  # noqa: E402

# per-device output noise in ngspice's noise1 plot, for an rppd bar X of the core
DEVICE_NOISE = "onoise_n.xcore.{}.nr1"

BOLTZMANN = 1.380649e-23
BAND_HZ = (1e6, 1e11)  # sweep; the band runs from its start to the comparator's edge
POINTS_PER_DECADE = 20
THRESHOLD_V = 0.040
FIRST_GATE_S = 250e-9  # tgate of benches/pixel.sp
SLOPE_SPAN_S = 5e-12
TRIP = re.compile(r"^trip code (\d+) source (\S+) sense (\S+)\s*$", re.M)


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text}") from None


def rppd_noise_ratio(text, kelvin):
    """Noise power density of one rppd bar over 4kTR, from the check deck's log."""
    resistance = re.search(r"^rppd resistance (\S+)\s*$", text, re.M)
    density = re.search(r"^rppd density (\S+)\s*$", text, re.M)
    if not (resistance and density):
        raise BenchError("the rppd check printed no resistance or density")
    ohm, volts = number(resistance[1], "rppd resistance"), number(density[1], "rppd density")
    if ohm <= 0:
        raise BenchError("the rppd bar has no resistance")
    return volts ** 2 / (4 * BOLTZMANN * kelvin * ohm)


def trip_points(text):
    """Source voltage and SENSE_R level at the trip of each candidate code."""
    found = {int(code): (number(source, "trip source"), number(sense, "trip level")) for code, source, sense in TRIP.findall(text)}
    if not found or any(sense <= 0 or source <= 0 for source, sense in found.values()):
        raise BenchError("a candidate code has no trip point in the sweep")
    return found


def chosen_code(trips, target=THRESHOLD_V):
    """The lowest code that trips at the target or above, as aval chooses. The code below it
    must have been measured too, tripping under the target."""
    for code in sorted(trips):
        if trips[code][1] >= target:
            if code - 1 not in trips or trips[code - 1][1] >= target:
                raise BenchError(f"code {code} trips at {1e3 * target:.0f} mV or more, and code {code - 1} was not "
                                 "measured under it")
            return code
    raise BenchError(f"no candidate code trips at {1e3 * target:.0f} mV or more")


def band_edge_hz(frequency, gain):
    """Upper edge of the comparator's band: the frequency where its gain last falls 3 dB below the
    low-frequency gain, times pi/2, the noise band of one pole. The last crossing is taken because
    the gain can dip and recover near the trip point."""
    level = gain[0] / np.sqrt(2)
    above = np.flatnonzero(gain >= level)
    if gain[0] <= 0 or above[-1] == gain.size - 1:
        raise BenchError("the comparator's gain never falls by 3 dB in the sweep")
    index = above[-1]
    corner = np.exp(np.interp(np.log(level), np.log([gain[index + 1], gain[index]]),
                              np.log([frequency[index + 1], frequency[index]])))
    if corner * np.pi / 2 > frequency[-1]:
        raise BenchError("the comparator's band reaches past the sweep")
    return corner * np.pi / 2


def band_power(frequency, density, high_hz):
    """Integral of density squared from the sweep's start to high_hz, trapezoidal on a fine log grid, in V^2."""
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise BenchError("the spectrum has no rising frequency axis")
    grid = np.geomspace(frequency[0], high_hz, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)))


def input_referred(frequency, output_density, gain):
    """rms input-referred noise (V) over the comparator's band, and the band's upper edge (Hz)."""
    high = band_edge_hz(frequency, gain)
    return np.sqrt(band_power(frequency, output_density / gain, high)), high


def share(frequency, device_densities, output_density, gain):
    """Share of the input-referred noise power over the band that the given devices make."""
    high = band_edge_hz(frequency, gain)
    total = band_power(frequency, output_density / gain, high)
    return sum(band_power(frequency, density / gain, high) for density in device_densities) / total


def core_resistors(netlist):
    """Names of the rppd bars in the extracted core on the sense nodes and on the comp_in loads."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt core .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError("the netlist has no core")
    sense, loads = [], []
    for line in body[0].split("\n"):
        words = line.split()
        if len(words) >= 5 and words[4].lower() == "rppd":
            nodes = {word.lower() for word in words[1:3]}
            (sense if nodes & {"sense_r", "sense_d"} else loads).append(words[0].lower())
    if not sense or not loads:
        raise BenchError("the core has no rppd on its sense nodes or its loads")
    return sense, loads


def slope_at(waves, level):
    """Rise rate (V/s) of SENSE_R - SENSE_D where it first crosses level after the avalanche onset."""
    time = wave(waves, "time")
    differential = wave(waves, "v(xafe.sense_r)") - wave(waves, "v(xafe.sense_d)")
    onset = crossing(time, wave(waves, "v(trig)"), 0.5, True, FIRST_GATE_S)
    moment = crossing(time, differential, level, True, onset)
    later, earlier = (np.interp(moment + sign * SLOPE_SPAN_S, time, differential) for sign in (1, -1))
    return (later - earlier) / (2 * SLOPE_SPAN_S), moment - onset


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    check_extracted(netlist)
    skip = {Path(header).resolve(), Path(netlist).resolve()}
    common = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT}

    # rppd must make thermal noise in .noise, or every share below is meaningless
    deck = write_deck(ROOT, "jitter_rppd.sp", folder, common)
    simulate(deck)
    ratio = rppd_noise_ratio(deck.with_suffix(".log").read_text(), kelvin)
    if not 0.5 < ratio < 2:
        raise BenchError(f"rppd's noise in .noise is {ratio:.3g} times 4kTR")

    # trip points of the candidate codes, then the code aval would pick
    deck = write_deck(ROOT, "jitter_trip.sp", folder, {**common, "BITS": THRESHOLD_BITS, "TARGET": THRESHOLD_V})
    check_no_schematic_core(ROOT, deck, skip)
    simulate(deck)
    trips = trip_points(deck.with_suffix(".log").read_text())
    code = chosen_code(trips)
    source, trip = trips[code]

    # noise at the trip point, with the rppd bars' own spectra
    sense_bars, load_bars = core_resistors(netlist)
    deck = write_deck(ROOT, "jitter_noise.sp", folder, {
        **common, "THCODE": code, "DRIVE": f"{source:.6g}", "POINTS": POINTS_PER_DECADE, "LOW": f"{BAND_HZ[0]:g}",
        "HIGH": f"{BAND_HZ[1]:g}", "DEVICES": " ".join(DEVICE_NOISE.format(bar) for bar in sense_bars + load_bars)})
    check_no_schematic_core(ROOT, deck, skip)
    simulate(deck)
    gain_waves, noise_waves = read_waves(folder / "jitter_gain.dat"), read_waves(folder / "jitter_noise.dat")
    frequency = wave(gain_waves, "frequency")
    if frequency.size != wave(noise_waves, "frequency").size or np.any(np.abs(frequency / wave(noise_waves, "frequency") - 1) > 1e-6):
        raise BenchError("the gain and noise sweeps do not share their frequencies")
    gain = 10 ** (wave(gain_waves, "gain_db") / 20)
    output = wave(noise_waves, "onoise_spectrum")
    noise_v, band_high = input_referred(frequency, output, gain)
    sense_share = share(frequency, [wave(noise_waves, DEVICE_NOISE.format(bar)) for bar in sense_bars], output, gain)
    load_share = share(frequency, [wave(noise_waves, DEVICE_NOISE.format(bar)) for bar in load_bars], output, gain)

    # slope of a 150 mV avalanche at the same trip
    deck = write_deck(ROOT, "jitter_slope.sp", folder, {**common, "THCODE": code})
    check_no_schematic_core(ROOT, deck, skip)
    simulate(deck)
    slope, crossed = slope_at(read_waves(folder / "jitter_slope.dat"), trip)
    if slope <= 0:
        raise BenchError("the sense pair does not rise where it crosses the threshold")

    results = {
        "rms_ps": 1e12 * noise_v / slope,
        "noise_uv": 1e6 * noise_v,
        "slope_mv_per_ps": 1e3 * slope * 1e-12,
        "crossing_ps": 1e12 * crossed,
        "th_code": code,
        "trip_mv": 1e3 * trip,
        "gain_low": gain[0],
        "band_low_mhz": 1e-6 * BAND_HZ[0],
        "band_high_mhz": 1e-6 * band_high,
        "noise_share_sense_pct": 100 * sense_share,
        "noise_share_loads_pct": 100 * load_share,
        "rppd_noise_ratio": ratio,
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BlockError, KeyError, OSError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
