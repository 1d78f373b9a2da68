# -----------------------------------------------------------------------------
# timing.py  Decision latency and read times
# -----------------------------------------------------------------------------
"""Alignment of raw decisions by pipeline latency.

Clock n is the n-th rising CLK edge with ENABLE high (n = 1, 2, ...), and
sample n is the input that stage 1 holds at the falling CLK edge after it.
Stage k latches sample n (k - 1) half periods after that falling edge, and the
flash latches it three periods after, together with the odd stages. Numbering
the flash as position 7, the decisions of position k for sample n are read in
clock period n + k // 2 (odd positions after the falling edge, even positions
after the rising edge).

    latency_clocks(k)                         k // 2, for k = 1..7
    sample_times(count, first_clock, period)  falling edges after clocks 1..count
    decision_times(count, first_clock, period, read_delay=...)
                                              (count, 7) read times, read_delay
                                              after each position's latch edge
    align_by_latency(high_raw, low_raw, flash_raw)
                                              rows read once a clock to rows
                                              of one sample each

The default read delay, 0.4 of a period, falls inside the amplification slot,
well after the comparator decision and before the parity samples again.
"""

import numpy as np

from .codes import STAGES

POSITIONS = STAGES + 1


def latency_clocks(position):
    """Clock periods from sample n to the period in which position k is read."""
    if not 1 <= position <= POSITIONS:
        raise ValueError(f"position must be 1 to {POSITIONS}, got {position}")
    return position // 2


def _check_clock(count, period):
    if count < 1:
        raise ValueError("count must be at least 1")
    if not period > 0:
        raise ValueError("period must be positive")


def sample_times(count, first_clock, period, fall_delay=None):
    """Falling CLK edges after clocks 1..count (fall_delay defaults to half a period)."""
    _check_clock(count, period)
    fall_delay = period / 2 if fall_delay is None else fall_delay
    return first_clock + np.arange(count) * period + fall_delay


def decision_times(count, first_clock, period, fall_delay=None, read_delay=None):
    """Times at which positions 1..7 (stages 1..6, flash) hold samples 1..count."""
    _check_clock(count, period)
    fall_delay = period / 2 if fall_delay is None else fall_delay
    read_delay = 0.4 * period if read_delay is None else read_delay
    if not 0 < fall_delay < period:
        raise ValueError("fall_delay must lie inside the period")
    times = np.empty((count, POSITIONS))
    for position in range(1, POSITIONS + 1):
        clock = np.arange(count) + latency_clocks(position)
        edge = first_clock + clock * period
        if position % 2:
            edge = edge + fall_delay
        times[:, position - 1] = edge + read_delay
    return times


def align_by_latency(high_raw, low_raw, flash_raw):
    """Per-sample (high, low, flash) from decisions read once a clock period.

    high_raw and low_raw have shape (clocks, 6) and flash_raw (clocks,) or
    (clocks, 3). Row j holds what each position showed in clock period j. The
    result holds clocks - 3 samples.
    """
    high_raw = np.asarray(high_raw)
    low_raw = np.asarray(low_raw)
    flash_raw = np.asarray(flash_raw)
    if high_raw.ndim != 2 or high_raw.shape[1] != STAGES or high_raw.shape != low_raw.shape:
        raise ValueError("high_raw and low_raw must both have shape (clocks, 6)")
    if flash_raw.shape[0] != high_raw.shape[0]:
        raise ValueError("flash_raw and stage decisions differ in clock count")
    count = high_raw.shape[0] - latency_clocks(POSITIONS)
    if count < 1:
        raise ValueError("too few clocks to align one sample")
    high = np.empty((count, STAGES), dtype=high_raw.dtype)
    low = np.empty((count, STAGES), dtype=low_raw.dtype)
    for stage in range(1, STAGES + 1):
        rows = slice(latency_clocks(stage), latency_clocks(stage) + count)
        high[:, stage - 1] = high_raw[rows, stage - 1]
        low[:, stage - 1] = low_raw[rows, stage - 1]
    flash_rows = slice(latency_clocks(POSITIONS), latency_clocks(POSITIONS) + count)
    return high, low, flash_raw[flash_rows]
