"""Comparator offset and trim figures, and a long-lived ngspice session to take them.

Offset is the differential input INP - INN, in LSB, at which the decision flips: OUTP rises for
any input above it. A positive offset means INP must exceed INN by that much before OUTP rises.
"""

import csv
import io
import math
import re
import subprocess

import numpy as np

from vetsar import measure, ngspice

TRIM_CODES = 32
CENTRE_CODES = (15, 16)

# with the inputs shorted, a higher TRIM code lowers the offset, so OUTP rises and the code goes up
TRIM_RAISES_CODE = True

MARKER = "@@ready"

# faults that an interactive session reports without an error line
SESSION_FAULT = re.compile(r"no such command|is not available|interrupted due to error", re.I)


class Undecided(measure.MeasureError):
    """The comparator was still resolving when its outputs were read."""


class _Bracketed(Exception):
    def __init__(self, value):
        self.value = value


def find_flip(decide, guess, step, resolution, span):
    """Input at which decide() turns from False to True, to within resolution.

    The search starts at guess and steps outward, doubling the step, until the answer changes; it
    then bisects. decide() must be False below the flip and True above it. No flip within span of
    the guess is an error.

    An input that leaves the comparator undecided lies at the flip itself. It is answered with the
    inputs a quarter of the resolution to either side, and stands as the result when those two
    decide False and True; otherwise the search fails.
    """
    if step <= 0 or resolution <= 0:
        raise ValueError("step and resolution must be positive")

    def ask(value):
        try:
            return decide(value)
        except Undecided:
            if decide(value - resolution / 4) or not decide(value + resolution / 4):
                raise
            raise _Bracketed(value) from None

    try:
        return _search(ask, guess, step, resolution, span)
    except _Bracketed as found:
        return found.value


def _search(decide, guess, step, resolution, span):
    above = decide(guess)
    low, high = (None, guess) if above else (guess, None)
    distance = step
    while low is None or high is None:
        if distance > span:
            raise measure.MeasureError(f"no flip within {span} of {guess:.3f}")
        probe = guess - distance if above else guess + distance
        if decide(probe):
            high = probe
        else:
            low = probe
        distance *= 2
    while high - low > resolution:
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def narrow(decide, low, high, width):
    """Bisect a bracket whose low end decides False and high end True until it is at most width wide.

    An input that leaves the comparator undecided lies at the flip, and closes the bracket there.
    """
    if not low < high or width <= 0:
        raise ValueError("need low below high and a positive width")
    while high - low > width:
        middle = (low + high) / 2
        try:
            above = decide(middle)
        except Undecided:
            return middle, middle
        if above:
            high = middle
        else:
            low = middle
    return low, high


def regeneration_tau(overdrives, times):
    """Regeneration time constant from decision times at overdrives on one side of the flip point.

    A latch decides in T = T0 + tau ln(V0 / overdrive), so tau is the least-squares slope of T
    against ln(1 / overdrive). Overdrives must be positive and distinct, and T must grow as the
    overdrive shrinks.
    """
    try:
        overdrives = np.asarray(overdrives, dtype=float)
        times = np.asarray(times, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasureError("overdrives and decision times must be numbers") from None
    if overdrives.ndim != 1 or overdrives.shape != times.shape or overdrives.size < 2:
        raise measure.MeasureError(
            f"need two or more pairs of overdrive and time, got {overdrives.size} and {times.size}")
    if not (np.all(np.isfinite(overdrives)) and np.all(np.isfinite(times))):
        raise measure.MeasureError("an overdrive or decision time is not a number")
    if np.any(overdrives <= 0) or np.any(times <= 0):
        raise measure.MeasureError("overdrives and decision times must be positive")
    if np.unique(overdrives).size != overdrives.size:
        raise measure.MeasureError("overdrives must be distinct")
    order = np.argsort(-overdrives)
    if np.any(np.diff(times[order]) <= 0):
        raise measure.MeasureError("a smaller overdrive did not take longer to decide")
    return float(np.polyfit(-np.log(overdrives), times, 1)[0])


def slower_side(overdrives, above, below):
    """(tau above, tau below, the larger of the two) from decision times at the same overdrives on
    each side of the flip point, each side fitted by regeneration_tau."""
    if above is None or below is None:
        raise measure.MeasureError("need decision times on both sides of the flip point")
    sides = [regeneration_tau(overdrives, times) for times in (above, below)]
    return sides[0], sides[1], max(sides)


def predicted(offsets, code):
    """Offset expected at a trim code from the offsets of every code below it, or None for code 1.

    The trim units add, so a code lies one weight of its lowest set bit away from the code without
    that bit, and the weight is the last step measured on that bit alone. A power of two takes
    twice the weight of the bit below, as the array is binary.
    """
    if not 0 < code < TRIM_CODES or len(offsets) < code:
        raise ValueError(f"code {code} needs the offsets of codes 0 to {code - 1}")
    lowest = code & -code
    if code == 1:
        return None
    if code == lowest:
        return offsets[0] + 2 * (offsets[lowest >> 1] - offsets[0])
    pair = code - 2 * lowest
    return offsets[code - lowest] + offsets[pair] - offsets[pair - lowest]


def sweep(offset_at, resolution, weight_resolution, first_step, wide_step):
    """Offsets at the 32 trim codes from offset_at(code, guess, step, resolution), in code order.

    Code 0 is searched from zero with wide_step, code 1 from code 0 with first_step. Every other
    code starts at its predicted offset with half the resolution as its first step, which brackets
    the flip within half the resolution when the guess is that close. Code 0 and the powers of two
    are found to weight_resolution, since the guesses are built from them.
    """
    offsets = [offset_at(0, 0.0, wide_step, weight_resolution)]
    for code in range(1, TRIM_CODES):
        guess = predicted(offsets, code)
        single = code & (code - 1) == 0
        if guess is None:
            offsets.append(offset_at(code, offsets[0], first_step, weight_resolution))
        else:
            offsets.append(offset_at(code, guess, resolution / 2, weight_resolution if single else resolution))
    return offsets


def decision(values, vdd):
    """True for OUTP high, False for OUTN high, from the end of one comparator transient.

    Both outputs must sit at opposite rails and READY_N must be low, or the decision was not made.
    READY_N still high with neither output near its rail is undecided too: at ss_1v62_m20C and
    VDD/2 + 0.1 V an input within a few uV of the flip held the latch there for the whole 50 ns
    transient. READY_N high with an output at its rail is a fault of the ready detector.
    """
    try:
        outp, outn, ready = values["outp_end"], values["outn_end"], values["ready_end"]
    except KeyError as missing:
        raise measure.MeasureError(f"no {missing.args[0]} in the ngspice output") from None
    if ready > 0.2 * vdd:
        if max(outp, outn) < 0.8 * vdd:
            raise Undecided(f"READY_N still at {ready:.3f} V, OUTP {outp:.3f} V and OUTN {outn:.3f} V")
        raise measure.MeasureError(f"READY_N still at {ready:.3f} V, no decision")
    if outp > 0.8 * vdd and outn < 0.2 * vdd:
        return True
    if outn > 0.8 * vdd and outp < 0.2 * vdd:
        return False
    raise Undecided(f"OUTP {outp:.3f} V and OUTN {outn:.3f} V, no clean decision")


def trim_figures(offsets):
    """Largest step, mean step and full range of the offsets at the 32 trim codes, in LSB."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (TRIM_CODES,) or not np.all(np.isfinite(offsets)):
        raise measure.MeasureError(f"need {TRIM_CODES} finite offsets, got {offsets.size}")
    steps = np.diff(offsets)
    return {
        "trim_step_lsb": float(np.max(np.abs(steps))),
        "trim_gain": float(np.mean(steps)),
        "trim_range_lsb": float(abs(offsets[-1] - offsets[0])),
    }


def untrimmed(offsets):
    """Offset at the centre of the trim range, where the arrays on Di+ and Di- balance."""
    first, second = (offsets[code] for code in CENTRE_CODES)
    return (first + second) / 2


def corner_name(process, vdd, temp):
    """Corner name in signoff's form, tt_1v80_27C or ss_1v62_m20C."""
    return f"{process}_{vdd:.2f}".replace(".", "v") + f"_{'m' if temp < 0 else ''}{abs(temp):g}C"


def corner_header(library, process, seed, path, passives=None, vdd=1.8, temp=27):
    """One process of the kit's combined library at a supply and temperature, with this run's
    mismatch seed; passives: (res, cap) sides as the kit's rescap files name them, or None for
    typical."""
    section = f"{process}_mm" if seed else process
    try:
        body = ngspice.library_section(library, section, passives)
    except ngspice.SimulationError as error:
        raise measure.MeasureError(str(error)) from None
    title = corner_name(process, vdd, temp)
    if passives:
        title += f", res {passives[0]}, cap {passives[1]}"
    if seed:
        title += f", sample seed {seed}"
    lines = [f"* {title}", *body, f".option seed={seed or 1}", f".temp {temp:g}", f".param vdd={vdd:g}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def typical_header(library, seed, path):
    """tt at 1.8 V and 27 C from the kit's combined library, with this run's mismatch seed."""
    return corner_header(library, "tt", seed, path)


def cell_ports(kit_text, cells):
    """Port names of the kit's standard cells, by cell name."""
    ports = {}
    for match in re.finditer(r"(?mi)^\.subckt\s+(\S+)\s+([^\n]*)", kit_text):
        if match[1].lower() in cells:
            ports[match[1].lower()] = match[2].split()
    missing = set(cells) - set(ports)
    if missing:
        raise measure.MeasureError(f"the kit's cell netlist lacks {', '.join(sorted(missing))}")
    return ports


def net_loads(netlist_text, nets, kit_text, prefix):
    """Bench copies of the kit cells and wire capacitors that hang on nets in a netlist.

    Each cell keeps its pin on the net; every other input is tied low and each output floats, and
    the supply pins go to vdd and 0. Nets are matched without regard to case.
    """
    wanted = {net.lower() for net in nets}
    outputs = {"x", "y", "q", "q_n", "cout", "sum", "hi", "lo", "gclk", "z"}
    supplies = {"vgnd": "0", "vnb": "0", "vpb": "vdd", "vpwr": "vdd"}
    joined = re.sub(r"\n\+", " ", netlist_text)
    instances = []
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) < 3 or not ({field.lower() for field in fields[1:]} & wanted):
            continue
        if fields[0][0].lower() == "c" and len(fields) == 4:
            nodes = ["0" if node.lower() == "vss" else node.lower() for node in fields[1:3]]
            instances.append((fields[0], None, nodes, fields[3]))
        elif fields[0][0].lower() == "x" and fields[-1].lower().startswith("sky130_fd_sc_hd__"):
            instances.append((fields[0], fields[-1].lower(), fields[1:-1], None))
    ports = cell_ports(kit_text, {cell for _, cell, _, _ in instances if cell})
    lines = []
    for original, cell, pins, value in instances:
        name = f"{original[0]}{prefix}_{original[1:]}"
        if cell is None:
            lines.append(f"{name} {' '.join(pins)} {value}")
            continue
        if len(pins) != len(ports[cell]):
            raise measure.MeasureError(f"{name}: {len(pins)} pins for {cell}, which has {len(ports[cell])}")
        nodes = []
        for port, pin in zip(ports[cell], pins):
            if pin.lower() in wanted:
                nodes.append(pin.lower())
            elif port.lower() in supplies:
                nodes.append(supplies[port.lower()])
            elif port.lower() in outputs:
                nodes.append(f"{name[1:]}_{port.lower()}")
            else:
                nodes.append("0")
        lines.append(f"{name} {' '.join(nodes)} {cell}")
    return lines


class Session:
    """One ngspice process in pipe mode, fed a command at a time."""

    def __init__(self, folder):
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        env=ngspice.environment())
        self.log = open(folder / "session.log", "w")
        self.command("set num_threads=1\nset noinit")

    def command(self, text):
        """Run commands; return what they printed. An error line or an exit of ngspice raises."""
        self.log.write(text + "\n")
        self.process.stdin.write(f"{text}\necho {MARKER}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                last = next((line.strip() for line in reversed(lines) if line.strip()), "no output")
                raise ngspice.SimulationError(f"ngspice ended during: {text.splitlines()[0]} ({last})")
            if line.strip() == MARKER:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        found = [line.strip() for line in lines if ngspice.ERROR.search(line) or SESSION_FAULT.search(line)]
        if found:
            raise ngspice.SimulationError(f"{text.splitlines()[0]}: {found[0]}")
        return output

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()


def figure_text(value):
    return "nan" if value is None or not math.isfinite(value) else f"{value:.4f}"


COMMON_MODE_RUN = re.compile(r"^(\S+) vcm_shift=([-+]?[\d.]+) sample (\d+)$")


def common_mode_extremes(values_csv, row, samples, corners, shifts):
    """Lowest and highest value of a row at each corner and common-mode shift, from signoff's values.csv.

    Every corner, shift and sample 1 to samples must appear exactly once with a finite value.
    Returns {(corner, shift): (lowest, highest)}.
    """
    found = {}
    try:
        records = list(csv.DictReader(io.StringIO(values_csv)))
        for record in records:
            if record["row"] != row:
                continue
            where = COMMON_MODE_RUN.match(record["where"])
            if not where:
                raise measure.MeasureError(f"{row}: a run at {record['where']!r} names no shift and sample")
            key = (where[1], float(where[2]), int(where[3]))
            if key in found:
                raise measure.MeasureError(f"{row}: {record['where']} appears twice")
            found[key] = float(record["value"])
    except (KeyError, TypeError, ValueError, csv.Error) as error:
        raise measure.MeasureError(f"{row}: values table unreadable ({error})") from None
    extremes = {}
    for corner in corners:
        for shift in shifts:
            values = [found.get((corner, float(shift), sample)) for sample in range(1, samples + 1)]
            missing = [sample for sample, value in enumerate(values, 1) if value is None or not math.isfinite(value)]
            if missing:
                raise measure.MeasureError(f"{row} at {corner}, shift {shift:+g} V: no value for sample {missing[0]}")
            extremes[(corner, float(shift))] = (min(values), max(values))
    extra = [key for key in found if key[:2] not in extremes or not 0 < key[2] <= samples]
    if extra:
        raise measure.MeasureError(f"{row}: a run that was not asked for, {extra[0]}")
    return extremes
