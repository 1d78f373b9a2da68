# -----------------------------------------------------------------------------
# __init__.py  Orcet measurement code
# -----------------------------------------------------------------------------
"""Measurement code for Orcet transistor and model records.

The package turns raw comparator decisions into output codes and judges them.

    codes.rsd_code(high, low, flash)      redundant-sign-digit sum, clipped to 0..255
    codes.ideal_code(vin, vrp, vrn)       ideal quantizer that the RSD sum realises
    timing.decision_times(...)            when each stage's decisions for a sample are read
    timing.align_by_latency(...)          raw per-clock decisions to per-sample rows
    waveform.read_wrdata(path)            ngspice wrdata text to a Waveform
    waveform.Waveform.logic(...)          logic levels at given times, threshold VDD/2
    spectrum.sndr_db(codes, cycles)       coherent SNDR, no window, DC excluded
    errors.wake_error(codes)              |code of sample 2 - code of sample 4|
    errors.step_error(codes, ideal)       largest |code - ideal code|
    record.read_codes(wave, ...)          codes of samples 1..count from a run
    record.read_inputs(wave, ...)         input, VRP and VRN at each sample

Every function raises ValueError on input it cannot judge (a missing or garbled
file, a short record, a level that is neither 0 nor 1), so a broken run never
turns into a figure. The command line is described in measure.__main__.
"""

from .codes import FULL_SCALE_CODES, STAGES, ideal_code, rsd_code, stage_digits
from .errors import step_error, wake_error
from .record import read_codes, read_decisions, read_inputs
from .spectrum import sndr_db
from .timing import align_by_latency, decision_times, latency_clocks, sample_times
from .waveform import Waveform, read_wrdata

__all__ = [
    "FULL_SCALE_CODES",
    "STAGES",
    "Waveform",
    "align_by_latency",
    "decision_times",
    "ideal_code",
    "latency_clocks",
    "read_codes",
    "read_decisions",
    "read_inputs",
    "read_wrdata",
    "rsd_code",
    "sample_times",
    "sndr_db",
    "stage_digits",
    "step_error",
    "wake_error",
]
