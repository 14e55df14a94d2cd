"""Running ngspice decks from the command benches."""

import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|unable to open|too (few|many) parameters|could not find a valid modelname|"
                   r"undefined (parameter|subcircuit)|unknown subckt", re.I | re.M)


class SimulationError(Exception):
    pass


# passive sides as the rescap files name them, against the continuous parameter files
PASSIVE_SIDES = {"low": "low", "typical": "nom", "high": "high"}


def environment():
    """signoff's own .spiceinit (one thread, the kit's compatibility mode) where it is set."""
    return dict(os.environ, OPENBLAS_NUM_THREADS="1")


def workers(default=4):
    """Parallel ngspice runs for one bench: VETSAR_JOBS or the default, never more than the cores
    this process may run on, because signoff follows the CPU affinity and so must the bench."""
    text = os.environ.get("VETSAR_JOBS") or str(default)
    try:
        wanted = int(text)
    except ValueError:
        raise SimulationError(f"VETSAR_JOBS={text!r} is not a whole number") from None
    if wanted < 1:
        raise SimulationError(f"VETSAR_JOBS={wanted} asks for no worker")
    return min(wanted, len(os.sched_getaffinity(0)))


def run(deck, timeout_minutes=20):
    """Run a deck in its own folder; return the log text. Any error line or a bad exit raises."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                  stderr=subprocess.STDOUT, env=environment(), timeout=timeout_minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck} ran past {timeout_minutes} minutes") from None
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise SimulationError(f"{deck}: {reason}")
    return text


def header_lines():
    """Model header and cell netlist of the signoff run, or an error naming what is missing."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"run under signoff: {', '.join(missing)} not set")
    return [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']


def library_section(library, section, passives=None):
    """Lines of one section of the kit's combined library, with its includes as full paths.

    passives: (res, cap) sides as the kit's rescap files name them (low, typical, high), which
    replace the typical passives in the include paths, or None. Both the rescap files and the
    continuous parameters (where typical is nom) are replaced, since the MIM capacitance's corner
    is in the latter; a section that lacks either fails.
    Writing the includes out saves the several seconds that a .lib call spends parsing.
    """
    library = Path(library)
    found = re.search(rf"(?ms)^\.lib {section}\s*$(.*?)^\.endl", library.read_text())
    if not found:
        raise SimulationError(f"{library} has no section {section}")
    swaps = {}
    if passives:
        res, cap = passives
        if res not in PASSIVE_SIDES or cap not in PASSIVE_SIDES:
            raise SimulationError(f"passives {passives} are not among {PASSIVE_SIDES}")
        swaps = {"res_typical__cap_typical": f"res_{res}__cap_{cap}",
                 "parameters_res_nom.": f"parameters_res_{PASSIVE_SIDES[res]}.",
                 "parameters_cap_nom.": f"parameters_cap_{PASSIVE_SIDES[cap]}."}
    swapped = set()
    lines = []
    for line in found[1].splitlines():
        if line.lower().startswith(".include"):
            path = line.split()[1]
            for typical, side in swaps.items():
                if typical in path:
                    path = path.replace(typical, side)
                    swapped.add(typical)
            line = f".include {library.parent / path}"
        lines.append(line)
    if swapped != set(swaps):
        raise SimulationError(f"section {section} of {library} has no {', '.join(sorted(set(swaps) - swapped))}")
    return lines


def transient_cost(text):
    """(time points, Newton iterations) that ngspice's rusage printed for a transient run."""
    found = {}
    for key, name in (("timepoints", "Transient timepoints"), ("iterations", "Transient iterations")):
        counts = re.findall(rf"(?m)^\s*{name}\s*=\s*(\d+)\s*$", text)
        if len(counts) != 1:
            raise SimulationError(f"expected one '{name} = N' line, found {len(counts)}")
        found[key] = int(counts[0])
    return found["timepoints"], found["iterations"]


def measures(text):
    """{name: value} of 'name = number' lines; a measure that failed is absent."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([a-z_]\w*)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*(?:$|\s)", text, re.I):
        found[match[1].lower()] = float(match[2])
    return found
