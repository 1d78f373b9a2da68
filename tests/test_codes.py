# -----------------------------------------------------------------------------
# test_codes.py  RSD sum and ideal quantizer
# -----------------------------------------------------------------------------
import numpy as np
import pytest

from converter import VREF, pipeline
from measure.codes import ideal_code, rsd_code, stage_digits

LSB = 2 * VREF / 256
ZERO = np.zeros((1, 6), dtype=int)
ONE = np.ones((1, 6), dtype=int)


# ---------------------------------------------------------------- digits
@pytest.mark.parametrize("high, low, digit", [(0, 0, -1), (0, 1, 0), (1, 0, 0), (1, 1, 1)])
def test_digit_of_each_decision_pair(high, low, digit):
    assert stage_digits(np.full((1, 6), high), np.full((1, 6), low))[0, 0] == digit


def test_crossed_thresholds_give_zero_digit():
    high, low = ZERO.copy(), ONE.copy()
    high[0, 2], low[0, 2] = 1, 0
    assert rsd_code(high, low, [2])[0] == 128


def test_bits_other_than_zero_and_one_are_refused():
    with pytest.raises(ValueError):
        stage_digits(np.full((1, 6), 2), ONE)


# ---------------------------------------------------------------- weights
def test_mid_scale_and_flash_offset():
    assert rsd_code(ZERO, ONE, [0])[0] == 126
    assert rsd_code(ZERO, ONE, [2])[0] == 128


@pytest.mark.parametrize("stage", range(1, 7))
def test_each_stage_weight(stage):
    high = ZERO.copy()
    high[0, stage - 1] = 1
    assert rsd_code(high, ONE, [2])[0] == 128 + 2 ** (7 - stage)
    low = ONE.copy()
    low[0, stage - 1] = 0
    assert rsd_code(ZERO, low, [2])[0] == 128 - 2 ** (7 - stage)


def test_full_scale_ends():
    assert rsd_code(ONE, ONE, [3])[0] == 255
    assert rsd_code(ZERO, ZERO, [0])[0] == 0


def test_flash_bits_and_count_agree():
    bits = np.array([[1, 0, 0], [1, 1, 0], [1, 1, 1], [0, 0, 0]])
    high, low = np.repeat(ZERO, 4, axis=0), np.repeat(ONE, 4, axis=0)
    assert list(rsd_code(high, low, bits)) == list(rsd_code(high, low, [1, 2, 3, 0]))


# ---------------------------------------------------------------- ideal quantizer
def test_ideal_code_transitions():
    assert ideal_code(0.0, 0.85, 0.25) == 128
    assert ideal_code(-1e-6, 0.85, 0.25) == 127
    assert ideal_code(LSB * 1.001, 0.85, 0.25) == 129
    assert ideal_code(LSB * 0.999, 0.85, 0.25) == 128
    assert ideal_code(-VREF * 1.5, 0.85, 0.25) == 0
    assert ideal_code(VREF * 1.5, 0.85, 0.25) == 255


def test_ideal_code_follows_measured_references():
    assert ideal_code(0.3, 0.85, 0.25) == 192
    assert ideal_code(0.3, 0.80, 0.20) == 192
    assert ideal_code(0.3, 0.85, 0.35) == 204


def test_ideal_code_refuses_swapped_references():
    with pytest.raises(ValueError):
        ideal_code(0.1, 0.25, 0.85)


def test_ideal_pipeline_sums_to_ideal_code():
    vin = np.random.default_rng(1).uniform(-VREF, VREF, 4000)
    assert np.array_equal(rsd_code(*pipeline(vin)), ideal_code(vin, 0.85, 0.25))


def test_redundancy_absorbs_stage_comparator_offsets():
    rng = np.random.default_rng(2)
    vin = rng.uniform(-VREF, VREF, 4000)
    offsets = rng.uniform(-VREF / 8, VREF / 8, (2, 6))
    coded = rsd_code(*pipeline(vin, VREF, offsets[0], offsets[1]))
    assert np.array_equal(coded, ideal_code(vin, 0.85, 0.25))
