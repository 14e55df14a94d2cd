"""Block simulations that give the converter model its parameters at the corner of a signoff run."""

import dataclasses
import importlib.util
import os
import re
from pathlib import Path

from vetsar import measure, model, ngspice, offset

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_CELLS = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LIBRARY = KIT / "libs.tech/combined/sky130.lib.spice"
DAC_ARRAY = ROOT / "spice/vetsar_dac_array.spice"
NOISE_DECK = ROOT / "benches/noise.sp"
OFFSET_BENCH = ROOT / "benches/offset.py"

# trim code of the converter bench's conversions
TRIM_REFERENCE = 16

# production trim: offset at typical, gain at the die's own process
TYPICAL_CORNER = "tt_1v80_27C"
TYPICAL_VDD = 1.8
TRIM_POINT_VDD = 1.8
TRIM_POINT_TEMP = 27

# differential charge for the top-plate capacitance, about 5 LSB on 4.2 pF a side
CHARGE = 50e-15

# the comparator is read this long after its clock source rises, inside the integration
READ_AFTER_NS = 1.0

DAC_FIGURES = ("v_decide_before", "v_reset_before", "v_reset_after", "v_decide_after",
               "v_msb_before", "v_msb_after", "residue_high", "residue_low")


ARRAY_PORTS = ["TOP", *(f"B{bit}" for bit in range(model.BITS)), *(f"GTRIM{bit}" for bit in range(model.GTRIM_BITS)),
               "VDD", "VSS"]
UNIT_CELL = "sky130_fd_pr__cap_mim_m3_1"
# the gain-trim gates, whose width scales with their group
GATE_CELLS = ("vetsar_gtrim_x1", "vetsar_gtrim_x2", "vetsar_gtrim_x4", "vetsar_gtrim_x8")


def array_units(path=DAC_ARRAY):
    """(units of each bit LSB first, units of Ch, units of each GTRIM bit LSB first, unit W, unit L)
    from the DAC array netlist.

    A gain-trim group is the units on one top plate of its own with their bottoms on VSS, and its
    GTRIM bit is the one that drives the gate between that plate and TOP.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"no DAC array netlist: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    found = re.search(r"(?msi)^\.subckt\s+vetsar_dac_array\s+([^\n]*)$(.*?)^\.ends\b", text)
    if not found or found[1].upper().split() != ARRAY_PORTS:
        ports = found[1].split() if found else "no vetsar_dac_array"
        raise measure.MeasureError(f"{path}: ports {ports}, not {' '.join(ARRAY_PORTS)}")

    bits = [0] * model.BITS
    hold = 0
    plates = {}
    gates = {}
    sizes = set()
    for line in found[2].splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        nets = [field.upper() for field in fields[1:] if "=" not in field]
        cell = nets.pop().lower()
        if cell == UNIT_CELL:
            size = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            sizes.add((float(size["w"]), float(size["l"])))
            top, bottom = nets
            bit = re.fullmatch(r"B(\d)", bottom)
            if top == "TOP" and bit and int(bit[1]) < model.BITS:
                bits[int(bit[1])] += 1
            elif top == "TOP" and bottom == "VSS":
                hold += 1
            elif re.fullmatch(r"GT\d+", top) and bottom == "VSS":
                plates[top] = plates.get(top, 0) + 1
            else:
                raise measure.MeasureError(f"{fields[0]}: unit between {top} and {bottom}")
        elif cell in GATE_CELLS:
            code = re.fullmatch(r"GTRIM(\d)", nets[2]) if len(nets) == 5 else None
            if not code or nets[0] != "TOP" or nets[3:] != ["VDD", "VSS"] or int(code[1]) >= model.GTRIM_BITS:
                raise measure.MeasureError(f"{fields[0]}: gain-trim gate on {' '.join(nets)}")
            if int(code[1]) in gates or nets[1] in gates.values():
                raise measure.MeasureError(f"{fields[0]}: a second gate on {nets[1]} or {nets[2]}")
            gates[int(code[1])] = nets[1]
        else:
            raise measure.MeasureError(f"{fields[0]}: {cell} has no place in the DAC array")

    if len(sizes) != 1 or not all(bits) or not hold:
        raise measure.MeasureError(f"{path}: units of {len(sizes)} sizes, bit counts {bits}, Ch {hold}")
    if sorted(gates) != list(range(model.GTRIM_BITS)) or sorted(gates.values()) != sorted(plates):
        raise measure.MeasureError(f"{path}: gates on {gates}, group plates {sorted(plates)}")
    groups = [plates[gates[bit]] for bit in range(model.GTRIM_BITS)]
    width, length = sizes.pop()
    return bits, hold, groups, width, length


def selected_units(groups, gtrim):
    """Units of the groups that a GTRIM code switches in."""
    return int(model.gtrim_bits(gtrim) @ groups)


def dac_deck(includes, vdd, gtrim=model.GTRIM_UNTRIMMED):
    """Top plates of both arrays with switches, drivers and the comparator core, GTRIM held.

    The first sample holds zero: a known charge is put on the top plates and read with the
    comparator in reset and 1 ns into a decision, then the MSB is stepped. The second and third
    samples hold +127 and -128 LSB, which codes 255 and 0 bring back near zero before a decision.
    """
    lsb = vdd / 384
    half = vdd / 2
    high, low = half + 63.5 * lsb, half - 64 * lsb
    edge = 0.1

    def pwl(points):
        return " ".join(f"{time:g}n {volts:.9g}" for time, volts in points)

    def line(level, spans):
        """pwl of a DAC line that holds level outside spans [(start, stop)] and the other inside."""
        other = vdd - level
        points = [(0, level)]
        for start, stop in spans:
            points += [(start, level), (start + edge, other), (stop, other), (stop + edge, level)]
        return pwl(points + [(400, points[-1][1])])

    clock_spans = [(30, 33), (60, 63), (240, 243), (390, 393)]
    clkc = [(0, 0)]
    for start, stop in clock_spans:
        clkc += [(start, 0), (start + edge, vdd), (stop, vdd), (stop + edge, 0)]
    msb_low = [(70, 90), (375, 399)]
    low_high = [(225, 247)]
    bits = ["0", "1", "2", "3", "4", "5", "6"]
    drivers = {0: "x1", 1: "x1", 2: "x1", 3: "x1", 4: "x1", 5: "x2", 6: "x4", 7: "x8"}

    lines = ["* converter model, top-plate capacitance, unit and sampled gain", *includes,
             f'.include "{DAC_ARRAY}"', f'.include "{ROOT / "spice/vetsar_core.spice"}"', f'.include "{KIT_CELLS}"', "",
             f"vsupply vdd 0 {vdd}", f"vbench vbench 0 {vdd}", "",
             "* inputs through the 1 kohm source",
             f"vinp inp_source 0 pwl({pwl([(0, half), (96, half), (97, high), (246, high), (247, low), (400, low)])})",
             f"vinn inn_source 0 pwl({pwl([(0, half), (96, half), (97, vdd - high), (246, vdd - high), (247, vdd - low), (400, vdd - low)])})",
             "rinp inp_source inp 1k", "rinn inn_source inn 1k", "",
             "* sample edges at 20, 220 and 370 ns, gates driven as the logic drives them",
             f"vsample sample_source 0 pwl({pwl([(0, vdd), (19, vdd), (20, 0), (99, 0), (100, vdd), (219, vdd), (220, 0), (249, 0), (250, vdd), (369, vdd), (370, 0), (400, 0)])})",
             "xclockbuffer sample_source 0 0 vbench vbench clock sky130_fd_sc_hd__clkbuf_4",
             "xclockinverter clock 0 0 vbench vbench clock_b sky130_fd_sc_hd__clkinv_1",
             "xsampledriver clock 0 0 vbench vbench sample sky130_fd_sc_hd__buf_2",
             "xsamplebdriver clock_b 0 0 vbench vbench sample_b sky130_fd_sc_hd__buf_2",
             "cwire_sample sample 0 10f", "cwire_sampleb sample_b 0 10f",
             "xswitchp inp topp sample sample_b vdd 0 vetsar_switch",
             "xswitchn inn topn sample sample_b vdd 0 vetsar_switch", "",
             "* dac lines: tracking code 128, code 0 at 70 and 375 ns, code 255 at 225 ns",
             f"vmsbp msbp_source 0 pwl({line(vdd, msb_low)})",
             f"vmsbn msbn_source 0 pwl({line(0.0, msb_low)})",
             f"vlowp lowp_source 0 pwl({line(0.0, low_high)})",
             f"vlown lown_source 0 pwl({line(vdd, low_high)})"]
    for side in ("p", "n"):
        for bit in range(model.BITS):
            source = f"msb{side}_source" if bit == 7 else f"low{side}_source"
            lines.append(f"xbuf{side}{bit} {source} 0 0 vbench vbench dac{side}{bit} sky130_fd_sc_hd__buf_2")
            lines.append(f"xdrv{side}{bit} dac{side}{bit} b{side}{bit} vdd 0 vetsar_drv_{drivers[bit]}")
    selects = " ".join(f"gtrim{bit}" for bit in range(model.GTRIM_BITS))
    lines += ["", f"* gain trim held at GTRIM = {gtrim}",
              *(f"vgtrim{bit} gtrim{bit} 0 {vdd if level else 0}" for bit, level in enumerate(model.gtrim_bits(gtrim))),
              f"xdacp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 {selects} vdd 0 vetsar_dac_array",
              f"xdacn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 {selects} vdd 0 vetsar_dac_array", "",
              "* comparator core, one decision at 30, 60, 240 and 390 ns",
              f"vclkc clkc_source 0 pwl({pwl(clkc + [(400, 0)])})",
              "xclkcbuffer clkc_source 0 0 vbench vbench clkc sky130_fd_sc_hd__clkbuf_4",
              f"xcore topp topn clkc {' '.join(['0'] * 4)} vbench outp outn ready_n vdd 0 vetsar_core", "",
              "* known charge from 40 to 50 ns: +q into topp, -q out of topn",
              f"iinjectp 0 topp pwl({pwl([(0, 0), (40, 0), (40 + edge, CHARGE / 10e-9), (50, CHARGE / 10e-9), (50 + edge, 0)])})",
              f"iinjectn topn 0 pwl({pwl([(0, 0), (40, 0), (40 + edge, CHARGE / 10e-9), (50, CHARGE / 10e-9), (50 + edge, 0)])})",
              "", ".save v(topp) v(topn)", ".tran 0.1n 400n", "", ".control", "set num_threads=1", "run",
              "let difference = v(topp)-v(topn)"]
    reads = {"v_decide_before": 30 + READ_AFTER_NS, "v_reset_before": 38, "v_reset_after": 55,
             "v_decide_after": 60 + READ_AFTER_NS, "v_msb_before": 68, "v_msb_after": 88,
             "residue_high": 240 + READ_AFTER_NS, "residue_low": 390 + READ_AFTER_NS}
    lines += [f"meas tran {name} find difference at={time:g}n" for name, time in reads.items()]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_figures(values, vdd, bits, hold, groups, gtrim):
    """Unit, Cs, parasitic and sampled gain from the DAC deck run at a GTRIM code.

    Cs comes from the known charge's step with the comparator in reset, which is the capacitance
    that holds the sampled charge and divides the DAC steps, and the unit from the MSB step against
    that charge. The sampled gain is read from the residues 1 ns into a decision, so it carries the
    switch's charge and the input pair in its deciding state. The same charge read 1 ns into a
    decision is also returned (top_decide_ff): it reads larger because the integrating input pair
    pulls the top plates together, which scales the comparator's input and leaves its thresholds.
    """
    missing = [name for name in DAC_FIGURES if name not in values]
    if missing:
        raise measure.MeasureError(f"DAC deck: no {', '.join(missing)}")
    lsb = vdd / 384
    charge_step = values["v_reset_after"] - values["v_reset_before"]
    decide_step = values["v_decide_after"] - values["v_decide_before"]
    msb_step = values["v_msb_after"] - values["v_msb_before"]
    if min(charge_step, decide_step, msb_step) <= 0:
        raise measure.MeasureError("a DAC deck step has the wrong sign")
    cs_ff = 2 * CHARGE / charge_step * 1e15
    unit_ff = CHARGE * 1e15 * msb_step / (bits[7] * vdd * charge_step)
    switched = 2 * vdd * unit_ff * sum(bits) / cs_ff
    gain = (values["residue_high"] - values["residue_low"] + switched) / (255 * lsb)
    return {"unit_ff": unit_ff, "top_ff": cs_ff, "top_decide_ff": 2 * CHARGE / decide_step * 1e15,
            "top_parasitic_ff": cs_ff - (sum(bits) + hold + selected_units(groups, gtrim)) * unit_ff,
            "injection_gain": gain - 1}


# on-resistance sweep of the sampling switch, 1 mV across it, rail to rail less this margin
SWITCH_MARGIN = 0.05
SWITCH_STEP = 0.01


def switch_deck(includes, vdd):
    """On-resistance of one sampling switch, held on, against its input voltage."""
    return "\n".join([
        "* converter model, sampling switch on-resistance", *includes, "",
        f"vsupply vdd 0 {vdd}", "vin in 0 0", "bout out 0 v=v(in)+0.001", "vsense out drain 0",
        "xswitch in drain vdd 0 vdd 0 vetsar_switch", "", ".control", "set num_threads=1",
        f"dc vin {SWITCH_MARGIN} {vdd - SWITCH_MARGIN:.4f} {SWITCH_STEP}",
        "let ohms = 0.001/abs(i(vsense))", "set wr_singlescale", "option numdgt=9", "wrdata switch.txt ohms",
        ".endc", ".end"]) + "\n"


def switch_figures(folder, includes, vdd):
    """(volts, ohms) of the switch's on-resistance sweep at this corner."""
    path = Path(folder) / "model_switch.sp"
    path.write_text(switch_deck(includes, vdd))
    ngspice.run(path)
    try:
        rows = [line.split() for line in (path.parent / "switch.txt").read_text().splitlines() if line.strip()]
        volts, ohms = zip(*((float(row[0]), float(row[1])) for row in rows))
    except (OSError, ValueError, IndexError) as error:
        raise measure.MeasureError(f"switch sweep unreadable: {error}") from None
    if len(volts) < 2 or abs(volts[0] - SWITCH_MARGIN) > 1e-6 or abs(volts[-1] - (vdd - SWITCH_MARGIN)) > 1e-3:
        raise measure.MeasureError("switch sweep does not span the rails")
    return volts, ohms


def noise_deck(includes):
    """The noise bench's deck with this run's header and the project's paths made absolute."""
    text = NOISE_DECK.read_text()
    text = re.sub(r"(?m)^\.include\s+(spice/\S+)", lambda found: f'.include "{ROOT / found[1]}"', text)
    title, _, body = text.partition("\n")
    return "\n".join([title, *includes, f'.include "{KIT_CELLS}"', body])


def offset_bench():
    spec = importlib.util.spec_from_file_location("offset_bench", OFFSET_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def comparator_figures(folder, includes, vdd, vcm):
    """Offset at the reference trim code and the mean trim step, from searches in one session."""
    bench = offset_bench()
    folder = Path(folder)
    folder.mkdir(exist_ok=True)
    path = folder / "comparator.sp"
    path.write_text(bench.deck("converter model, comparator offset", includes, vdd, vcm))
    session = offset.Session(folder)
    try:
        comparator = bench.Comparator(session, path, vdd, vcm)
        reference = comparator.offset_at(TRIM_REFERENCE, 0.0, bench.WIDE_STEP)
        lowest = comparator.offset_at(0, reference, bench.WIDE_STEP)
        highest = comparator.offset_at(offset.TRIM_CODES - 1, reference, bench.WIDE_STEP)
    finally:
        session.close()
    return {"offset_lsb": reference, "trim_gain_lsb": (highest - lowest) / (offset.TRIM_CODES - 1),
            "decisions": comparator.decisions}


def parameters(folder):
    """Run the block benches at this corner; return (Parameters, extra figures) and write
    model_parameters.json in folder."""
    folder = Path(folder)
    includes = ngspice.header_lines()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm = vdd / 2 + float(os.environ.get("SIGNOFF_VCM_SHIFT") or 0)
    bits, hold, groups, width, length = array_units()

    dac = folder / "model_dac.sp"
    dac.write_text(dac_deck(includes, vdd, model.GTRIM_UNTRIMMED))
    figures = dac_figures(ngspice.measures(ngspice.run(dac)), vdd, bits, hold, groups, model.GTRIM_UNTRIMMED)

    noise = folder / "model_noise.sp"
    noise.write_text(noise_deck(includes))
    found = ngspice.measures(ngspice.run(noise))
    for name in ("sampling_noise_lsb", "comparator_noise_lsb"):
        if name not in found:
            raise measure.MeasureError(f"noise deck printed no {name}")
        figures[name] = found[name]

    figures.update(comparator_figures(folder, includes, vdd, vcm))
    volts, ohms = switch_figures(folder, includes, vdd)
    result = model.Parameters(
        corner=os.environ.get("SIGNOFF_CORNER", "corner"), vdd=vdd, unit_width_um=width, unit_length_um=length,
        unit_ff=figures["unit_ff"], bit_units=tuple(bits), hold_units=hold, group_units=tuple(groups),
        gtrim_reference=model.GTRIM_UNTRIMMED,
        top_parasitic_ff=figures["top_parasitic_ff"], injection_gain=figures["injection_gain"],
        offset_lsb=figures["offset_lsb"], trim_reference=TRIM_REFERENCE, trim_gain_lsb=figures["trim_gain_lsb"],
        comparator_noise_lsb=figures["comparator_noise_lsb"], sampling_noise_lsb=figures["sampling_noise_lsb"],
        switch_volts=volts, switch_ohms=ohms)
    result.write(folder / "model_parameters.json")
    return model.load(folder / "model_parameters.json"), figures


def typical_includes(folder):
    """Include lines (header, then the cell netlist) of tt at 1.8 V and 27 C with this run's
    mismatch seed, where the offset is trimmed."""
    header = offset.typical_header(LIBRARY, os.environ.get("SIGNOFF_SEED", ""), Path(folder) / "typical_header.spice")
    return [f'.include "{header}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']


def typical(parameters, folder):
    """The die at tt, 1.8 V, 27 C for its production trim, with this run's mismatch seed.

    With the inputs shorted only the first decision counts, so the comparator's offset and trim
    gain are simulated again at typical, and the rest is the corner's.
    """
    folder = Path(folder) / "typical"
    folder.mkdir(exist_ok=True)
    figures = comparator_figures(folder, typical_includes(folder), TYPICAL_VDD, TYPICAL_VDD / 2)
    return dataclasses.replace(parameters, corner=TYPICAL_CORNER, vdd=TYPICAL_VDD, offset_lsb=figures["offset_lsb"],
                               trim_gain_lsb=figures["trim_gain_lsb"])


def trim_point_corner():
    """(process, res, cap) of this run, from the kit includes of its own header."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        raise measure.MeasureError("run under signoff: SIGNOFF_HEADER not set")
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"no run header: {error}") from None
    process = re.findall(r"(?m)^\.include\s+\S*/parameters_fet_(\w+)\.spice\s*$", text)
    passives = re.findall(r"(?m)^\.include\s+\S*rescap/res_([a-z]+)__cap_([a-z]+)\.spice\s*$", text)
    if len(set(process)) != 1 or len(set(passives)) != 1:
        raise measure.MeasureError(f"{path}: no single process ({process}) and rescap include ({passives})")
    return process[0], *passives[0]


def trim_point_includes(folder):
    """Include lines (header, then the cell netlist) of this run's process and passives at 1.8 V
    and 27 C with this run's mismatch seed, where the die's gain is trimmed."""
    process, res, cap = trim_point_corner()
    header = offset.corner_header(LIBRARY, process, os.environ.get("SIGNOFF_SEED", ""),
                                  Path(folder) / "trim_point_header.spice", (res, cap), TRIM_POINT_VDD, TRIM_POINT_TEMP)
    if not os.environ.get("SIGNOFF_NETLIST"):
        raise measure.MeasureError("run under signoff: SIGNOFF_NETLIST not set")
    return [f'.include "{header}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']


def trim_point(parameters, folder):
    """The die at its trim point: unit, parasitic and injection gain from the DAC deck on this
    run's process and passives at 1.8 V and 27 C, with this run's mismatch seed.

    The comparator's figures stay the corner's, because the gain trim first finds the 127/128
    transition and so cancels the offset.
    """
    folder = Path(folder) / "trim_point"
    folder.mkdir(exist_ok=True)
    includes = trim_point_includes(folder)
    deck = folder / "model_dac.sp"
    deck.write_text(dac_deck(includes, TRIM_POINT_VDD, parameters.gtrim_reference))
    figures = dac_figures(ngspice.measures(ngspice.run(deck)), TRIM_POINT_VDD, parameters.bit_units,
                          parameters.hold_units, parameters.group_units, parameters.gtrim_reference)
    process, _, _ = trim_point_corner()
    return dataclasses.replace(parameters, corner=offset.corner_name(process, TRIM_POINT_VDD, TRIM_POINT_TEMP),
                               vdd=TRIM_POINT_VDD, unit_ff=figures["unit_ff"],
                               top_parasitic_ff=figures["top_parasitic_ff"], injection_gain=figures["injection_gain"])
