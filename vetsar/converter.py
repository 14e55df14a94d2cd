"""Transient decks of the whole converter, and the figures read from their waveforms."""

import os
from time import monotonic
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from vetsar import blocks, liberty, measure, ngspice, offset, trim

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEVELS = ["spice/vetsar_dac_array.spice", "spice/vetsar_core.spice", "build/logic/vetsar_sar.spice", "spice/vetsar.spice"]

LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
REGISTER_CELLS = ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1")

# the Liberty hold of both flops is below zero at every corner, so a small positive one is taken
HOLD_NS = 0.05

# step control of the long decks: a coarse ceiling, and inside each fine window a pacing network
# that holds the step at or under FINE_STEP_NS (see pacing)
FINE_STEP_NS = 0.1
COARSE_STEP_NS = 1.0
PACE_HZ = 1.8e9
PACE_RAMP_NS = 2.0

# gain-trim code of the untrimmed design
GTRIM_UNTRIMMED = 16

# saved by a run that stops at the MSB
MSB_PROBES = ("clk", "xdut.ready_n", "xdut.dacp6", "xdut.dacp7")

# A run stopped at the MSB starts from the operating point with CLK high, where the top plates
# already hold the input, so it tracks for 3 ns where a conversion tracks for 10 ns; the searches
# found the transitions to within 1.2 uV both ways (simulation-time page, MSB searches)
MSB_TRACK_NS = 3.0


def partial_probes(bit):
    """Nets saved by a run that ends once the given bit is captured: the MSB_PROBES of the MSB."""
    return ("clk", "xdut.ready_n", *(f"xdut.dacp{line}" for line in range(bit - 1, 8)))


# probed nets inside the macro
CAPTURE_CLOCK = "xdut.xlogic.cap_clk"
FIRST_STAGE = ("xdut.xcore.dip", "xdut.xcore.din")
LOGIC_NETLIST = ROOT / "build/logic/vetsar_sar.spice"


def register_data_map(netlist=LOGIC_NETLIST):
    """{flop output: (probe of its D pin, probe of its clock)} for the code and DATA flops.

    Synthesis names these nets itself, so they are looked up by the flop's output (code_K or DATAK).
    A net that is a port of the logic is probed at the macro's level, where it has that name.
    """
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"no logic netlist: {error}") from None
    ports, in_header = set(), False
    for line in lines:
        fields = line.split()
        if fields[:1] == [".subckt"]:
            ports.update(fields[2:])
            in_header = True
        elif in_header and fields[:1] == ["+"]:
            ports.update(fields[1:])
        else:
            in_header = False

    def probe(net):
        return f"xdut.{net.lower()}" if net in ports else f"xdut.xlogic.{net.lower()}"

    flops = {}
    for line in lines:
        fields = line.split()
        if len(fields) == 10 and fields[-1] in ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1"):
            clock, data, output = fields[1], fields[2], fields[8]
            if output.startswith("code_") or output.startswith("DATA"):
                flops[output] = (probe(data), probe(clock))
    if len(flops) != 16:
        raise measure.MeasureError(f"{netlist}: found {len(flops)} code and DATA flops, not 16")
    return flops


def register_setup(process, vdd, temp):
    """(setup in ns, library file name): the larger setup of the register flops in the library
    nearest the corner."""
    library = liberty.nearest_library(LIBERTY, process, vdd, temp)
    return max(liberty.setup_ns(library, cell) for cell in REGISTER_CELLS), library.name


def corner_setup():
    """register_setup at the corner of the signoff run."""
    missing = [name for name in ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(name)]
    if missing:
        raise ngspice.SimulationError(f"run under signoff: {', '.join(missing)} not set")
    return register_setup(os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                          float(os.environ["SIGNOFF_TEMP"]))


def register_clocks(flops):
    """Probe names of the clocks of the flops in a register_data_map."""
    return sorted({clock for _, clock in flops.values()})


@dataclass
class Conversion:
    """One conversion: the input, the stimulus timing, and after the run what was read back."""

    name: str
    vdiff: float
    vcm_shift: float = 0.0
    trim: int = 16
    gtrim: int = GTRIM_UNTRIMMED
    track_ns: float = 10.0
    stop_ns: float = 400.0
    code: int = None
    conversion_ns: float = None
    capture: list = field(default_factory=list)
    setup: list = field(default_factory=list)
    settle: list = field(default_factory=list)
    dac_error_lsb: float = None
    done_after_data_ns: float = None
    largest_step_ns: float = None
    run_seconds: float = None
    timepoints: int = None
    iterations: int = None


def probes():
    flops = register_data_map()
    register_data = [flops[name][0] for name in sorted(flops)]
    bits = [f"data{bit}" for bit in range(8)] + [f"xdut.dacp{bit}" for bit in range(8)]
    names = ["clk", "done", "xdut.clkc", "xdut.ready_n", "xdut.outp", "xdut.topp", "xdut.topn", CAPTURE_CLOCK,
             *register_clocks(flops), *FIRST_STAGE, *register_data, *bits]
    # a D pin may be a net probed already (OUTP feeds DATA0), and each is saved once
    return list(dict.fromkeys(names))


def columns():
    return [f"v({name})" for name in probes()]


def pacing(windows, conversions=(), vdd=None):
    """Deck lines that hold the simulator's step near FINE_STEP_NS inside windows [(start_ns, stop_ns)],
    and inside conversions [(start_ns, stop_ns)] until DONE has risen from half to three quarters of vdd.

    ngspice has one step ceiling for a whole transient, and every breakpoint cuts the next step
    tenfold, so neither can refine the step in windows alone. Two isolated capacitors are driven
    instead, in quadrature, with a sine on a large offset; their truncation error bounds the step
    nearly evenly through the cycle. The sine ramps in over PACE_RAMP_NS before each window. The
    sources read DONE but load nothing of the macro."""
    ramp = PACE_RAMP_NS

    def gate(spans):
        return " + ".join(f"min(max((time-{start - ramp:g}n)/{ramp:g}n,0),1)*min(max(({stop + ramp:g}n-time)/{ramp:g}n,0),1)"
                          for start, stop in spans) or "0"

    lines = ["* step pacing, isolated from the macro", f".func fine(time) = '{gate(windows)}'"]
    amplitude = "fine(time)"
    if conversions:
        lines.append(f".func converting(time) = '{gate(conversions)}'")
        amplitude = f"(fine(time) + converting(time)*min(max(3-4*v(done)/{vdd:g},0),1))"
    for index, wave in enumerate(("sin", "cos")):
        lines += [f"bpace{index} pace{index} 0 v = '10 + {amplitude}*{wave}({2 * 3.141592653589793 * PACE_HZ:.6g}*time)'",
                  f"cpace{index} pace{index} 0 1p"]
    return lines


def stimulus(vdd, inputs, clock, trim, includes, title, stop_at_done=False, fine_windows=None, stop_at_msb=False,
             conversion_windows=(), gtrim=GTRIM_UNTRIMMED, stop_at_bit=None):
    """Deck text around the macro. inputs: [(time_ns, vp, vn)]; clock: [(time_ns, volts)];
    fine_windows: [(start_ns, stop_ns)] of a long deck, which is stepped coarsely outside them, and
    conversion_windows those that end early at DONE. stop_at_msb ends the run 1 ns after the first
    capture and saves only MSB_PROBES."""
    def pwl(points):
        return " ".join(f"{time}n {volts:.9f}" for time, volts in points)

    trims = [(trim >> bit) & 1 for bit in range(5)]
    gains = [(gtrim >> bit) & 1 for bit in range(5)]
    if stop_at_msb:
        stop_at_bit = 7
    saved = " ".join(f"v({name})" for name in (partial_probes(stop_at_bit) if stop_at_bit else probes()))
    lines = [f"* {title}", *includes]
    lines += [f'.include "{ROOT / path}"' for path in LEVELS]
    lines += [f'.include "{KIT_CELLS}"', "",
              "* supply and inputs through the 1 kohm source", f"vsupply vdd 0 {vdd}",
              f"vinp inp_source 0 pwl({pwl([(time, vp) for time, vp, _ in inputs])})", "rinp inp_source inp 1k",
              f"vinn inn_source 0 pwl({pwl([(time, vn) for time, _, vn in inputs])})", "rinn inn_source inn 1k", "",
              "* sample clock with 1 ns edges through a kit buffer",
              f"vclock clk_source 0 pwl({pwl(clock)})",
              "xclockbuffer clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
              # The operating point can leave a flop between the rails (DONE's flag at ss_1v62_m20C for
              # code 72), and a CLK high does not clear DONE's flag, so RST_N is pulsed while CLK is high.
              "* reset, released while CLK is high",
              f"vreset rst_n 0 pwl(0n 0 0.5n 0 1n {vdd})"]
    lines += [f"vtrim{bit} trim{bit} 0 {vdd * level}" for bit, level in enumerate(trims)]
    lines += [f"vgtrim{bit} gtrim{bit} 0 {vdd * level}" for bit, level in enumerate(gains)]
    lines += ["", "xdut inp inn clk rst_n trim0 trim1 trim2 trim3 trim4 gtrim0 gtrim1 gtrim2 gtrim3 gtrim4",
              "+ data0 data1 data2 data3 data4 data5 data6 data7 done vdd 0 vetsar", ""]
    lines += [f"cload{bit} data{bit} 0 5f" for bit in range(8)] + ["cloaddone done 0 5f", ""]
    stop = max(time for time, _ in clock)
    # Step control, against a 0.025 ns ceiling with trtol=1 at ss_1v62_m20C (conversion 75.6 ns,
    # settling margin 37.0 %): a 0.05 ns ceiling at the default trtol gives 76.6 ns and 38.1 % in
    # 8,700 Newton iterations, trtol=1 with a 0.1 ns ceiling 76.4 ns and 37.8 % in 11,900. The default
    # trtol with a 0.1 ns ceiling overstated the margin by 8 points, and a 0.5 ns ceiling moved a
    # code. A back-to-back sequence spends most of its time tracking, so it takes trtol=1 with the
    # 0.1 ns step inside its conversion windows alone, each closed by DONE; a single conversion
    # tracks for 10 ns and takes 0.05 ns throughout.
    if fine_windows or conversion_windows:
        lines += pacing(fine_windows or [], conversion_windows, vdd) + [""]
        options, step, ceiling = ".option klu bypass=1 trtol=1", f"{FINE_STEP_NS}n", f"{COARSE_STEP_NS}n"
    else:
        options, step, ceiling = ".option klu bypass=1", "0.05n", "0.05n"
    lines += [options, f".save {saved}", f".tran {step} {stop}n 0 {ceiling}", "", ".control"]
    if stop_at_done:
        lines.append(f"stop when v(done) > {0.5 * vdd:.3f}")
    if stop_at_bit:
        # the capture of a bit sets the bit below it for its trial, while the DACP lines above hold the code
        lines += [f"stop when v(xdut.dacp{stop_at_bit - 1}) > {0.5 * vdd:.3f}", "run",
                  "let read_at = time[length(time) - 1] + 1n",
                  "delete all", "stop when time > $&read_at", "resume"]
    else:
        lines.append("run")
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata wave.txt {saved}", "rusage traniter tranpoints", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(conversion, vdd, includes, stop_at_msb=False):
    """One conversion of a DC level, tracked from the operating point, run until DONE or, with
    stop_at_msb, until the MSB is in the code register."""
    vp = vdd / 2 + conversion.vcm_shift + conversion.vdiff / 2
    vn = vdd / 2 + conversion.vcm_shift - conversion.vdiff / 2
    edge = conversion.track_ns
    clock = [(0, vdd), (edge, vdd), (edge + 1, 0.0), (conversion.stop_ns, 0.0)]
    inputs = [(0, vp, vn), (conversion.stop_ns, vp, vn)]
    title = f"converter, {conversion.name}{', MSB' if stop_at_msb else ''}"
    return stimulus(vdd, inputs, clock, conversion.trim, includes, title, stop_at_done=not stop_at_msb,
                    stop_at_msb=stop_at_msb, gtrim=conversion.gtrim)


def partial_deck(conversion, vdd, includes, bit):
    """One conversion of a DC level that ends 1 ns after the given bit is captured."""
    vp = vdd / 2 + conversion.vcm_shift + conversion.vdiff / 2
    vn = vdd / 2 + conversion.vcm_shift - conversion.vdiff / 2
    edge = conversion.track_ns
    clock = [(0, vdd), (edge, vdd), (edge + 1, 0.0), (conversion.stop_ns, 0.0)]
    inputs = [(0, vp, vn), (conversion.stop_ns, vp, vn)]
    return stimulus(vdd, inputs, clock, conversion.trim, includes, f"converter, {conversion.name}, to bit {bit}",
                    stop_at_bit=bit, gtrim=conversion.gtrim)


def partial_code(table, vdd, bit):
    """The code's bits from the MSB down to the given bit, from a run of partial_deck, as the lowest
    code they allow (bits below it zero)."""
    if table[f"v(xdut.dacp{bit - 1})"][-1] < 0.9 * vdd:
        raise measure.MeasureError(f"the run ended before bit {bit} was captured")
    code = 0
    for line in range(bit, 8):
        level = table[f"v(xdut.dacp{line})"][-1]
        if 0.1 * vdd < level < 0.9 * vdd:
            raise measure.MeasureError(f"DACP{line} at {level:.3f} V, no clean bit")
        code |= (level > 0.5 * vdd) << line
    return code


def msb_deck(conversion, vdd, includes):
    return deck(conversion, vdd, includes, stop_at_msb=True)


def msb(table, vdd):
    """The first decision, from a run of msb_deck: whether the code is 128 or above.

    The run must have ended after the first capture, with DACP6 set for the second trial.
    """
    if table["v(xdut.dacp6)"][-1] < 0.9 * vdd:
        raise measure.MeasureError("the run ended before the first capture")
    level = table["v(xdut.dacp7)"][-1]
    if 0.1 * vdd < level < 0.9 * vdd:
        raise measure.MeasureError(f"DACP7 at {level:.3f} V, no clean MSB")
    return level > 0.5 * vdd


def session_deck(vdd, includes, title, track_ns=MSB_TRACK_NS, bit=7):
    """(deck text, tran command) of partial_deck for an MsbSession: DC inputs, and no control block."""
    text = partial_deck(Conversion(title, 0.0, track_ns=track_ns), vdd, includes, bit)
    lines, tran = [], None
    for line in text[:text.index(".control")].splitlines():
        name = " ".join(line.split()[:2])
        if name in ("vinp inp_source", "vinn inn_source"):
            line = f"{name} 0 dc {vdd / 2:.9f}"
        elif line.startswith(".tran "):
            tran = line[1:]
            continue
        lines.append(line)
    return "\n".join(lines + [".end"]) + "\n", tran


class MsbSession:
    """Runs of one circuit stopped at the MSB, or once the given bit is captured, in one ngspice
    session, so that the netlist is read once.

    The inputs become DC sources; each run alters them and the trim and gain-trim pins, and reruns
    the transient from its own operating point, exactly as a deck of partial_deck would."""

    def __init__(self, folder, vdd, includes, title, track_ns=MSB_TRACK_NS, bit=7):
        self.folder, self.vdd, self.bit = Path(folder), vdd, bit
        self.timepoints = self.iterations = 0
        self.folder.mkdir(parents=True, exist_ok=True)
        text, self.tran = session_deck(vdd, includes, title, track_ns, bit)
        (self.folder / "msb.sp").write_text(text)
        self.session = offset.Session(self.folder)
        self.session.command("source msb.sp\nset wr_singlescale\nset wr_vecnames\noption numdgt=9")
        self.probes = partial_probes(bit)
        self.saved = " ".join(f"v({name})" for name in self.probes)

    def run(self, conversion):
        """(table of the saved probes, time points, Newton iterations) of one stopped conversion."""
        vp = self.vdd / 2 + conversion.vcm_shift + conversion.vdiff / 2
        vn = self.vdd / 2 + conversion.vcm_shift - conversion.vdiff / 2
        pins = [f"alter vtrim{bit} dc = {self.vdd * ((conversion.trim >> bit) & 1)}" for bit in range(5)]
        pins += [f"alter vgtrim{bit} dc = {self.vdd * ((conversion.gtrim >> bit) & 1)}" for bit in range(5)]
        trims = "\n".join(pins)
        wave = f"{conversion.name}.txt"
        output = self.session.command(
            f"alter vinp dc = {vp:.9f}\nalter vinn dc = {vn:.9f}\n{trims}\ndestroy all\ndelete all\n"
            f"stop when v(xdut.dacp{self.bit - 1}) > {0.5 * self.vdd:.3f}\n{self.tran}\n"
            "let read_at = time[length(time) - 1] + 1n\ndelete all\nstop when time > $&read_at\nresume\n"
            f"wrdata {wave} {self.saved}\nrusage traniter tranpoints")
        # rusage counts over the whole session
        timepoints, iterations = ngspice.transient_cost(output)
        spent = (timepoints - self.timepoints, iterations - self.iterations)
        self.timepoints, self.iterations = timepoints, iterations
        return measure.read_table(self.folder / wave, [f"v({name})" for name in self.probes]), *spent

    def close(self):
        self.session.close()


def offset_trim(folder, includes, vdd, raises_code):
    """(TRIM code, [(code, high)]): the production offset trim on transistors, inputs shorted, one
    conversion a step. With the inputs shorted only the MSB tells 128 and above from 127 and below,
    so each conversion stops once the MSB is captured, all in one session."""
    steps = []
    session = MsbSession(Path(folder) / "trim", vdd, includes, "offset trim")

    def convert(code):
        table, _, _ = session.run(Conversion(f"trim{len(steps)}", 0.0, 0.0, code))
        high = msb(table, vdd)
        steps.append((code, high))
        return trim.MID_CODE if high else trim.MID_CODE - 1

    try:
        return trim.search(convert, votes=1, raises_code=raises_code), steps
    finally:
        session.close()


# the decision of bit 3 alone tells 247 from 248 once bits 7 to 4 are set, so the gain search's
# conversions stop there
GAIN_BIT = 3


def gain_trim(folder, includes, vdd, held, log):
    """(GTRIM code, transition input): the production gain trim on transistors with TRIM held, one
    conversion a step, the first decisions in one session and the conversions to bit 3 in another.
    log(text) takes a line for each run."""
    lsb = measure.lsb(vdd)
    first = MsbSession(Path(folder) / "gain_transition", vdd, includes, "gain trim, 127/128 transition")
    search = MsbSession(Path(folder) / "gain_search", vdd, includes, "gain trim, GTRIM search", bit=GAIN_BIT)
    runs = []

    def note(text):
        runs.append(text)
        log(text)

    def first_high(vdiff):
        table, _, _ = first.run(Conversion(f"transition{len(runs):02d}", vdiff, 0.0, held, gtrim=trim.GTRIM_UNTRIMMED))
        high = msb(table, vdd)
        note(f"{vdiff / lsb:+.4f} LSB {'high' if high else 'low'}")
        return high

    def convert(vdiff, gtrim):
        table, _, _ = search.run(Conversion(f"search{len(runs):02d}", vdiff, 0.0, held, gtrim=gtrim))
        code = partial_code(table, vdd, GAIN_BIT)
        note(f"GTRIM={gtrim} reads {code} to {code + 2 ** GAIN_BIT - 1}")
        return code

    try:
        return trim.gain_trim(first_high, convert, lsb)
    finally:
        first.close()
        search.close()


# both trims take place at 1.8 V
TRIM_VDD = 1.8


def production_trim(folder, log):
    """(TRIM, GTRIM) of this run's die as production trims it on transistors: the offset at tt, 1.8 V
    and 27 C, then with TRIM held the gain at the die's own process, 1.8 V and 27 C. log(text) takes
    a line for each step."""
    held, steps = offset_trim(folder, blocks.typical_includes(folder), TRIM_VDD, offset.TRIM_RAISES_CODE)
    for code, high in steps:
        log(f"trim step: TRIM={code:2d} gives code {'128 or above' if high else '127 or below'}")
    gain_held, transition = gain_trim(folder, blocks.trim_point_includes(folder), TRIM_VDD, held,
                                      lambda text: log(f"gain trim step: {text}"))
    log(f"gain trim: 127/128 transition at {transition / measure.lsb(TRIM_VDD):+.4f} LSB, GTRIM={gain_held}")
    return held, gain_held


# the 247/248 transition lies 120 LSB above the 127/128 one on an ideal transfer
GAIN_SPAN_LSB = 120


def transfer_gain(folder, includes, vdd, held, gain_held, log):
    """Gain error in % (a code's width against ideal, the dac_gain bench's sign) from the converter's
    own 127/128 and 247/248 transitions with TRIM and GTRIM held, each found as the production trim
    finds the first, to 1/32 LSB; first decisions in one session and conversions to bit 3 in another."""
    lsb = measure.lsb(vdd)
    first = MsbSession(Path(folder) / "transfer_low", vdd, includes, "transfer, 127/128 transition")
    upper = MsbSession(Path(folder) / "transfer_high", vdd, includes, "transfer, 247/248 transition", bit=GAIN_BIT)
    runs = []

    def low_high(vdiff):
        table, _, _ = first.run(Conversion(f"low{len(runs):02d}", vdiff, 0.0, held, gtrim=gain_held))
        runs.append(vdiff)
        return msb(table, vdd)

    def top_high(shift, base):
        table, _, _ = upper.run(Conversion(f"high{len(runs):02d}", base + GAIN_SPAN_LSB * lsb + shift, 0.0, held,
                                           gtrim=gain_held))
        runs.append(shift)
        return partial_code(table, vdd, GAIN_BIT) >= trim.GAIN_CODE

    try:
        low = trim.find_transition(low_high, lsb)
        shift = trim.find_transition(lambda step: top_high(step, low), lsb)
    finally:
        first.close()
        upper.close()
    log(f"127/128 at {low / lsb:+.4f} LSB, 247/248 at {GAIN_SPAN_LSB + shift / lsb:+.4f} LSB above it, {len(runs)} runs")
    return 100 * shift / (GAIN_SPAN_LSB * lsb)


# transition search: bisected to 1 uV, bracketed from the ideal transition in quarter-LSB steps
TRANSITION_RESOLUTION_V = 1e-6
TRANSITION_FIRST_STEP_LSB = 0.25
TRANSITION_SPAN_LSB = 4.0


def transition(name, vcm_shift, vdd, folder, includes, trim=16, track_ns=MSB_TRACK_NS):
    """(vdiff, steps): the differential input at which the first decision turns from 127 and below
    to 128 and above, to within TRANSITION_RESOLUTION_V, and the [(vdiff, high)] of every run.

    Each run stops once the MSB is captured, and all of them run in one ngspice session. Within
    about 1 uV of its trip point a noiseless transient decides from numerical error, so the search
    ends there and the answer stands for the transition, not for a decision time.
    """
    steps = []
    session = MsbSession(Path(folder) / name, vdd, includes, name, track_ns)

    def decide(vdiff):
        table, _, _ = session.run(Conversion(f"{name}{len(steps):02d}", vdiff, vcm_shift, trim))
        high = msb(table, vdd)
        steps.append((vdiff, high))
        return high

    lsb = measure.lsb(vdd)
    try:
        found = offset.find_flip(decide, 0.0, TRANSITION_FIRST_STEP_LSB * lsb, TRANSITION_RESOLUTION_V,
                                 TRANSITION_SPAN_LSB * lsb)
    finally:
        session.close()
    return found, steps


# a conversion window may take most of the 130 ns low phase: with mismatch at ss_1v62_m20C a
# conversion reached 101.7 ns
def sequence_deck(vdiffs, vdd, vcm_shift, trim, includes, period_ns=250, high_ns=120, window_ns=125,
                  gtrim=GTRIM_UNTRIMMED):
    """Back-to-back conversions: each level steps in as its tracking phase starts. The step is fine
    from 2 ns before each sample edge until DONE, for window_ns after the edge at most, and for
    12 ns after each CLK rise."""
    vcm = vdd / 2 + vcm_shift
    inputs, clock, windows, conversions = [], [(0, vdd)], [], []
    for index, vdiff in enumerate(vdiffs):
        start = index * period_ns
        if index:
            previous = vdiffs[index - 1]
            inputs.append((start, vcm + previous / 2, vcm - previous / 2))
            clock += [(start, 0.0), (start + 1, vdd)]
            windows.append((start - 1, start + 12))
        inputs.append((start + 1 if index else 0, vcm + vdiff / 2, vcm - vdiff / 2))
        clock += [(start + high_ns, vdd), (start + high_ns + 1, 0.0)]
        conversions.append((start + high_ns - 2, start + high_ns + window_ns))
    stop = len(vdiffs) * period_ns
    inputs.append((stop, vcm + vdiffs[-1] / 2, vcm - vdiffs[-1] / 2))
    clock.append((stop, 0.0))
    return stimulus(vdd, inputs, clock, trim, includes, f"converter, {len(vdiffs)} conversions back to back",
                    fine_windows=windows, conversion_windows=conversions, gtrim=gtrim)


def sequence_codes(table, vdd, count, period_ns=250, high_ns=120):
    """(code, conversion_ns) of each period, read just before the next tracking phase."""
    time = table["time"]
    done_rises = measure.crossings(time, table["v(done)"], vdd / 2, "rise")
    results = []
    for index in range(count):
        edge = (index * period_ns + high_ns + 0.5) * 1e-9
        end = (index + 1) * period_ns * 1e-9 - 2e-9
        done = [t for t in done_rises if edge < t < end]
        if not done:
            results.append((None, float("nan")))
            continue
        levels = [float(measure.np.interp(end, time, table[f"v(data{bit})"])) for bit in range(8)]
        results.append((measure.bus_code(levels, vdd), (done[0] - edge) * 1e9))
    return results


def sequence_conversions(table, vdiffs, vdd, setup_ns, period_ns=250, high_ns=120, window_ns=125):
    """Each period of a back-to-back run evaluated as one conversion, with the largest simulator
    step from its sample edge to DONE (the whole window if DONE never comes) in .largest_step_ns."""
    time = table["time"]
    done = []
    for index, vdiff in enumerate(vdiffs):
        start, stop = index * period_ns * 1e-9, (index + 1) * period_ns * 1e-9
        inside = (time >= start) & (time < stop)
        part = {name: values[inside] for name, values in table.items()}
        conversion = evaluate(Conversion(f"level{index}", vdiff), part, vdd, setup_ns)
        edge = start + high_ns * 1e-9
        finish = edge + conversion.conversion_ns * 1e-9 if conversion.conversion_ns == conversion.conversion_ns \
            else edge + window_ns * 1e-9
        if finish > edge + window_ns * 1e-9:
            raise measure.MeasureError(f"level {index}: DONE came after the fine-step window")
        conversion.largest_step_ns = measure.largest_step(time, edge, finish) * 1e9
        if conversion.largest_step_ns > 1.1 * FINE_STEP_NS:
            raise measure.MeasureError(f"level {index}: a step of {conversion.largest_step_ns:.3f} ns inside "
                                       f"the conversion, over the {FINE_STEP_NS} ns the margins were checked at")
        done.append(conversion)
    return done


def evaluate(conversion, table, vdd, setup_ns):
    """Fill in the code, timing and margins of a finished run, against a register setup in ns."""
    time = table["time"]
    half = vdd / 2
    sample_edge = measure.crossings(time, table["v(clk)"], half, "fall")
    if len(sample_edge) != 1:
        raise measure.MeasureError(f"{conversion.name}: expected one sample edge, saw {len(sample_edge)}")
    done = measure.crossings(time, table["v(done)"], half, "rise")
    conversion.code = measure.bus_code([table[f"v(data{bit})"][-1] for bit in range(8)], vdd)
    conversion.conversion_ns = (done[0] - sample_edge[0]) * 1e9 if len(done) else float("nan")
    ready_falls = measure.crossings(time, table["v(xdut.ready_n)"], half, "fall")
    clkc_falls = measure.crossings(time, table["v(xdut.clkc)"], half, "fall")
    clkc_rises = measure.crossings(time, table["v(xdut.clkc)"], half, "rise")
    if len(ready_falls) != 8:
        raise measure.MeasureError(f"{conversion.name}: {len(ready_falls)} decisions, not 8")
    flops = register_data_map()
    edges = {clock: measure.crossings(time, table[f"v({clock})"], half, "rise") for clock in register_clocks(flops)}
    captures = edges[CAPTURE_CLOCK]
    hold, setup = HOLD_NS * 1e-9, setup_ns * 1e-9
    # every decision is held for the capture clock; the last also for the result register's clock
    margins = measure.capture_margins(ready_falls, captures, clkc_falls, hold)
    result_clock = flops["DATA0"][1]
    if result_clock != CAPTURE_CLOCK:
        margins += measure.capture_margins(ready_falls[-1:], edges[result_clock], clkc_falls, hold)
    conversion.capture = [margin * 1e9 for margin in margins]
    setups = []
    for clock, clock_edges in edges.items():
        rises = sorted(t for data, flop_clock in flops.values() if flop_clock == clock
                       for t in measure.crossings(time, table[f"v({data})"], half, "rise") if t > sample_edge[0])
        setups += measure.setup_margins(rises, clock_edges, setup)
    setups += decision_setups(table, flops, ready_falls, edges, clkc_falls, sample_edge[0], vdd, setup)
    conversion.setup = [margin * 1e9 for margin in setups]
    loaded = [t for bit in range(8) for edge in ("rise", "fall")
              for t in measure.crossings(time, table[f"v(data{bit})"], half, edge)]
    loaded += list(edges[result_clock][-1:])
    conversion.done_after_data_ns = (done[0] - max(loaded)) * 1e9 if len(done) and loaded else float("nan")
    topdiff = table["v(xdut.topp)"] - table["v(xdut.topn)"]
    pairs = measure.settling(time, topdiff, table[f"v({FIRST_STAGE[0]})"], table[f"v({FIRST_STAGE[1]})"],
                             ready_falls, clkc_rises, vdd)
    conversion.settle = pairs
    conversion.dac_error_lsb = dac_error(time, topdiff, sample_edge[0], ready_falls, clkc_rises, table, vdd)
    return conversion


def decision_setups(table, flops, ready_falls, edges, clkc_falls, sample_edge, vdd, setup):
    """Setup margin of each decision at the D pin that stores it, against that flop's own clock:
    code_(7-k) for decision k, and DATA0 as well for the last. The decision is OUTP just before
    the comparator's reset. flops: register_data_map(); edges: {clock probe: its rising edges}."""
    time = table["time"]
    resets = [measure.first_after(clkc_falls, ready) for ready in ready_falls]
    if None in resets:
        raise measure.MeasureError("a decision has no comparator reset")
    answers = [float(measure.np.interp(reset, time, table["v(xdut.outp)"])) > vdd / 2 for reset in resets]
    stores = [(k, flops[f"code_{7 - k}"]) for k in range(8)] + [(7, flops["DATA0"])]
    pins, captures, decisions, starts = [], [], [], []
    for k, (data, clock) in stores:
        capture = measure.first_after(edges[clock], ready_falls[k])
        if capture is None:
            raise measure.MeasureError(f"decision {k} is never captured by {clock}")
        previous = [t for t in edges[clock] if t < capture]
        pins.append(table[f"v({data})"])
        captures.append(capture)
        decisions.append(answers[k])
        starts.append(max(previous[-1:] + [sample_edge]))
    return measure.decision_setup_margins(time, pins, captures, decisions, starts, setup, vdd)


def dac_error(time, topdiff, sample_edge, ready_falls, clkc_rises, table, vdd):
    """Largest distance, in LSB, of the top-plate difference at each re-arm from the ideal DAC step.

    The ideal is the sampled difference less (trial code - 128) LSB, with the trial code read
    from the DACP lines at the re-arm. Gain error of the array is included.
    """
    sampled = float(measure.np.interp(sample_edge + 1e-9, time, topdiff))
    worst = 0.0
    # the last decision loads the result and is never followed by a re-arm
    for index, ready in enumerate(ready_falls):
        rearm = measure.first_after(clkc_rises, ready)
        if rearm is None:
            if index == len(ready_falls) - 1:
                continue
            raise measure.MeasureError(f"decision {index} is never followed by a re-arm")
        trial = 0
        for bit in range(8):
            level = float(measure.np.interp(rearm, time, table[f"v(xdut.dacp{bit})"]))
            trial |= (level > vdd / 2) << bit
        expected = sampled - (trial - 128) * measure.lsb(vdd)
        error = abs(float(measure.np.interp(rearm, time, topdiff)) - expected) / measure.lsb(vdd)
        if not measure.math.isfinite(error):
            raise measure.MeasureError(f"decision {index}: no top-plate difference at the re-arm")
        worst = max(worst, error)
    return worst


def simulate(conversions, vdd, folder, jobs, setup_ns):
    """Run each conversion in a folder of its own, jobs at a time; each ngspice uses one thread."""
    includes = ngspice.header_lines()

    def one(conversion):
        place = Path(folder) / conversion.name
        place.mkdir(parents=True, exist_ok=True)
        (place / "deck.sp").write_text(deck(conversion, vdd, includes))
        start = monotonic()
        log = ngspice.run(place / "deck.sp")
        conversion.run_seconds = monotonic() - start
        conversion.timepoints, conversion.iterations = ngspice.transient_cost(log)
        return evaluate(conversion, measure.read_table(place / "wave.txt", columns()), vdd, setup_ns)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, conversions))


def sine_deck(vdd, amplitude, frequency_hz, first_sample, count, trim, includes, period_ns=500, high_ns=120,
              window_ns=125, track_window_ns=20):
    """count back-to-back conversions of a differential sine (amplitude in volts, peak
    differential) around vdd/2, starting at sample index first_sample of the record, so that
    each chunk of a record is a deck of its own. The step is fine as in sequence_deck and also for
    track_window_ns before each sample edge, so tracking is resolved. SAMPLE is saved as well."""
    inputs, clock, windows, conversions = [(0, vdd / 2, vdd / 2)], [(0, vdd)], [], []
    for index in range(count):
        start = index * period_ns
        if index:
            clock += [(start, 0.0), (start + 1, vdd)]
            windows.append((start - 1, start + 12))
        clock += [(start + high_ns, vdd), (start + high_ns + 1, 0.0)]
        windows.append((start + high_ns - track_window_ns, start + high_ns - 2))
        conversions.append((start + high_ns - 2, start + high_ns + window_ns))
    stop = count * period_ns
    inputs.append((stop, vdd / 2, vdd / 2))
    clock.append((stop, 0.0))
    text = stimulus(vdd, inputs, clock, trim, includes, f"converter, {count} sine samples from sample {first_sample}",
                    fine_windows=windows, conversion_windows=conversions)

    # the pwl sources become sines; the record's time origin is the first sample's tracking phase
    delay = first_sample * period_ns * 1e-9
    phase = (360.0 * frequency_hz * delay) % 360.0
    sources = {"vinp inp_source": 0.5, "vinn inn_source": -0.5}
    lines = []
    for line in text.splitlines():
        name = " ".join(line.split()[:2])
        if name in sources:
            peak = sources[name] * amplitude
            line = f"{name} 0 sin({vdd / 2:.9f} {peak:.9f} {frequency_hz:.6f} 0 0 {phase:.9f})"
        elif line.startswith(".save ") or line.startswith("wrdata "):
            line += " v(xdut.sample)"
        lines.append(line)
    return "\n".join(lines) + "\n"


def sample_instants(table, vdd, count, period_ns=500, high_ns=120):
    """Time of each sample edge, where SAMPLE falls through vdd/2, in seconds from the deck's start."""
    falls = measure.crossings(table["time"], table["v(xdut.sample)"], vdd / 2, "fall")
    instants = []
    for index in range(count):
        edge = (index * period_ns + high_ns) * 1e-9
        found = [t for t in falls if edge - 1e-9 < t < edge + 10e-9]
        if not found:
            raise measure.MeasureError(f"sample {index}: SAMPLE never falls after the CLK edge")
        instants.append(found[0])
    return instants
