# -----------------------------------------------------------------------------
# record.py  Codes and inputs read from a waveform
# -----------------------------------------------------------------------------
"""Codes and inputs of a converter run, read from its waveform.

    read_codes(wave, count, first_clock, period, vdd=1.2)
    read_inputs(wave, count, first_clock, period)

read_codes samples H1..H6, L1..L6 and F0..F2 at decision_times() and sums
them with rsd_code(). vdd is a number or the name of the supply node, whose
voltage at each read time sets the threshold. read_inputs returns the
differential input, VRP and VRN at each sample's falling CLK edge, which
feed ideal_code().
"""

import numpy as np

from .codes import STAGES, rsd_code
from .timing import decision_times, sample_times

HIGH_NODES = tuple(f"h{k}" for k in range(1, STAGES + 1))
LOW_NODES = tuple(f"l{k}" for k in range(1, STAGES + 1))
FLASH_NODES = ("f0", "f1", "f2")


def _threshold_supply(wave, vdd, times):
    if isinstance(vdd, str):
        return wave.voltage(vdd, times)
    return float(vdd)


def read_decisions(wave, count, first_clock, period, vdd=1.2, fall_delay=None,
                   read_delay=None, high=HIGH_NODES, low=LOW_NODES, flash=FLASH_NODES):
    """Aligned (high, low, flash bits) for samples 1..count."""
    if len(high) != STAGES or len(low) != STAGES or len(flash) != 3:
        raise ValueError("need six H nodes, six L nodes and three flash nodes")
    times = decision_times(count, first_clock, period, fall_delay, read_delay)
    high_bits = np.empty((count, STAGES), dtype=np.int64)
    low_bits = np.empty((count, STAGES), dtype=np.int64)
    for stage in range(STAGES):
        at = times[:, stage]
        supply = _threshold_supply(wave, vdd, at)
        high_bits[:, stage] = wave.logic(high[stage], at, supply)
        low_bits[:, stage] = wave.logic(low[stage], at, supply)
    at = times[:, STAGES]
    supply = _threshold_supply(wave, vdd, at)
    flash_bits = np.column_stack([wave.logic(node, at, supply) for node in flash])
    return high_bits, low_bits, flash_bits


def read_codes(wave, count, first_clock, period, vdd=1.2, **options):
    """Codes of samples 1..count."""
    return rsd_code(*read_decisions(wave, count, first_clock, period, vdd, **options))


def read_inputs(wave, count, first_clock, period, fall_delay=None,
                vinp="vinp", vinn="vinn", vrp="vrp", vrn="vrn"):
    """(differential input, VRP, VRN) at the sampling edge of samples 1..count."""
    at = sample_times(count, first_clock, period, fall_delay)
    vin = wave.voltage(vinp, at) - wave.voltage(vinn, at)
    return vin, wave.voltage(vrp, at), wave.voltage(vrn, at)
