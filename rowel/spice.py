"""Decks for command benches: inlined includes, the corner's header and netlist, and one ngspice run."""

import os
import re
import shutil
import subprocess

from rowel.measure import MeasurementError

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
COSIM = "$ROOT/build/rowel_timing_cosim"

# ngspice carries on after some of these, so the log is read for them
FAILURES = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix"
    r"|no such vector|could not find|cannot open|doanalyses",
    re.IGNORECASE | re.MULTILINE,
)


def inline(path, root, seen=()):
    """Lines of a project deck with its project includes written out in place."""
    full = os.path.join(root, path)
    if full in seen:
        raise MeasurementError(f"{path} includes itself")
    try:
        with open(full) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            out.extend(inline(match.group(1), root, seen + (full,)))
        else:
            out.append(line)
    return out


def write_deck(template, root, folder, header, netlist):
    """Deck for one run in folder, with the models, cells and logic of the corner."""
    body = inline(template, root)
    if not body or not body[0].strip() or body[0].lstrip().startswith((".", "*")):
        raise MeasurementError(f"{template} lacks its title line")
    text = "\n".join(body[1:])
    if COSIM in text:
        shutil.copy(os.path.join(root, "build", "rowel_timing_cosim"), folder)
        text = text.replace(COSIM, "./rowel_timing_cosim")
    name = os.path.splitext(os.path.basename(template))[0]
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(f"{body[0]}\n.include {header}\n.include {netlist}\n{text}\n")
    return deck


def run(deck, folder):
    """Runs ngspice in batch on deck, in folder, and returns its log."""
    log = os.path.splitext(deck)[0] + ".log"
    if shutil.which("ngspice") is None:
        raise MeasurementError("ngspice is not installed")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    failure = FAILURES.search(text)
    if failure:
        raise MeasurementError(f"ngspice reported '{failure.group(0).strip()}' on {deck}, see {log}")
    return text
