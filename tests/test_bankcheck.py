"""Tests of the bank linearity measurement."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from kelso import measure  # noqa: E402


def test_even_bank_has_no_dnl():
    assert measure.bank_dnl([10.0 + 2.0 * code for code in range(32)]) == pytest.approx(0.0)


@pytest.mark.parametrize("wide", [3, 27])
def test_one_wide_step_anywhere(wide):
    # one step of 3 units among 30 of 1 unit: mean (30 + 3) / 31, departure (3 - mean) / mean
    values = [0.0]
    for code in range(31):
        values.append(values[-1] + (3.0 if code == wide else 1.0))
    mean = 33.0 / 31.0
    assert measure.bank_dnl(values) == pytest.approx((3.0 - mean) / mean)


def test_falling_or_short_bank_fails():
    with pytest.raises(measure.MeasureError):
        measure.bank_dnl([5.0, 4.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.bank_dnl([1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.bank_dnl([1.0, float("nan"), 3.0])


def test_capacitances_read_every_code_in_order():
    log = "\n".join(f"cbank.{code} = {100 + code}" for code in reversed(range(32)))
    assert measure.bank_capacitances(log) == [100.0 + code for code in range(32)]


def test_capacitances_refuse_a_missing_code():
    log = "\n".join(f"cbank.{code} = 1.0" for code in range(31))
    with pytest.raises(measure.MeasureError, match="31"):
        measure.bank_capacitances(log)


def test_capacitances_refuse_a_garbled_value():
    log = "\n".join(f"cbank.{code} = {'x1' if code == 7 else '1.0'}" for code in range(32))
    with pytest.raises(measure.MeasureError, match="7"):
        measure.bank_capacitances(log)
