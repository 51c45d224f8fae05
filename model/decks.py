"""Decks of the block simulations: written from templates, checked and run through ngspice."""

import re
import subprocess
from pathlib import Path


EXTRACTED = "* core, extracted by Magic"
THRESHOLD_BITS = 6  # TH pins of afe
TRIM_BITS = 4
# ngspice reports these in its log and may still exit with 0
ERROR = re.compile(r"^\s*((error|fatal)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|no such vector|is not a valid .* line|undefined parameter|"
                   r"unable to open|cannot open|^too (few|many) parameters for subcircuit|could not find|unknown subckt",
                   re.I)
ECHO = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    """A simulation failed, or a deck would not simulate what it must."""


def check_extracted(netlist):
    """The netlist must hold exactly one core, the one that Magic extracted."""
    lines = Path(netlist).read_text().split("\n")
    definitions = [number for number, line in enumerate(lines) if re.match(r"\s*\.subckt\s+core\s", line, re.I)]
    if len(definitions) != 1:
        raise BenchError(f"the netlist defines core {len(definitions)} times")
    if definitions[0] == 0 or lines[definitions[0] - 1].strip() != EXTRACTED:
        raise BenchError("the netlist's core is not the one extracted by Magic")


def included_files(deck, skip):
    """Every file that a deck includes, followed through the project's own files."""
    found, pending = [], [Path(deck)]
    while pending:
        path = pending.pop()
        for line in path.read_text().split("\n"):
            match = re.match(r"\s*\.include\s+\"?([^\s\"]+)", line, re.I)
            if match:
                target = (path.parent / match[1]).resolve()
                found.append(target)
                if target not in skip and target not in found[:-1]:
                    if not target.is_file():
                        raise BenchError(f"{path.name} includes {match[1]}, which does not exist")
                    pending.append(target)
    return found


def check_no_schematic_core(root, deck, skip):
    schematic = (Path(root) / "cells/core.sp").resolve()
    if schematic in included_files(deck, skip):
        raise BenchError(f"{Path(deck).name} includes cells/core.sp")


def write_deck(root, template, folder, tokens, name=None):
    """A deck from its template in benches/, with every @TOKEN@ filled, written into folder
    under the template's name or the given one."""
    text = (Path(root) / "benches" / template).read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z_0-9]+@", text):
        raise BenchError(f"{template}: a token is left unfilled")
    path = Path(folder, name or template)
    path.write_text(text)
    return path


def wiring_lines(netlist, prefix="cwire_"):
    """The estimated wiring capacitors of a cell file (elements named prefix...), as lines for a
    deck, with VSS as ground. Every one must have two nodes and a value."""
    lines = []
    for line in Path(netlist).read_text().split("\n"):
        words = line.split()
        if words and words[0].lower().startswith(prefix):
            if len(words) != 4:
                raise BenchError(f"{Path(netlist).name}: unreadable wiring line '{line.strip()}'")
            lines.append(" ".join([words[0], *("0" if word.upper() == "VSS" else word for word in words[1:3]), words[3]]))
    if not lines:
        raise BenchError(f"{Path(netlist).name}: no wiring capacitors ({prefix}...)")
    return lines


def check_wiring(deck, wiring):
    """Each wiring capacitor must land on a net that another element of the deck uses, since a
    capacitor on a net of its own would float."""
    text = Path(deck).read_text().split("\n")
    own = {line.strip().lower() for line in wiring}
    nets = set()
    for line in text:
        words = line.lower().split()
        if words and words[0][0].isalpha() and line.strip().lower() not in own:
            nets.update(words[1:])
    for line in wiring:
        for net in line.lower().split()[1:3]:
            if net != "0" and net not in nets:
                raise BenchError(f"{Path(deck).name}: wiring '{line}' lands on {net}, which no other element uses")


def pwl(points):
    return " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points)


def simulate(deck):
    """Run ngspice on a deck in its folder. Returns the values it echoed; any error raises.
    ngspice reads signoff's start-up file (one thread, the kit's compiled models) through
    SPICE_USERINIT_DIR, which signoff sets for a command bench."""
    folder = deck.parent
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=folder,
                              stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"{deck.name} failed (exit {done.returncode}): {'; '.join(errors[:3])}")
    return {match[1]: match[2] for match in map(ECHO.match, text.split("\n")) if match}


def echoed_number(values, name, deck):
    try:
        return float(values[name])
    except (KeyError, ValueError):
        raise BenchError(f"{deck} printed no number {name}") from None


def echoed_code(values, name, deck, bits):
    """A code that a deck echoed, which must be a whole number of the given width."""
    value = echoed_number(values, name, deck)
    if not (value.is_integer() and 0 <= value < 2 ** bits):
        raise BenchError(f"{deck} printed {name} = {value:g}, not a {bits}-bit code")
    return int(value)
