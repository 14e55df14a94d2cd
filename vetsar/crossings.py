"""The converter bench at the crossings of the supply and temperature ranges, and their table."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from vetsar import ngspice

ROOT = Path(__file__).resolve().parent.parent


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    """A process at one end of supply and temperature; base is the configuration's corner of that
    process, which carries the passives at the same side (ss with res and cap high, ff low)."""

    process: str
    vdd: float
    temp: int

    @property
    def base(self):
        return {"ss": "ss_1v62_m20C", "ff": "ff_1v98_85C"}[self.process]

    @property
    def name(self):
        volts = f"{self.vdd:.2f}".replace(".", "v")
        degrees = f"m{-self.temp}" if self.temp < 0 else f"{self.temp}"
        return f"{self.process}_{volts}_{degrees}C"


# the configuration's own two corners run first
CROSSINGS = [Crossing("ss", 1.62, -20), Crossing("ff", 1.98, 85)]
CROSSINGS += [Crossing(process, vdd, temp) for process in ("ss", "ff") for vdd in (1.62, 1.98) for temp in (-20, 85)
              if Crossing(process, vdd, temp) not in CROSSINGS]

# (figure, heading, digits) in table order
COLUMNS = [
    ("code_error_lsb", "worst code error, LSB", 0),
    ("conversion_ns", "conversion, ns", 1),
    ("capture_margin_ns", "capture, ns", 3),
    ("setup_margin_ns", "setup, ns", 3),
    ("settle_margin_pct", "settling, %", 1),
    ("done_after_data_ns", "DONE after DATA, ns", 2),
]

# the gain bench's figures: the gain-trim code found at the process's trim point, and the gain at the
# crossing with both trims held
GAIN_COLUMNS = [
    ("gtrim_code", "GTRIM", 0),
    ("trimmed_gain_error_pct", "gain after trim, %", 2),
]

# reported, not judged: the converter's code error, whose row holds at the typical corner alone,
# and the gain-trim code
REPORTED = ("code_error_lsb",)
GAIN_REPORTED = ("gtrim_code",)


def limits(config=ROOT / "signoff/vetsar.toml", bench="converter"):
    """{figure: (min, max)} of one bench's rows of the configuration and the files it includes."""
    found = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
        if "include" in data:
            pending.append(ROOT / data["include"])
        for spec in data.get("spec", []):
            name, _, figure = spec["figure"].partition(".")
            if name == bench and ("min" in spec or "max" in spec):
                low, high = found.get(figure, (-math.inf, math.inf))
                found[figure] = (max(low, spec.get("min", -math.inf)), min(high, spec.get("max", math.inf)))
    return found


def figures(text, columns=COLUMNS):
    """The table's figures from a bench log; a missing or unreadable one is an error."""
    found = ngspice.measures(text)
    missing = [name for name, _, _ in columns if name not in found]
    if missing:
        raise CrossingError(f"the bench log lacks {', '.join(missing)}")
    return {name: found[name] for name, _, _ in columns}


def misses(found, bounds=None, columns=COLUMNS, reported=REPORTED):
    """Names of the figures outside their rows' bounds, but for those reported alone."""
    bounds = limits() if bounds is None else bounds
    missed = []
    for name, _, _ in columns:
        if name in reported or name not in bounds:
            continue
        low, high = bounds[name]
        value = found[name]
        if math.isnan(value) or not low <= value <= high:
            missed.append(name)
    return missed


def row(crossing, found, bounds=None, columns=COLUMNS, reported=REPORTED):
    cells = [f"{found[name]:+.{digits}f}" if name.endswith("gain_error_pct") else f"{found[name]:.{digits}f}"
             for name, _, digits in columns]
    missed = misses(found, bounds, columns, reported)
    verdict = "met" if not missed else "missed: " + ", ".join(missed)
    return f"| {crossing.process} | {crossing.vdd:.2f} | {crossing.temp} | " + " | ".join(cells) + f" | {verdict} |"


def document(rows, commit, bounds=None):
    bounds = limits() if bounds is None else bounds
    heads = " | ".join(heading for _, heading, _ in COLUMNS)
    rules = " | ".join("---:" for _ in COLUMNS)
    wanted = ", ".join(f"{heading.rsplit(',', 1)[0]} at least {bounds[name][0]:g}"
                       for name, heading, _ in COLUMNS if name in bounds and name not in ("code_error_lsb", "conversion_ns"))
    lines = [
        "# Converter at the crossings",
        "",
        "The converter bench (16 DC levels at code centres, 4 at the common-mode extremes and 1 uV above",
        "the 127/128 transition at both extremes, nominal devices) was run at the eight crossings of the",
        "supply and temperature ranges, with the comparator core extracted, the logic with its routed",
        "wiring and the other blocks from their schematics, and with",
        "the passives at the side of their process: ss with res and cap high, ff with res and cap low.",
        f"The figures come from `make crossings` at commit {commit}. The project's margin rows ask for {wanted},",
        f"and the conversion time is held to at most {bounds['conversion_ns'][1]:g} ns.",
        "",
        f"| process | VDD, V | temp, C | {heads} | margins |",
        f"|---|---:|---:| {rules} |---|",
    ]
    lines += [row(crossing, found, bounds) for crossing, found in rows]
    return "\n".join(lines) + "\n"


def gain_document(rows, commit, bounds=None):
    bounds = limits(bench="gain") if bounds is None else bounds
    heads = " | ".join(heading for _, heading, _ in GAIN_COLUMNS)
    rules = " | ".join("---:" for _ in GAIN_COLUMNS)
    low, high = bounds["trimmed_gain_error_pct"]
    lines = [
        "# Gain trim at the crossings",
        "",
        "The gain bench was run at the eight crossings of the supply and temperature ranges, with nominal",
        "devices, the comparator core extracted, the logic with its routed wiring and the other blocks",
        "from their schematics, and the passives at the side of their process. The die is trimmed as in",
        "production: offset at tt_1v80_27C, then gain at its own process, 1.8 V and 27 C (the 127/128",
        "transition, then GTRIM at 119.92 LSB above it, one conversion a step), so both crossings of a",
        "process start from the same code. With both trims held, the gain is then read at the crossing",
        "from the converter's own 127/128 and 247/248 transitions, each to 1/32 LSB, as the width of a",
        f"code against ideal. The figures come from `make crossings` at commit {commit}. The trimmed gain",
        f"must stay within {low:g} % to {high:g} %.",
        "",
        f"| process | VDD, V | temp, C | {heads} | row |",
        f"|---|---:|---:| {rules} |---|",
    ]
    lines += [row(crossing, found, bounds, GAIN_COLUMNS, GAIN_REPORTED) for crossing, found in rows]
    return "\n".join(lines) + "\n"
