import math

import numpy as np
import pytest

from lomodel import ModelError, mismatch


def plan_table(top=2.0e9, unit=0.03, span=0.05):
    """Band table with 1/f linear in code: each unit adds unit of the code-0 capacitance."""
    codes = np.arange(16)
    centre = top / (1 + unit * codes)
    return np.outer(centre, [1 - span / 2, 1.0, 1 + span / 2])


def test_kit_sigmas_known_answer():
    print("MIM and switch sigmas from the kit's terms")
    assert mismatch.mim_sigma(1.5, 1.5) == pytest.approx(4.7e-3 / 1.65, rel=1e-9)
    size = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 + 0.965) * (0.001 * 56 / 0.15 + 0.999)
    assert mismatch.switch_vth_sigma(1.0, 0.15) == pytest.approx(3.356e-3 / math.sqrt(0.15) * size, rel=1e-9)


def test_banks_of_equal_units_count_their_code():
    units = np.ones((2, 15))
    assert np.allclose(mismatch.thermometer_bank(units), np.arange(16)[None, :])
    assert np.allclose(mismatch.binary_bank(units), np.arange(16)[None, :])


def test_binary_bank_takes_each_bit_from_its_own_units():
    units = np.arange(1.0, 16.0)[None, :]
    bank = mismatch.binary_bank(units)[0]
    assert bank[1] == 1
    assert bank[2] == 2 + 3
    assert bank[8] == 8 + 9 + 10 + 11 + 12 + 13 + 14 + 15
    assert bank[7] == 1 + 2 + 3 + 4 + 5 + 6 + 7


def test_binary_bank_needs_fifteen_units():
    with pytest.raises(ModelError):
        mismatch.binary_bank(np.ones((1, 7)))


def test_inverse_line_recovers_the_unit():
    intercept, slope = mismatch.inverse_line(plan_table(unit=0.03))
    assert np.allclose(slope / intercept, 0.03, rtol=1e-9)


def test_no_mismatch_gives_the_plan():
    table = plan_table()
    result = mismatch.study(table, draws=10, seed=1, mim=0.0, switch=0.0)
    for name in ("thermometer", "binary"):
        steps = result[name]["steps"]
        assert (steps > 0).all()
        assert steps[0, 0, 1] == pytest.approx(table[0, 1] - table[1, 1], rel=1e-9)


def test_large_mismatch_breaks_the_binary_bank_at_its_middle_code():
    print("10% unit sigma")
    result = mismatch.study(plan_table(), draws=2000, seed=3, mim=0.10 * math.sqrt(6), switch=0.0)
    binary = result["binary"]["steps"][:, :, 1]
    thermometer = result["thermometer"]["steps"][:, :, 1]
    assert (thermometer > 0).all()
    assert (binary <= 0).mean() > 0
    assert (binary[:, 7] <= 0).mean() > (binary[:, 1] <= 0).mean()


def test_fixed_seed_repeats():
    first = mismatch.study(plan_table(), draws=100, seed=7)
    second = mismatch.study(plan_table(), draws=100, seed=7)
    assert np.array_equal(first["binary"]["overlaps"], second["binary"]["overlaps"])


def test_table_with_wrong_code_count_fails():
    with pytest.raises(ModelError):
        mismatch.study(plan_table()[:15], draws=10)


def test_rising_table_fails():
    with pytest.raises(ModelError):
        mismatch.inverse_line(plan_table()[::-1])
