"""Waveform measurements shared by the converter benches."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def lsb(vdd):
    return vdd / 384.0


def ideal_code(vdiff, vdd):
    code = math.floor(vdiff / lsb(vdd)) + 128
    return min(max(code, 0), 255)


def code_centre(code, vdd):
    return (code - 128 + 0.5) * lsb(vdd)


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error}") from None
    if not header or not rows:
        raise MeasureError(f"{path} holds no waveform")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    lowered = [name.lower() for name in header]
    table = {}
    for name in ["time", *names]:
        if name.lower() not in lowered:
            raise MeasureError(f"{path} has no column {name}")
        table[name] = data[:, lowered.index(name.lower())]
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def crossings(time, value, level, edge):
    """Interpolated times where value crosses level, rising or falling."""
    if edge not in ("rise", "fall"):
        raise ValueError(edge)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start):
    later = [t for t in times if t > start]
    return later[0] if later else None


def bus_code(levels, vdd):
    """Offset-binary word from bit voltages (bit 0 first). An undecided bit is an error."""
    code = 0
    for bit, volts in enumerate(levels):
        if not math.isfinite(volts):
            raise MeasureError(f"bit {bit} reads {volts}, no level")
        if 0.2 * vdd < volts < 0.8 * vdd:
            raise MeasureError(f"bit {bit} sits at {volts:.3f} V, between the logic levels")
        code |= (volts > vdd / 2) << bit
    return code


def capture_margins(ready_falls, capture_edges, reset_falls, hold):
    """For each decision: time from its capture edge plus hold to the comparator reset."""
    margins = []
    for ready in ready_falls:
        capture = first_after(capture_edges, ready)
        reset = first_after(reset_falls, ready)
        if capture is None or reset is None:
            raise MeasureError(f"decision at {ready * 1e9:.2f} ns has no capture edge or no reset")
        margins.append(reset - capture - hold)
    return margins


def setup_margins(data_rises, capture_edges, setup):
    """For each rise of a register's data pin: time left before the next capture edge, less setup."""
    margins = []
    for rise in data_rises:
        capture = first_after(capture_edges, rise)
        if capture is None:
            raise MeasureError(f"data rise at {rise * 1e9:.2f} ns is never captured")
        margins.append(capture - rise - setup)
    return margins


def decision_setup_margins(time, pins, captures, decisions, window_starts, setup, vdd):
    """For each decision: time from its register data pin reaching the decided level to the capture
    edge, less setup.

    pins[k] is the waveform of the D pin that stores decision k, decisions[k] the comparator's
    answer (True for OUTP high) and window_starts[k] the earliest time the pin may settle from
    (the previous capture). A pin already at the decided level on the capture edge arrived at its
    last crossing towards that level inside the window, or at the window's start if it did not
    move. A pin on the other side arrives only after the edge, which gives a negative margin, and
    one that never gets there gives minus infinity. Unlike setup_margins, a late decision cannot
    be paired with a later edge here.
    """
    if not (len(pins) == len(captures) == len(decisions) == len(window_starts)):
        raise MeasureError("decision setup: pins, captures, decisions and windows differ in number")
    half = vdd / 2
    margins = []
    for pin, capture, decision, start in zip(pins, captures, decisions, window_starts):
        edge = "rise" if decision else "fall"
        moves = crossings(time, pin, half, edge)
        at_edge = float(np.interp(capture, time, pin))
        if (at_edge > half) == bool(decision):
            before = [t for t in moves if start < t <= capture]
            arrival = before[-1] if before else start
        else:
            arrival = first_after(moves, capture)
            if arrival is None:
                margins.append(-math.inf)
                continue
        margins.append(capture - arrival - setup)
    return margins


def last_outside(time, value, start, stop, centre, band):
    """Last time in [start, stop] at which value lies outside centre +- band, or start."""
    inside = (time >= start) & (time <= stop)
    outside = inside & (np.abs(value - centre) > band)
    return time[outside][-1] if np.any(outside) else start


def settling(time, topdiff, dip, din, ready_falls, rearm_rises, vdd):
    """Per re-arm: (required, available) time from READY_N falling.

    Required is the later of the top-plate difference settling to 0.25 LSB of its value at the
    re-arm, and both Di nodes being back within 50 mV of VDD. The value at the re-arm is taken as
    final because the comparator's own kickback moves the top plates as soon as it integrates. A
    DAC that still moves by more than 0.1 LSB in the last 0.5 ns before the re-arm has not
    settled, and its required time is infinite. The clock edge itself kicks the top plates by a
    few hundredths of an LSB just before the re-arm, which this bound leaves alone.
    """
    band = 0.25 * lsb(vdd)
    results = []
    for ready in ready_falls:
        rearm = first_after(rearm_rises, ready)
        if rearm is None:
            continue
        final = np.interp(rearm, time, topdiff)
        if abs(final - np.interp(rearm - 0.5e-9, time, topdiff)) > 0.4 * band:
            results.append((math.inf, rearm - ready))
            continue
        dac_done = last_outside(time, topdiff, ready, rearm, final, band)
        low_di = np.minimum(dip, din)
        window = (time >= ready) & (time <= rearm) & (low_di < vdd - 0.05)
        di_done = time[window][-1] if np.any(window) else ready
        results.append((max(dac_done, di_done) - ready, rearm - ready))
    if not results:
        raise MeasureError("no comparator re-arm follows a decision")
    return results


def settle_margin_pct(pairs):
    """Worst spare time as a share of the required time, in percent."""
    worst = math.inf
    for required, available in pairs:
        if required <= 0:
            raise MeasureError("a settling time of zero means the window was not seen")
        if math.isinf(required):
            worst = min(worst, -100.0)
            continue
        worst = min(worst, 100.0 * (available - required) / required)
    return worst


def largest_step(time, start, stop):
    """Longest interval between simulated time points that overlaps [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the waveform")
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), len(time) - 1)
    return float(np.max(np.diff(time[first:last + 1])))
