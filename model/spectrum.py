# Figures of a coherent tone record

import math

import numpy as np


class SpectrumError(ValueError):
    pass


def power_bins(samples):
    """One-sided power of each bin from DC to Nyquist, in the record's units squared."""
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < 64:
        raise SpectrumError(f"a tone record needs at least 64 samples in one row, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the tone record holds a value that is not finite")
    count = record.size
    power = np.abs(np.fft.rfft(record) / count) ** 2
    power[1:(count + 1) // 2] *= 2.0
    return power


def analyse(samples, signal_bin=None):
    """SNDR, SFDR and ENOB of a coherently sampled tone, with no window.

    Every bin but DC and the tone's own counts as noise and distortion. ENOB
    is (SNDR - 1.76 dB) / 6.02 dB at the record's own amplitude.
    """
    power = power_bins(samples)
    last = power.size - 1
    if signal_bin is None:
        signal_bin = 1 + int(np.argmax(power[1:]))
    if not isinstance(signal_bin, (int, np.integer)) or not 0 < signal_bin <= last:
        raise SpectrumError(f"signal bin {signal_bin!r} lies outside 1 to {last}")

    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    residue = float(others.sum())
    if signal <= 0.0:
        raise SpectrumError(f"the record holds no power at bin {signal_bin}")
    if residue <= 0.0:
        raise SpectrumError("the record holds no noise or distortion, so SNDR is unbounded")

    sndr = 10.0 * math.log10(signal / residue)
    spur = int(np.argmax(others))
    spur_bin = spur + 1 if spur + 1 < signal_bin else spur + 2
    return {
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
        "sfdr_db": 10.0 * math.log10(signal / others[spur]),
        "signal_bin": int(signal_bin),
        "spur_bin": spur_bin,
    }
