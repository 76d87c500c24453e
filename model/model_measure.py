#!/usr/bin/env python3
"""Measurements of the model and pipeline benches; each raises ValueError on an input it can't measure."""
import math

import numpy as np


def agreement(model_residue, model_code, transistor_residue, transistor_code):
    """Largest |model - transistor| residue (V), its index, and the count of differing codes."""
    m = np.asarray(model_residue, dtype=float)
    t = np.asarray(transistor_residue, dtype=float)
    mc = np.asarray(model_code)
    tc = np.asarray(transistor_code)
    if m.ndim != 1 or len(m) == 0 or not (len(m) == len(t) == len(mc) == len(tc)):
        raise ValueError('model and transistor records differ in length or are empty')
    if not (np.all(np.isfinite(m)) and np.all(np.isfinite(t))):
        raise ValueError('a residue is not finite')
    if not set(np.unique(mc)) <= {-1, 0, 1} or not set(np.unique(tc)) <= {-1, 0, 1}:
        raise ValueError('a code outside -1, 0, +1')
    diff = np.abs(m - t)
    worst = int(np.argmax(diff))
    return float(diff[worst]), worst, int(np.sum(mc != tc))


def nearest_distance(levels, threshold):
    """Smallest |level - threshold| (V)."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) == 0 or not np.all(np.isfinite(levels)) or not math.isfinite(threshold):
        raise ValueError('no levels or a level that is not finite')
    return float(np.min(np.abs(levels - threshold)))


def spectrum(record, cycles):
    """SNDR, SFDR (dB) and ENOB of a coherent sine record of whole cycles, no window; every bin
    but DC and the signal counts as noise and distortion."""
    y = np.asarray(record, dtype=float)
    n = len(y)
    if n < 16 or y.ndim != 1 or not np.all(np.isfinite(y)):
        raise ValueError('record too short or not finite')
    if cycles <= 0 or 2 * cycles >= n or math.gcd(int(cycles), n) != 1:
        raise ValueError('%d cycles in %d samples is not a coherent record' % (cycles, n))
    power = np.abs(np.fft.rfft(y - np.mean(y))) ** 2
    power[1:(n + 1) // 2] *= 2
    power[0] = 0.0
    signal = power[cycles]
    rest = np.delete(power[1:], cycles - 1)
    if signal <= 0 or signal < np.max(rest):
        raise ValueError('the sine is not the largest tone of the record')
    noise = np.sum(rest)
    if noise <= 0:
        raise ValueError('a record without noise or distortion has no finite SNDR')
    sndr = 10 * math.log10(signal / noise)
    sfdr = 10 * math.log10(signal / np.max(rest))
    return sndr, sfdr, (sndr - 1.76) / 6.02


def spectrum_dbfs(record, full_scale):
    """Power of each FFT bin of a record from DC to half the sample rate, in dB relative to a
    sine of amplitude full_scale (single-sided, no window); bins with no power read -300 dB."""
    y = np.asarray(record, dtype=float)
    n = len(y)
    if n < 16 or y.ndim != 1 or not np.all(np.isfinite(y)):
        raise ValueError('record too short or not finite')
    if full_scale <= 0:
        raise ValueError('full scale must be positive')
    power = np.abs(np.fft.rfft(y - np.mean(y))) ** 2
    power[1:(n + 1) // 2] *= 2
    reference = 2 * (full_scale * n / 2) ** 2
    return 10 * np.log10(np.maximum(power / reference, 1e-30))


def linearity(codes, bits=10):
    """DNL and INL (LSB) from the code density of a ramp that overdrives both ends. The end
    codes are left out and a code without hits is missing (DNL -1); INL is the running sum of
    DNL less the line through its end points.
    Returns (largest |DNL|, largest |INL|, mean hits per code, DNL array, INL array)."""
    c = np.asarray(codes)
    full = 1 << bits
    if c.ndim != 1 or len(c) == 0:
        raise ValueError('no codes')
    if not np.issubdtype(c.dtype, np.integer):
        if not np.all(np.isfinite(c)) or np.any(c != np.round(c)):
            raise ValueError('codes are not integers')
        c = c.astype(int)
    if np.min(c) < 0 or np.max(c) >= full:
        raise ValueError('a code outside 0 .. %d' % (full - 1))
    hits = np.bincount(c, minlength=full)[1:full - 1].astype(float)
    if np.sum(hits) < 2 * (full - 2):
        raise ValueError('%d codes between the end codes are too few for a %d-bit histogram' % (np.sum(hits), bits))
    mean = np.mean(hits)
    dnl = hits / mean - 1
    run = np.concatenate(([0.0], np.cumsum(dnl)))[:-1]
    line = np.linspace(run[0], run[-1], len(run))
    inl = run - line
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), float(mean), dnl, inl
