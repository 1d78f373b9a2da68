# -----------------------------------------------------------------------------
# codes.py  RSD sum and ideal quantizer
# -----------------------------------------------------------------------------
"""Output codes from raw decisions.

Each 1.5-bit stage k gives two comparator bits, H_k (threshold +Vref/4) and
L_k (threshold -Vref/4), with Vref = VRP - VRN. Its digit is d_k = H_k + L_k - 1,
which is the level the DAC applies even when the two thresholds cross (H = 1,
L = 0 gives d = 0). The flash gives F, the number of its three comparators that
fired. The code is

    N = 126 + F + sum(k = 1..6) d_k * 2**(7 - k), clipped to 0..255.

For an ideal pipeline this sum equals the floor quantizer

    N = floor(128 * (1 + Vin / Vref)), clipped to 0..255,

where Vin is the differential input. Code transitions therefore sit at whole
multiples of one LSB (2 Vref / 256) and code 128 spans 0 <= Vin < 1 LSB.
ideal_code() implements this quantizer and is the reference for step errors.
"""

import numpy as np

STAGES = 6
FULL_SCALE_CODES = 256
CODE_OFFSET = 126
WEIGHTS = 2 ** (7 - np.arange(1, STAGES + 1))


def _bits(values, name, columns):
    array = np.asarray(values)
    if array.ndim == 1:
        array = array.reshape(1, -1)
    if array.ndim != 2 or array.shape[1] != columns:
        raise ValueError(f"{name} must have {columns} columns, got shape {np.shape(values)}")
    if array.size and not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int64)


def stage_digits(high, low):
    """Digits d_k = H_k + L_k - 1, shape (samples, 6), from 0/1 arrays of that shape."""
    high = _bits(high, "high", STAGES)
    low = _bits(low, "low", STAGES)
    if high.shape != low.shape:
        raise ValueError("high and low differ in shape")
    return high + low - 1


def _flash_count(flash):
    array = np.asarray(flash)
    if array.ndim == 2:
        return _bits(array, "flash", 3).sum(axis=1)
    array = array.reshape(-1)
    if array.size and not np.all(np.isin(array, [0, 1, 2, 3])):
        raise ValueError("flash count must be 0 to 3")
    return array.astype(np.int64)


def rsd_code(high, low, flash):
    """Codes 0..255 from H and L bits, shape (samples, 6), and the flash.

    flash is either the count F per sample, or the three comparator bits per
    sample, shape (samples, 3), which are summed.
    """
    digits = stage_digits(high, low)
    count = _flash_count(flash)
    if count.shape[0] != digits.shape[0]:
        raise ValueError("flash and stage decisions differ in sample count")
    code = CODE_OFFSET + count + digits @ WEIGHTS
    return np.clip(code, 0, FULL_SCALE_CODES - 1)


def ideal_code(vin, vrp, vrn):
    """Ideal code of a differential input against the measured VRP and VRN."""
    vin = np.asarray(vin, dtype=float)
    vref = np.asarray(vrp, dtype=float) - np.asarray(vrn, dtype=float)
    if np.any(vref <= 0) or not np.all(np.isfinite(vin)):
        raise ValueError("ideal code needs VRP above VRN and a finite input")
    code = np.floor(FULL_SCALE_CODES / 2 * (1 + vin / vref))
    return np.clip(code, 0, FULL_SCALE_CODES - 1).astype(np.int64)
