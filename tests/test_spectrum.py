# -----------------------------------------------------------------------------
# test_spectrum.py  Coherent SNDR
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from converter import VREF
from measure.codes import ideal_code
from measure.spectrum import sndr_db

COUNT = 4096
CYCLES = 127
TEXTBOOK = 6.02 * 8 + 1.76


def quantized_sine(level_db, count=COUNT, cycles=CYCLES, phase=0.3):
    n = np.arange(count)
    vin = VREF * 10 ** (level_db / 20) * np.sin(2 * np.pi * cycles * n / count + phase)
    return ideal_code(vin, 0.85, 0.25)


def tone_fit(record, cycles):
    """Least-squares fit of DC and the tone, independent of the FFT."""
    n = np.arange(record.size)
    angle = 2 * np.pi * cycles * n / record.size
    basis = np.column_stack([np.ones(record.size), np.cos(angle), np.sin(angle)])
    weights = np.linalg.lstsq(basis, record, rcond=None)[0]
    return basis[:, 1:] @ weights[1:], record - basis @ weights


# ---------------------------------------------------------------- quantized sines
def test_full_scale_quantized_sine_gives_textbook_sndr():
    assert sndr_db(quantized_sine(-0.5), CYCLES) == pytest.approx(TEXTBOOK - 0.5, abs=0.3)


def test_half_amplitude_costs_six_db():
    full = sndr_db(quantized_sine(-0.5), CYCLES)
    half = sndr_db(quantized_sine(-0.5 - 6.02), CYCLES)
    assert full - half == pytest.approx(6.02, abs=0.5)


# ---------------------------------------------------------------- exact cases
def test_one_wrong_code_moves_sndr_by_its_energy():
    record = quantized_sine(-0.5).astype(float)
    tone, residue = tone_fit(record, CYCLES)
    index, error = 1000, 16.0
    signal = np.sum(tone**2) + 2 * error * tone[index] + 2 * error**2 / COUNT
    noise = np.sum(residue**2) + 2 * error * residue[index] + error**2 * (1 - 3 / COUNT)
    wrong = record.copy()
    wrong[index] += error
    assert sndr_db(record, CYCLES) == pytest.approx(
        10 * np.log10(np.sum(tone**2) / np.sum(residue**2)), abs=1e-6)
    assert sndr_db(wrong, CYCLES) == pytest.approx(10 * np.log10(signal / noise), abs=1e-6)
    assert sndr_db(wrong, CYCLES) < sndr_db(record, CYCLES) - 2.0


def test_nyquist_bin_counts_once():
    n = np.arange(64)
    record = 100 * np.sin(2 * np.pi * 3 * n / 64 + 0.2) + 1.0 * (-1.0) ** n + 40
    assert sndr_db(record, 3) == pytest.approx(10 * np.log10(100**2 / 2 / 1.0**2), abs=1e-9)


def test_odd_record_and_dc_excluded():
    n = np.arange(63)
    record = 50 * np.cos(2 * np.pi * 5 * n / 63) + 2 * np.cos(2 * np.pi * 11 * n / 63) + 300
    assert sndr_db(record, 5) == pytest.approx(20 * np.log10(50 / 2), abs=1e-9)


def test_tone_bin_comes_from_cycles():
    n = np.arange(64)
    record = 100 * np.sin(2 * np.pi * 3 * n / 64) + 10 * np.sin(2 * np.pi * 7 * n / 64)
    assert sndr_db(record, 3) == pytest.approx(20.0, abs=1e-9)
    assert sndr_db(record, 7) == pytest.approx(-20.0, abs=1e-9)


# ---------------------------------------------------------------- refusals
@pytest.mark.parametrize("cycles", [0, 32, 40, 2.5])
def test_bad_cycle_count_is_refused(cycles):
    with pytest.raises(ValueError):
        sndr_db(np.sin(2 * np.pi * 3 * np.arange(64) / 64), cycles)


def test_bad_records_are_refused():
    with pytest.raises(ValueError):
        sndr_db([1.0, np.nan] * 32, 3)
    with pytest.raises(ValueError):
        sndr_db(np.full(64, 128.0), 3)
    with pytest.raises(ValueError):
        sndr_db([1, 2, 3], 1)
