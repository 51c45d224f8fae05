"""Function bench: trim and threshold search on afe, then one run of priquench with its sequencer."""

import os
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.decks import BenchError, check_extracted, check_no_schematic_core, simulate, write_deck  # noqa: E402

VVP = ROOT / "build/rtl/holdoff_cosim.vvp"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CODES = ("th_code", "th_trip_mv", "trim_code", "residue_mv", "edge_delay_ps")


def read_codes(output):
    try:
        codes = measure.echoed_once(output, CODES)
    except measure.MeasureError as error:
        raise BenchError(f"the search: {error}") from None
    for name, bits in (("th_code", measure.THRESHOLD_BITS), ("trim_code", measure.TRIM_BITS)):
        if not (codes[name].is_integer() and 0 <= codes[name] < 2**bits):
            raise BenchError(f"{name} = {codes[name]} is not a {bits}-bit code")
        codes[name] = int(codes[name])
    return codes


def run(folder, header, netlist):
    check_extracted(netlist)
    if not VVP.is_file():
        raise BenchError(f"{VVP} is missing: compile the sequencer first (make rtl)")
    link = folder / VVP.name
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)

    skip = {Path(header).resolve(), Path(netlist).resolve()}
    values = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "STDCELLS": Path(os.environ["PDK_ROOT"], STDCELLS)}
    deck = write_deck(ROOT, "function_search.sp", folder, values)
    check_no_schematic_core(ROOT, deck, skip)
    simulate(deck)
    codes = read_codes(deck.with_suffix(".log").read_text())

    values |= {"TRIM_CODE": codes["trim_code"], "TH_CODE": codes["th_code"], "EDGE_DELAY_PS": codes["edge_delay_ps"],
               "SAVED": " ".join(measure.TOP_NETS)}
    deck = write_deck(ROOT, "function_top.sp", folder, values)
    check_no_schematic_core(ROOT, deck, skip)
    simulate(deck)
    return codes | measure.figures("function", folder)


def main():
    try:
        found = run(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"function: {error} is not set", file=sys.stderr)
        return 1
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
