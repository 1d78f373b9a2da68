# -----------------------------------------------------------------------------
# errors.py  Wake and step errors
# -----------------------------------------------------------------------------
"""Wake and step errors in LSB.

    wake_error(codes)         |code of sample 2 - code of sample 4|, codes
                              listed from sample 1 with a DC input held over
                              samples 1 to 4
    step_error(codes, ideal)  (largest |code - ideal|, its index), ideal from
                              codes.ideal_code()
"""

import numpy as np


def _record(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty list of codes")
    if not np.all(np.isfinite(array.astype(float))):
        raise ValueError(f"{name} holds a value that is not finite")
    return array.astype(np.int64)


def wake_error(codes):
    codes = _record(codes, "codes")
    if codes.size < 4:
        raise ValueError("wake error needs samples 1 to 4")
    return int(abs(codes[1] - codes[3]))


def step_error(codes, ideal):
    codes = _record(codes, "codes")
    ideal = _record(ideal, "ideal")
    if codes.shape != ideal.shape:
        raise ValueError("codes and ideal codes differ in length")
    errors = np.abs(codes - ideal)
    worst = int(np.argmax(errors))
    return int(errors[worst]), worst
