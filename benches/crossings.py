"""Each block's shortest bench at the crossings of the specification's ranges, written to doc/crossings.md."""

import csv
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
REPORT = ROOT / "doc/crossings.md"
PENDING = ROOT / "signoff/pending"
OUT = ROOT / "build/crossings"
WORKERS = 3  # ngspice runs at once, one thread each

BENCHES = {"edge": "shift_bias, lvlshift, gate_drv", "falseout": "sense_res, trim_cap",
           "function": "quench, quench_latch, flag, the whole afe",
           "offset": "comp_in, comp_out", "threshold": "comp_in's threshold array", "startup": "bias"}
CROSSINGS = ("ff_hot_low", "ff_wcs_cold", "ss_bcs_cold", "sf_low_cold", "fs_low_cold", "ff_hot_high")
MISMATCH = (("falseout", "ss_hot", 30), ("falseout", "ff_cold", 30))
CASES = [(bench, corner, 0) for corner in CROSSINGS for bench in BENCHES] + list(MISMATCH)
NOTED = {"edge": ("swing_v",), "falseout": ("th_code", "th_trip_mv", "residue_mv"),
         "function": ("th_code", "th_trip_mv", "outr_peak_v", "outd_peak_v"),
         "offset": ("trip_mv", "outr_trip_code15", "outd_trip_code15"),
         "threshold": ("step_first_code", "step_last_code", "outr_trip_code6", "outd_trip_code6", "outr_trip_code39",
                       "outd_trip_code39"),
         "startup": ()}


class CrossingError(Exception):
    """A configuration or a run's result is missing or unreadable."""


def load_config(path):
    """The configuration with its includes, as lists of corners and rows."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such configuration")
    with open(path, "rb") as file:
        config = tomllib.load(file)
    corners, rows = [], []
    if "include" in config:
        corners, rows = load_config(ROOT / config["include"])
    return corners + config.get("corner", []), rows + config.get("spec", [])


def rows_of(rows, bench, samples):
    """Rows judged on one bench: the mismatch rows in a sampled case, the others otherwise.
    Rows that the specification states at chosen corners only are left out."""
    return [row for row in rows if row["figure"].split(".")[0] == bench and "corners" not in row
            and bool(row.get("samples")) == bool(samples)]


def verdict(row, values):
    """met, missed or stretch missed, from every value that the row's figure took."""
    if not values:
        return "no figure"
    low, high = row.get("min"), row.get("max")
    held = all((low is None or value >= low) and (high is None or value <= high) for value in values)
    if held:
        return "met"
    return "stretch missed" if row.get("stretch") else "missed"


def worst(row, values):
    if "max" in row:
        return max(values)
    return min(values)


def read_values(folder):
    """Values of each row from a run's spec/values.csv, and the netlists simulated."""
    path = Path(folder, "spec/values.csv")
    if not path.is_file():
        raise CrossingError(f"{path}: the run left no values")
    found, netlists = {}, set()
    with open(path, newline="") as file:
        for record in csv.DictReader(file):
            try:
                found.setdefault(record["row"], []).append(float(record["value"]))
                netlists.add(record["netlist"])
            except (KeyError, TypeError, ValueError):
                raise CrossingError(f"{path}: unreadable record {record}") from None
    return found, netlists


def read_noted(folder, bench, corner):
    """Figures with no row that the nominal run printed, such as the threshold code and the
    comparator's output levels at its trip points."""
    noted = {}
    for log in ("run.log", "post.log", "command.log"):
        path = Path(folder, "spec", bench, corner, log)
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                name, _, value = line.partition(" = ")
                if name.strip() in NOTED[bench]:
                    noted[name.strip()] = value.strip()
    return noted


def case_folder(bench, corner, samples):
    return OUT / (f"{bench}.{corner}" + (f".samples{samples}" if samples else ""))


def run_case(case):
    bench, corner, samples = case
    folder = case_folder(*case)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples),
               "-j", "1", "--out", str(folder.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{folder.name}.log").write_text(done.stdout + done.stderr)
    return case


def pending_rows():
    """Names of the rows that signoff/pending lists as not met."""
    if not PENDING.is_file():
        return set()
    keys = [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {key.split(":")[2] for key in keys if key.count(":") == 2 and key.split(":")[1] == "spec"}


def judge(case, rows):
    """Lines of the results table for one case, and its verdict."""
    bench, corner, samples = case
    folder = case_folder(*case)
    try:
        values, netlists = read_values(folder)
    except CrossingError:
        values, netlists = {}, set()
    simulated = ", ".join(sorted(netlists)) or "none"
    lines, passed = [], bool(values)
    for row in rows_of(rows, bench, samples):
        found = values.get(row["name"], [])
        outcome = verdict(row, found)
        if outcome in ("missed", "no figure"):
            passed = False
            if row["name"] in pending_rows():
                outcome += ", pending"
        limit = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)
        figure = f"{worst(row, found):.4g}" if found else "none"
        lines.append(f"| {bench} | {corner} | {samples or ''} | {row['name']} | {figure} | {limit} {row.get('unit', '')} "
                     f"| {outcome} | {simulated} |")
    return lines, passed


def case_verdict(case, rows, passed, noted):
    """pass or fail from the case's rows; a case with no row here (offset, whose only row is
    over mismatch at typical) is judged by whether its run printed every figure it notes."""
    bench, _, samples = case
    if rows_of(rows, bench, samples):
        return "pass" if passed else "fail"
    return "ran, no row here" if NOTED[bench] and all(name in noted for name in NOTED[bench]) else "fail"


def report(cases, corners, rows):
    by_name = {corner["name"]: corner for corner in corners}
    text = ["Written by benches/crossings.py (`make crossings`); rerun it rather than editing this file.", "",
            "# Crossing runs", "",
            "Each block's shortest bench runs once at each crossing of the specification's ranges, with the core",
            "extracted from its layout.",
            "falseout also runs its 30 mismatch samples at ss_hot and ff_cold. Rows that the specification states",
            "at typical only are left out.", "",
            "| corner | MOS | vdd (V) | vdd33 (V) | temperature (C) | resistors and capacitors |",
            "|---|---|---|---|---|---|"]
    for name in CROSSINGS:
        corner = by_name[name]
        text.append(f"| {name} | {corner['process']} | {corner['vdd']:g} | {corner['params']['vdd33']:g} | {corner['temp']:g} "
                    f"| {corner.get('res', 'typ')} |")
    text += ["", "## Benches", "", "| bench | blocks | corner | samples | verdict | other figures of the nominal run |",
             "|---|---|---|---|---|---|"]
    results = []
    for case in cases:
        lines, passed = judge(case, rows)
        results += lines
        bench, corner, samples = case
        noted = read_noted(case_folder(*case), bench, corner)
        figures = ", ".join(f"{name} {float(noted[name]):.4g}" for name in NOTED[bench] if name in noted)
        text.append(f"| {bench} | {BENCHES[bench]} | {corner} | {samples or ''} | {case_verdict(case, rows, passed, noted)} "
                    f"| {figures} |")
    text += ["", "## Rows", "", "| bench | corner | samples | row | worst | limit | verdict | netlist |",
             "|---|---|---|---|---|---|---|---|"]
    return "\n".join(text + results) + "\n"


def main(argv):
    """With --report, only rewrites doc/crossings.md from the runs in build/crossings."""
    corners, rows = load_config(ROOT / CONFIG)
    if "--report" not in argv:
        OUT.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for bench, corner, samples in pool.map(run_case, sorted(CASES, key=lambda case: -case[2])):
                print(f"done {bench} {corner} {samples or ''}", flush=True)
    REPORT.write_text(report(CASES, corners, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
