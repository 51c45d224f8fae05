"""Trip points and step of the threshold codes, from the stepped runs of benches/threshold.sp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError, THRESHOLD_BITS as BITS  # noqa: E402

BAND_MV = (20.0, 60.0)
INTERFACE_CODE = 6  # about 20 mV at tt (the offset bench has the 40 mV code)
STEPS_FILE = "threshold_steps.dat"
TOP_FILE = "threshold_top.dat"
COLUMNS = ["v(det)", "v(half)", "v(sense_r)", "v(sense_d)", "v(xcore.outr)", "v(xcore.outd)"]
COLUMNS += [f"v(th{bit})" for bit in range(BITS)]


def read_waves(path):
    """The stepped run's columns, keyed by lower-case name; each column the script reads must be there."""
    waves = measure.read_waves(path)
    missing = [name for name in COLUMNS if name not in waves]
    if missing:
        raise MeasureError(f"{Path(path).name}: no column {', '.join(missing)}")
    return waves


def trips(waves):
    """(code, trip in mV, OUTR, OUTD) at every rise of DET through half the supply, in time order.

    The code is read from the threshold pins at the sample before the crossing, since the bench
    changes the code just after it.
    """
    level = waves["v(det)"] - waves["v(half)"]
    rising = np.flatnonzero((level[:-1] <= 0) & (level[1:] > 0))
    difference = waves["v(sense_r)"] - waves["v(sense_d)"]
    found = []
    for index in rising:
        fraction = -level[index] / (level[index + 1] - level[index])

        def at(values):
            return float(values[index] + fraction * (values[index + 1] - values[index]))

        code = sum(1 << bit for bit in range(BITS) if waves[f"v(th{bit})"][index] > waves["v(half)"][index])
        found.append((code, 1e3 * at(difference), at(waves["v(xcore.outr)"]), at(waves["v(xcore.outd)"])))
    return found


def largest_step(found, band=BAND_MV):
    """Largest trip difference between neighbouring codes, from the last code below the band to
    the first above it. Returns the step in mV and the first and last code of that stretch."""
    codes = [code for code, *_ in found]
    if any(later != earlier + 1 for earlier, later in zip(codes, codes[1:])):
        raise MeasureError(f"codes not consecutive: {codes}")
    points = [trip for _, trip, *_ in found]
    below = [index for index, trip in enumerate(points) if trip < band[0]]
    above = [index for index, trip in enumerate(points) if trip > band[1]]
    if not below or not above:
        raise MeasureError(f"trips {min(points, default=0):.1f} to {max(points, default=0):.1f} mV do not "
                           f"span {band[0]:g} to {band[1]:g} mV")
    first, last = max(below), min(above)
    if last <= first:
        raise MeasureError("the trip points fall back across the band")
    steps = np.diff(points[first:last + 1])
    return float(np.max(steps)), codes[first], codes[last]


def figures(folder):
    """Every figure of the bench, as name and value in print order."""
    stepped = trips(read_waves(Path(folder, STEPS_FILE)))
    if not stepped or stepped[0][0] != 1:
        raise MeasureError("the stepped run does not start with code 1")
    step, first, last = largest_step(stepped)
    values = {"trip_code1_mv": stepped[0][1], "step_max_mv": step, "step_first_code": first,
              "step_last_code": last}
    interface = [entry for entry in stepped if entry[0] == INTERFACE_CODE]
    if not interface:
        raise MeasureError(f"code {INTERFACE_CODE} did not trip in the stepped run")
    top = trips(read_waves(Path(folder, TOP_FILE)))
    if len(top) != 2 or top[1][0] != 2 ** BITS - 1:
        raise MeasureError(f"the top run tripped at codes {[code for code, *_ in top]}, not once at a "
                           f"middle code and once at {2 ** BITS - 1}")
    for code, trip, outr, outd in interface + top:
        values[f"trip_code{code}_mv"] = trip
        values[f"outr_trip_code{code}"] = outr
        values[f"outd_trip_code{code}"] = outd
    return values


def main():
    try:
        values = figures(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"threshold: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
