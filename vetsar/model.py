"""Behavioural model of the converter, from the block benches' figures at one corner.

Voltages are in volts, capacitances in fF and resistances in ohms. A conversion takes the
differential input at the macro's pins (INP - INN) and returns the offset-binary code; tracked
gives that input as the top plates hold it when the switches open on a moving input.

A die is trimmed on one Converter built from its trim point's parameters and converts on another
built from the corner's with the same die seed, so both share every unit's draw. The gain's drift
with supply and temperature is then the corner's injection gain and top-plate parasitic against
the trim point's.
"""

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

BITS = 8
TRACK_CODE = 0b1000_0000
MID_CODE = 0b1000_0000
FULL_CODE = 2 ** BITS - 1

# gain trim: groups of Ch switched into Cs by GTRIM[4:0]; code 16 is the untrimmed design
GTRIM_BITS = 5
GTRIM_UNTRIMMED = 16

# the kit's mim mismatch, sigma(C)/C = 0.47 % / sqrt(area in um2), on the drawn size grown 0.15 um
MIM_MISMATCH = 0.0047
MIM_GROWTH_UM = 0.15

# tracking: the input's source resistance, and how far before each sample edge the top plate is
# taken to sit on the input, which the full-scale step settling bounds
SOURCE_OHM = 1000.0
TRACK_SPAN_S = 100e-9
TRACK_STEP_S = 0.1e-9


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd: float
    unit_width_um: float
    unit_length_um: float
    unit_ff: float
    bit_units: tuple
    hold_units: int
    group_units: tuple
    gtrim_reference: int
    top_parasitic_ff: float
    injection_gain: float
    offset_lsb: float
    trim_reference: int
    trim_gain_lsb: float
    comparator_noise_lsb: float
    sampling_noise_lsb: float
    switch_volts: tuple
    switch_ohms: tuple

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner must be a name")
        for item in fields(self):
            if item.name in ("corner", "bit_units", "hold_units", "group_units", "gtrim_reference", "trim_reference",
                             "switch_volts", "switch_ohms"):
                continue
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{item.name} must be a finite number, not {value!r}")
        for name in ("vdd", "unit_width_um", "unit_length_um", "unit_ff"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive")
        for name in ("comparator_noise_lsb", "sampling_noise_lsb"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative")
        counts = list(self.bit_units) if isinstance(self.bit_units, (list, tuple)) else None
        if counts is None or len(counts) != BITS or not all(isinstance(n, int) and not isinstance(n, bool) and n > 0
                                                            for n in counts):
            raise ParameterError(f"bit_units must be {BITS} positive unit counts, LSB first")
        object.__setattr__(self, "bit_units", tuple(counts))
        groups = list(self.group_units) if isinstance(self.group_units, (list, tuple)) else None
        if groups is None or len(groups) != GTRIM_BITS or not all(isinstance(n, int) and not isinstance(n, bool) and n > 0
                                                                  for n in groups):
            raise ParameterError(f"group_units must be {GTRIM_BITS} positive unit counts, GTRIM LSB first")
        object.__setattr__(self, "group_units", tuple(groups))
        if not is_gtrim(self.gtrim_reference):
            raise ParameterError("gtrim_reference must be a GTRIM code, 0 to 31")
        if isinstance(self.hold_units, bool) or not isinstance(self.hold_units, int) or self.hold_units < 0:
            raise ParameterError("hold_units must be a count")
        if isinstance(self.trim_reference, bool) or not isinstance(self.trim_reference, int) \
                or not 0 <= self.trim_reference <= 31:
            raise ParameterError("trim_reference must be a trim code, 0 to 31")
        volts, ohms = self.switch_volts, self.switch_ohms
        if not isinstance(volts, (list, tuple)) or not isinstance(ohms, (list, tuple)) or len(volts) != len(ohms) \
                or len(volts) < 2 or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
                                             for x in [*volts, *ohms]):
            raise ParameterError("switch_volts and switch_ohms must be two lists of numbers of one length")
        if any(b <= a for a, b in zip(volts, volts[1:])) or min(ohms) <= 0:
            raise ParameterError("switch_volts must rise and switch_ohms be positive")
        object.__setattr__(self, "switch_volts", tuple(float(x) for x in volts))
        object.__setattr__(self, "switch_ohms", tuple(float(x) for x in ohms))

    @property
    def lsb(self):
        return self.vdd / 384.0

    def write(self, path):
        values = {item.name: getattr(self, item.name) for item in fields(self)}
        values["bit_units"] = list(self.bit_units)
        values["group_units"] = list(self.group_units)
        values["switch_volts"] = list(self.switch_volts)
        values["switch_ohms"] = list(self.switch_ohms)
        Path(path).write_text(json.dumps(values, indent=1) + "\n")
        return path


def load(path):
    """Parameters from a JSON file; a missing, unknown or malformed entry raises ParameterError."""
    try:
        values = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from None
    if not isinstance(values, dict):
        raise ParameterError(f"{path} holds no table of parameters")
    names = {item.name for item in fields(Parameters)}
    missing, unknown = names - set(values), set(values) - names
    if missing or unknown:
        raise ParameterError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
    return Parameters(**values)


def ideal_code(vdiff, vdd):
    """floor(Vdiff / LSB) + 128, clipped to 0 and 255, with LSB = VDD/384."""
    codes = np.floor(np.asarray(vdiff, dtype=float) / (vdd / 384.0)) + 128
    return np.clip(codes, 0, FULL_CODE).astype(int)


def unit_sigma(width_um, length_um):
    return MIM_MISMATCH / math.sqrt((width_um + MIM_GROWTH_UM) * (length_um + MIM_GROWTH_UM))


def is_gtrim(code):
    return isinstance(code, (int, np.integer)) and not isinstance(code, bool) and 0 <= code < 2 ** GTRIM_BITS


def gtrim_bits(code):
    """GTRIM[4:0] as 0 or 1, LSB first; anything but a code from 0 to 31 raises."""
    if not is_gtrim(code):
        raise ValueError(f"GTRIM must be a code from 0 to {2 ** GTRIM_BITS - 1}, not {code!r}")
    return np.array([(code >> bit) & 1 for bit in range(GTRIM_BITS)])


class Converter:
    """One die: every unit of both arrays drawn once, then any number of conversions.

    Cs(GTRIM) = sum of the bits + Ch + sum of GTRIM[k] * group k + top-plate parasitic. The
    parasitic was measured at gtrim_reference and holds the gates' own capacitance there.
    """

    def __init__(self, parameters, die=None, mismatch=True):
        self.parameters = parameters
        draw = np.random.default_rng(die)
        sigma = unit_sigma(parameters.unit_width_um, parameters.unit_length_um) if mismatch else 0.0

        def units(count):
            return parameters.unit_ff * (1 + sigma * draw.standard_normal(count)).sum()

        # binary units, ch and the gain-trim groups, one draw each, per side
        self.bits = {}
        self.hold = {}
        self.groups = {}
        for side in ("p", "n"):
            self.bits[side] = np.array([units(count) for count in parameters.bit_units])
            self.hold[side] = units(parameters.hold_units)
            self.groups[side] = np.array([units(count) for count in parameters.group_units])

    def cs(self, side, gtrim=GTRIM_UNTRIMMED):
        """Top-plate capacitance of one side with the groups GTRIM switches in, in fF."""
        return (self.bits[side].sum() + self.hold[side] + gtrim_bits(gtrim) @ self.groups[side]
                + self.parameters.top_parasitic_ff)

    def offset(self, trim):
        """Comparator offset at a trim code, in volts; OUTP rises for inputs above it."""
        parameters = self.parameters
        steps = trim - parameters.trim_reference
        return (parameters.offset_lsb + parameters.trim_gain_lsb * steps) * parameters.lsb

    def top_shift(self, side, code, gtrim=GTRIM_UNTRIMMED):
        """Top-plate move of one side from the tracking code, for the code on its DACP lines.

        The drivers invert, so a DAC line that rises pulls its bottom plate from VDD to ground.
        """
        parameters = self.parameters
        codes = np.asarray(code)
        lines = codes if side == "p" else FULL_CODE - codes
        track = TRACK_CODE if side == "p" else FULL_CODE - TRACK_CODE
        cs = self.cs(side, gtrim)
        moved = np.zeros(codes.shape)
        for bit in range(BITS):
            change = ((lines >> bit) & 1) - ((track >> bit) & 1)
            moved = moved - parameters.vdd * change * self.bits[side][bit] / cs
        return moved

    def transition(self, code, trim, gtrim=GTRIM_UNTRIMMED):
        """Noiseless input at which the code turns from code - 1 to code, in volts:
        ((1 + g) Vdiff = offset + top shift of N - top shift of P), for a DAC whose steps all rise."""
        shift = self.top_shift("n", code, gtrim) - self.top_shift("p", code, gtrim)
        return (self.offset(trim) + shift) / (1 + self.parameters.injection_gain)

    def gain(self, gtrim=GTRIM_UNTRIMMED):
        """Gain error over the 120 LSB from the 127/128 to the 247/248 transition, as the gain trim
        measures it: positive for codes wider than ideal (fewer codes a volt), as the dac_gain
        bench reports it."""
        span = self.transition(248, 0, gtrim) - self.transition(MID_CODE, 0, gtrim)
        return span / (120 * self.parameters.lsb) - 1

    def switch_ohms(self, volts):
        """On-resistance of the sampling switch at an input voltage, from the switch simulation."""
        parameters = self.parameters
        return np.interp(volts, parameters.switch_volts, parameters.switch_ohms)

    def top_plate(self, side, source, instants, gtrim=GTRIM_UNTRIMMED):
        """Top plate of one side at each sample instant while tracking source(t), in volts:
        dv/dt = (source(t) - v) / ((Rs + Ron(v)) Cs), from v = source(t) TRACK_SPAN_S before."""
        cs = self.cs(side, gtrim) * 1e-15
        instants = np.asarray(instants, dtype=float)
        steps = int(round(TRACK_SPAN_S / TRACK_STEP_S))
        h = TRACK_STEP_S
        time = instants - steps * h
        v = source(time)

        def slope(t, v):
            return (source(t) - v) / ((SOURCE_OHM + self.switch_ohms(v)) * cs)

        for _ in range(steps):
            k1 = slope(time, v)
            k2 = slope(time + h / 2, v + h / 2 * k1)
            k3 = slope(time + h / 2, v + h / 2 * k2)
            k4 = slope(time + h, v + h * k3)
            v = v + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            time = time + h
        return v

    def tracked(self, source_p, source_n, instants, gtrim=GTRIM_UNTRIMMED):
        """Differential input held at each sample instant, INP and INN given as functions of time."""
        return self.top_plate("p", source_p, instants, gtrim) - self.top_plate("n", source_n, instants, gtrim)

    def convert(self, vdiff, trim, noise=None, gtrim=GTRIM_UNTRIMMED):
        """Codes for differential inputs at TRIM and GTRIM codes. noise: a numpy Generator for kT/C
        and comparator noise, or None for a noiseless conversion."""
        parameters = self.parameters
        lsb = parameters.lsb
        vdiff = np.atleast_1d(np.asarray(vdiff, dtype=float))

        # sampled charge, with the switch's level-dependent charge and kT/C
        sampled = (1 + parameters.injection_gain) * vdiff
        if noise is not None:
            sampled = sampled + parameters.sampling_noise_lsb * lsb * noise.standard_normal(vdiff.shape)

        # successive approximation from the tracking code
        code = np.zeros(vdiff.shape, dtype=int)
        threshold = self.offset(trim)
        for bit in reversed(range(BITS)):
            trial = code | (1 << bit)
            compared = sampled + self.top_shift("p", trial, gtrim) - self.top_shift("n", trial, gtrim)
            if noise is not None:
                compared = compared + parameters.comparator_noise_lsb * lsb * noise.standard_normal(vdiff.shape)
            code = np.where(compared > threshold, trial, code)
        return code
