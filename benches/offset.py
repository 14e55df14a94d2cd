#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vetsar import measure, ngspice, offset, trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_CELLS = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LIBRARY = KIT / "libs.tech/combined/sky130.lib.spice"
TYPICAL_VDD = 1.8

# search settings, in LSB
RESOLUTION = 0.02
FIRST_STEP = 0.05
WIDE_STEP = 1.0
SPAN = 64.0
OVERDRIVE = 0.5

# code 0 and the powers of two, from which every other code's guess is built, to a finer resolution
WEIGHT_RESOLUTION = 0.005

# the outputs are read 1 ns after READY_N falls, because READY_N falls as the rising output passes
# the logic's threshold, which at ss_1v62_m20C with the drawn wiring is still 0.4 V short of the rail
READ_AFTER = "1n"

# regeneration: overdrives to either side of the held code's flip point, in volts
REGENERATION_OVERDRIVES = (1e-3, 1e-4, 1e-5)
SIDES = {"above": 1, "below": -1}

# The flip is narrowed to 2 uV and no further, because a noiseless transient decides within about
# 1 uV of its trip point from numerical error, so the decisions stop being monotonic there.
FLIP_WIDTH = 2e-6

# within a few uV of the flip at ss_1v62_m20C and VDD/2 + 0.1 V the rising output is still near
# 1.26 V 1 ns after READY_N falls, so these decisions are read later
REGENERATION_READ_AFTER = "5n"

# a 0.1 ns step moves the flip point by under 0.002 LSB against 0.01 ns, at a quarter of the time
TRAN = "tran 0.1n 50n"


def deck(title, includes, vdd, vcm):
    """Comparator core on its top plates, with the loads it sees in the converter."""
    kit_text = KIT_CELLS.read_text()
    logic = (ROOT / "build/logic/vetsar_sar.spice").read_text()
    top = (ROOT / "spice/vetsar.spice").read_text()
    lines = [f"* {title}", *includes, f'.include "{ROOT / "spice/vetsar_core.spice"}"', f'.include "{KIT_CELLS}"', "",
             "* supply, and inputs through the 1 kohm source onto the top plates", f"vsupply vdd 0 {vdd}",
             f"vinp inp_source 0 dc {vcm}", f"vinn inn_source 0 dc {vcm}",
             "rinp inp_source inp 1k", "rinn inn_source inn 1k",
             "* about 4.2 pF each, the top plate's Cs",
             "xtopp inp 0 sky130_fd_pr__cap_mim_m3_1 W=45.9 L=45.9",
             "xtopn inn 0 sky130_fd_pr__cap_mim_m3_1 W=45.9 L=45.9", "",
             "* comparator clock with real edges through the logic's driver",
             f"vclock clock_source 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 100n 200n)",
             "xclockdriver clock_source 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_4", ""]
    lines += [f"vtrim{bit} trim{bit} 0 0" for bit in range(5)]
    lines += ["", "xcore inp inn clkc trim0 trim1 trim2 trim3 trim4 outp outn ready_n vdd 0 vetsar_core", "",
              "* the logic's gates on OUTP and READY_N, other inputs low and outputs open"]
    lines += offset.net_loads(logic, ["OUTP", "READY_N"], kit_text, "logic")
    lines += ["", "* the top level's own loads"]
    lines += offset.net_loads(top, ["OUTP", "OUTN", "READY_N", "CLKC"], kit_text, "top")
    lines += ["", ".save v(clkc) v(outp) v(outn) v(ready_n)", ".end"]
    return "\n".join(lines) + "\n"


class Comparator:
    """The core in one circuit of the session: trim pins, inputs, one decision a transient."""

    def __init__(self, session, path, vdd, vcm):
        self.session, self.vdd, self.vcm = session, vdd, vcm
        self.lsb = measure.lsb(vdd)
        self.decisions = 0
        session.command(f"source {path.name}")

    def set_trim(self, code):
        for bit in range(5):
            self.session.command(f"alter vtrim{bit} dc = {self.vdd * ((code >> bit) & 1)}")

    def run(self, vdiff_lsb, read_after=READ_AFTER):
        volts = vdiff_lsb * self.lsb
        self.decisions += 1
        return self.session.command(
            f"alter vinp dc = {self.vcm + volts / 2:.9f}\nalter vinn dc = {self.vcm - volts / 2:.9f}\n"
            f"destroy all\ndelete all\nstop when v(ready_n) < {0.1 * self.vdd}\n{TRAN}\n"
            f"let read_at = time[length(time) - 1] + {read_after}\ndelete all\nstop when time > $&read_at\nresume\n"
            "let outp_end = v(outp)[length(time) - 1]\nlet outn_end = v(outn)[length(time) - 1]\n"
            "let ready_end = v(ready_n)[length(time) - 1]\nprint outp_end outn_end ready_end")

    def decide(self, vdiff_lsb, read_after=READ_AFTER):
        return offset.decision(ngspice.measures(self.run(vdiff_lsb, read_after)), self.vdd)

    def offset_at(self, code, guess, step, resolution=RESOLUTION):
        self.set_trim(code)
        return offset.find_flip(self.decide, guess, step, resolution, SPAN)

    def timed(self, vdiff_lsb, read_after=READ_AFTER):
        """Decision and its time from the CLKC rise to the READY_N fall, in ns."""
        decided = self.decide(vdiff_lsb, read_after)
        half = self.vdd / 2
        found = ngspice.measures(self.session.command(
            f"meas tran clkc_rise when v(clkc)={half} rise=1\nmeas tran ready_fall when v(ready_n)={half} fall=1"))
        if "clkc_rise" not in found or "ready_fall" not in found:
            raise measure.MeasureError(f"no CLKC rise or READY_N fall at {vdiff_lsb:.6f} LSB")
        return decided, (found["ready_fall"] - found["clkc_rise"]) * 1e9

    def decision_ns(self, vdiff_lsb):
        return self.timed(vdiff_lsb)[1]

    def regeneration(self, code, found, resolution):
        """(flip, {side: decision times}) at REGENERATION_OVERDRIVES above and below the flip of a
        code found to resolution."""
        self.set_trim(code)
        low, high = offset.narrow(lambda vdiff: self.decide(vdiff, REGENERATION_READ_AFTER),
                                  found - resolution / 2, found + resolution / 2, FLIP_WIDTH / self.lsb)
        flip = (low + high) / 2
        times = {}
        for side, sign in SIDES.items():
            times[side] = []
            for volts in REGENERATION_OVERDRIVES:
                decided, ns = self.timed(flip + sign * volts / self.lsb, REGENERATION_READ_AFTER)
                if decided != (sign > 0):
                    raise measure.MeasureError(f"{'OUTN' if sign > 0 else 'OUTP'} won {volts * 1e6:g} uV "
                                               f"{side} the flip at code {code}")
                times[side].append(ns)
        return flip, times


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    includes = ngspice.header_lines()
    vdd = float(os.environ["SIGNOFF_VDD"])
    shift = float(os.environ.get("SIGNOFF_VCM_SHIFT") or 0)
    seed = os.environ.get("SIGNOFF_SEED", "")
    corner = os.environ.get("SIGNOFF_CORNER", "corner")

    header = offset.typical_header(LIBRARY, seed, folder / "typical_header.spice")
    typical_includes = [f'.include "{header}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    (folder / "typical.sp").write_text(
        deck("offset, production trim at tt_1v80_27C", typical_includes, TYPICAL_VDD, TYPICAL_VDD / 2))
    (folder / "corner.sp").write_text(
        deck(f"offset, {corner}, common mode {vdd / 2 + shift:.3f} V", includes, vdd, vdd / 2 + shift))

    figures = {name: None for name in ("untrimmed_typical_lsb", "trimmed_typical_lsb", "untrimmed_lsb", "trim_code",
                                       "trimmed_lsb", "trim_step_lsb", "trim_gain", "trim_range_lsb", "decision_ns",
                                       "decision_1mv_ns", "decision_100uv_ns", "decision_10uv_ns",
                                       "regeneration_tau_above_ns", "regeneration_tau_below_ns",
                                       "regeneration_tau_ns")}
    session = offset.Session(folder)
    try:
        # production trim at typical with the inputs shorted, then that die's centre offset
        typical = Comparator(session, folder / "typical.sp", TYPICAL_VDD, TYPICAL_VDD / 2)

        def convert(code):
            typical.set_trim(code)
            return trim.MID_CODE if typical.decide(0.0) else trim.MID_CODE - 1

        held = trim.search(convert, votes=1, raises_code=offset.TRIM_RAISES_CODE)
        figures["trim_code"] = held
        # the held code sits within a trim step or so of zero offset here
        first, second = offset.CENTRE_CODES
        centre = {first: typical.offset_at(first, 0.0, WIDE_STEP)}
        centre[second] = typical.offset_at(second, centre[first], FIRST_STEP)
        figures["untrimmed_typical_lsb"] = sum(centre.values()) / 2
        if held not in centre:
            centre[held] = typical.offset_at(held, 0.0, FIRST_STEP)
        figures["trimmed_typical_lsb"] = centre[held]
        session.command("remcirc")

        # every trim code at this corner and common mode
        comparator = Comparator(session, folder / "corner.sp", vdd, vdd / 2 + shift)
        offsets = offset.sweep(comparator.offset_at, RESOLUTION, WEIGHT_RESOLUTION, FIRST_STEP, WIDE_STEP)
        figures.update(offset.trim_figures(offsets))
        figures["untrimmed_lsb"] = offset.untrimmed(offsets)
        figures["trimmed_lsb"] = offsets[held]

        comparator.set_trim(held)
        figures["decision_ns"] = max(comparator.decision_ns(offsets[held] + sign * OVERDRIVE) for sign in (1, -1))

        # regeneration at the held code's flip, from the bracket its search left
        single = held & (held - 1) == 0
        flip, times = comparator.regeneration(held, offsets[held], WEIGHT_RESOLUTION if single else RESOLUTION)
        for name, ns in zip(("decision_1mv_ns", "decision_100uv_ns", "decision_10uv_ns"), times["above"]):
            figures[name] = ns
        (figures["regeneration_tau_above_ns"], figures["regeneration_tau_below_ns"],
         figures["regeneration_tau_ns"]) = offset.slower_side(REGENERATION_OVERDRIVES, times["above"], times["below"])
        print(f"decisions: {typical.decisions} at tt_1v80_27C, {comparator.decisions} at {corner}")
        print(f"regeneration at trim code {held}, flip at {flip:+.6f} LSB to {FLIP_WIDTH * 1e6:g} uV")
        print("overdrive (uV)   above (ns)   below (ns)")
        for index, volts in enumerate(REGENERATION_OVERDRIVES):
            print(f"{volts * 1e6:14g}   {times['above'][index]:10.3f}   {times['below'][index]:10.3f}")
        span = f"{REGENERATION_OVERDRIVES[0] * 1e6:g} to {REGENERATION_OVERDRIVES[-1] * 1e6:g} uV"
        for side in SIDES:
            steps = [offset.regeneration_tau(REGENERATION_OVERDRIVES[i:i + 2], times[side][i:i + 2]) for i in (0, 1)]
            print(f"tau {side}: {figures[f'regeneration_tau_{side}_ns']:.3f} ns fitted from {span}, "
                  f"{steps[0]:.3f} ns per e-fold from 1000 to 100 uV, {steps[1]:.3f} from 100 to 10 uV")
        print(f"regeneration_tau_ns is the larger side's, fitted from {span} of overdrive")
        print("untrimmed offset: mean of trim codes 15 and 16, the centre of the range")
        print("trim code   offset (LSB)")
        for code, value in enumerate(offsets):
            print(f"{code:9d}   {value:+8.3f}{'   held' if code == held else ''}")
    finally:
        session.close()
        for name, value in figures.items():
            print(f"{name} = {value if name == 'trim_code' and value is not None else offset.figure_text(value)}")
    if figures["trim_gain"] * (1 if offset.TRIM_RAISES_CODE else -1) > 0:
        raise measure.MeasureError("the trim moves the offset the wrong way for the production search")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # any failed run, search or parse fails the bench
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
