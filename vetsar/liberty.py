"""Register setup from the kit's sky130_fd_sc_hd Liberty files."""

import re
from pathlib import Path

NAME = re.compile(r"^sky130_fd_sc_hd__(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d+)\.lib$")


class LibertyError(Exception):
    pass


def corner_of(name):
    """(process, temp, vdd) of a library file name, or None for another kind of file."""
    match = NAME.match(name)
    if not match:
        return None
    process, minus, degrees, volts, hundredths = match.groups()
    return process, -int(degrees) if minus else int(degrees), float(f"{volts}.{hundredths}")


def nearest_library(folder, process, vdd, temp):
    """Library of the same process at the nearest temperature, then the nearest supply."""
    found = []
    for path in Path(folder).glob("*.lib"):
        corner = corner_of(path.name)
        if corner and corner[0] == process:
            found.append((abs(corner[1] - temp), abs(corner[2] - vdd), path.name, path))
    if not found:
        raise LibertyError(f"no {process} library in {folder}")
    return min(found)[-1]


def group(text, start):
    """Text of the brace group that opens at or after start."""
    opening = text.find("{", start)
    if opening < 0:
        raise LibertyError("a group has no body")
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise LibertyError("a group is not closed")


def setup_ns(path, cell, pin="D"):
    """Setup of a flop's data pin before its rising clock at the tables' first point (the fastest
    slews), the larger of the rise and fall constraints."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"no library {path}: {error}") from None
    where = text.find(f'cell ("{cell}")')
    if where < 0:
        raise LibertyError(f"{path} has no cell {cell}")
    body = group(text, where)
    where = body.find(f'pin ("{pin}")')
    if where < 0:
        raise LibertyError(f"{cell} has no pin {pin}")
    pin_body = group(body, where)
    values = []
    for match in re.finditer(r"\btiming\s*\(\s*\)", pin_body):
        timing = group(pin_body, match.end())
        if not re.search(r'timing_type\s*:\s*"setup_rising"', timing):
            continue
        for edge in ("rise", "fall"):
            table = re.search(rf"{edge}_constraint\s*\([^)]*\)\s*\{{[^}}]*?values\s*\(\s*\"\s*([-+\d.eE]+)", timing)
            if not table:
                raise LibertyError(f"{cell} pin {pin}: setup_rising has no {edge} table")
            values.append(float(table[1]))
    if not values:
        raise LibertyError(f"{cell} pin {pin} has no setup_rising timing")
    return max(values)
