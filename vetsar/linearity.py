"""Linearity and spectrum figures of a code record."""

import math

import numpy as np

from vetsar.measure import MeasureError

CODES = 256


def ramp(lsb, span_lsb=144.0, hits_per_code=200):
    """Evenly spaced differential inputs over +-span_lsb, hits_per_code to each code width."""
    count = int(2 * span_lsb * hits_per_code)
    return (np.arange(count) + 0.5) / count * 2 * span_lsb * lsb - span_lsb * lsb


def histogram(codes):
    """(DNL, INL) in LSB of codes 1 to 254 from a ramp's codes, the end codes left out.

    DNL is each code's hits against the mean of the inner codes, so a gain error does not show.
    INL is the running sum of DNL with the straight line through its end points removed.
    """
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasureError("a ramp with no codes")
    if codes.min() < 0 or codes.max() >= CODES:
        raise MeasureError("a code lies outside 0 to 255")
    if codes.min() > 0 or codes.max() < CODES - 1:
        raise MeasureError("the ramp does not reach both end codes")
    counts = np.bincount(codes, minlength=CODES)[1:CODES - 1].astype(float)
    dnl = counts / counts.mean() - 1
    edges = np.concatenate([[0.0], np.cumsum(dnl)])
    inl = (edges - np.linspace(edges[0], edges[-1], edges.size))[1:]
    return dnl, inl


def worst(values):
    """Largest magnitude in values, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def sine(count, cycles, amplitude, phase=0.3):
    """count samples of a sine that runs exactly cycles periods in the record."""
    if math.gcd(count, cycles) != 1 or not 0 < cycles < count / 2:
        raise MeasureError("cycles must be coprime with the record and under half of it")
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def spectrum(codes, cycles):
    """(SNDR dB, SFDR dB) of a coherent record with its tone in bin cycles; no window."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 16 or not 0 < cycles < codes.size / 2:
        raise MeasureError("the tone bin lies outside the record's spectrum")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = np.delete(power[1:], cycles - 1)
    if signal <= 0 or rest.sum() <= 0:
        raise MeasureError("a record with no tone or no noise gives no figure")
    return 10 * math.log10(signal / rest.sum()), 10 * math.log10(signal / rest.max())


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def largest_spur(codes, cycles):
    """(level in dBc, bin) of the largest spectral line other than the tone and DC; no window."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 16 or not 0 < cycles < codes.size / 2:
        raise MeasureError("the tone bin lies outside the record's spectrum")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    if power[cycles] <= 0:
        raise MeasureError("a record with no tone gives no spur")
    others = power.copy()
    others[[0, cycles]] = 0
    spur = int(np.argmax(others))
    if others[spur] <= 0:
        raise MeasureError("a record with no spur")
    return 10 * math.log10(others[spur] / power[cycles]), spur
