# -----------------------------------------------------------------------------
# spectrum.py  Coherent SNDR
# -----------------------------------------------------------------------------
"""SNDR of a coherent record.

sndr_db(codes, cycles) takes a record of N codes holding exactly `cycles`
periods of one tone (0 < cycles < N/2). No window is applied. The tone is
the single bin `cycles`, DC is excluded, and every other bin up to Nyquist
counts as noise and distortion. One-sided bin powers double every bin except
DC and the Nyquist bin of an even record.
"""

import numpy as np

MIN_RECORD = 8


def bin_powers(record):
    """One-sided power of each DFT bin, in the record's units squared."""
    record = np.asarray(record, dtype=float)
    count = record.size
    power = np.abs(np.fft.rfft(record)) ** 2 / count**2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def sndr_db(codes, cycles):
    """SNDR in dB of a coherent record with the tone in bin `cycles`."""
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.size < MIN_RECORD:
        raise ValueError(f"record must be one-dimensional with at least {MIN_RECORD} samples")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds a value that is not finite")
    if int(cycles) != cycles or not 0 < cycles < record.size / 2:
        raise ValueError(f"cycles must be a whole number between 0 and {record.size / 2}")
    power = bin_powers(record)
    signal = power[int(cycles)]
    noise = power[1:].sum() - signal
    if signal <= 0 or noise <= 0:
        raise ValueError("record has no tone or no noise, so its SNDR is undefined")
    return 10 * np.log10(signal / noise)
